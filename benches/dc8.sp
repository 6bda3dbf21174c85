dc8: whole converter and controller, eight DC inputs, cal_en low

* SUPPLIES AND SOURCES
* vin, vref and clk come through their source impedances with 1 ns edges.
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
* One input a frame: each step lands in clock 13, before the next frame tracks.
vins vin_s 0 pwl(0 0.015
+ 1.13u 0.015 1.131u 0.13
+ 2.13u 0.13 2.131u 0.25
+ 3.13u 0.25 3.131u 0.4
+ 4.13u 0.4 4.131u 0.55
+ 5.13u 0.55 5.131u 0.7
+ 6.13u 0.7 6.131u 0.9
+ 7.13u 0.9 7.131u 0.98)
rin vin_s vin 1k

* CONTROLLER AND CONVERTER
vcal cal 0 0
vtreq treq 0 0
vmi3 mi3 0 0
vmi2 mi2 0 0
vmi1 mi1 0 0
vmi0 mi0 0 0
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thusar_ctrl.vvp"]
.include ctrl.inc
.include core.inc


.control
save vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.a xcore.vg xcore.vcmh
tran 2n 8.2u
meas tran x_max_v max v(xcore.x) from=0.3u to=8.2u
meas tran x_min_v min v(xcore.x) from=0.3u to=8.2u
meas tran a_max_v max v(xcore.a) from=0.3u to=8.2u
meas tran a_min_v min v(xcore.a) from=0.3u to=8.2u
meas tran vg_max_v max v(xcore.vg) from=0.3u to=8.2u
meas tran vg_min_v min v(xcore.vg) from=0.3u to=8.2u
linearize vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.vcmh
wrdata dc8.dat vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.vcmh
.endc
.end
