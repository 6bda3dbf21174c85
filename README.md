# Thusar

Thusar is a 10-bit, 1 MS/s single-ended SAR ADC macro for IHP SG13G2 (sg13_lv devices only) that measures its own capacitor mismatch. The DAC is split into a 6-bit MSB segment and a 4-bit LSB segment joined by a bridge capacitor. At every reset release the controller measures the six major-carrier transitions (MCTs) of the MSB segment with a first-order incremental sigma-delta converter (ISD) that reuses the DAC as its input capacitor, turns the counts into MSB weights and corrects every later code with them. A test entry measures any one MCT, all ten, or the bridge count (b3 through the bridge onto x, run at power-up too), and leaves the counts readable, so the converter's static linearity can be proven on chip without a test stimulus. The method is that of "Reduced-code static linearity test of split-capacitor SAR ADCs using an embedded incremental Sigma-Delta converter" (sections II.C and III). The 64 cycles of a measurement run as two halves of opposite sense, with the feedback capacitor C_f flipped between them, so a fixed charge that the integrator's switches leave in every cycle cancels out of the count.

It runs from 1.08 to 1.32 V over -40 to 125 C, with a 14 MHz clock and a 1.0 V reference, and converts 0 to 1.0 V.

```
 vin ─[tg_sample x6]─ b9..b4                                     clk rst_n cal_en test_req mct_index
 vref ─[plate_drv x11]─ b9..b0, bref                                          │
        MSB 32,16,8,4,2,1 Cu ── x ──┬──[sa_comp]── cmp ─────────►┌──────────────┐
        LSB 8,4,2,1 + dummy ── a ─Cb┘   (x against vcmh)          │ thusar_ctrl  │──► dout raw valid
        bref ── C_sR ── vg                                         │ (SystemVer.) │    cal_ready cal_err
 x ─S_X─ vg   a ─S_A─ vg   x,vcmh ─S_R─ vcm   a ─S_RA─ vcm        │              │    test_done count
 vg ─[ota_fc]─ out   C_f, autozero, C_f connect [isd_sw]           │              │
 out ─[sa_mod]── mod ─────────────────────────────────────────────►└──────────────┘
 vdd ─[vcm_gen]─ vcm          controller ─[phase_gen]─ switch and plate drives
```

## Results

The rows below are the specification's, as locked in `signoff/thusar.limits.toml` and `signoff/thusar_cdac.limits.toml`. The converter's transistor figures come from benches that simulate the extracted DAC core (Magic, capacitance only) with every other block from its schematic, the model's from the error model with its parameters from block runs of the same extracted core, and the logic figures from the controller's logic simulation and its routed flow. The figures are those of the whole `.ci/run` on a clean clone of commit 98ccfce (both configurations, 40.9 minutes on 8 cores), the first with the fourth corner `ff_hot_lv` (ff, 1.08 V, 125 C). It ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the converter: `inl_cal` and `sndr_cal` miss their limits at `ff_hot_lv`, and the planted bridge fault can catch nothing while `inl_cal` fails without it. All three stand in `signoff/pending`. At tt, ss_cold and ff_hot every figure is the same as in the CI run of commit 71edfb2, which ended SIGNOFF PASS on three corners.

