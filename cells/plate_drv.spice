.subckt plate_drv p n out vref vdd vss wn=0.5u wp=1u
* Separate gates, so the plate floats while its sampling gate is on. The PMOS body
* sits on vdd, never below vref, to keep its drain junction reverse-biased.
xp out p vref vdd sg13_lv_pmos w={wp} l=0.13u
xn out n vss vss sg13_lv_nmos w={wn} l=0.13u
.ends plate_drv
