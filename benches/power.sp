power: conversion mode at 1 MS/s, the synthesised controller as kit cells

* SUPPLIES AND SOURCES
* The controller has its own supply source, so that its share is measured apart.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrsts rst_s 0 pwl(0 0 150n 0 151n {vdd})
rrst rst_s rst_n 1k
vins vin_s 0 0.37
rin vin_s vin 1k
xlo lo vddd 0 sg13g2_tielo

* CONTROLLER
xctl clk rst_n lo lo lo lo lo lo cmp mod
+ do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 valid ready err tdone n6 n5 n4 n3 n2 n1 n0
+ track rx ra sx sa sp ota p2 irst mstb cstb flip
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 vddd 0 thusar_ctrl
.include build/synth/thusar_ctrl.spice

* CONVERTER
xvcm vdd vcm 0 vcm_gen
xcore vin vref vcm track rx ra sx sa sp ota p2 irst mstb cstb
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ cmp mod vdd 0 thusar_core
.include cells/thusar_core.spice

.control
save vdd vref_s vdd#branch vddd#branch vrefs#branch valid
tran 2n 1.25u

* The first frame after reset, from the rising edge of its clock 0 (13 clocks before
* valid) to that of the next frame. Its tracking starts with the plates already on
* vin, so one tracking start's plate charge (about 0.5 pF times 1 V) is not counted.
let hv = 0.5 * v(vdd)[0]
meas tran t_valid when v(valid)=$&hv rise=1
let t_start = t_valid - 13 * 71.428e-9
let t_stop = t_start + 14 * 71.428e-9
meas tran i_core avg vdd#branch from=$&t_start to=$&t_stop
meas tran i_ctrl avg vddd#branch from=$&t_start to=$&t_stop
meas tran i_ref avg vrefs#branch from=$&t_start to=$&t_stop
let ctrl_uw = -i_ctrl * v(vdd)[0] * 1e6
let core_uw = -i_core * v(vdd)[0] * 1e6
let ref_uw = -i_ref * v(vref_s)[0] * 1e6
let conv_uw = core_uw + ctrl_uw + ref_uw
echo "ctrl_uw = $&ctrl_uw"
echo "core_uw = $&core_uw"
echo "ref_uw = $&ref_uw"
echo "conv_uw = $&conv_uw"
.endc
.end
