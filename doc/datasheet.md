# Thusar datasheet

Thusar is a 10-bit, 1 MS/s single-ended SAR ADC macro for IHP SG13G2 (sg13_lv devices only). Its DAC is split into a 6-bit MSB segment and a 4-bit LSB segment joined by a bridge capacitor. At every reset release it measures the six major-carrier transitions of its MSB segment with an embedded first-order incremental sigma-delta converter that reuses the DAC as its input capacitor, and corrects every later code with the weights it finds. A test entry leaves the ten transition counts and a bridge count readable, and `thusar/linearity.py` turns them into DNL and INL, so the converter's static linearity can be shown without a test stimulus.

## Pins

| pin | direction | function |
| --- | --- | --- |
| `vin` | analog in | input, 0 to 1.0 V, sampled on the MSB bottom plates (1 kOhm source in every bench) |
| `vref` | analog in | 1.0 V reference (50 Ohm source in every bench) |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `clk` | in | 14 MHz, 14 clocks a conversion |
| `rst_n` | in | asynchronous reset, active low; its release starts the calibration |
| `cal_en` | in | high: measure the MSB weights after reset; low: nominal weights |
| `test_req`, `mct_index[3:0]` | in | test entry: 0 to 5 MSB MCTs of b4 to b9, 6 to 9 LSB MCTs of b0 to b3, 10 and 11 zero steps, 12 bridge count, 15 all ten and the bridge count |
| `dout[11:0]` | out | corrected code, 10.2 fixed point, limited to 0 to 1023.75 |
| `raw[9:0]` | out | raw SAR code, 8 to 1016 for 0 to 1.0 V |
| `valid` | out | high in the clock in which a new code is registered |
| `cal_ready`, `cal_err` | out | weights in use; a count was outside its window and the nominal weights are kept |
| `test_done`, `count[6:0]` | out | test finished; the count selected by `mct_index` |

The common mode `vcm` (vdd/2) comes from the macro's own divider. Codes are valid from the second `valid` pulse after reset release.

## Operating conditions

| condition | value |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference | 1.0 V |
| clock | 14 MHz (1 MS/s) |
| input | 0 to 1.0 V, single-ended |
| calibration | 934 clocks from reset release (66.7 us) |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors and capacitors), ff_hot (ff, 1.32 V, 125 C, bcs) and ff_hot_lv (ff, 1.08 V, 125 C, bcs).

## Performance

Figures of the whole `.ci/run` on a clean clone of commit 98ccfce. At tt, ss_cold and ff_hot they are the same as in the CI run of commit 71edfb2, which ended SIGNOFF PASS on those three corners. The source says whether a figure comes from a transistor bench on the extracted DAC core (every other block from its schematic), from the error model (its parameters from block runs of the same extracted core at the same corner), or from the logic.

