# Thusar

Thusar is a 10-bit, 1 MS/s single-ended SAR ADC macro for IHP SG13G2 (sg13_lv devices only) that measures its own capacitor mismatch. The DAC is split into a 6-bit MSB segment and a 4-bit LSB segment joined by a bridge capacitor. At every reset release the controller measures the six major-carrier transitions (MCTs) of the MSB segment with a first-order incremental sigma-delta converter (ISD) that reuses the DAC as its input capacitor, turns the counts into MSB weights and corrects every later code with them. A test entry measures any one MCT, or all ten, and leaves the counts readable, so the converter's static linearity can be proven on chip without a test stimulus. The method is that of "Reduced-code static linearity test of split-capacitor SAR ADCs using an embedded incremental Sigma-Delta converter" (sections II.C and III).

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

Every figure below comes from the schematic with estimated wire loads (the DAC is not drawn yet) or from the controller's logic simulation. None comes from an extracted layout or from the error model, which are not built yet. `RUN_TABLE`

## Ports

| port | direction | function |
| --- | --- | --- |
| `vin` | in | input, 0 to 1.0 V, sampled on the MSB bottom plates |
| `vref` | in | 1.0 V reference |
| `vcm` | in | common mode from `vcm_gen` (vdd/2) |
| `clk` | in | 14 MHz, 14 clocks a conversion |
| `rst_n` | in | asynchronous reset, active low; its release starts the calibration |
| `cal_en` | in | high: measure the MSB weights after reset; low: nominal weights |
| `test_req`, `mct_index[3:0]` | in | test entry: 0 to 5 MSB MCTs of b4 to b9, 6 to 9 LSB MCTs of b0 to b3, 10 zero step, 15 all ten |
| `dout[11:0]` | out | corrected code, 10.2 fixed point, limited to 0 to 1023.75 |
| `raw[9:0]` | out | raw SAR code, 8 to 1016 for 0 to 1.0 V |
| `valid` | out | high in the clock in which a new code is registered |
| `cal_ready`, `cal_err` | out | weights in use; a count was outside its window and nominal weights are kept |
| `test_done`, `count[6:0]` | out | test finished; the count of the MCT selected by `mct_index` |

The analog core (`cells/thusar_core.spice`) and the controller (`rtl/thusar_ctrl.sv`) meet at the control lines of `phase_gen`, which turns the controller's flip-flop outputs into non-overlapping switch and plate drives through kit cells.

## Running it

The project needs ngspice, Icarus Verilog, Verilator, Yosys, Python 3 and `signoff`, the machine's sign-off command. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh clone:

```
make dc8     # the whole converter on eight DC inputs at typical
make test    # unit tests, controller testbench, then signoff run on each configuration
```

`make test` installs the Python test runner from `requirements.txt` when it is missing.

## Layout of the repository

| path | contents |
| --- | --- |
| `cells/` | one leaf block a file, and `thusar_core.spice`, which wires them |
| `rtl/`, `tb/` | the controller and its testbench |
| `benches/` | ngspice decks (`dc8`, `mct`, `isd0`, `ota`, `comp`, `power`) and the mct bench's controller |
| `thusar/` | Python measurements and the ideal ISD, with their tests |
| `flow/` | Yosys synthesis of the controller to kit cells |
| `signoff/` | the configuration, the copy of the locked limits and `pending` |
| `doc/` | `design_review.rst`, `failures.md`, `benches.md` |
