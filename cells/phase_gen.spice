* DELAY STAGES
* One long-channel inverter charges about 35 fF of MOS gate, 1.0 ns at tt, 1.3 ns at
* ss_cold and 1.1 ns at ff_hot, as three kit delay gates did with a quarter of the
* transistors. A MIM load stopped the edges bench at ss_cold (timestep too small),
* through the 55 mOhm in series in the kit's MIM model.
.subckt pg_delay a y vdd vss
xn0 m a vss vss sg13_lv_nmos w=0.3u l=1u
xp0 m a vdd vdd sg13_lv_pmos w=1.2u l=1u         ; four times the NMOS, equal edges
xcn vss m vss vss sg13_lv_nmos w=1.4u l=1.4u      ; NMOS and PMOS gates, so the load
xcp vdd m vdd vdd sg13_lv_pmos w=1.4u l=1.4u      ; holds across the switching point
xn1 y m vss vss sg13_lv_nmos w=0.74u l=0.13u
xp1 y m vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends pg_delay

* CODE SELECT
* Two transmission gates; the output drives only gate inputs of the plate logic.
.subckt pg_mux a0 a1 s sb y vdd vss
xn0 y sb a0 vss sg13_lv_nmos w=0.3u l=0.13u
xp0 y s a0 vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 y s a1 vss sg13_lv_nmos w=0.3u l=0.13u
xp1 y sb a1 vdd sg13_lv_pmos w=0.5u l=0.13u
.ends pg_mux

* SWITCH DRIVE, TRUE AND COMPLEMENT
.subckt pg_pair a y yb vdd vss
x0 y a vdd vss sg13g2_buf_2
x1 yb a vdd vss sg13g2_inv_2
.ends pg_pair

* MSB PLATE
* Floats while drv_en is low (the plate tracks vin), else follows the code.
.subckt pg_msb ca cb sel selb drv_en drv_enb p n vdd vss
x0 ca cb sel selb code vdd vss pg_mux
x1 p code drv_en vdd vss sg13g2_nand2_1
x2 n code drv_enb vdd vss sg13g2_nor2_1
.ends pg_msb

* LSB PLATE, CLEARED WITH THE TRIAL
* Held at 0 until drv_en (bits 2 to 0); the driver input is the inverted code.
.subckt pg_lsb ca cb sel selb drv_en d vdd vss
x0 ca cb sel selb code vdd vss pg_mux
x1 d code drv_en vdd vss sg13g2_nand2_1
.ends pg_lsb

* Held at 1 until drv_en (bit 3, the pedestal).
.subckt pg_lsb_set ca cb sel selb drv_enb d vdd vss
x0 ca cb sel selb code vdd vss pg_mux
x1 d code drv_enb vdd vss sg13g2_nor2_1
.ends pg_lsb_set

.subckt phase_gen track rx_i ra_i sx_i sa_i sp_i ota_i p2_i rst_i mstb_i cstb_i flip_i
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ rx rxb ra rab sx sxb sa sab pk pkb tg tgb az azb ci cib rst rstb st stb fl flb en enb cclk mclk
+ p9 p8 p7 p6 p5 p4 n9 n8 n7 n6 n5 n4 d3 d2 d1 d0 dref vdd vss

* SAMPLING SEQUENCE
* On the falling edge of track: S_R and S_RA open at once, the gates one stage
* later, the drivers one stage after that. On the rising edge the drivers let go
* first and the gates close one stage later.
xtd1 track t1 vdd vss pg_delay
xtd2 t1 t2 vdd vss pg_delay
xtg t1 tg tgb vdd vss pg_pair
xden drv_en track t2 vdd vss sg13g2_nor2_2
xdenb drv_enb drv_en vdd vss sg13g2_inv_2

* STATIC SWITCHES
xrx rx_i rx rxb vdd vss pg_pair
xra ra_i ra rab vdd vss pg_pair
xsx sx_i sx sxb vdd vss pg_pair
xsa sa_i sa sab vdd vss pg_pair
xpk sp_i pk pkb vdd vss pg_pair
xen ota_i en enb vdd vss pg_pair
xrs rst_i rst rstb vdd vss pg_pair

* INTEGRATOR PHASES
* Into phase 2: autozero opens, C_f connects one stage later, the plates move after
* one more. Into phase 1: C_f disconnects, autozero closes one stage later, the
* plates move after one more.
xpd1 p2_i s1 vdd vss pg_delay
xpd2 s1 ph2d vdd vss pg_delay
xpdb ph2db ph2d vdd vss sg13g2_inv_2
xazn azn p2_i s1 vdd vss sg13g2_nor2_1
xaz azn az azb vdd vss pg_pair
xcin cin p2_i s1 vdd vss sg13g2_and2_1
xci cin ci cib vdd vss pg_pair

* C_F FLIP
* flip_i rises at the start of a clock of its own between the halves, in which phase 2
* holds, so C_f stays in the integrating loop and the OTA drives both of its sides.
* One delay stage later the closed pair opens, and one more stage later the other
* pair closes, so C_f floats for about 1 ns. The OTA then has the rest of the clock to
* settle the state before C_f is let go.
xfd1 flip_i f1 vdd vss pg_delay
xfd2 f1 f2 vdd vss pg_delay
xstn stn f1 f2 vdd vss sg13g2_nor2_1
xst stn st stb vdd vss pg_pair
xfln fln f1 f2 vdd vss sg13g2_and2_1
xfl fln fl flb vdd vss pg_pair

* COMPARATOR CLOCKS
* The modulator strobe is cut to about 8 ns (6 to 10 ns over the corners), so that its
* reset kickback settles while C_f is still connected. An rppd-MIM delay sets the
* cut: a chain of kit delay gates would need 24 stages, each an edge to simulate.
xcc cclk cstb_i vdd vss sg13g2_buf_4
xmb mstb mstb_i vdd vss sg13g2_buf_1
xmr mstb mrc vss rppd w=0.5u l=110u
xmc mrc vss cap_cmim w=11u l=11u
xmi mcut mrc vdd vss sg13g2_inv_1
xma mpre mstb mcut vdd vss sg13g2_and2_1
xmd mclk mpre vdd vss sg13g2_buf_2

* PLATE CODES
xb9 ca9 cb9 ph2d ph2db drv_en drv_enb p9 n9 vdd vss pg_msb
xb8 ca8 cb8 ph2d ph2db drv_en drv_enb p8 n8 vdd vss pg_msb
xb7 ca7 cb7 ph2d ph2db drv_en drv_enb p7 n7 vdd vss pg_msb
xb6 ca6 cb6 ph2d ph2db drv_en drv_enb p6 n6 vdd vss pg_msb
xb5 ca5 cb5 ph2d ph2db drv_en drv_enb p5 n5 vdd vss pg_msb
xb4 ca4 cb4 ph2d ph2db drv_en drv_enb p4 n4 vdd vss pg_msb
xb3 ca3 cb3 ph2d ph2db drv_enb d3 vdd vss pg_lsb_set
xb2 ca2 cb2 ph2d ph2db drv_en d2 vdd vss pg_lsb
xb1 ca1 cb1 ph2d ph2db drv_en d1 vdd vss pg_lsb
xb0 ca0 cb0 ph2d ph2db drv_en d0 vdd vss pg_lsb
xrm ca10 cb10 ph2d ph2db refc vdd vss pg_mux
xri dref refc vdd vss sg13g2_inv_1

.ends phase_gen
