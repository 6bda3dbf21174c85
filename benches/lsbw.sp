lsbw: weight on x of each LSB bit of the drawn DAC, against one MSB unit

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vcms vcm_s 0 {vdd / 2}
rcm vcm_s vcm 1k

* SWITCH CONTROLS
* x and a are held at vcm until 300 ns, then float as in a conversion. S_X and S_A
* stay off, S_P holds vg at vcm.
vrx rx_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vrxb rxb_s 0 pwl(0 0 300n 0 301n {vdd})
rrx rx_s rx 100
rrxb rxb_s rxb 100
vra ra_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vrab rab_s 0 pwl(0 0 300n 0 301n {vdd})
rra ra_s ra 100
rrab rab_s rab 100
vsx sx_s 0 0
vsxb sxb_s 0 {vdd}
rsx sx_s sx 100
rsxb sxb_s sxb 100
vsa sa_s 0 0
vsab sab_s 0 {vdd}
rsa sa_s sa 100
rsab sab_s sab 100
vpk pk_s 0 {vdd}
vpkb pkb_s 0 0
rpk pk_s pk 100
rpkb pkb_s pkb 100

* PLATE DRIVES
* A drive low puts its plate at vref. The LSB plates start at code 1000, as they track
* in a conversion, then b4 rises, b3 falls and b2, b1 and b0 rise, 40 ns apart. Counting
* up from 0000 instead takes a to 1.35 V, where the junctions of S_A and S_RA leak.
vd9 d9_s 0 {vdd}
vd8 d8_s 0 {vdd}
vd7 d7_s 0 {vdd}
vd6 d6_s 0 {vdd}
vd5 d5_s 0 {vdd}
vd4 d4_s 0 pwl(0 {vdd} 460n {vdd} 461n 0)
vd3 d3_s 0 pwl(0 0 500n 0 501n {vdd})
vd2 d2_s 0 pwl(0 {vdd} 540n {vdd} 541n 0)
vd1 d1_s 0 pwl(0 {vdd} 580n {vdd} 581n 0)
vd0 d0_s 0 pwl(0 {vdd} 620n {vdd} 621n 0)
vdr dr_s 0 {vdd}
rd9 d9_s d9 100
rd8 d8_s d8 100
rd7 d7_s d7 100
rd6 d6_s d6 100
rd5 d5_s d5 100
rd4 d4_s d4 100
rd3 d3_s d3 100
rd2 d2_s d2 100
rd1 d1_s d1 100
rd0 d0_s d0 100
rdr dr_s dr 100

* DRIVERS, SIZED AS IN THE CORE
xd9 d9 d9 b9 vref vdd 0 plate_drv wn=2u wp=4u
xd8 d8 d8 b8 vref vdd 0 plate_drv wn=1u wp=2u
xd7 d7 d7 b7 vref vdd 0 plate_drv wn=0.5u wp=1u
xd6 d6 d6 b6 vref vdd 0 plate_drv wn=0.3u wp=0.5u
xd5 d5 d5 b5 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd4 d4 d4 b4 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd3 d3 d3 b3 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd2 d2 d2 b2 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd1 d1 d1 b1 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd0 d0 d0 b0 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xdr dr dr bref vref vdd 0 plate_drv wn=0.15u wp=0.3u

* DAC
xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh sx sxb sa sab rx rxb ra rab pk pkb vdd 0 cdac

.control
save x
tran 0.5n 700n

* Each level is read 5 ns before the next edge. The leakage drift of x is read over
* 100 ns before the first step and taken off every 40 ns step.
meas tran v_d0 find v(x) at=350n
meas tran v_d1 find v(x) at=450n
meas tran v_0 find v(x) at=455n
meas tran v_4 find v(x) at=495n
meas tran v_3 find v(x) at=535n
meas tran v_2 find v(x) at=575n
meas tran v_1 find v(x) at=615n
meas tran v_b0 find v(x) at=655n
let drift = (v_d1 - v_d0) * 40 / 100
let dv_b4 = v_4 - v_0 - drift
let lsb_weight_b3 = (v_4 - v_3 + drift) / dv_b4
let lsb_weight_b2 = (v_2 - v_3 - drift) / dv_b4
let lsb_weight_b1 = (v_1 - v_2 - drift) / dv_b4
let lsb_weight_b0 = (v_b0 - v_1 - drift) / dv_b4
let step_b4_mv = dv_b4 * 1e3
let drift_uv = drift * 1e6
echo "lsb_weight_b3 = $&lsb_weight_b3"
echo "lsb_weight_b2 = $&lsb_weight_b2"
echo "lsb_weight_b1 = $&lsb_weight_b1"
echo "lsb_weight_b0 = $&lsb_weight_b0"
echo "step_b4_mv = $&step_b4_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
