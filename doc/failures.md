# Design failures

Each failure met while designing, with its cause and the fix now in the design.

## Whole converter

- **No operating point in the converter benches.** Before the controller's reset reaches the switches, every control input of the core is 0, so S_R, S_RA and S_P are all open and x, a and vg float on capacitors alone. ngspice returned NaN on every node. Fix: `rshunt=1e12` in the sign-off options, 1 TOhm from every node to ground (0.6 pA at x, far below the 30 pA leakage budget).
- **The self-test bench took over 25 minutes at tt.** The modulator strobe was cut by a chain of 24 kit delay gates, and every stage added an edge to simulate in each cycle (six time points a nanosecond through the whole test). Fix: the cut is an rppd-MIM delay into one kit inverter (7.5, 9.8 and 6.1 ns at tt, ss_cold and ff_hot), and the benches step at 2 ns at most.
- **Timestep too small in `dc8` at 4.85 us.** With the transient error tolerance of the XSPICE bridges raised to 7 (xtrtol) and a 2 ns maximum step the run stopped in the fifth conversion. Either setting alone ran. Fix: the default tolerance for XSPICE devices is kept.
- **Every count read failed in `mct`.** ngspice's control language takes `>` inside `let` as an output redirect. Fix: comparisons use `gt`.

## Integrator

- **Phase margin of the autozero loop in the S_A setting.** With a on vg the load is about three times lighter than with x, the autozero loop crossed over near 140 MHz and no OTA within the current budget kept 60 degrees there. Fix: `isd_sw` switches about 440 fF onto the OTA output during autozero only, recharged to vcm in phase 2.
- **OTA gain at ff_hot.** A plain folded cascode reached about 57 dB. Fix: the output NMOS cascode is gain-boosted.
- **PMOS current in the kit model.** A single sg13_lv_pmos wider than about 15 um carried a tenth of the expected current (34 um). Fix: every PMOS finger is 5 um or less, with m for more.
- **Settling at ss_cold.** The on-resistance of S_X at 2/4 um against x left 1.45 mV on the integrator output at the strobe. Fix: S_X is 3/6 um (0.51 mV).
- **Loop gain read high.** Voltage injection alone at the OTA input overstated the margin by 3 to 12 degrees, because the gate does not dominate the vg impedance. Fix: the `ota` bench uses double injection (voltage and current runs).

## Comparators

- **Offset from the previous decision.** With the StrongARM tail left floating in reset, its voltage depended on the previous inputs. Fix: the tail is precharged to vdd, so the pair is off and its gate charge is the same before every strobe.
- **Hysteresis.** The output SR latch loaded the two latch nodes differently depending on its state. Fix: inverters between the latch nodes and the SR latch.
