* With reltol 1e-3 instead of the common 1e-4, the count and the static ratio came out
* the same at every corner (ratio within 0.05 %), with about 40 % fewer time points.
.option reltol=1e-3

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 500n 0 501n {vdd})
vtreq treq 0 pwl(0 0 1.7u 0 1.701u {vdd} 2.9u {vdd} 2.901u 0)
vins vin_s 0 0.5
rin vin_s vin 1k

* CONTROLLER AND CONVERTER
* The deck sets the index pins mi3 to mi0 and the model ctrl, a bench controller that
* first holds the controller in reset for a static window: the x-vg node is set to vcm
* and left floating, the plates step from the precharge code to the step code, then the
* reference plate rises. Then the test entry runs the count of that index.
vcal cal 0 0
.include ctrl.inc
.include core.inc

.control
save vdd tdone irst flip n6 n5 n4 n3 n2 n1 n0 xcore.out xcore.x xcore.mclk xcore.ci xcore.st xcore.fl
tran 2n 13.3u

* STATIC WINDOW
* Reset is held for 0.5 us, about three time constants of vcm after the power-up
* charge of x, a and vcmh. Clock edges after the release: E1 at 520.5 ns, then 71.43
* ns apart. The node floats from E4, the step code lands after E8, the reference
* plate after E12. Each level is read 5 ns before the next edge, less the leakage
* drift of E6 to E8.
meas tran v_e6 find v(xcore.x) at=872.6n
meas tran v_e8 find v(xcore.x) at=1015.5n
meas tran v_e12 find v(xcore.x) at=1301.2n
meas tran v_e16 find v(xcore.x) at=1586.9n
let drift = (v_e8 - v_e6) / 2
let dv_step_mv = (v_e12 - v_e8 - 4 * drift) * 1e3
let dv_ref_mv = (v_e16 - v_e12 - 4 * drift) * 1e3
echo "dv_step_mv = $&dv_step_mv"
echo "dv_ref_mv = $&dv_ref_mv"

* COUNT
let hv = 0.5 * v(vdd)[0]
meas tran t_done when v(tdone)=$&hv rise=1
let t_read = t_done + 50e-9
meas tran b6 find v(n6) at=$&t_read
meas tran b5 find v(n5) at=$&t_read
meas tran b4 find v(n4) at=$&t_read
meas tran b3 find v(n3) at=$&t_read
meas tran b2 find v(n2) at=$&t_read
meas tran b1 find v(n1) at=$&t_read
meas tran b0 find v(n0) at=$&t_read
let count = 64*(b6 gt hv) + 32*(b5 gt hv) + 16*(b4 gt hv) + 8*(b3 gt hv) + 4*(b2 gt hv) + 2*(b1 gt hv) + (b0 gt hv)
echo "count = $&count"

* INTEGRATOR RANGE IN EACH HALF
* The output at the 32 strobes of each half, where the decisions are taken, and its
* extremes over the whole count, which include the steps at the phase changes.
meas tran t_run when v(irst)=$&hv fall=1
let out_min_h1 = 10
let out_max_h1 = -10
let out_min_h2 = 10
let out_max_h2 = -10
let strobe = 1
while strobe le 64
  meas tran t_strobe when v(xcore.mclk)=$&hv rise=$&strobe
  meas tran v_strobe find v(xcore.out) at=$&t_strobe
  if strobe le 32
    if v_strobe lt out_min_h1
      let out_min_h1 = v_strobe
    end
    if v_strobe gt out_max_h1
      let out_max_h1 = v_strobe
    end
  else
    if v_strobe lt out_min_h2
      let out_min_h2 = v_strobe
    end
    if v_strobe gt out_max_h2
      let out_max_h2 = v_strobe
    end
  end
  let strobe = strobe + 1
end
echo "out_min_h1 = $&out_min_h1"
echo "out_max_h1 = $&out_max_h1"
echo "out_min_h2 = $&out_min_h2"
echo "out_max_h2 = $&out_max_h2"
meas tran out_swing_lo min v(xcore.out) from=$&t_run to=$&t_done
meas tran out_swing_hi max v(xcore.out) from=$&t_run to=$&t_done

* FLIP TIMING
* flip rises at the start of the clock between the halves, with C_f still in the
* integrating loop. The straight pair must open after it and the flipped pair close
* after that, and the OTA has until the C_f connect switch opens to settle the state.
meas tran t_flip when v(flip)=$&hv rise=1
let t_before = t_flip - 5e-9
meas tran t_st_open when v(xcore.st)=$&hv fall=1 from=$&t_before
meas tran t_fl_close when v(xcore.fl)=$&hv rise=1 from=$&t_before
meas tran t_ci_open when v(xcore.ci)=$&hv fall=1 from=$&t_flip
let flip_gap_ns = (t_fl_close - t_st_open) * 1e9
let flip_settle_ns = (t_ci_open - t_fl_close) * 1e9
echo "flip_gap_ns = $&flip_gap_ns"
echo "flip_settle_ns = $&flip_settle_ns"
.endc
