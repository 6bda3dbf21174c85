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
vtreq treq_s 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.5u {vdd} 1.501u 0)
vhi hi 0 {vdd}
rin vin_s vin 1k
vlo lo 0 0

* CONTROLLER
* Inputs: clk rst_n cal_en test_req mct_index[3:0] cmp mod, vector bits MSB first.
* The test entry runs the zero step (index 1010): only the reference plate moves.
ain [clk rst_s lo treq_s hi lo hi lo cmp mod]
+ [d_clk d_rst d_cal d_treq d_mi3 d_mi2 d_mi1 d_mi0 d_cmp d_mod] to_digital
actl [d_clk d_rst d_cal d_treq d_mi3 d_mi2 d_mi1 d_mi0 d_cmp d_mod]
+ [d_do11 d_do10 d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0
+  d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_valid d_ready d_err d_tdone d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_track d_rx d_ra d_sx d_sa d_sp d_ota d_p2 d_irst d_mstb d_cstb
+  d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0
+  d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] null ctrl
aout [d_tdone d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_track d_rx d_ra d_sx d_sa d_sp d_ota d_p2 d_irst d_mstb d_cstb
+  d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0
+  d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [tdone n6 n5 n4 n3 n2 n1 n0
+  track rx ra sx sa sp ota p2 irst mstb cstb
+  ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] to_analog
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thusar_ctrl.vvp"]
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* CONVERTER
xvcm vdd vcm 0 vcm_gen
xcore vin vref vcm track rx ra sx sa sp ota p2 irst mstb cstb
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ cmp mod vdd 0 thusar_core
.include cells/thusar_core.spice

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
