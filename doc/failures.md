# Design failures

Each failure met while designing, with its cause and the fix now in the design.

## Whole converter

- **No operating point in the converter benches.** Before the controller's reset reaches the switches, every control input of the core is 0, so S_R, S_RA and S_P are all open and x, a and vg float on capacitors alone. ngspice returned NaN on every node. Fix: `rshunt=1e12` in the sign-off options, 1 TOhm from every node to ground (0.6 pA at x, far below the 30 pA leakage budget).
- **The self-test bench took over 25 minutes at tt.** The modulator strobe was cut by a chain of 24 kit delay gates, and every stage added an edge to simulate in each cycle (six time points a nanosecond through the whole test). Fix: the cut is an rppd-MIM delay into one kit inverter (7.5, 9.8 and 6.1 ns at tt, ss_cold and ff_hot), and the benches step at 2 ns at most.
- **Timestep too small in `dc8` at 4.85 us.** With the transient error tolerance of the XSPICE bridges raised to 7 (xtrtol) and a 2 ns maximum step the run stopped in the fifth conversion. Either setting alone ran. Fix: the default tolerance for XSPICE devices is kept.
- **Every count read failed in `mct`.** ngspice's control language takes `>` inside `let` as an output redirect. Fix: comparisons use `gt`.
- **The static charges of `mct` came out ten times too large.** They were first read as the charge through an ammeter in the vcm line with x and vg held at vcm. The vcm generator recovers with a time constant of about 170 ns, longer than the two-clock windows, so most of each step's charge had not yet passed the ammeter and the reset transient was still decaying. Fix: x and vg are joined by S_X and left floating with the OTA off, and the ratio of the two voltage steps (MCT code, then reference plate) gives the charge ratio whatever the node's capacitance. The ammeter is gone. The node's leakage drift (about 1.3 mV/us at tt) is read before the steps and subtracted.
- **DC error at ff_hot.** `dc8` gave 2.37 LSB at ff_hot (0.58 at tt, 1.39 at ss_cold), worst just above the major transitions at 256 and 992. The hold capacitor on vcmh was an 80 um2 thin-oxide NMOS gate, which leaks about 12 nA through the oxide at 125 C, so vcmh fell 0.73 mV a clock once S_R opened and early and late decisions of a frame saw different thresholds. Narrowing S_X and S_R (2/4 um and 1/2 um) first moved the error only from 2.50 to 2.37 LSB, and the comparator was wrongly suspected from the `edges` run. Fix: C_h is a 1.0 pF cap_cmim, and the devices on vcmh copy those on x scaled by C_h/C_x (an S_R copy for the settling, an off S_X copy for the leakage). `dc8` on the schematic DAC then gave 0.42, 0.66 and 0.53 LSB at tt, ss_cold and ff_hot, and x and vcmh drift within 0.04 mV of each other over a frame with x at vcm (`hold` at ff_hot: 0.44 and 0.49 mV).
- **x leaks towards vcm far from it (open).** With x held 0.45 V below or above vcm for a whole frame, x - vcmh moves by 1.4 and -2.3 mV at ff_hot (`hold` on the extracted DAC) and by 17.7 and -4.4 mV at ff, 125 C and 1.08 V (crossed corner `ff_hot_lv`), against 0.2 mV aimed for. A frame holds x that far from vcm only for its first one or two trials, so `dc8` stays within 0.7 LSB at the three sign-off corners, but the mirror on vcmh sits at vcm and cannot follow a current that depends on x. Operating points of the off devices on x at ff_hot (S_X and S_R together, 3 um of NMOS and 6 um of PMOS at 0.4 um, far side at vcm), as current into x against x at vcm: at vcm - 0.49 V the NMOS channel adds 0.73 nA (gate at 0 V, source at x) and the PMOS drain junctions to their n-well 0.34 nA; at vcm + 0.5 V the PMOS junctions give 0.46 nA less and the NMOS 0.02 nA less. The PMOS body current does not move with its gate (1.214 nA with the gate at 1.32 V, 1.208 nA at 0.9 V), so it is junction leakage, not gate-induced drain leakage, and a longer channel does not reduce it. Above vcm the conversion comparator's input gate adds the rest while it evaluates. Trials at ff_hot, each a copy of the `hold` run of commit 62c6cab changed in one place (not kept):
  - Conversion comparator strobed for 8 ns instead of the clock's low half (34.7 ns): 1.68, 0.00 and -0.65 mV below, at and above vcm. The input gate's share goes; below vcm it had partly offset the switches' leakage.
  - The NMOS gates of S_R and S_X held at -0.2 V while off (an ideal source): 1.38 to 0.59 mV below vcm. The run stopped at 1.56 us on a timestep too small at the ideal source's step, after the first window.
  - Both: 0.53, 0.00 and -0.67 mV. What is left, about 0.5 mV either way, is mostly the PMOS junctions on x.
  The fix needs three parts, none built: a cut conversion strobe (as the modulator's, but long enough for 0.1 mV at ss_cold, where `comp` resolves in up to 12 ns), an NMOS gate drive below ground for S_R and S_X while x holds, and less PMOS drain area on x (a shared drain between two fingers, or narrower PMOS where the NMOS can carry the settling).
- **No operating point at ss_cold after the C_f flip came in.** `dc8` and `mct` at ss_cold stopped before their first time step: dynamic and true gmin stepping, source stepping and the transient operating point all failed, where the same decks had converged at ss_cold before the flip. Operating-point runs of the `dc8` deck at ss_cold, each changed in one place, found the cause: with the schematic DAC in place of the extraction, or with the four flip switches replaced by wires, it still failed; with the flip drive's kit cells in `phase_gen` taken out as well, it converged. Fix: a `.nodeset` in `benches/ctrl.inc` starts the flip drive's nodes in the state that reset gives them, and the operating point converges at ss_cold with the whole design. `dc8` at ss_cold then gave 0.51 LSB on the extracted DAC (`signoff sim`, commit 3494c6d with the `.nodeset`). The CI run of commit 3494c6d was made before this fix, so there `dc8` and `mct` at ss_cold stopped without a figure. A drive from two rppd-MIM delays instead of the kit delay chains also converges (tried on a branch, not taken in). The `.nodeset` names five nodes, but ngspice applies it to the three inside `phase_gen` (f1, f2 and fln) and ignores xcore.xpg.stb and xcore.xpg.fl with a warning, since those are ports of `phase_gen` and carry the names xcore.stb and xcore.fl; the three were enough.
- **The edges bench stopped at ss_cold with MIM delay stages.** The first cut of the slimmer `phase_gen` (commit 405c599) loaded each delay stage with a 5 x 5 um MIM. `edges` at ss_cold then stopped at 783.9 ns with a timestep too small, with no node named, while the conversion comparator resolved a 14 mV input; the kit delay gates had run through (commit 9601da8). A copy of the deck run to 790 ns with every delay-stage MIM replaced by an ideal 42.05 fF capacitor (the MIM's value at that corner) ran through, so the trigger was the 55 mOhm that the kit's MIM model puts in series with the plate, not the delay. Fix: the stages load about 35 fF of NMOS and PMOS gate instead (commit a0e998a), and a copy of the deck with them ran through the same instant.

## Integrator

- **Phase margin of the autozero loop in the S_A setting.** With a on vg the load is about three times lighter than with x, the autozero loop crossed over near 140 MHz and no OTA within the current budget kept 60 degrees there. Fix: `isd_sw` switches about 440 fF onto the OTA output during autozero only, recharged to vcm in phase 2.
- **OTA gain at ff_hot.** A plain folded cascode reached about 57 dB. Fix: the output NMOS cascode is gain-boosted.
- **PMOS current in the kit model.** A single sg13_lv_pmos wider than about 15 um carried a tenth of the expected current (34 um). Fix: every PMOS finger is 5 um or less, with m for more.
- **Settling at ss_cold.** The on-resistance of S_X at 2/4 um against x leaves 1.45 mV on the integrator output at the strobe (0.51 mV at 3/6 um). S_X was widened, then narrowed again for the leakage of x (see DC error at ff_hot). Only the decision sees this residue, because the charge has settled by the end of phase 2.
- **The self-test count is three low.** `mct` at tt counts 44 where an ideal ISD on the statically measured charge ratio (0.7206) counts 47. The zero-step run shows why: the integrator loses about 520 aC a cycle (2.5 counts over 64 cycles) with the plates still and with or without the modulator comparator clocked. The autozero switch gives about 360 aC of it and the C_f connect switch about 150 aC. Attempts, each a zero-step run at tt: C_f connect switch at 0.3 um instead of 1 um, -417 aC; autozero switch and its replica at 1 um, -337 aC; both, -257 aC; autozero dummies at a quarter of the switch, -185 aC; full-size dummies, -417 aC; no dummies, -306 aC (1 um) and -538 aC (2 um). Every change that helped cost phase margin: the C_f connect switch at 0.5 um drops the integrate loop with S_A to 51 degrees at ss_cold, and the autozero switch at 1 um to about 60. The injection of the autozero switch splits unlike that of its replica, because one side sees the OTA output and the other the vcm generator. Fix: the 64 cycles run as two halves of opposite sense with C_f flipped between them (four flip switches in `isd_sw`, their break-before-make drive in `phase_gen`, the chopped sequence in the controller), so a fixed charge a cycle cancels. In the CI run of commit 3494c6d `mct` counted 48 against 47 at tt and 1, 1 and 0 counts off in the three mismatch samples.
- **The self-test count read 2 high at ff_hot.** With the chopped sequence `mct` counts 48 where the static ratio (0.7176) gives 46 at ff_hot, in both configurations (CI run of commit 3494c6d, and again in a `signoff sim` run of the same deck with a longer static window). The integrator output at the 64 strobes of that run shows why. In the first half the output steps +114.3 mV when no reference is taken and -61.1 mV when it is, so the MCT charge is 0.652 of the reference charge there. In the second half the steps are -139.9 and +33.0 mV, so it is 0.809. The fixed charge a cycle is therefore about 0.079 of the reference charge (about 0.8 fC), nearly twice what the first cut lost at tt, and chopping leaves the difference between the halves: their mean, 0.7305, is 1.7 % above the static ratio. The flip adds a one-off step as well: the first output of the second half lies 92 mV (about 5 fC on C_f) below the mirror of the last output of the first half about vcm. The flip itself is the source. A deck that integrates one cycle, flips C_f and integrates another (`benches/flip.sp` on branch `flip`, commit c6a4e7a, run with the flip in phase 1 as in this design) shows that the flip keeps only 0.29, 0.37 and 0.24 of the state at tt, ss_cold and ff_hot, with an offset under 0.5 mV. C_f floats on both sides during the swap, and the capacitance of fo (four 4 um flip switches and the C_f connect switch, about as large as C_f itself) shares the charge of the plate that joins it. The ideal chopped ISD of `thusar/isd.py` with the two halves' charges counts 47, and with a one-off charge of 0.3 to 0.6 of the reference charge at the flip, 48, as the transistors do. The static ratio also lies 0.13 % below the ratio where the ideal count becomes 47, so the quantisation is at its worst there. Attempts on the flip, each run with `benches/flip.sp` at tt, ss_cold and ff_hot:
  - The C_f reset switch pulsed between the two pairs, so that fo joins at the reset level (ff_hot only): gain 0.50, offset 7.2 mV from the reset switch.
  - The flip made while C_f stays in the integrating loop (connect switch closed, autozero open), so that the OTA drives fo and only the plate that lands on vg carries its parasitic charge: gain 1.36, 1.24 and 1.42.
  - The same with 1 um flip switches: gain 1.08, 1.04 and 1.09, but the S_A integrate loop then has 50.7 degrees of margin at ss_cold (`ota`), below the 60 of `ota_pm`.
  - The flip in a clock of its own between the halves, phase 2 held and the plates still, with the 4 um switches (commit c6a4e7a; 131 clocks an MCT, cal_ready at 884 clocks, testbench 0 failures): gain 1.37, 1.28 and 1.43, offset under 1.6 mV.

  Fix: the last of these. `mct` then counts 47 at tt, ss_cold and ff_hot against ideal counts of 47, 48 and 46 (`signoff sim` on commit c6a4e7a), and 49, 46 and 48 in the three mismatch samples against 49, 46 and 47. At ff_hot the halves still differ as before (0.652 and 0.810 of Q_ref), so the count sits 1 above its ideal there.
  A smaller fixed charge a cycle would remove what is left, since its state dependence is what chopping cannot remove.
- **Checking the static reference of `mct`.** The count is judged against the ratio of the floating x-vg node's two voltage steps. The same steps were also read as charges into the node held on vcm by an ideal integrator (runs of the static window alone, commit 0c019be with a held window added, not kept). The held charges gave a ratio of 0.693 at tt against 0.728 floating. The difference is the charge that the MSB lines couple onto a (b8 to a is 0.32 fF in the extraction). It flows through S_RA into vcm and so into the held reading, but never into C_f, because the integrator holds a on vcm through S_RA too. With it taken out, the held charges give 0.725, within 0.4 % of the floating steps. An ammeter on vcm, integrated in the control language, read 0.696 and 0.732 on two paths into the same node, because the current spikes of the plate edges are too sharp for it, so it is not used. Holding vcm ideal through the floating window moved the ratio by at most 0.04 % (0.7278, 0.7294 and 0.7179 at tt, ss_cold and ff_hot). The bench keeps its floating reading.
- **Loop gain read high.** Voltage injection alone at the OTA input overstated the margin by 3 to 12 degrees, because the gate does not dominate the vg impedance. Fix: the `ota` bench uses double injection (voltage and current runs).

## Comparators

- **Offset from the previous decision.** With the StrongARM tail left floating in reset, its voltage depended on the previous inputs. Fix: the tail is precharged to vdd, so the pair is off and its gate charge is the same before every strobe.
- **Hysteresis.** The output SR latch loaded the two latch nodes differently depending on its state. Fix: inverters between the latch nodes and the SR latch.

## Controller

- **A stuck modulator passed the count window.** With the chopped sequence a modulator stuck at 0 or at 1 counts exactly 32, inside the first window of 30 to 62. Fix: each half is checked on its own against 15 to 31 ones, and a count outside raises cal_err.
- **Verilator saw 1027 failures after the split.** The gated held registers never saw the reset, because a two-state start gives the asynchronous reset no edge. Fix: the testbench asserts reset with an edge.
- **The bridge count's S_RA would have raced the C_f connect switch.** S_RA closed in every phase 1 and opened in phase 2 was the first sequence. Both controls leave the controller on the same clock edge, and in `phase_gen` at tt ra rises 0.10 ns and rab falls 0.22 ns before ci falls (0.17 ns before cib rises), because ci passes one more gate. S_RA would then start to pull a back to vcm, about 0.4 V away, while C_f is still in the loop, and take part of b3's charge back out of C_f in both halves, a loss that chopping does not cancel. Fix: S_RA holds a at vcm through the wake-up and the reset cycle and stays open while the bridge count counts, so a follows b3 back to its level in every phase 1. Attempts:
  - `phase_gen` alone with p2_i and ra_i switched on the same edge (scratch deck, tt): the edge times above.
  - `bridge` at tt on a scratch copy of commit aafec5f with S_RA closed in each phase 1 (15.2 minutes): count 29, where the committed sequence counts 30 and the same static ratio gives 31, and the integrator's second half reached 0.696 V at a strobe against 0.622 V.
- **The bridge count read 30 where the bridge alone gives 23.** The first window of the bridge count, 8 to 15 ones a half, was set about 11.6 ones a half, from b3's weight on x (0.4977 of a unit in `lsbw`) against the reference. `bridge` at tt counted 30 against an ideal count of 31 on a static ratio of 0.4696, so a healthy converter would have sat at the window's upper edge and left it at ff_hot, where the fixed charge a cycle moves a half by up to 2.7. The extraction couples a to vg by 2.47 fF. S_X joins vg to x in the bridge count, so that coupling acts as a second bridge of about a quarter of the first, where in a conversion S_P holds vg at vcm. Fix: the window is 11 to 19 ones a half about the extracted 15.0, and the testbench's model has the coupling. Attempts:
  - Window from the bridge alone, 8 to 15 (commit 9cc3a34).
  - `bridge` at tt on commit 9cc3a34: count 30, ideal 31.
  - `lsbw` at tt again on the same layout: b3 weighs 0.4977 of a unit, as before, so the bridge itself had not moved.
  - The extracted network with a's coupling to vg gives a ratio of about 0.45, most of the difference.
- **A failing controller bench was no catch for signoff.** `make rtl-bench` stopped when the testbench ended on its fatal error, so signoff saw a bench without a figure, which counts as a crash, not as a failed row, and the planted fault was not caught (`signoff run --only faults` on a scratch copy with that fault alone). Fix: `make rtl-bench` runs both simulators whatever they find, removes their old logs first and reads `failures` from the new ones, so a failed check is a figure and a bench that does not build still stops. The same run then caught the fault, with 322 failed checks in `rtl_bench`.
- **The testbench's walk through an MCT sequence did not end in Icarus.** A `break` out of a `forever` loop inside the walk task was not taken, and the walk began MCT 5 again until the bench was stopped after 12 minutes. Fix: a `for` loop whose end condition ends the walk.
- **Synthesis of the split controller.** `read_slang` flattened the hierarchy (fixed with `--keep-hierarchy`), an instance named `cell` clashed with a SystemVerilog keyword, and renamed modules left instances on their old names until `chtype -map` mapped them.

## Error model

- **The model counted 52 where the transistors count 47.** Its first DAC run stepped each MSB bit of the test setting on its own from vcm and summed the steps for MCT 5, as the hardware's weights are built. b9 alone moves the floating x-vg node by about 200 mV, over which the node's capacitance changes (junctions on x, the OTA's input pair), so the single steps are not charges: their sum for MCT 5 was -6.82 mV against -6.15 mV for the code step itself, and the ratio 0.807 against 0.728 (`signoff sim signoff/thusar.toml mct --corner tt`, commit b18fac4, `model_err` 5). Fix: the DAC block measures every charge as a small step about vcm, one major-carry transition (a bit up, the bits below it down) or the reference plate in a window of its own, and the model builds the weights from the carries as the controller does. The model then counts 47 at tt.
- **The carries of the test settings read 2 % off.** The first windows released the node 90 ns after the code's preset. The preset's charge pulls vcm, which recovers over about 60 ns, and a (held at vcm by S_RA) couples that through the bridge into the floating node, which drifted by 0.2 mV in 35 ns while the reference step is 8.4 mV; the ratio of MCT 5 read 0.745. Fix: the test-setting windows hold their reset 400 ns after the preset. The ratio then read 0.7316 against the `mct` static window's 0.7276, whose MCT step goes down and reference step up, where the block steps both up.
- **A linear drift correction left 14 % of the step at ff_hot.** At ff_hot the floating node drifts about 2 mV in 100 ns. Fix: each window steps the code and steps it back 40 ns later, and half the difference of the two edges is the step, so a drift that is linear over the 80 ns drops out.
- **The hold block stopped at tt and 125 C.** The run of `sndr_cal` at tt and 125 C stopped at 1.85 us with a timestep too small at vref. Copies with a largest step of 0.5 ns and with reltol 1e-3 both ran through and read 2.56, 0.02, -1.36 mV and 2.50, 0.09, -1.31 mV. Fix: the deck steps at 0.5 ns at most.
- **The planted bridge fault was not caught at ff_hot.** In the CI run of commit 2e12f3f the fault's `model` run at ff_hot stopped: the DAC block's check failed a window whose drift over its 80 ns was more than half its step, and b3 through the one-size-short bridge stepped 3.19 mV with 1.61 mV of drift, so signoff saw no value rather than a failed row. In the clean run the same window drifted 0.44 of its 3.66 mV step. Fix: a window fails only on a drift over twice its step; the step and its return take a linear drift out whatever its size.
- **The bridge count overstates the LSB segment on x.** With S_X joining vg to x, a's coupling to vg adds its charge to the bridge's, so the count's charge over the MSB unit's is about 0.62 where b3 weighs 0.49 of a unit in a conversion. `thusar.linearity` took the count as b3's weight and read the INL of the model's draws 2.1 LSB off at p95. Fix: the linearity code takes the share of the count that is b3's weight on x (`bridge_share`, a figure of the drawn core that the model bench prints at each corner).
- **INL and SNDR after calibration missed at ff, 1.08 V and 125 C (open).** At `ff_hot_lv` the `model` bench gives 1.387 LSB of `inl_cal` at p95 and 53.99 dB of `sndr_cal` at p5 (signoff sim on the tree of commit 284d757), against 0.684 LSB and 57.79 dB at `ff_hot`. Its hold block moves x - vcmh by 24.7 mV with x 0.49 V below vcm and by -6.8 mV above it, against about 1.4 and -2.3 mV at `ff_hot`, so a transition shifts by up to 3.17 mV, and nominal capacitors alone give 1.305 LSB. The low supply starts the first trials with x nearest ground, where the off NMOS of S_X and S_R leak most (the note on x leaking towards vcm, above). Fix: none yet. `mct` at the same corner counts 48 against an ideal 47 and the model 48, within its rows.

## Power bench

- **Timestep too small at 377 ns.** reltol had been loosened to 1e-3 for this bench alone (1330 kit cells of the controller), and ngspice stopped at node vref. Fix: the bench keeps the common 1e-4 and simulates one frame after the first valid code instead of two.
- **The held logic's operating point drew 1.88 mA.** Its outputs had been tied to a tie-low cell. Fix: port directions are read from the synthesised Verilog, and a tied output is refused.
- **Timestep too small at 556 ns on KLU.** KLU keeps the pivot order of the first time point for the whole run and reorders only on an exactly singular matrix. With the extracted DAC that order lost the precision that reltol = 1e-4 needs, and the frame stopped on a falling clock edge with trouble reported at clk (CI run of commit 3494c6d). Fix: the frame runs on the default solver, and the held logic's operating point keeps KLU.
  - ngspice names the first node in its own order that fails to converge. clk is the first node after the sources that changes in time, and nothing in the core moved at that instant.
  - Run to 600 ns, the default solver and KLU with `pivrel=0.1` both passed the edge, with supply currents within 0.1 % of the failed run's up to 555 ns.
  - On the default solver the frame then read 49.65 uW at tt (core 15.70, reference 1.29, conversion logic 32.48, held logic 0.19 uW, commit 5a5ce76) in 64 minutes. KLU with `pivrel=0.1` read the same within 0.02 % in 37 minutes.
- **The frame stopped on clock edges once the flip clock was in the conversion logic.** The synthesised netlist has no capacitance for its wires, so every logic net was loaded by its pins' devices alone, stiff on every clock edge. A copy of the frame deck of commit 81544b2 with 0.5 fF plus 0.7 fF a pin on each of its 707 logic nets ran through the frame at the same solver settings, where the same deck without them stopped at 270.41 ns. Fix: every net of the conversion logic carries an estimated wire capacitor from its pin count, and the frame runs as two simulations side by side (the core with the controller in d_cosim, the conversion logic alone as kit cells driven by the frame's known decisions). Both ran through on commit a8f22ed (0.7 fF a pin), and so did the whole frame in one deck (`doc/benches.md`). Attempts before the cause was found, each without wire loads:
  - CI runs of commits 62c6cab and 6e6f5d0: stop on the falling clock edge at 984.6 ns, timestep too small at vref, 36 ns before the end of the frame, after about 70 minutes. Between commits 5a5ce76 and 62c6cab only the conversion logic had changed (a fourth kit clock gate, for the 11 code_b registers).
  - 100 Newton iterations a time point: the same instant. A 0.5 ns largest step: 591.8 ns. The trapezoidal rule: 920.7 ns. KLU with 100 iterations: 448.9 ns. KLU with `pivrel=0.1`: 627 ns.
  - A copy that saved every node from 560 ns stopped at 591.77 ns, 0.34 ns into a rising clock edge. vref held 1.000 V and no core node moved by more than 0.3 mV over the last four points, while clk and the five clock gates moved and the logic returned up to 160 uA into vddl through the clock pins.
  - With ngspice's debug output on, the operating point showed a NaN solution on its first Newton attempts (also with the PSP induced gate noise off) and converged only by source stepping.
  - MIM delay stages in `phase_gen` (commit 405c599): 234.6 ns. The same with the MIMs' 55 mOhm series resistor taken out of the model: 627.4 ns, so that resistor was not the cause.
  - CI runs of commits a0e998a and 5d215f6: 270.4 ns, trouble at vref.
- **The clock's power read as nothing.** The logic run first counted the clock source's average current times vdd as the power of its clock net, and read 0.002 uW. The charge that the source puts on the clock pins on a rising edge comes back on the falling edge, so its average current is near zero, and with 1 ns edges into 50 Ohm the source also takes most of the energy back (a test deck with 1 pF read 2.8 uW against 20.2 uW of C V^2 f). Fix: the clock reaches the logic through one kit buffer on the logic's supply, which charges the clock net from vddl as a clock tree would.
- **The controller in d_cosim never strobed.** The core run of the split frame released reset at 5 ns, before the first clock edge, and the controller's registers stayed unknown: no strobe, and every bit cleared. Icarus applies an asynchronous reset only on an event, and the reset input starts low without one. Fix: reset is released after the first falling edge, so every register sees a clock edge while reset is low, and the frame starts on the second rising edge.

## Controller flow

- **The clock tree took half of the controller's Liberty power.** ORFS built the tree from sg13g2_buf_8, and the clock group drew 52.8 uW of 118.8 uW at typical with one frame's activity (`flow` on commit 7212b69). Fix: the tree may use sg13g2_buf_2 and sg13g2_buf_4 only (CTS_BUF_LIST), and the clock group then drew 32.7 uW of 98.2 uW, with the slack still positive at both corners.

## DAC layout

- **LVS refused the estimated wire loads.** The schematic's ideal capacitors have no layout counterpart. Fix: they are gone, and the benches simulate the extraction instead.
- **DRC.** The n-well ended flush with the n-tap strip (NW.e, extended by 0.6 um), the kit's 0.5 um NMOS put its gate via pad too close to source and drain (M2.b, drawn with `viagate 0` and Metal1 gate stubs), and via landings on a 0.51 um line pitch, a Metal5 shield grid at 4.08 um and slivers at the plane edge broke M2.b, M3.b, M4.b, M5.e and M4.a (0.6 um line pitch, 4.14 um array pitch, a wider plane).
- **a coupled 0.85 fF to x outside the bridge.** The x and a lines ran side by side on TopMetal2. Fix: a grounded line between them, 0.44 fF left.
- **Each MSB bit line coupled about 0.5 fF to x** through the gaps between rows, which made b4 6 % heavy as the yardstick of `lsbw`. Fix: the bottom-plate lines run on Metal3 under a grounded Metal4 plane; b4 is now within 0.2 % of a b9 unit.
- **`lsbw` read b0 3.4 % low.** Counting up from code 0000 took a to 1.35 V, where S_A and S_RA leak. Fix: the LSB code starts at 1000, as in a conversion.
- **`mct` timed out at 40 minutes.** The 64 ISD cycles simulate at about 350 s of ngspice a microsecond on this machine, on the extraction and on the schematic alike. The benches' time-outs were raised (`mct` 150 minutes).
