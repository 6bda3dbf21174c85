edges: conversions 0.2 LSB either side of codes 256, 512 and 768, comparator input at every strobe

* SUPPLIES AND SOURCES
* vin, vref and clk come through their source impedances with 1 ns edges.
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
* One input a frame. The inputs put the converter 0.2 LSB below and above raw codes
* 256, 512 and 768 at ss_cold, from the gain and offset of dc8 there (1010.21 codes/V,
* 7.37 codes).
vins vin_s 0 pwl(0 0.24592
+ 1.13u 0.24592 1.131u 0.246316
+ 2.13u 0.246316 2.131u 0.499332
+ 3.13u 0.499332 3.131u 0.499728
+ 4.13u 0.499728 4.131u 0.752744
+ 5.13u 0.752744 5.131u 0.75314)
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
save vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.vcmh
tran 1n 6.2u
linearize vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.vcmh
wrdata edges.dat vin_s valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 xcore.x xcore.vcmh
.endc
.end
