mct: MSB MCT 5 through the test entry, with a static charge measurement of the same DAC

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1000n 0 1001n {vdd})
vtreq treq 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.4u {vdd} 3.401u 0)
vins vin_s 0 0.5
rin vin_s vin 1k

* CONTROLLER AND CONVERTER
* The bench's controller first holds the controller in reset for a static window:
* the x-vg node is set to vcm and left floating, the plates step from the precharge
* code of MCT 5 (b9) to its step code, then the reference plate rises. Then the test
* entry runs MCT 5 (index 0101).
vcal cal 0 0
vmi3 mi3 0 0
vmi2 mi2 0 {vdd}
vmi1 mi1 0 0
vmi0 mi0 0 {vdd}
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mct_static.vvp"]
.include ctrl.inc
.include core.inc

.control
save vdd tdone n6 n5 n4 n3 n2 n1 n0 xcore.out xcore.x
tran 2n 14.2u

* STATIC WINDOW
* Reset is held for 1 us, so vcm has recovered from the power-up charge of x, a and
* vcmh. Clock edges after the release: E1 at 1020.5 ns, then 71.43 ns apart. The node
* floats from E4, the step code lands after E8, the reference plate after E12. Each
* level is read 5 ns before the next edge, less the leakage drift of E6 to E8.
meas tran v_e6 find v(xcore.x) at=1372.6n
meas tran v_e8 find v(xcore.x) at=1515.5n
meas tran v_e12 find v(xcore.x) at=1801.2n
meas tran v_e16 find v(xcore.x) at=2086.9n
let drift = (v_e8 - v_e6) / 2
let dv_step_mv = (v_e12 - v_e8 - 4 * drift) * 1e3
let dv_ref_mv = (v_e16 - v_e12 - 4 * drift) * 1e3
echo "dv_step_mv = $&dv_step_mv"
echo "dv_ref_mv = $&dv_ref_mv"

* COUNT
let hv = 0.5 * v(vdd)[0]
meas tran t_done when v(tdone)=$&hv rise=1
meas tran b6 find v(n6) at=14.1u
meas tran b5 find v(n5) at=14.1u
meas tran b4 find v(n4) at=14.1u
meas tran b3 find v(n3) at=14.1u
meas tran b2 find v(n2) at=14.1u
meas tran b1 find v(n1) at=14.1u
meas tran b0 find v(n0) at=14.1u
let count = 64*(b6 gt hv) + 32*(b5 gt hv) + 16*(b4 gt hv) + 8*(b3 gt hv) + 4*(b2 gt hv) + 2*(b1 gt hv) + (b0 gt hv)
echo "count = $&count"
meas tran out_max max v(xcore.out) from=3.4u to=$&t_done
meas tran out_min min v(xcore.out) from=3.4u to=$&t_done
.endc
.end
