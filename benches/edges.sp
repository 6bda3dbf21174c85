edges: conversions 0.2 LSB either side of the transitions into codes 256, 512 and 768, comparator input at every strobe

* SUPPLIES AND SOURCES
* vin, vref and clk come through their source impedances with 1 ns edges.
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
* One input a frame, 0.2 LSB below and above the transitions into raw codes 256, 512
* and 768. Gain and offset come from dc8 at the corner, told apart by its supply
* (tt 1008.2 codes/V and 9.868 codes, ss_cold 1007.6 and 9.750, ff_hot 1007.7 and 10.351,
* schematic DAC).
.param gain = {vdd > 1.25 ? 1007.7 : (vdd < 1.15 ? 1007.6 : 1008.2)}
.param offset = {vdd > 1.25 ? 10.351 : (vdd < 1.15 ? 9.750 : 9.868)}
.param v1 = {(255.3 - offset) / gain}
.param v2 = {(255.7 - offset) / gain}
.param v3 = {(511.3 - offset) / gain}
.param v4 = {(511.7 - offset) / gain}
.param v5 = {(767.3 - offset) / gain}
.param v6 = {(767.7 - offset) / gain}
vins vin_s 0 pwl(0 {v1}
+ 1.13u {v1} 1.131u {v2}
+ 2.13u {v2} 2.131u {v3}
+ 3.13u {v3} 3.131u {v4}
+ 4.13u {v4} 4.131u {v5}
+ 5.13u {v5} 5.131u {v6})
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
