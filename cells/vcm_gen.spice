.subckt vcm_gen vdd vcm vss
* DIVIDER
* 2 x 59 kOhm of rhigh: 10 uA at 1.2 V, within the 15 uW budget.
xr1 vdd vcm vss rhigh w=0.5u l=18u
xr2 vcm vss vss rhigh w=0.5u l=18u

* DECOUPLING
* 150 um2 of inverted NMOS gate, about 2 pF, holds vcm while S_R and S_P draw charge.
xcd vss vcm vss vss sg13_lv_nmos w=10u l=7.5u m=2
.ends vcm_gen