| figure | limit | tt | ss_cold | ff_hot | ff_hot_lv | source |
| --- | --- | --- | --- | --- | --- | --- |
| DC error of eight inputs, uncalibrated, after gain and offset | at most 2 LSB | 0.65 | 0.51 | 0.42 | 0.52 | transistors |
| INL after calibration, 95th percentile of 200 draws | at most 1.0 LSB | 0.545 | 0.507 | 0.684 | 1.387 (missed) | model |
| INL before calibration, 95th percentile | printed | 0.795 | 0.840 | 0.967 | 1.770 | model |
| INL after calibration at code centres, 95th percentile | | 0.534 | 0.547 | 0.631 | 1.384 | model |
| SNDR after calibration near Nyquist at 125 C, 5th percentile | at least 55 dB | 57.53 | 55.15 | 57.79 | 54.00 (missed) | model |
| SNDR after calibration near Nyquist at the corner's temperature, 5th percentile | | 57.51 | 50.06 | 57.79 | 54.00 | model |
| self-test count of MCT 5 against its static count | at most 1 count | 0 | 1 | 1 | 1 | transistors |
| the same, three seeded mismatch samples at tt | at most 1 count | 1, 0, 1 | | | | transistors |
| the model's count of MCT 5 against the transistor count | at most 1 count | 0 | 0 | 1 | 0 | model, transistors |
| integrator OTA phase margin | at least 60 deg | 70.5 | 71.1 | 67.5 | 67.9 | transistors |
| conversion power at 1 MS/s | at most 150 uW | 116.7 (56.99, transistor frame without the controller's clock tree) | | | | core and reference on transistors, whole routed controller from the flow's Liberty estimate |
| calibration ready after reset release | at most 1000 clocks | 934 | | | | logic |
| controller slack, 5 % derate, slow and fast Liberty | at least 0 ns | 0.263, 0.110 | | | | routed logic |

The INL is taken at transition levels against a best-fit line over the inputs 0 to 1.0 V. The SNDR is that of a full-scale sine at 499.8 kHz (2047 cycles in 4096 samples) through the calibrated transfer, with the sampling kT/C of x and vcmh, the comparator's noise at every decision, the tracking residual of the sampling gates and the leakage of x during the frame. The 5th percentile is the figure for the worst one part in twenty. At ss_cold the sampling gates leave a tracking residual of 1.04 mV rms near Nyquist, so the SNDR there is 50 dB (the specification binds it at 125 C only). At ff_hot_lv the INL and SNDR after calibration miss their limits. There x comes nearest ground in the first trials, where the off switches S_X and S_R leak most, and a transition shifts by up to 3.17 mV, so nominal capacitors alone give 1.305 LSB of INL. No fix is in the design yet.

Terms at the input at ff_hot and ff_hot_lv, from the `model` bench:

| term | ff_hot, uV rms | ff_hot_lv, uV rms |
| --- | --- | --- |
| quantization | 286 | 286 |
| comparator (`.noise` estimate over its integration window) | 224 | 213 |
| kT/C of x (C_x = 490 fF) | 115 | 115 |
| kT/C of vcmh | 85 | 85 |
| tracking residual of the sampling gates | 102 | 164 |
| leakage of x, largest shift of a transition | 519 (peak) | 3166 (peak) |

Power at tt, 1 MS/s, code 682 (`power` bench, two transistor runs side by side):

| supply | uW |
| --- | --- |
| core (DAC drivers, comparators, `phase_gen`, vcm divider, OTA off) | 15.64 |
| reference | 1.35 |
| conversion logic, kit cells with estimated wires | 39.80 |
| held logic, leakage | 0.21 |
| total | 56.99 |
| total with the whole routed controller (flow's Liberty estimate, 99.7 uW) in place of the two logic rows | 116.7 |

The transistor frame has one buffer of the routed clock tree, and the flow's estimate has the activity of the same frame.

## Reading INL and DNL from the counts

After a test entry with `mct_index` 15, the eleven counts are read through `count` with `mct_index` 0 to 9 and 12. Written one a line to a file (`count0 = 47` to `count9 = 46`, `bridge = 30`), they give the converter's DNL and INL against a best-fit line:

```
python3 -m thusar.linearity --bridge-share 0.806 counts.txt
```

The widths are k(n - 1/2) of each count, the weights are built from them as the controller builds its own and scaled to 1008 LSB for the MSB segment. The bridge count places the LSB segment on x. With S_X joining vg to x in that count, node a's coupling to vg carries charge beside the bridge, so only part of the count's charge is b3's weight on x in a conversion:

| corner | tt | ss_cold | ff_hot | ff_hot_lv |
| --- | --- | --- | --- | --- |
| bridge share | 0.806 | 0.818 | 0.792 | 0.792 |

The command takes the share of the part's corner with `--bridge-share` (0.806 at tt above), and `thusar.linearity.from_counts` as `bridge_share`. Over the model's 200 draws the INL read from the eleven counts is within 0.30, 0.39 and 0.47 LSB of the true INL at tt, ss_cold and ff_hot (95th percentile of the largest difference), and within 1.47 LSB at ff_hot_lv, where the leakage of x moves the transitions away from the weights that the counts measure.

One count of an MSB MCT is about 0.34 LSB, which sets that spread.

## Curves

The curves are made by `doc/plots.py` (`make plots`) from the run folders of the CI run of commit 2e12f3f: the `model` bench at tt and at ff_hot and the `power` bench at tt. The model's draws are drawn again from the block figures that each run printed, with the bench's seed.

INL and DNL of the median draw at tt, before and after calibration (the DNL is the change of INL from one transition to the next):

![INL and DNL](inl_dnl.png)

The largest INL of each of the 200 draws at tt, before and after calibration, with the 95th percentile after calibration and the 1.0 LSB limit:

![INL over the draws](inl_draws.png)

The INL that `thusar.linearity` reads from the median draw's eleven counts, against its true INL:

![Self-test estimate](self_test.png)

The calibrated output's spectrum at ff_hot (125 C) for the draw at the 5th percentile of SNDR:

![Spectrum](spectrum.png)

Conversion power by supply:

![Power](power.png)
