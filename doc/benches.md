# Benches

Every bench is a plain ngspice deck in `benches/` that `signoff` runs at the corners of the locked limits (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ff_hot at 1.32 V and 125 C), with the kit's models and the cells of `cells/`. The controller runs inside ngspice through d_cosim and Icarus, except in `power`, where it is the synthesised netlist of kit cells.

| bench | what it runs | figures |
| --- | --- | --- |
| `dc8` | whole converter and controller, eight DC inputs through 1 kOhm, cal_en low | `max_err_lsb`, the codes, extremes of x, a and vg |
| `mct` | static ratio of the MCT 5 charge to the reference charge on the floating x-vg node, then MCT 5 through the test entry | `count`, `count_ideal`, `count_err` |
| `isd0` | zero-step self-test (index 10) | `q_cycle_ac`, `q_cycle_counts` |
| `ota` | integrator loop gain in both phases with S_X and with S_A, wake-up, settling | `pm_deg` and its four parts, `gain_db`, `wake_ns` |
| `comp` | both comparators at 0.1 mV and 2 mV overdrive, energy, noise estimate from .noise, kickback | `tres_ns`, `energy_fj`, `noise_uv`, `mod_tres_ns` |
| `power` | conversion at 1 MS/s with the controller as kit cells, the first frame after reset | `conv_uw`, `ctrl_uw`, `core_uw`, `ref_uw` |
| `rtl` | controller testbench in Icarus and Verilator (`make rtl-bench`) | `failures`, `reset_unknowns`, `cal_ready_clocks` |

`signoff run` runs the benches that carry a row (`dc8`, `mct`, `ota`, `power`, `rtl`). `isd0` and `comp` carry no row and run with `make records`.

## Run times

Wall time of one ngspice run on this machine, with eight runs sharing eight cores, from the whole `signoff run` of the configuration (the mct figures include the three mismatch samples at tt).

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `dc8` | 284 s | 270 s | 261 s |
| `mct` | 770 s (samples 767 to 780 s) | 762 s | 713 s |
| `ota` | 25 s | 25 s | 23 s |
| `rtl` | under 10 s, one run | | |
| `power` | POWER_TIME | not run | not run |
| `isd0` | ISD0_TT | ISD0_SS | ISD0_FF |
| `comp` | about 130 s | about 130 s | about 130 s |
