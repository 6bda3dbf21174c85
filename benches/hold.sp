hold: x and vcmh held for one frame with x below, at and above vcm

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
xvcm vdd vcm 0 vcm_gen

* WINDOWS
* S_R opens on a rising clock edge (T1 = 305.7 ns, T2 = 1520 ns, T3 = 2734.3 ns), and
* 10 ns later b9 and b5 (34 units) step down, stay or step up, which puts x near
* vcm - 0.45 V, vcm and vcm + 0.45 V. S_R closes again 13 clocks after it opened.
vrx rx_s 0 pwl(0 {vdd} 305.7n {vdd} 306.7n 0 1234.3n 0 1235.3n {vdd}
+ 1520n {vdd} 1521n 0 2448.6n 0 2449.6n {vdd} 2734.3n {vdd} 2735.3n 0 3662.9n 0 3663.9n {vdd})
vb9 b9_s 0 pwl(0 {vdd} 315.7n {vdd} 316.7n 0 1254.3n 0 1255.3n {vdd}
+ 2468.6n {vdd} 2469.6n 0 2744.3n 0 2745.3n {vdd})
vb5 b5_s 0 pwl(0 {vdd} 315.7n {vdd} 316.7n 0 2744.3n 0 2745.3n {vdd})

* SWITCH DRIVE
* Kit cells as in phase_gen. S_X and S_A stay open, S_P holds vg at vcm, as in conversion.
xrxb rx rx_s vdd 0 sg13g2_buf_2
xrxi rxb rx_s vdd 0 sg13g2_inv_2

* PLATE DRIVE
* A driver's gates take the inverted code. Plates that never move sit at ground.
xb9i c9 b9_s vdd 0 sg13g2_inv_1
xb5i c5 b5_s vdd 0 sg13g2_inv_1
xd9 c9 c9 b9 vref vdd 0 plate_drv wn=2u wp=4u
xd8 vdd vdd b8 vref vdd 0 plate_drv wn=1u wp=2u
xd7 vdd vdd b7 vref vdd 0 plate_drv wn=0.5u wp=1u
xd6 vdd vdd b6 vref vdd 0 plate_drv wn=0.3u wp=0.5u
xd5 c5 c5 b5 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd4 vdd vdd b4 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd3 vdd vdd b3 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd2 vdd vdd b2 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd1 vdd vdd b1 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xd0 vdd vdd b0 vref vdd 0 plate_drv wn=0.15u wp=0.3u
xdr vdd vdd bref vref vdd 0 plate_drv wn=0.15u wp=0.3u

* DAC
xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh 0 vdd 0 vdd rx rxb rx rxb vdd 0 vdd 0 cdac

* CONVERSION COMPARATOR
* Strobed in every clock's low half, as in conversion, so its gate and kickback
* charges load x and vcmh as they do there.
vcclk cclk_s 0 pulse(0 {vdd} 56.7n 1n 1n 34.7n 71.428n)
rcclk cclk_s cclk_in 50
xcclk cclk cclk_in vdd 0 sg13g2_buf_4
xcmp vcmh x cclk cmpp cmpn vdd 0 sa_comp
xcmpb cmpb cmpp vdd 0 sg13g2_buf_1
xcmpd cmpd cmpn vdd 0 sg13g2_buf_1

.control
save x vcmh
tran 1n 3.7u

* DROOP OVER ONE FRAME
* From just before the first strobe to just before the tenth, nine clocks later.
* x_level is x - vcmh at the first strobe.
meas tran x_a_lo find v(x) at=340.7n
meas tran x_b_lo find v(x) at=983.6n
meas tran h_a_lo find v(vcmh) at=340.7n
meas tran h_b_lo find v(vcmh) at=983.6n
let x_level_lo_mv = (x_a_lo - h_a_lo) * 1e3
let x_droop_lo_mv = (x_b_lo - x_a_lo) * 1e3
let vcmh_droop_lo_mv = (h_b_lo - h_a_lo) * 1e3
let diff_droop_lo_mv = x_droop_lo_mv - vcmh_droop_lo_mv
echo "x_level_lo_mv = $&x_level_lo_mv"
echo "x_droop_lo_mv = $&x_droop_lo_mv"
echo "vcmh_droop_lo_mv = $&vcmh_droop_lo_mv"
echo "diff_droop_lo_mv = $&diff_droop_lo_mv"

meas tran x_a_mid find v(x) at=1555.0n
meas tran x_b_mid find v(x) at=2197.9n
meas tran h_a_mid find v(vcmh) at=1555.0n
meas tran h_b_mid find v(vcmh) at=2197.9n
let x_level_mid_mv = (x_a_mid - h_a_mid) * 1e3
let x_droop_mid_mv = (x_b_mid - x_a_mid) * 1e3
let vcmh_droop_mid_mv = (h_b_mid - h_a_mid) * 1e3
let diff_droop_mid_mv = x_droop_mid_mv - vcmh_droop_mid_mv
echo "x_level_mid_mv = $&x_level_mid_mv"
echo "x_droop_mid_mv = $&x_droop_mid_mv"
echo "vcmh_droop_mid_mv = $&vcmh_droop_mid_mv"
echo "diff_droop_mid_mv = $&diff_droop_mid_mv"

meas tran x_a_hi find v(x) at=2769.3n
meas tran x_b_hi find v(x) at=3412.2n
meas tran h_a_hi find v(vcmh) at=2769.3n
meas tran h_b_hi find v(vcmh) at=3412.2n
let x_level_hi_mv = (x_a_hi - h_a_hi) * 1e3
let x_droop_hi_mv = (x_b_hi - x_a_hi) * 1e3
let vcmh_droop_hi_mv = (h_b_hi - h_a_hi) * 1e3
let diff_droop_hi_mv = x_droop_hi_mv - vcmh_droop_hi_mv
echo "x_level_hi_mv = $&x_level_hi_mv"
echo "x_droop_hi_mv = $&x_droop_hi_mv"
echo "vcmh_droop_hi_mv = $&vcmh_droop_hi_mv"
echo "diff_droop_hi_mv = $&diff_droop_hi_mv"
.endc
.end
