# Design failures

Each failure met while designing, with its cause and the fix now in the design.

## Whole converter

- **No operating point in the converter benches.** Before the controller's reset reaches the switches, every control input of the core is 0, so S_R, S_RA and S_P are all open and x, a and vg float on capacitors alone. ngspice returned NaN on every node. Fix: `rshunt=1e12` in the sign-off options, 1 TOhm from every node to ground (0.6 pA at x, far below the 30 pA leakage budget).
- **The self-test bench took over 25 minutes at tt.** The modulator strobe was cut by a chain of 24 kit delay gates, and every stage added an edge to simulate in each cycle (six time points a nanosecond through the whole test). Fix: the cut is an rppd-MIM delay into one kit inverter (7.5, 9.8 and 6.1 ns at tt, ss_cold and ff_hot), and the benches step at 2 ns at most.
- **Timestep too small in `power` at 377 ns.** With reltol loosened to 1e-3 for this bench alone (1330 kit cells of the controller) ngspice stopped at node vref. Fix: the bench keeps the common 1e-4 and simulates one frame after the first valid code instead of two.
- **Timestep too small in `dc8` at 4.85 us.** With the transient error tolerance of the XSPICE bridges raised to 7 (xtrtol) and a 2 ns maximum step the run stopped in the fifth conversion. Either setting alone ran. Fix: the default tolerance for XSPICE devices is kept.
- **Every count read failed in `mct`.** ngspice's control language takes `>` inside `let` as an output redirect. Fix: comparisons use `gt`.
- **The static charges of `mct` came out ten times too large.** They were first read as the charge through an ammeter in the vcm line with x and vg held at vcm. The vcm generator recovers with a time constant of about 170 ns, longer than the two-clock windows, so most of each step's charge had not yet passed the ammeter and the reset transient was still decaying. Fix: x and vg are joined by S_X and left floating with the OTA off, and the ratio of the two voltage steps (MCT code, then reference plate) gives the charge ratio whatever the node's capacitance. The ammeter is gone. The node's leakage drift (about 1.3 mV/us at tt) is read before the steps and subtracted.
- **DC error at ff_hot.** `dc8` gives 2.50 LSB at ff_hot (0.73 at tt, 1.52 at ss_cold), worst at 0.25 V (+2.4 LSB) and at 0.9 and 0.98 V. The floating x leaks 0.77 nA at ff_hot even at vcm, mostly junction and gate-induced drain leakage that scales with the width of the devices on x and not with their length. S_X went back from 3/6 um to 2/4 um and the x side of S_R from 2/4 to 1/2 um (0.3 nA at 1/2 and 1/2), which moved the error only to 2.37 LSB. The row stays open; the remaining cause is not found yet. The `edges` run at ss_cold points at the conversion comparator: around code 512 it kept bit 0 with x 0.98 mV above vcmh in one conversion and cleared bit 1 at 1.08 mV in the same one, so its threshold in the converter moves by about 1 mV from strobe to strobe, where the comparator bench alone gives 0.1 mV resolved in 12 ns.

## Integrator

- **Phase margin of the autozero loop in the S_A setting.** With a on vg the load is about three times lighter than with x, the autozero loop crossed over near 140 MHz and no OTA within the current budget kept 60 degrees there. Fix: `isd_sw` switches about 440 fF onto the OTA output during autozero only, recharged to vcm in phase 2.
- **OTA gain at ff_hot.** A plain folded cascode reached about 57 dB. Fix: the output NMOS cascode is gain-boosted.
- **PMOS current in the kit model.** A single sg13_lv_pmos wider than about 15 um carried a tenth of the expected current (34 um). Fix: every PMOS finger is 5 um or less, with m for more.
- **Settling at ss_cold.** The on-resistance of S_X at 2/4 um against x leaves 1.45 mV on the integrator output at the strobe (0.51 mV at 3/6 um). S_X was widened, then narrowed again for the leakage of x (see DC error at ff_hot). Only the decision sees this residue, because the charge has settled by the end of phase 2.
- **The self-test count is three low.** `mct` at tt counts 44 where an ideal ISD on the statically measured charge ratio (0.7206) counts 47. The zero-step run shows why: the integrator loses about 520 aC a cycle (2.5 counts over 64 cycles) with the plates still and with or without the modulator comparator clocked. The autozero switch gives about 360 aC of it and the C_f connect switch about 150 aC. Attempts, each a zero-step run at tt: C_f connect switch at 0.3 um instead of 1 um, -417 aC; autozero switch and its replica at 1 um, -337 aC; both, -257 aC; autozero dummies at a quarter of the switch, -185 aC; full-size dummies, -417 aC; no dummies, -306 aC (1 um) and -538 aC (2 um). Every change that helped cost phase margin: the C_f connect switch at 0.5 um drops the integrate loop with S_A to 51 degrees at ss_cold, and the autozero switch at 1 um to about 60. The injection of the autozero switch splits unlike that of its replica, because one side sees the OTA output and the other the vcm generator. The row stays open at 3 counts.
- **Loop gain read high.** Voltage injection alone at the OTA input overstated the margin by 3 to 12 degrees, because the gate does not dominate the vg impedance. Fix: the `ota` bench uses double injection (voltage and current runs).

## Comparators

- **Offset from the previous decision.** With the StrongARM tail left floating in reset, its voltage depended on the previous inputs. Fix: the tail is precharged to vdd, so the pair is off and its gate charge is the same before every strobe.
- **Hysteresis.** The output SR latch loaded the two latch nodes differently depending on its state. Fix: inverters between the latch nodes and the SR latch.
