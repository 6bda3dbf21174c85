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

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, bcs).

## Performance

RESULTS

## Reading INL and DNL from the counts

After a test entry with `mct_index` 15, the eleven counts are read through `count` with `mct_index` 0 to 9 and 12. Written one a line to a file (`count0 = 47` to `count9 = 46`, `bridge = 30`), they give the converter's DNL and INL against a best-fit line:

```
python3 -m thusar.linearity counts.txt
```

The widths are k(n - 1/2) of each count, the weights are built from them as the controller builds its own and scaled to 1008 LSB for the MSB segment. The bridge count places the LSB segment on x. With S_X joining vg to x in that count, node a's coupling to vg carries charge beside the bridge, so only part of the count's charge is b3's weight on x in a conversion:

SHARE

One count of an MSB MCT is about 0.34 LSB, so the estimate is good to a few tenths of an LSB (the spread of the estimate against the true INL over the model's draws is in the table above).

## Curves

CURVES
