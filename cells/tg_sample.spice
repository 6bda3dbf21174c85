.subckt tg_sample in out on onb vdd vss wn=1u wp=2u
* 0.3 um instead of minimum length: the short-channel threshold would leave a
* mid-scale input with no drive at ss_cold. Widths scale with the plate, so every
* plate tracks with the same time constant.
xn in on out vss sg13_lv_nmos w={wn} l=0.3u
xp in onb out vdd sg13_lv_pmos w={wp} l=0.3u
.ends tg_sample
