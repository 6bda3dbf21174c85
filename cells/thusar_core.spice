.subckt thusar_core vin vref vcm track rx_i ra_i sx_i sa_i sp_i ota_i p2_i rst_i mstb_i cstb_i flip_i
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ cmp mod vdd vss

* SWITCH AND PLATE CONTROL
xpg track rx_i ra_i sx_i sa_i sp_i ota_i p2_i rst_i mstb_i cstb_i flip_i
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ rx rxb ra rab sx sxb sa sab pk pkb tg tgb az azb ci cib rst rstb st stb fl flb en enb cclk mclk
+ p9 p8 p7 p6 p5 p4 n9 n8 n7 n6 n5 n4 d3 d2 d1 d0 dref vdd vss phase_gen

* SAMPLING GATES, MSB PLATES ONLY
xs9 vin b9 tg tgb vdd vss tg_sample wn=2u wp=4u
xs8 vin b8 tg tgb vdd vss tg_sample wn=1u wp=2u
xs7 vin b7 tg tgb vdd vss tg_sample wn=0.5u wp=1u
xs6 vin b6 tg tgb vdd vss tg_sample wn=0.25u wp=0.5u
xs5 vin b5 tg tgb vdd vss tg_sample wn=0.15u wp=0.3u
xs4 vin b4 tg tgb vdd vss tg_sample wn=0.15u wp=0.3u

* PLATE DRIVERS
xd9 p9 n9 b9 vref vdd vss plate_drv wn=2u wp=4u
xd8 p8 n8 b8 vref vdd vss plate_drv wn=1u wp=2u
xd7 p7 n7 b7 vref vdd vss plate_drv wn=0.5u wp=1u
xd6 p6 n6 b6 vref vdd vss plate_drv wn=0.3u wp=0.5u
xd5 p5 n5 b5 vref vdd vss plate_drv wn=0.15u wp=0.3u
xd4 p4 n4 b4 vref vdd vss plate_drv wn=0.15u wp=0.3u
xd3 d3 d3 b3 vref vdd vss plate_drv wn=0.15u wp=0.3u
xd2 d2 d2 b2 vref vdd vss plate_drv wn=0.15u wp=0.3u
xd1 d1 d1 b1 vref vdd vss plate_drv wn=0.15u wp=0.3u
xd0 d0 d0 b0 vref vdd vss plate_drv wn=0.15u wp=0.3u
xdr dref dref bref vref vdd vss plate_drv wn=0.15u wp=0.3u

* DAC
xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh sx sxb sa sab rx rxb ra rab pk pkb vdd vss cdac

* CONVERSION COMPARATOR
* x against vcmh: cmp is high when the input is above the trial code.
xcmp vcmh x cclk cmpp cmpn vdd vss sa_comp
xcmpb cmp cmpp vdd vss sg13g2_buf_1
xcmpd cmpd cmpn vdd vss sg13g2_buf_1

* INTEGRATOR
xota vp vg out en enb vdd vss ota_fc
xisd vg vp out az azb ci cib rst rstb st stb fl flb vcm vdd vss isd_sw
cwo out vss 10f

* MODULATOR COMPARATOR
xmod out vcm mclk modp modn vdd vss sa_mod
xmodb mod modp vdd vss sg13g2_buf_1
xmodd modd modn vdd vss sg13g2_buf_1

.ends thusar_core
