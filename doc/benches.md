# Benches

Every bench is a plain ngspice deck in `benches/` that `signoff` runs at the corners of the locked limits (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ff_hot at 1.32 V and 125 C), with the kit's models and the cells of `cells/`. The controller runs inside ngspice through d_cosim and Icarus, except in `power`, where it is the synthesised netlist of kit cells.

| bench | what it runs | figures |
| --- | --- | --- |
| `dc8` | whole converter and controller, eight DC inputs through 1 kOhm, cal_en low | `max_err_lsb`, the codes, `gain_codes_per_v`, `offset_codes`, `x_droop_mv`, `vcmh_droop_mv`, extremes of x, a and vg |
| `mct` | command in `signoff/thusar.toml` (a deck with a post script in `signoff/thusar_cdac.toml`): static ratio of the MCT 5 charge to the reference charge on the floating x-vg node, then MCT 5 through the test entry with the chopped sequence, and beside it the `dac` and `integrator` blocks, from which the error model counts MCT 5 | `count`, `count_ideal`, `count_err`, `model_count`, `model_ratio`, `model_err`, the integrator's range in each half, the flip's timing |
| `model` | command: the five blocks, then the error model over 200 seeded mismatch draws (`thusar/model.py`) | `inl_cal_p95_lsb`, `inl_raw_p95_lsb`, `inl_cal_centres_p95_lsb`, `sndr_cal_db`, the noise terms, `leakage_uv`, `estimate_spread_*`, `bridge_share` and the block figures |
| `ota` | integrator loop gain in both phases with S_X and with S_A, in both C_f flip states, wake-up, settling | `pm_deg` and its parts, `gain_db`, `wake_ns` |
| `power` | command: one conversion frame in two transistor runs side by side, the core with the controller in d_cosim and the conversion logic alone as kit cells with estimated wire loads, and the held logic's leakage from its operating point | `conv_uw`, `core_uw`, `ref_uw`, `logic_uw`, `clock_uw`, `held_uw`, `raw_code`, `logic_wire_ff` |
| `flow` | command: the synthesised controller through ORFS to a routed design, then OpenSTA at the slow and the fast corner, one corner a session | `violations`, `slack_slow_ns`, `slack_fast_ns`, routed and estimated wire of the conversion logic, `liberty_power_uw` |
| `rtl` | controller testbench in Icarus and Verilator (`make rtl-bench`) | `failures`, `reset_unknowns`, `cal_ready_clocks` |
| `hold` | the DAC core alone, x held for nine clocks at vcm - 0.45 V, vcm and vcm + 0.45 V with the comparator strobing | `x_droop_*_mv`, `vcmh_droop_*_mv`, `diff_droop_*_mv` |
| `lsbw` | the DAC core alone, b3 to b0 stepped one at a time against one MSB unit | `lsb_weight_b3` to `lsb_weight_b0` in units of Cu |
| `bridge` | static ratio of b3's charge, with a floating, to the reference charge on the floating x-vg node, then the bridge count through the test entry (index 12) | `count`, `count_ideal`, `count_err`, the integrator's range in each half |
| `isd0` | zero-step self-test in both settings (index 10 with S_X, index 11 with S_A) | the charge a cycle in each half and its remainder after chopping |
| `edges` | six conversions 0.2 LSB either side of the transitions into codes 256, 512 and 768, inputs from each corner's `dc8` gain and offset | the codes, `strobe_N_bK_mv` (x - vcmh at every strobe) |
| `flip` | the integrator alone: one cycle, the flip clock, one more cycle, from the zero state and from one unit's state | `flip_gain`, `flip_offset_mv`, `fixed_mv` |
| `comp` | both comparators at 0.1 mV and 2 mV overdrive, energy, noise estimate from .noise, kickback | `tres_ns`, `energy_fj`, `noise_uv`, `mod_tres_ns` |
| `blocks` | command: the five short runs of the core through `phase_gen` that feed the error model, three at a time (`thusar/blocks.py`, decks `benches/model_*.inc`) | major-carry steps of the DAC, the integrator's fixed charges and flip, hold drift, comparator noise, tracking residual |

`signoff run` runs the benches that carry a row (`dc8`, `mct`, `ota`, `power`, `rtl`, `flow`, `model`), and the drawn block's configuration runs `mct` again on its own, from `benches/mct_drawn.sp`, which includes the schematics of the blocks that are not drawn. The converter's benches simulate the extracted DAC core (`layout` key of `cdac`), the other blocks from their schematics. `make records` runs `hold`, `isd0`, `comp` and `edges` at every corner, and `make crossed` runs `hold`, `ota`, `comp` and `dc8` at the crossed corners of `benches/crossed.toml`.

## Run times

Wall time of each run in the whole `.ci/run` of commit 2e12f3f on a clean clone, on this machine (8 cores), with both configurations at once, so up to fifteen runs shared the cores. The figure in parentheses is the same run in the CI run of commit cd1f9f1, before the error model. `mct` in `signoff/thusar.toml` is now a command that runs the `dac` and `integrator` blocks beside its transistor deck.

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `dc8` | 1279 s (940) | 1233 s (958) | 1240 s (931) |
| `mct` with the model's blocks | 1613 s (1159) | 1576 s (1194) | 1433 s (1113) |
| `mct`, mismatch samples at tt | 1514, 1530 and 1592 s (1149, 1132, 902) | | |
| `mct` in `signoff/thusar_cdac.toml` | 1868 s (1328) | 1956 s (1315) | 1847 s (1336) |
| `model` | 917 s | 877 s | 872 s |
| `model` at 125 C (`sndr_cal`) | 829 s | 800 s | 794 s |
| `ota` | 162 s (115) | 156 s (147) | 253 s (137) |
| `power` (two runs side by side) | 2453 s (1852) | | |
| `flow` (ORFS on 3 cores, then OpenSTA) | 603 s (730) | | |
| `rtl` | 13 s (16) | | |

