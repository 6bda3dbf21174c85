# Benches

Every bench is a plain ngspice deck in `benches/` that `signoff` runs at the corners of the locked limits (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ff_hot at 1.32 V and 125 C), with the kit's models and the cells of `cells/`. The controller runs inside ngspice through d_cosim and Icarus, except in `power`, where it is the synthesised netlist of kit cells.

| bench | what it runs | figures |
| --- | --- | --- |
| `dc8` | whole converter and controller, eight DC inputs through 1 kOhm, cal_en low | `max_err_lsb`, the codes, extremes of x, a and vg |
| `mct` | static ratio of the MCT 5 charge to the reference charge on the floating x-vg node, then MCT 5 through the test entry | `count`, `count_ideal`, `count_err` |
| `isd0` | zero-step self-test (index 10) | `q_cycle_ac`, `q_cycle_counts` |
| `edges` | six conversions 0.2 LSB either side of codes 256, 512 and 768 (inputs set from the ss_cold gain and offset of `dc8`) | the codes, `strobe_N_bK_mv` (x - vcmh at every strobe) |
| `ota` | integrator loop gain in both phases with S_X and with S_A, wake-up, settling | `pm_deg` and its four parts, `gain_db`, `wake_ns` |
| `comp` | both comparators at 0.1 mV and 2 mV overdrive, energy, noise estimate from .noise, kickback | `tres_ns`, `energy_fj`, `noise_uv`, `mod_tres_ns` |
| `power` | conversion at 1 MS/s with the controller as kit cells, the first frame after reset | `conv_uw`, `ctrl_uw`, `core_uw`, `ref_uw` |
| `rtl` | controller testbench in Icarus and Verilator (`make rtl-bench`) | `failures`, `reset_unknowns`, `cal_ready_clocks` |

`signoff run` runs the benches that carry a row (`dc8`, `mct`, `ota`, `rtl`). The power bench is named `power_frame` until it simulates in CI time, so `signoff run` leaves it out and `make power` runs it. `isd0`, `comp` and `edges` carry no row and run with `make records`.

## Run times

Wall time of one ngspice run on this machine (8 cores). The `dc8`, `mct` and `ota` times come from the whole `signoff run` of the configuration on a clean clone of commit cf1ba2f, with eight runs sharing the cores (the mct figures include the three mismatch samples at tt). The `isd0`, `comp` and `edges` times come from `signoff sim` runs of the same benches, with up to eight other runs beside them.

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `dc8` | 284 s | 270 s | 261 s |
| `mct` | 770 s (samples 767 to 780 s) | 762 s | 713 s |
| `ota` | 25 s | 25 s | 23 s |
| `rtl` | under 10 s, one run | | |
| `power` (`make power`) | over 70 min, not finished | not run | not run |
| `isd0` | 701 s | 645 s | 645 s |
| `comp` | 176 s | 179 s | 175 s |
| `edges` | not run | 203 s | not run |
