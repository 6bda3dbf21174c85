isd0: zero-step self-test in both settings, the charge that reaches C_f in each half with the plates still

* SUPPLIES AND SOURCES
* vin, vref and clk come through their source impedances with 1 ns edges.
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.428n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
vins vin_s 0 0.5
rin vin_s vin 1k

* TEST REQUESTS
* Index 10 (zero step, S_X) is accepted at the frame end near 1.16 us and done near
* 11.59 us. Index 11 (zero step, S_A) follows at the frame end near 12.66 us and is
* done near 23.02 us. Only the reference plate moves in either.
vtreq treq 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.5u {vdd} 1.501u 0 12.0u 0 12.001u {vdd} 13.0u {vdd} 13.001u 0)
vcal cal 0 0
vmi3 mi3 0 {vdd}
vmi2 mi2 0 0
vmi1 mi1 0 {vdd}
vmi0 mi0 0 pwl(0 0 12.0u 0 12.001u {vdd})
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
save vdd vref_s tdone flip n6 n5 n4 n3 n2 n1 n0 mod xcore.out xcore.vg xcore.mclk cfv csv
tran 2n 23.4u

* CHARGE FIGURES
* thusar.isd0 takes the integrator state at every strobe from isd0.dat, with these.
meas tran cf_ff find v(cfv) at=1u
meas tran csr_ff find v(csv) at=1u
let q_ref_ac = csr_ff * 1e3 * v(vref_s)[0]
echo "q_ref_ac = $&q_ref_ac"
linearize tdone flip n6 n5 n4 n3 n2 n1 n0 mod xcore.out xcore.vg xcore.mclk
wrdata isd0.dat tdone flip n6 n5 n4 n3 n2 n1 n0 mod xcore.out xcore.vg xcore.mclk
.endc
.end