A `model` run is its five blocks, three at a time, then 200 draws in about 50 s. In the CI run at tt the `dac` block ended after 516 s, the `integrator` after 784 s and the last block after 868 s. In CI the runs take 13 to 15 minutes, over the 10 minutes aimed for (`ci-time` in `signoff/pending`). The blocks with the first, shorter `dac` deck took 185 to 241 s a corner on a machine shared with other work (commit 662453b, above); the present blocks were not timed alone. The `dac` block of the CI run already stepped at 2 ns at most.

### CI budget

The CI run of commit 98ccfce, the first with the fourth corner `ff_hot_lv`, took 40.9 minutes and 247 minutes of processor time on 8 cores. It ended SIGNOFF OPEN for the converter, with `inl_cal`, `sndr_cal` and the planted bridge fault in `signoff/pending`, and SIGNOFF PASS for the drawn core. Its runs took about half as long as those of the runs below: `dc8` 10 to 11 minutes a corner, `mct` 12 to 15 (the drawn core's 16 to 17), `model` 5 to 7, `ota` about 2, the power bench 23 and the flow 4. The longest chain was one `dc8` run, `ota`, the power bench (from 13 to 35 minutes) and the planted faults, which ended at 40.9 minutes. `ff_hot_lv` is at 125 C already, so its `sndr_cal` run repeats its `model` run, as at ff_hot.

The CI run of commit 71edfb2 took 78.2 minutes and 414 minutes of processor time, and ended SIGNOFF PASS on both configurations. The whole `.ci/run` of commit 2e12f3f took 77.9 minutes (converter 3888 s of `spec` and 658 s of planted faults, drawn core 1956 s) and 423 minutes of processor time (user time of the run), against 51.7 and 220 minutes for commit cd1f9f1. The runs of the table add to 457 minutes of wall time. By wall time, the nine `mct` runs take 54 %, the six `model` runs 19 %, the three `dc8` runs 14 %, the power bench 9 %, the flow 2 %, `ota` 2 %. The error model added its six runs (about 85 minutes of wall time, each three ngspice threads at first), the two block runs beside each of the six `mct` runs of the converter's configuration, and three `model` runs of the planted bridge fault with its own layout.

The longest chain is one `dc8` run, then `ota`, then the power bench, then the planted faults: signoff started the power bench at 26.0 minutes, when the first `dc8` and `ota` runs had ended, it ended at 66.9 minutes, and the faults ended at 77.8 minutes. The drawn core's three `mct` runs ended at 35.0 minutes.

The run stays inside its 120-minute limit on this machine, with the chain at about two thirds of it, far from the 30 minutes aimed for. On a 2-core machine the 423 minutes of processor time would need at least 212 minutes, beyond the limit (`ci-time` in `signoff/pending`). What would shorten it most: the `mct` deck, which runs the same circuit at the same three corners in both configurations (54 % of the runs' wall time), the power bench's logic run, which sets the chain, and the `model` run at ff_hot and 125 C, which repeats the ff_hot run because `sndr_cal` is run at 125 C at every corner.

The earlier CI runs: commit 5d215f6 took 40.4 minutes with the power frame stopped early (converter 2298 s of `spec`, drawn core 1584 s), commit a0e998a 61.3 minutes (3478 s and 2846 s) and commit 6e6f5d0 99.4 minutes.

Before the slimmer `phase_gen`, the ISD cycles of `mct` simulated at about 350 s of ngspice a microsecond on this machine, on the extraction and on the schematic alike, so one run took about an hour of one core, and the locked rows need nine runs (`mct_count` at three corners in both configurations, `mct_count_mismatch` in three samples). The power frame, on the default solver since KLU stopped it, took 64 minutes and started after the nine `mct` runs had begun. The whole `.ci/run` took 104.5 minutes (commit 5a5ce76), against 30 minutes aimed for. The planted faults are aimed at short checks (`ota`, LVS) for that reason. KLU with `pivrel=0.1` ran the same power frame in 37 minutes outside CI (commit 9972b96), but on the netlist of commit 62c6cab (the flip clock in the conversion logic) it stopped at 627 ns with a timestep too small at vref, after 28 minutes, so the frame keeps the default solver. KLU ran `mct` at ff_hot in 3349 s against 3533 s on the default solver, side by side, with the same figures, so `mct` keeps the default solver. Records of single benches: `hold` runs in about a minute, `lsbw` in about 5 s, `isd0` (both settings) in about 47 minutes on commit 405c599.

The whole `.ci/run` of commit 6e6f5d0 on a clean clone, with nothing else on the machine, took 99.4 minutes: the converter's configuration 5835 s of `spec` (the power frame, which started after the `dc8` runs and stopped at 985 ns, was its last run), the drawn core's 4325 s, run side by side.

Where the time of `mct` goes: its run deck of commit 62c6cab at tt, cut to 3 us and ended with `rusage all` (scratch copy, 8 other runs on the machine), took 315 s for 8683 time points (2010 rejected) and 27483 iterations. Loading the matrix took 270 s of it, factoring 15 s and solving 4 s, so the device models set the time, not the matrix. The flattened deck holds 635 transistors, 460 of them in `phase_gen`: 144 in its 18 kit delay gates, 132 in its 11 kit muxes and 72 in its 12 switch-drive pairs. The same 3 us with reltol=1e-3 took 210 s (5001 time points, 904 rejected). So `phase_gen` now has fewer transistors. Each delay stage is one long-channel inverter charging about 35 fF of NMOS and PMOS gate, followed by a restoring inverter, in place of three kit delay gates, and the code select of each plate is two transmission gates, since it drives only the gates of the plate logic. Copies of the stage beside the old one in one deck gave 1.04 / 1.13 ns (rising / falling) at tt against 1.05 / 1.10 ns, 1.25 / 1.35 ns at ss_cold against 1.31 / 1.42 ns, and 1.16 / 1.10 ns at ff_hot against 0.98 / 1.00 ns. The flattened `mct` deck went from 635 to 441 transistors, `phase_gen` from 460 to 266.

The first cut of these stages (commit 405c599) loaded each with a 5 x 5 um MIM instead of the MOS gates. The 3 us cut of the `mct` deck, old and new run side by side with a few other runs on the machine, took 169 s and 98 s, with 8683 and 7695 time points and 139 s and 81 s of matrix load. On that cut, `dc8` gave the same figures as before at all three corners (0.6513, 0.5111 and 0.4151 LSB) and at the four crossed corners (0.4151, 0.5158, 0.6513 and 0.6729 LSB at `ss_cold_hv`, `ff_hot_lv`, `ss_cold_rcbest` and `ff_hot_rcworst`), `mct` counted 47 at each corner (0, 1 and 1 off) with the three samples 0, 0 and 1 count off, as before, each run taking about 30 minutes with six to eight runs on the machine, and `isd0` gave the figures below within 4 aC (`signoff sim` on commit 405c599). `edges` converted at tt and ff_hot, but at ss_cold it stopped at 783.9 ns with a timestep too small while the conversion comparator resolved, where the kit delay gates had run through (commit 9601da8). A copy of that deck with each MIM of the delay stages replaced by an ideal capacitor of the same value (42.05 fF at this corner) ran through the same instant, so the trigger was the 55 mOhm that the kit's MIM model puts in series with the plate. The MOS gate load replaced the MIM, and a copy of the same deck with it also ran through.

With the MOS gate load (commit a0e998a) the CI run gave the same `dc8` figures (0.6513, 0.5111 and 0.4151 LSB) and `mct` counts (47 at each corner, 0, 1 and 1 off), and the three samples 1, 0 and 1 count off (48 against 47, 51 against 51, 48 against 47). The operating point of `mct` at tt and in the third sample converged only through ngspice's transient fallback after gmin and source stepping failed, which signoff notes; the other runs of `mct`, `dc8` and `ota` found it directly. The transient starts in reset, so the nodes settle before the first frame, and the counts of both runs are within the row. An operating point alone of the CI's `mct` deck at tt failed gmin and source stepping in the same way, and a copy of it without the MOS gate loads of the delay stages converged by source stepping, so those loads make the operating point harder to find. Two other loads were tried in the same copy: an NMOS gate alone, and MOS devices with their gates on the rails and their channels on the stage's node (NMOS gate on vdd, PMOS gate on vss). With either, the operating point converged by dynamic gmin stepping. The second gave delays of 1.07 / 1.08 ns at tt, 1.22 / 1.29 ns at ss_cold and 1.20 / 1.06 ns at ff_hot at 1.4 x 1.4 um each; it is not built into `phase_gen` yet. `edges` ran through at all three corners (below).

`mct` now runs at reltol 1e-3 against the common 1e-4 (commit 5d215f6). Copies of the CI's `mct` decks of commit a0e998a at tt, ss_cold and ff_hot with only that option changed, run side by side outside CI with three other runs on the machine, each took about 11 minutes and counted 47, as at 1e-4. Their static ratios were 0.72756, 0.73478 and 0.71755 against 0.72794, 0.73479 and 0.71756, so the ideal counts stayed 47, 48 and 46, and the integrator's range in each half moved by at most 6 mV (tt, the second half's minimum 0.463 V against 0.469 V), against a step of about 175 mV a reference charge. The mismatch samples were not run at 1e-3 outside CI. At 1e-3 the operating point at tt converged by gmin stepping, and in the CI run of commit 5d215f6 every `mct` run found its operating point without the transient fallback, with the same counts as the CI run of commit a0e998a (samples 1, 0 and 1 off).

## Conversion power

`power` measures one conversion frame at tt in two transistor runs that go side by side, one ngspice thread each, and adds their supplies. The held logic adds its leakage from an operating point with its reset held.

| run | contents | supplies measured |
| --- | --- | --- |
| core | the whole analog core (extracted DAC, every other block from its schematic) with the controller in d_cosim | core (vdd), reference |
| logic | the synthesised conversion logic and the held logic's clock gate as kit cells, every net with 0.5 fF plus 1.0 fF a pin of wire, driving `phase_gen`'s inputs as in the core; `cmp` is the frame's known decisions from a PWL source through a kit buffer, 3 ns after each strobe; the clock reaches it through one sg13g2_buf_4 on the logic's supply | logic (vddl) |
| held | the held logic's kit cells at their operating point, reset held, KLU | held logic |

The frame converts 0.6669 V, which is code 682 (1010101010) at tt. Every trial after the first is kept or cleared in turn, so the SAR register, the plate codes and the bottom plates switch as for a busy input, and the input lies half an LSB from both transitions of its code, so a small offset cannot change the pattern. The core run must convert within one code of 682 and the logic run exactly to 682, or the bench fails. The earlier input, 0.3695 V, had been chosen only to keep clear of a solver stop. Reset is released at 60 ns, after the first falling clock edge, because Icarus applies an asynchronous reset only on an event: with the release before any clock edge the controller in d_cosim stayed unknown and never strobed.

The split was checked once against the whole frame in one deck (`make power-whole`), both on commit a8f22ed with 0.7 fF a pin, the default solver for the logic and the clock straight from the source:

| figure (uW) | two runs | one run |
| --- | --- | --- |
| core | 15.64 | 15.78 |
| reference | 1.35 | 1.34 |
| conversion logic | 35.94 | 36.49 |
| held logic | 0.19 | 0.19 |
| total | 53.11 | 53.79 |

The two runs read 1.3 % below the one run, 1.5 % on the logic. The core run took 44 s and the logic run 45.3 minutes, with three to five other runs on the machine; the one run took 58.9 minutes beside them. Copies of the logic run on KLU took 27.3 minutes with the logic current within 0.04 % of the default solver's, so the logic run uses KLU (KLU's pivot order only failed with the extracted DAC in the deck). KLU with a 10 ns largest step took 24.7 minutes and read 0.15 % lower, and was not taken.

With the estimate at 1.0 fF a pin the two runs read 53.78 uW (logic 36.60 uW, `signoff sim` on commit 90e1226). The logic's clock then came straight from the bench's source through its 50 Ohm, so the charge of the clock pins and wire came from the source and not from vddl. Now it passes one sg13g2_buf_4 on the logic's supply, as the root of a clock tree, and the CI run of commit cd1f9f1 read 57.81 uW: core 15.64, reference 1.35, conversion logic 40.63 and held logic 0.19 uW, code 682 in both runs, in 1852 s on a loaded machine.

The wire estimate was checked against the routed controller of the `flow` bench (`signoff sim signoff/thusar.toml flow` on commit 90e1226), over the same nets of the conversion logic, with the pin counts of the routed netlist:

| nets | routed wire | 0.5 fF + 0.7 fF a pin | 0.5 fF + 1.0 fF a pin |
| --- | --- | --- | --- |
| clock nets (52) | 299.1 fF | 174.4 fF | 238.0 fF |
| all (819) | 3254.3 fF | 2326.8 fF | 3148.5 fF |
| mean of the other nets | 3.85 fF | 2.81 fF | 3.80 fF |

The first estimate, 0.7 fF a pin, read the total 29 % and the clock nets 42 % low, so it rose to 1.0 fF a pin: 3 % under the routed total and 20 % under on the clock nets. The routed nets are not exactly those of the synthesised netlist, because the flow adds the clock tree's buffers (105 sg13g2_buf_4 in the whole controller) and resizes cells. The tree's buffers are not in the transistor frame (`power-clock-tree` in `signoff/pending`), and the flow bench's Liberty estimate of the routed controller stands beside the frame.

## Self-test count by half

The integrator's output at the 64 strobes of `mct` gives the charges of each half. In each half the output takes one step when no reference is taken and another when it is, so their difference is Q_ref/C_f and the step without the reference gives Q_MCT/Q_ref for that half. A fixed charge a cycle moves the two halves' ratios apart, and chopping cancels it when their mean equals the static ratio. Figures from `signoff sim signoff/thusar.toml mct` on commit 0c019be with a second static window added to the bench (not kept); its static ratios differ from the committed bench's by up to 0.2 %, and at ff_hot that moves the ideal count from 46 to 47.

| run | count | ideal count | static ratio | ratio, first half | ratio, second half | mean of halves | Q_ref/C_f (mV), halves |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 48 | 47 | 0.7281 | 0.6841 | 0.7764 | 0.7303 | 174.5, 176.8 |
| tt, sample 1 | 50 | 49 | 0.7614 | 0.7189 | 0.8071 | 0.7630 | 175.2, 177.4 |
| tt, sample 2 | 47 | 46 | 0.7167 | 0.6746 | 0.7590 | 0.7168 | 173.5, 173.6 |
| tt, sample 3 | 47 | 47 | 0.7274 | 0.6792 | 0.7791 | 0.7292 | 173.0, 170.6 |
| ff_hot | 48 | 47 | 0.7190 | 0.6516 | 0.8091 | 0.7304 | 175.4, 172.9 |

At tt and in the three samples the mean of the halves lies within 0.3 % of the static ratio, so chopping removes the fixed charge there, and the count stays 0 or 1 above the ideal count. At ff_hot the fixed charge is larger (0.079 of Q_ref a cycle against 0.046 at tt) and the halves differ, so their mean is 1.6 % above the static ratio. The first output of the second half also lies 90 to 140 mV below the mirror of the last output of the first half (tt, ff_hot and samples 1 and 2), a one-off charge at the flip of about 5 to 9 fC.

With the flip in a clock of its own (commit c6a4e7a), `mct` at ff_hot counts 47 against 46, with halves of 0.6517 and 0.8104 and a mean of 0.7311. The halves are as before, and the one-off step at the flip falls from 92 to 14 mV.

## Codes either side of the major transitions

`edges` converts six inputs 0.2 LSB below and above the transitions into codes 256, 512 and 768, placed from each corner's `dc8` gain and offset, and prints x - vcmh at every strobe. From `signoff sim signoff/thusar.toml edges` on commit a0e998a:

| corner | below and above 256 | below and above 512 | below and above 768 |
| --- | --- | --- | --- |
| tt | 255, 255 | 511, 511 | 767, 767 |
| ss_cold | 255, 255 | 511, 512 | 767, 768 |
| ff_hot | 255, 255 | 511, 511 | 767, 767 |

Where both inputs read the lower code, the transition lies more than 0.2 LSB above the one that the linear fit of the eight `dc8` codes predicts; the worst error of those eight codes after the fit is 0.65 LSB (tt). No code is more than one away from the code that the fit expects.

## Zero-step self-test

`isd0` runs the self-test with only the reference plate moving, once with S_X closed (index 10) and once with S_A (index 11), so every charge that the integrator takes comes from its own switches. The charge a cycle of each half and what is left of it after chopping, from `signoff sim signoff/thusar.toml isd0 --corner tt,ss_cold,ff_hot` on commit a0e998a (a count is Q_ref/64 of that corner):

| corner | setting | first half (aC a cycle) | second half (aC a cycle) | remainder after chopping | count |
| --- | --- | --- | --- | --- | --- |
| tt | S_X | -509.7 | -557.9 | 24.1 aC, 0.14 count | 0 |
| tt | S_A | -495.1 | -497.5 | 1.2 aC, 0.01 count | 0 |
| ss_cold | S_X | -272.6 | -278.2 | 2.8 aC, 0.02 count | 0 |
| ss_cold | S_A | -280.7 | -249.6 | -15.5 aC, -0.08 count | 0 |
| ff_hot | S_X | -671.7 | -935.3 | 131.8 aC, 0.85 count | 1 |
| ff_hot | S_A | -693.8 | -855.8 | 81.0 aC, 0.52 count | 1 |

Unchopped, a half's charge a cycle would move the count by 1.3 to 6.0 counts over the 64 cycles; chopping leaves a fraction of a count at tt and ss_cold. At ff_hot the two halves differ by 160 to 260 aC a cycle, and the remainder of 0.5 to 0.85 count reads as a count of 1, the same one count that `mct` reads above its ideal count there. On the MIM delay stages of commit 405c599 the same runs gave these figures within 4 aC. Each run took about 47 minutes with six to eight runs on the machine, and about an hour with up to fourteen.

## Bridge count

The bridge count is a self-test measurement of its own, index 12 of the test entry. S_X holds x at the integrator's virtual ground as in the MSB setting, S_RA holds a at vcm through the wake-up and the reset cycle and leaves it floating from the first counted cycle, and b3 steps from vref to ground and back, so its charge reaches x through the bridge. The controller runs it after the six MSB MCTs at power-up and after the ten MCTs under index 15, and computes the weights while it runs, so cal_ready comes 934 clocks after reset release (16 wake-up clocks and seven counts of 131). The count does not enter the weights. A half outside 11 to 19 ones raises cal_err at power-up and the nominal weights are restored.

S_RA is not closed in each phase 1. In `phase_gen` at tt, with p2_i and ra_i switching on the same clock edge, ra rises at 172.08 ns and rab falls at 171.95 ns, while ci falls at 172.18 ns and cib rises at 172.13 ns. S_RA would therefore pull a back to vcm while the C_f connect switch is still closed, and part of b3's charge would leave C_f again. With a floating through the count, a returns to its level whenever b3 does, and the only charge a cycle through the bridge is b3's. The same bench with S_RA closed in each phase 1 (a scratch copy, not kept) counted 29 against 30 on the same static ratio.

`bridge` measures the static ratio as `mct` does, with a floating together with the x-vg node, and then runs the count through the test entry. Its deck includes `benches/selftest.inc`, which it shares with `mct`, and its controller is `benches/mct_static.sv` with b3 as the precharge code, 0 as the step code and `FLOAT_A` set. The post script is that of `mct`.

From `signoff sim signoff/thusar.toml bridge --corner tt --out build/signoff/bridge-tt` on commit 9cc3a34 (the count path is the same in commit aafec5f, which only moved the count window), 12.6 minutes on a loaded machine:

| figure | value |
| --- | --- |
| b3 step on the x-vg node, `dv_step_mv` | -3.9385 mV |
| reference step, `dv_ref_mv` | 8.3871 mV |
| static ratio | 0.46959 |
| `count` (`count_ideal`) | 30 (31) |
| `count_err` | 1 |
| integrator at the strobes, first half | 0.507 to 0.672 V |
| integrator at the strobes, second half | 0.526 to 0.622 V |

The count reads 30, not the 23 that the bridge alone would give (b3's weight on x is 0.4977 of a unit from `lsbw`, against a reference of 1.374 units from the static ratio of `mct`). In the extraction a couples 2.47 fF straight to vg. In a conversion vg sits at vcm through S_P and that capacitance is part of a's load, but in the bridge count S_X joins vg to x, so it acts as a second bridge of about a quarter of the first. With it, the extracted network gives a ratio of about 0.45. The count therefore measures the bridge together with a's coupling to vg, which must be taken out, from the extraction, before the count can give the LSB segment's weight in a conversion. The count window is centred on the extracted figure (15.0 ones a half), and the controller testbench's model has the same coupling, so its ideal capacitors count 30 as well. `bridge` has not been run at ss_cold, at ff_hot or with mismatch.

The controller with the bridge count closes its routed flow (`make flow` on commit aafec5f, 12.3 minutes with ORFS on 3 cores beside other runs):

| figure | value |
| --- | --- |
| violations (DRC, antenna, electrical) | 0 (0, 0, 0) |
| setup and hold slack, slow | 1.054, 0.263 ns |
| setup and hold slack, fast | 3.772, 0.110 ns |
| Liberty power of the controller, typical | 99.72 uW |

The worst setup path at slow runs from `mod` through the count window into the clock gate of the weight registers, which load the nominal weights when the bridge count of a power-up falls outside its window. The sequencer no longer waits on the window, since every run ends in conversion, and its old worst path (0.593 ns in the CI run of commit c0e946a) is gone. The power bench was not run on this controller, whose conversion logic lost the two arithmetic modes of its sequencer.

## Crossed corners

The sign-off corners pair slow transistors with cold, low supply and worst-case passives, and fast ones with hot, best-case passives and either supply (`ff_hot` at 1.32 V, `ff_hot_lv` at 1.08 V). `benches/crossed.toml` adds the crossings that the specification's ranges allow, and `make crossed` runs each block's shortest bench there. None of this runs in CI.

| corner | process | vdd | temp | res, cap |
| --- | --- | --- | --- | --- |
| `ss_cold_hv` | ss | 1.32 V | -40 C | wcs |
| `ss_cold_rcbest` | ss | 1.08 V | -40 C | bcs |
| `ff_hot_rcworst` | ff | 1.32 V | 125 C | wcs |

Figures from `signoff sim benches/crossed.toml BENCH --corner CORNER`. The `ota` and `hold` figures come from commit 30e56b2 (chopped ISD, extracted DAC), the `comp` figures from commit 8bc542a (the comparators have not changed since), the `dc8` figures from commit a0e998a (the slimmer `phase_gen`; 0.4151, 0.5158, 0.6513 and 0.6729 LSB, the same to two decimals as on commits 30e56b2 and 3fb6e98 with the kit delay gates).

The `ff_hot_lv` column below was run while that corner was still a crossed one, and it is a sign-off corner now.

| bench, figure | ss_cold_hv | ff_hot_lv | ss_cold_rcbest | ff_hot_rcworst |
| --- | --- | --- | --- | --- |
| `ota`, `pm_deg` | 72.2 | 67.9 | 66.6 | 71.2 |
| `comp`, errors in its decision pattern | 0 | 0 | 0 | 0 |
| `comp`, `tres_ns` (0.1 mV) | 7.2 | 8.4 | 12.0 | 6.4 |
| `hold`, `diff_droop_lo_mv` / `_mid_` / `_hi_` | -0.01 / -0.04 / -0.09 | 17.7 / -0.01 / -4.35 | -0.01 / -0.04 / -0.10 | 1.36 / -0.02 / -1.96 |
| `dc8`, `max_err_lsb` | 0.42 | 0.52 | 0.65 | 0.67 |

What failed there:
- `dc8` found no operating point at ss and -40 C with 1.32 V, nor with best-case passives at 1.08 V, until the C_f flip drive got its `.nodeset` (see `doc/failures.md`). With it, both crossings convert within 0.65 LSB.
- `hold` at `ff_hot_lv` shows the leakage of x at its worst: x held 0.45 V below vcm (0.09 V) rises 18.1 mV in a frame through the off NMOS of S_X and S_R. `dc8` at the same corner still converts within 0.52 LSB, because x sits that far from vcm only during the first trials.
- The first cut of the chopped integrator was not yet in when `ota` was first run at the crossings (commit 8bc542a): its margin was 59.3 degrees at `ss_cold_rcbest`, where the integrate loop with S_A crossed over higher with best-case capacitors. The flip switches of the chopped integrator add series resistance to the C_f path, and the same corner gives 66.6 degrees since.
- `hold` on the schematic DAC stopped with a timestep too small at node vref at `ss_cold_rcbest`; on the extracted DAC it runs.

## Error model

The `model` bench's figures in the CI run of commit 2e12f3f, 200 seeded draws at each corner and at 125 C at each corner. INL is the largest of a draw at transition levels against a best-fit line over the inputs 0 to 1.0 V, at its 95th percentile over the draws, and SNDR is the 5th percentile.

| figure | tt | ss_cold | ff_hot | tt, 125 C | ss, 1.08 V, 125 C |
| --- | --- | --- | --- | --- | --- |
| `inl_cal_p95_lsb` | 0.545 | 0.507 | 0.684 | 0.540 | 0.527 |
| `inl_raw_p95_lsb` | 0.795 | 0.840 | 0.967 | 0.847 | 0.901 |
| `inl_cal_centres_p95_lsb` | 0.534 | 0.547 | 0.631 | 0.561 | 0.546 |
| `inl_cal_nominal_lsb` (no mismatch) | 0.211 | 0.238 | 0.418 | 0.149 | 0.209 |
| `sndr_cal_db`, median | 57.51, 57.88 | 50.06, 50.22 | 57.79, 58.21 | 57.53, 57.88 | 55.15, 55.43 |
| `estimate_spread_p95_lsb`, with an ideal ISD | 0.302, 0.319 | 0.387, 0.358 | 0.468, 0.392 | 0.348, 0.378 | 0.440, 0.445 |
| `mct5_count` (nominal capacitors) | 47 | 47 | 48 | 47 | 47 |
| `cx_ff`, `bridge_share` | 541.4, 0.806 | 592.8, 0.818 | 490.0, 0.792 | 541.5, 0.807 | 593.0, 0.820 |
| comparator, kT/C of x, kT/C of vcmh (uV rms) | 161, 95, 69 | 118, 79, 58 | 224, 115, 85 | 211, 109, 80 | 195, 104, 76 |
| tracking (uV rms), leakage (uV, largest shift) | 264, 78 | 1036, 18 | 102, 519 | 205, 353 | 454, 411 |

`clipped_share` and `cal_err_share` are 0 in every run, and the corrected full scale is 1015 LSB (1008 of the MSB weights, 15 of the LSB bits, less the pedestal of 8). Even with nominal capacitors the calibrated INL is 0.15 to 0.42 LSB, because each count carries up to half a count of quantization into its weight and the MSB carries differ by up to 3 % in the extraction (b8's carry is 14.94 mV against 14.69 mV for b4 at tt). The planted fault `bridge_one_size_short` takes `inl_cal_p95_lsb` to 1.81, 1.73 and 1.93 LSB at tt, ss_cold and ff_hot (CI run of commit 71edfb2, which gave the clean figures above again).

## Block runs for the error model

`python3 -m thusar.blocks` runs five short decks of the core at the corner it is given, each through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one ngspice thread each and three at a time. Every switch and code input of `phase_gen` comes from a logic level through 100 Ohm with a 1 ns edge, and the DAC is the extracted `cdac`. Any failed run, error line, failed measure or missing figure stops the command with a non-zero exit.

| block | what it runs | figures |
| --- | --- | --- |
| `dac` | 24 windows, each a small step about vcm: the reset switch holds the node while the code is preset, opens, and the code steps up and back 40 ns apart (half the difference of the two edges is the step). Major carries (a bit up, the bits below it in its segment down) in the conversion setting (x and a floating, LSB code 1000 under the MSB carries), in the MSB test setting (x and vg joined and floating, a held) and in the LSB test setting (a and vg joined, x held), each test setting with its reference step, and b3 through the bridge with a floating | `conv_mct0_mv` to `conv_mct5_mv`, `conv_lsb0_mv` to `conv_lsb3_mv`, `isd_mct0_mv` to `isd_mct5_mv`, `isd_ref_mv`, `lsb_mct0_mv` to `lsb_mct3_mv`, `lsb_ref_mv`, `bridge_b3_mv`, `bridge_ref_mv` |
| `integrator` | the MSB setting with the OTA on from the start: reset cycle, four cycles of the first half with the plates still, one cycle with the reference plate rising, the flip clock, four cycles of the second half; run twice, with and without that reference step | `fixed_h1`, `fixed_h2`, `fixed_h2_raised`, `flip_gain`, `flip_offset` (units of the reference step), `qref_mv`, `out_reset_v` |
| `hold` | x held 0.5 V below vcm, at vcm and 0.5 V above for 14 clocks with the comparator strobing | `hold_lo_mv`, `hold_mid_mv`, `hold_hi_mv` (change of x - vcmh), `hold_dx_v` |
| `noise` | `.noise` of a biased `sa_comp` replica, weighted by the integration window read from a strobe of the core's comparator (the method of `comp`) | `comp_noise_uv`, `comp_tint_ns` |
| `tracking` | a 0 to 1.0 V sine of 490.196 kHz through 1 kOhm onto the MSB plates in the track setting, fitted over one period from 1 us with a gain, a delay and an offset | `track_residual_uv`, `track_peak_uv`, `track_delay_ps`, `track_gain` |

The integrator figures follow the count's sense of `thusar.isd.count`. The count's state is s/Q_ref in the first half and -s/Q_ref in the second, with s = out - vg at the end of phase 2, so a fixed charge reads `fixed = -(change of s a cycle)/Q_ref` in both halves, and `isd.count(ratio, 1, fixed=fixed_h1, fixed_second=fixed_h2)` is the ideal count with them. Through the flip the state goes from b to `flip_gain` b + `flip_offset`, from the two runs. `qref_mv` is the size of the reference step, Q_ref/C_f. `fixed_h2` is taken with the state near the reset level, where the count keeps it, and `fixed_h2_raised` with the state about 1.5 Q_ref above it, after the reference cycle. The tracked quantity is sum 2^k (v(b_k) - vdd/2) / 63 over the MSB plates. Subtracting the node vcm instead read a delay of 14.2 ns at tt, about 20 mV of ripple that the plates' current puts on the divider, which x and vcmh both take at the sampling instant.

Figures from `signoff sim signoff/thusar.toml blocks --corner CORNER` on commit 662453b at tt and ff_hot. The ss_cold column and ss at 125 C (`--corner ss_cold --at temp=125`) come from commit e763770, whose blocks other than `dac` are the same. The `dac` figures are those of the `model` bench (`signoff sim signoff/thusar.toml model --samples 0`, commit 6f2d760), with the windows above. The first `dac` deck stepped every bit alone from vcm and read the MCT 5 ratio from the sum of the steps, 0.807 at tt (`doc/failures.md`).

| figure | tt | ss_cold | ff_hot | ss, 1.08 V, 125 C |
| --- | --- | --- | --- | --- |
| `conv_mct0_mv` to `conv_mct5_mv` | 14.691, 14.600, 14.654, 14.710, 14.937, 14.482 | 14.759, 14.674, 14.724, 14.776, 14.985, 14.565 | 14.610, 14.509, 14.570, 14.632, 14.880, 14.382 | 14.754, 14.670, 14.720, 14.772, 14.980, 14.561 |
| `conv_lsb0_mv` to `conv_lsb3_mv` | 0.9175, 0.9160, 0.9082, 0.9165 | 0.9308, 0.9300, 0.9226, 0.9302 | 0.9000, 0.8991, 0.8911, 0.9004 | 0.9304, 0.9289, 0.9215, 0.9293 |
| `isd_mct0_mv` to `isd_mct5_mv` | 6.239, 6.200, 6.223, 6.247, 6.332, 6.160 | 6.583, 6.553, 6.573, 6.591, 6.671, 6.511 | 5.884, 5.850, 5.875, 5.899, 5.986, 5.826 | 6.426, 6.392, 6.413, 6.435, 6.513, 6.352 |
| `isd_ref_mv` | 8.4449 | 8.9443 | 7.9304 | 8.7187 |
| MCT 5 ratio, the model's count | 0.7294, 47 | 0.7280, 47 | 0.7347, 48 | 0.7285, 47 |
| `lsb_mct0_mv` to `lsb_mct3_mv`, `lsb_ref_mv` | 9.030, 9.043, 8.992, 9.019, 12.313 | 9.698, 9.709, 9.659, 9.687, 13.254 | 8.326, 8.344, 8.303, 8.368, 11.323 | 9.388, 9.402, 9.359, 9.406, 12.825 |
| `bridge_b3_mv`, `bridge_ref_mv` | 3.8602, 8.4474 | 4.0474, 8.9274 | 3.6614, 7.9384 | 3.9477, 8.7207 |
| `fixed_h1`, `fixed_h2` | 0.0456, 0.0459 | 0.0229, 0.0229 | 0.0781, 0.0801 | 0.0343, 0.0354 |
| `fixed_h2_raised` | 0.0530 | 0.0284 | 0.0962 | 0.0548 |
| `flip_gain`, `flip_offset` | 1.357, 0.136 | 1.302, 0.087 | 1.419, 0.184 | 1.293, 0.100 |
| `qref_mv`, `out_reset_v` | 175.70, 0.5995 | 175.41, 0.5396 | 175.67, 0.6589 | 174.42, 0.5393 |
| `hold_lo_mv`, `hold_mid_mv`, `hold_hi_mv` | 0.007, -0.047, -0.423 | -0.015, -0.016, -0.138 | 2.118, -0.050, -3.654 | 3.093, 0.023, -0.996 |
| `hold_dx_v` | 0.4986 | 0.5009 | 0.4957 | 0.5007 |
| `comp_noise_uv` (`comp_tint_ns`) | 149.3 (5.44) | 109.8 (8.68) | 206.4 (4.41) | 180.8 (9.59) |
| `track_residual_uv`, `track_peak_uv` | 263.5, 500.5 | 1035.5, 3386.4 | 101.8, 153.5 | 454.1, 955.2 |
| `track_delay_ps`, `track_gain` | 1304, 0.99986 | 1989, 0.99975 | 1114, 0.99987 | 1836, 0.99978 |

The ideal count is `isd.count` of the ratio with `fixed_h1` and `fixed_h2`. Against the other benches at the same corner:
- `flip` (`signoff sim signoff/thusar.toml flip lsbw --corner tt`, then `--corner ss_cold,ff_hot`, whose decks these commits leave unchanged) reads a gain through the flip of 1.3705, 1.2782 and 1.4291 at tt, ss_cold and ff_hot, within 1 to 2 % of `flip_gain`. Its fixed charge a cycle is +0.62, +0.27 and -3.23 mV of s, where the blocks read -8.01, -4.02 and -13.73 mV (`fixed_h1` times `qref_mv`). Its switches are driven by ideal sources with 0.2 ns edges and without `phase_gen` or the modulator's strobe. The halves of `mct` (Self-test count by half) give 0.044 and 0.048 at tt and 0.067 and 0.090 at ff_hot, and `isd0` gives -509.7 aC a cycle in the first half at tt, about -8 mV on C_f, so the blocks agree with the controller's own runs in sign and size.
- `lsbw` reads LSB weights of 0.4977, 0.2486, 0.1245, 0.0622 at tt (0.5029 to 0.0629 at ss_cold, 0.4915 to 0.0614 at ff_hot). The conversion carries give b3 over b4 as 7.327 / 14.691 = 0.4987 at tt, 0.2 % above it.
- The MCT 5 ratio of the carries reads 0.7294, 0.7280 and 0.7347 at tt, ss_cold and ff_hot against the static ratios of `mct`, 0.7276, 0.7348 and 0.7176. The `mct` deck steps the MCT code down and the reference up from one floating level and takes its drift as linear from a window before the steps, where the block steps both up from vcm and takes the drift out with the return. At ff_hot the node drifts by 2.0 mV in 100 ns, a third of a step, so the two methods differ most there, and the model counts 48 against the transistors' 47.
- The first deck's single MSB steps of the test setting did not add up to the MCT 5 step (-6.82 mV against -6.15 mV at tt), although a linear network would give the sum. Each rose from vcm by up to 0.2 V, over which the node's capacitance changes, so the windows now step only major carries, a unit or less.
- `hold` drifts over 14 clocks where the `hold` bench reads nine, and agrees at ff_hot after that scaling (1.38 and -2.35 mV over nine clocks are 2.15 and -3.66 mV over 14).
- The tracking residual is mostly second harmonic at tt (331 uV amplitude, 264 uV rms in all) and spreads over the second to sixth harmonics at ss_cold (1.04 mV rms). It is above the 0.15 mV of the noise budget at every corner but ff_hot.

Run times of the whole command, three runs at a time on a machine shared with other work:

| corner | whole command | `dac` | `integrator` (two runs) | `hold` | `noise` | `tracking` |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 216 s | 109 s | 198 s | 191 s | 87 s | 23 s |
| ff_hot | 185 s | 100 s | 183 s | 159 s | 82 s | 24 s |
| ss_cold (commit e763770) | 231 s | 101 s | 229 s | 185 s | 122 s | 40 s |
| ss at 125 C (commit e763770) | 241 s | 112 s | 218 s | 212 s | 113 s | 26 s |