| row | limit | tt | ss_cold | ff_hot | ff_hot_lv | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `function_tt` (`dc8.max_err_lsb`) | at most 2 LSB | 0.65 | | | | extracted DAC | met |
| `dc_linearity` (`dc8.max_err_lsb`) | at most 2 LSB | 0.65 | 0.51 | 0.42 | 0.52 | extracted DAC | met |
| `mct_count` (`mct.count_err`) | at most 1 count | 0 | 1 | 1 | 1 | extracted DAC | met |
| `mct_count_mismatch`, three seeded samples at tt | at most 1 count | 1, 0, 1 | | | | extracted DAC | met |
| `mct_count` of the drawn core's configuration | at most 1 count | 0 | 1 | 1 | | extracted DAC, judged on the layout | met |
| `model_agreement` (`mct.model_err`) | at most 1 count | 0 | 0 | 1 | 0 | model against the transistors | met |
| `ota_pm` (`ota.pm_deg`) | at least 60 deg | 70.5 | 71.1 | 67.5 | 67.9 | schematic (the OTA and integrator switches are not drawn) | met |
| `power_conv` (`power.conv_uw`) (a) | at most 150 uW | 116.7 (56.99, transistor frame without the controller's clock tree) | | | | core and reference on transistors, whole routed controller from the flow's Liberty estimate | met |
| `inl_cal` (`model.inl_cal_p95_lsb`) (c) | at most 1.0 LSB | 0.545 | 0.507 | 0.684 | 1.387 | model | missed at ff_hot_lv (pending) |
| `inl_cal_stretch` | at most 0.5 LSB | 0.545 | 0.507 | 0.684 | 1.387 | model | missed (stretch) |
| `inl_raw` (`model.inl_raw_p95_lsb`) | printed | 0.795 | 0.840 | 0.967 | 1.770 | model | printed |
| `sndr_cal` (`model.sndr_cal_db`) at 125 C (d) | at least 55 dB | 57.53 | 55.15 | 57.79 | 54.00 | model | missed at ff_hot_lv (pending) |
| `rtl_bench` (`rtl.failures`) | 0 | 0 | | | | RTL, Icarus and Verilator | met |
| `rtl_reset` (`rtl.reset_unknowns`) | 0 | 0 | | | | RTL, Icarus | met |
| `cal_ready` (`rtl.cal_ready_clocks`) | at most 1000 | 934 | | | | RTL | met |
| `flow_drc` (`flow.violations`) (b) | 0 | 0 | | | | routed controller | met |
| `flow_slack_slow` (`flow.slack_slow_ns`) (b) | at least 0 ns | 0.263 | | | | routed controller, slow Liberty | met |
| `flow_slack_fast` (`flow.slack_fast_ns`) (b) | at least 0 ns | 0.110 | | | | routed controller, fast Liberty | met |
| DRC and LVS of `cdac` | zero errors, match | 0 errors, match | | | | layout | met |

Notes to the table:
- (a) One frame at code 682 in two transistor runs side by side, the core with the controller in d_cosim and the conversion logic alone as kit cells, each of its nets with 0.5 fF plus 1.0 fF a pin of estimated wire and its clock through one kit buffer, plus the held logic's leakage (`doc/benches.md`). The routed controller's clock tree of 105 buffers is not in the frame (`power-clock-tree` in `signoff/pending`). The flow's Liberty estimate of the whole routed controller stands beside it (Controller flow).
- (b) The flow script times the slow and fast Liberty corners itself, so the rows stand in the tt column.
- (c) 95th percentile over 200 seeded mismatch draws of the largest INL of a draw, at transition levels against a best-fit line over the inputs 0 to 1.0 V. At code centres the same figure is 0.534, 0.547, 0.631 and 1.384 LSB. The planted fault `bridge_one_size_short` takes it to 1.81, 1.73, 1.93 and 2.67 LSB. At `ff_hot_lv` the leakage of x far from vcm sets the figure, 1.305 LSB with nominal capacitors (`doc/failures.md`).
- (d) 5th percentile over the same draws, a full-scale sine at 499.8 kHz, each corner at 125 C (so ss at 1.08 V too, where the sampling gates track worst). At the corners' own temperatures the model gives 57.51 dB at tt, 50.06 dB at ss_cold (-40 C), where the gates' tracking residual is 1.04 mV rms (`tracking-budget` in `signoff/pending`), and 54.00 dB at `ff_hot_lv`, from the same leakage as its INL.

The self-test count is within 1 count at every corner and in the three mismatch samples, and the error model, from its own runs of the DAC and the integrator, counts within 1 of it. With the C_f flip between the halves in phase 1, it read 2 high at ff_hot (48 against 46), because the flip kept only a quarter to a third of the integrator state. The flip now takes a clock of its own with C_f in the integrating loop, and `mct` counts 47 at tt, ss_cold and ff_hot against 47, 48 and 46, and 48 at ff_hot_lv against 47. `doc/failures.md` has the figures read from the integrator's output.

Other figures of the same runs:

| figure | tt | ss_cold | ff_hot | ff_hot_lv | run |
| --- | --- | --- | --- | --- | --- |
| raw code at 0.015 V and 0.98 V | 25, 998 | 24, 997 | 25, 998 | 25, 996 | `dc8` |
| gain and offset of the eight codes | 1008.2 codes/V, 9.60 | 1008.2 codes/V, 8.96 | 1008.2 codes/V, 9.87 | 1006.7 codes/V, 9.83 | `dc8` |
| droop of x and vcmh over a frame, x near vcm | -0.046, -0.001 mV | -0.041, -0.002 mV | 0.568, 0.539 mV | 0.480, 0.445 mV | `dc8` |
| static MCT 5 to reference charge ratio | 0.7276 | 0.7348 | 0.7176 | 0.7217 | `mct` |
| transistor count of MCT 5 (ideal count) | 47 (47) | 47 (48) | 47 (46) | 48 (47) | `mct` |
| OTA DC gain | 67.5 dB | 65.8 dB | 66.7 dB | 62.2 dB | `ota` |
| OTA wake-up | 319 ns | 370 ns | 234 ns | 256 ns | `ota` |
| power: core, reference, conversion logic, held logic | 15.64, 1.35, 39.80, 0.21 uW, 56.99 uW in all | | | | `power` |
| the model's MCT 5 charge ratio and count | 0.7294, 47 | 0.7270, 47 | 0.7347, 48 | 0.7333, 48 | `mct` (model blocks) |
| noise at the input: comparator, kT/C of x, kT/C of vcmh, tracking | | | 224, 115, 85, 102 uV rms | 213, 115, 85, 164 uV rms | `model` |
| leakage: largest shift of a transition | 78 uV | 18 uV | 519 uV | 3166 uV | `model` |
| spread of the INL read from the counts against the true INL, p95 | 0.30 LSB | 0.39 LSB | 0.47 LSB | 1.47 LSB | `model` |

The `hold` bench, run outside CI, shows what is left of the hold node's droop: with x at vcm, x and vcmh drift within 0.04 mV of each other over a frame at every corner, but with x held 0.45 V below or above vcm, x - vcmh moves by 1.38 and -2.35 mV at ff_hot (`signoff sim signoff/thusar.toml hold --corner ff_hot` on commit 62c6cab; `doc/failures.md`). `doc/benches.md` has the records and the crossed corners.

## Error model

`thusar/model.py` is the converter written as its equations, and the `model` bench runs it at each corner from block runs of that corner (`thusar/blocks.py`), never from another bench's output:

| block | what it gives the model |
| --- | --- |
| `dac` | every major carry of the extracted DAC as a small step about vcm, in the conversion setting (the bit weights on x, the bridge with its parasitics) and in the MSB and LSB test settings with their reference steps (the charge ratios of the counts), and b3 through the bridge |
| `integrator` | the integrator alone through `phase_gen` with the OTA on: the fixed charge a cycle in each half and the flip's gain and offset |
| `hold` | the drift of x - vcmh over a frame with x 0.5 V below, at and above vcm |
| `noise` | the conversion comparator's input noise from `.noise` over its measured integration window |
| `tracking` | a full-scale sine near Nyquist through the sampling gates onto the MSB plates, less a fitted gain, delay and offset |

Each of 200 seeded draws gives every unit, the bridge and C_sR their cap_cmim mismatch (1 % um over the square root of the area, 0.444 % for the unit), then converts with a binary SAR on those weights, each decision carrying the leakage drift of its own trial sequence. It counts the six MSB MCTs, the four LSB MCTs and the bridge count with the chopped ISD of the controller (first decision 0, the two halves, the flip, the fixed charges), builds the weights with the controller's integer arithmetic and takes the calibrated INL at transition levels against a best-fit line over the inputs 0 to 1.0 V. `inl_cal_p95_lsb` and `inl_raw_p95_lsb` are 95th percentiles of the largest INL of a draw, and `inl_cal_centres_p95_lsb` the same at code centres. `sndr_cal_db` is the 5th percentile of the SNDR of a full-scale sine at 499.8 kHz (2047 cycles in 4096 samples) through the calibrated transfer, with kT/C of x and vcmh, the comparator's noise at every decision and the tracking residual as noise. Each term is printed referred to the input. The model also reads each draw's eleven counts with `thusar/linearity.py` and prints the spread of that estimate against the draw's true INL. The `mct` bench runs the `dac` and `integrator` blocks beside its transistor run, and the model's count of MCT 5 from them is `model_err`'s (`model_agreement`).

Not in the model: the OTA's finite gain (65.8 to 67.5 dB in `ota`) as a leak of the integrator, the level dependence of the fixed charge within a half, noise in the counts, and the LSB test setting's parasitics beyond its own carries.

## DAC core layout

![DAC core](doc/cdac_layout.png)

`layout/cdac.tcl` draws the DAC core from the kit's Magic device generators. The 63 MSB units sit in a 9 by 7 common-centroid block with b4 at its centre, a row of grounded dummies fences them from the 16 LSB units (2 by 8, common centroid) and the bridge, C_sR sits at the array's edge, and a ring of grounded dummies surrounds the whole. The top plates of x and a run on TopMetal1 straps and leave the array on TopMetal2 with a grounded line between them. The bottom-plate lines run on Metal3 under a grounded Metal4 plane. The switches sit in a column beside the array and the 1 pF hold capacitor below them.

| figure | value |
| --- | --- |
| area (bounding box, C_h included) | 5669 um2 |
| total capacitance on x | 560.9 fF |
| a to ground, C_a,gnd | 21.2 fF |
| a to x outside the bridge, C_ax | 0.44 fF |
| unit with its strap coupling | 8.28 fF (7.95 fF the device alone) |
| bridge, (16 Cu + C_a,gnd)/15 - C_ax | 9.80 fF, drawn 2.5 um square (9.78 fF) |

These come from the extraction at tt (`signoff extract signoff/thusar_cdac.toml cdac`, read by an AC current run of the extracted netlist). The `lsbw` bench prints the weight of each LSB bit on x of the extracted core in units of Cu (nominal 0.5, 0.25, 0.125, 0.0625), here from `signoff sim signoff/thusar.toml lsbw` on commit 92e44df:

| corner | b3 | b2 | b1 | b0 |
| --- | --- | --- | --- | --- |
| tt | 0.4977 | 0.2486 | 0.1245 | 0.0622 |
| ss_cold | 0.5029 | 0.2512 | 0.1258 | 0.0629 |
| ff_hot | 0.4915 | 0.2454 | 0.1229 | 0.0614 |

The bridge is sized from capacitances that move with the corner, so its weight is exact at one corner only (-0.45 % at tt, +0.6 % at ss_cold, -1.7 % at ff_hot).

## Controller flow

`make flow` runs `flow/flow.sh`, which takes the netlist of `flow/synth.ys` with its clock gates through ORFS on ihp-sg13g2 to a routed design in `build/flow`. ORFS runs no synthesis of its own: with SYNTH_NETLIST_FILES set, its synthesis step copies the netlist to `1_2_yosys.v`. The tree is built for CORNERS = slow fast with at most 8 sinks a leaf, and the SDC is read again after the tree so that the port budgets count from the registers' mean clock arrival (`flow/post_cts.tcl`). OpenSTA then times the routed netlist with the flow's extracted parasitics, one corner a session, and the figures are read by `thusar/flow.py`.

The SDC (`flow/thusar_ctrl.sdc`) has the 14 MHz clock, a 5 % derate early and late, and these budgets:

| ports | budget |
| --- | --- |
| `code_a`, `code_b`, `track`, `rx`, `ra`, `sx`, `sa`, `sp`, `ota_en`, `isd_p2`, `int_rst`, `flip` | at the port 10 ns after the rising edge |
| `cstb`, `mstb` | set 5 ns after the falling edge, cleared 5 ns after the rising edge |
| `cmp`, `mod` | 30 ns after the falling edge (strobe and 25 ns of comparator at slow); hold from the rising edge, where the strobe clears |
| `rst_n`, `cal_en`, `test_req`, `mct_index` | 20 ns after the rising edge |
| `dout`, `raw`, `valid`, `cal_ready`, `cal_err`, `test_done`, `count` | 20 ns before the next rising edge |

`violations` adds the detailed router's DRC violations (checked against its log), the antenna violations after routing and the slew, capacitance and fanout violations at both corners. The worst setup path at slow runs from `mod` through the held logic's count window into the sequencer. The wire figures are for the conversion logic: its clock nets are the tree from `clk` to the conversion registers and gates and the gated clocks behind them, and its other nets are those with a pin on a conversion cell. The estimate is the transistor benches' 0.5 fF plus 1.0 fF a pin, from the routed netlist's pin counts. `liberty_power_uw` is a Liberty estimate at typical, with the activity of one conversion frame (cal_en low, input at code 682, the frame of the `power` bench) from an Icarus run of the synthesised netlist.

The clock tree may use sg13g2_buf_2 and sg13g2_buf_4 only. With the flow's default choice of sg13g2_buf_8 the clock group took 52.8 of 118.8 uW of Liberty power (commit 7212b69), with the smaller buffers 32.7 of 98.2 uW, and the tree is now 105 sg13g2_buf_4.

Figures of the CI run of commit 2e12f3f, with the bridge count's controller:

| figure | value |
| --- | --- |
| violations (DRC, antenna, electrical) | 0 (0, 0, 0) |
| setup and hold slack, slow | 1.054, 0.263 ns |
| setup and hold slack, fast | 3.772, 0.110 ns |
| conversion clock nets, routed wire | 54 nets, 273.6 fF |
| conversion clock nets, estimate at 1.0 fF a pin | 237.0 fF |
| conversion nets, routed wire | 773 nets, 2928.5 fF |
| conversion nets, estimate at 1.0 fF a pin | 2958.5 fF |
| mean routed wire of the other conversion nets | 3.69 fF |
| Liberty power of the controller, typical | 99.72 uW |
| ORFS run time, 3 cores, in CI | 596 s |

The flow's parasitics come from one set of extraction rules, used at both corners, so the slow corner is not timed with the worst-case wire resistance and capacitance, nor the fast one with the best case. The Liberty power is that of the whole controller with its clock tree and one frame's activity at code 682. The transistor frame of `power` has the conversion logic with one buffer of the tree, so the two are not the same figure (`doc/benches.md`).

## Ports

| port | direction | function |
| --- | --- | --- |
| `vin` | in | input, 0 to 1.0 V, sampled on the MSB bottom plates |
| `vref` | in | 1.0 V reference |
| `vcm` | in | common mode from `vcm_gen` (vdd/2) |
| `clk` | in | 14 MHz, 14 clocks a conversion |
| `rst_n` | in | asynchronous reset, active low; its release starts the calibration |
| `cal_en` | in | high: measure the MSB weights after reset; low: nominal weights |
| `test_req`, `mct_index[3:0]` | in | test entry: 0 to 5 MSB MCTs of b4 to b9, 6 to 9 LSB MCTs of b0 to b3, 10 zero step with S_X, 11 zero step with S_A, 12 bridge count, 15 all ten and the bridge count |
| `dout[11:0]` | out | corrected code, 10.2 fixed point, limited to 0 to 1023.75 |
| `raw[9:0]` | out | raw SAR code, 8 to 1016 for 0 to 1.0 V |
| `valid` | out | high in the clock in which a new code is registered |
| `cal_ready`, `cal_err` | out | weights in use; a count was outside its window and nominal weights are kept |
| `test_done`, `count[6:0]` | out | test finished; the count of the MCT selected by `mct_index` |

The analog core (`cells/thusar_core.spice`) and the controller (`rtl/thusar_ctrl.sv`) meet at the control lines of `phase_gen`, which turns the controller's flip-flop outputs into non-overlapping switch and plate drives through kit gates, its own long-channel delay stages and transmission-gate code selects.

With cal_en low the first conversion after reset release starts before vcm has recovered from the charge that the reset dumps on it (about 170 ns time constant, vcmh about 4 mV low at ff_hot). Codes are valid from the second `valid` pulse after reset release. With cal_en high the calibration run takes that time anyway.

The controller has two parts under its top: the conversion logic (`rtl/thusar_conversion.sv`: sequencer, SAR register, plate codes, strobes, code correction) and the held logic (`rtl/thusar_held.sv`: ISD counts, weights, divider), whose clock is gated off as a whole by one `sg13g2_lgcp_1` while converting.

## Running it

The project needs ngspice, Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the machine's sign-off command. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh clone:

```
make dc8     # the whole converter on eight DC inputs at typical
make test    # unit tests, controller testbench, then signoff run on each configuration
```

`make test` installs the Python test runner from `requirements.txt` when it is missing, and runs the two configurations at once. `make layout` draws the DAC core into `build/layout/cdac.gds` (every bench needs it, and the bench targets make it first), and `make layout-png` the picture below. `make records` runs the benches that carry no row (`hold`, `isd0`, `comp`, `edges`) at every corner, `make crossed` each block's shortest bench at the crossed corners of `benches/crossed.toml`, `make power` the power bench alone, `make power-whole` the same frame with the core and the logic in one deck (the check of the two-run split), `make model` the error model at every corner and at 125 C, `make plots` the datasheet's curves from the runs of `make model` and `make power`, and `make flow` the controller's flow. The results are recorded in `doc/benches.md`.

The locked rows need ten `mct` runs (four corners and three mismatch samples in `signoff/thusar.toml`, three corners in `signoff/thusar_cdac.toml`) and eight `model` runs. In the CI run of commit 98ccfce an `mct` run took 12 to 17 minutes and a `model` run 5 to 7 minutes, and the whole `.ci/run` took 40.9 minutes on 8 cores and 247 minutes of processor time (see `doc/benches.md`).

## Layout of the repository

| path | contents |
| --- | --- |
| `cells/` | one leaf block a file, and `thusar_core.spice`, which wires them |
| `layout/` | the Magic Tcl script that draws the DAC core, and the script of its picture |
| `rtl/`, `tb/` | the controller (top, conversion logic, held logic, clock gate), its testbench and the frame bench of the flow's power estimate |
| `benches/` | ngspice decks, the includes that wire the controller and the core, the schematics of the blocks not drawn yet for the drawn core's `mct` deck, the mct bench's controller and the crossed-corner configuration |
| `thusar/` | the error model and its block runs, the product code that reads DNL and INL from the counts, Python measurements, the ideal chopped ISD, the power bench and the flow's figures, with their tests |
| `flow/` | Yosys synthesis of the controller to kit cells, the ORFS configuration, SDC and scripts of its flow |
| `signoff/` | the two configurations, the copies of the locked limits and `pending` |
| `tests/faults/` | the planted faults, each a patch applied to a copy |
| `doc/` | the datasheet, `design_review.rst`, `failures.md`, `benches.md`, the layout picture, the datasheet's curves and `plots.py`, which makes them |
