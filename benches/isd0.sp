isd0: zero-step self-test (index 10), the charge that reaches C_f in each cycle with the plates still

* SUPPLIES AND SOURCES
* vin, vref and clk come through their source impedances with 1 ns edges.
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
vins vin_s 0 0.5
vtreq treq 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.5u {vdd} 1.501u 0)
rin vin_s vin 1k

* CONTROLLER AND CONVERTER
* The test entry runs the zero step (index 1010): only the reference plate moves.
vcal cal 0 0
vmi3 mi3 0 {vdd}
vmi2 mi2 0 0
vmi1 mi1 0 {vdd}
vmi0 mi0 0 0
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thusar_ctrl.vvp"]
.include ctrl.inc
.include core.inc

* CAPACITOR ESTIMATES, fF
* C_f (eight units) and C_sR at this corner's MIM density, for the charge figures.
.param cf_est = {8e15 * (cap_carea * 2.25 * 2.25 + 40e-18 * 9)}
.param csr_est = {1e15 * (cap_carea * 2.655 * 2.655 + 40e-18 * 4 * 2.655)}
vcf cfv 0 {cf_est}
vcs csv 0 {csr_est}

.control
save vdd vref_s tdone n6 n5 n4 n3 n2 n1 n0 xcore.out xcore.vg xcore.mclk vcm cfv csv
tran 2n 12u

* CHARGE PER CYCLE
* The integrator state C_f (out - vg) at the first and the last strobe, plus the
* reference charge that the decisions in between took out, over the 63 cycles between.
* Both capacitors are estimates, so this figure is an estimate too.
let hv = 0.5 * v(vdd)[0]
meas tran t_first when v(xcore.mclk)=$&hv rise=1
meas tran t_last when v(xcore.mclk)=$&hv rise=64
let state = v(xcore.out) - v(xcore.vg)
let above = v(xcore.out) - v(vcm)
meas tran s_first find state at=$&t_first
meas tran s_last find state at=$&t_last
meas tran out_last find above at=$&t_last
meas tran cf_ff find v(cfv) at=1u
meas tran csr_ff find v(csv) at=1u
meas tran b6 find v(n6) at=11.9u
meas tran b5 find v(n5) at=11.9u
meas tran b4 find v(n4) at=11.9u
meas tran b3 find v(n3) at=11.9u
meas tran b2 find v(n2) at=11.9u
meas tran b1 find v(n1) at=11.9u
meas tran b0 find v(n0) at=11.9u
let count = 64*(b6 gt hv) + 32*(b5 gt hv) + 16*(b4 gt hv) + 8*(b3 gt hv) + 4*(b2 gt hv) + 2*(b1 gt hv) + (b0 gt hv)
let taken = count - (out_last gt 0)
let q_ref_ac = csr_ff * 1e3 * v(vref_s)[0]
let q_cycle_ac = (cf_ff * 1e3 * (s_last - s_first) + taken * q_ref_ac) / 63
let q_cycle_counts = q_cycle_ac / (q_ref_ac / 64)
echo "count = $&count"
echo "q_cycle_ac = $&q_cycle_ac"
echo "q_cycle_counts = $&q_cycle_counts"
.endc
.end
