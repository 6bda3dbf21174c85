* SWITCH WITH DUMMIES
* Complementary pair from the driven side t to the side f that floats after it opens,
* with half-size shorted dummies on f driven by the opposite phase. Equal NMOS and PMOS
* widths, because near vdd/2 their channel charges are about equal and cancel. 0.3 um
* still conducts at ss_cold with vdd/2 on the channel, and gives the least channel
* charge for a given on-resistance there.
.subckt isd_tg t f on onb vdd vss wn=1u wp=1u l=0.3u
xn t on f vss sg13_lv_nmos w={wn} l={l}
xp t onb f vdd sg13_lv_pmos w={wp} l={l}
xnd f onb f vss sg13_lv_nmos w={wn/2} l={l}
xpd f on f vdd sg13_lv_pmos w={wp/2} l={l}
.ends isd_tg

* FLIP SWITCH
* Plain complementary pair with equal widths. It moves once per measurement, while
* the OTA holds vg and drives fo, so its injection enters the count once and is not
* worth the parasitics of dummies.
.subckt isd_flip_tg t f on onb vdd vss w=4u l=0.3u
xn t on f vss sg13_lv_nmos w={w} l={l}
xp t onb f vdd sg13_lv_pmos w={w} l={l}
.ends isd_flip_tg

.subckt isd_sw vg vp out az azb ci cib rst rstb st stb fl flb vcm vdd vss

* FEEDBACK CAPACITOR
* Eight units, separate instances so that each draws its own mismatch. Top plates on
* ct, the bottom plates (larger parasitic) on cb.
xcf0 ct cb cap_cmim w=2.25u l=2.25u
xcf1 ct cb cap_cmim w=2.25u l=2.25u
xcf2 ct cb cap_cmim w=2.25u l=2.25u
xcf3 ct cb cap_cmim w=2.25u l=2.25u
xcf4 ct cb cap_cmim w=2.25u l=2.25u
xcf5 ct cb cap_cmim w=2.25u l=2.25u
xcf6 ct cb cap_cmim w=2.25u l=2.25u
xcf7 ct cb cap_cmim w=2.25u l=2.25u

* C_F FLIP
* Straight (st): top plates on vg, bottom plates on fo. Flipped (fl): the reverse,
* so the state changes sign. The four sit in the integrating loop in series with the
* C_f connect switch. At 4 um each pair adds about 4 kOhm at ss_cold to its 17 kOhm.
xstv vg ct st stb vdd vss isd_flip_tg w=4u l=0.3u
xsto fo cb st stb vdd vss isd_flip_tg w=4u l=0.3u
xflv vg cb fl flb vdd vss isd_flip_tg w=4u l=0.3u
xflo fo ct fl flb vdd vss isd_flip_tg w=4u l=0.3u

* AUTOZERO SWITCH
* 2 um keeps its pole with the loaded output node well above the autozero crossover.
* At 1 um the S_A autozero margin drops from 72 to 60 degrees at ss_cold.
xaz out vg az azb vdd vss isd_tg wn=2u wp=2u l=0.3u

* C_F CONNECT SWITCH
* 1 um, about 17 kOhm at ss_cold in series with 64 fF, and the least load on out in
* phase 2.
xci out fo ci cib vdd vss isd_tg wn=1u wp=1u l=0.3u

* C_F RESET
* Used once per measurement, so no dummies. Minimum width still clears C_f in a few ns.
xrn fo rst vg vss sg13_lv_nmos w=0.5u l=0.3u
xrp fo rstb vg vdd sg13_lv_pmos w=0.5u l=0.3u

* AUTOZERO REPLICA
* The same switch and dummies from vcm to vp. 19.8 um square (590 fF) plus the switch
* and gate loads matches vg in the S_X setting (about 660 fF at tt). In the S_A setting
* vg carries about 250 fF, so there the replica cancels only part of the injection.
xrep vcm vp az azb vdd vss isd_tg wn=2u wp=2u l=0.3u
xchold vp vss cap_cmim w=19.8u l=19.8u

* PHASE 1 LOAD
* About 440 fF on out during autozero only. With S_A the autozero loop would otherwise
* cross over near 140 MHz, four times the integrate loop with S_X, beyond the OTA's
* second pole. The capacitor is recharged to vcm in phase 2, so it never floats and
* it takes back almost no charge when it reconnects.
xccn out az cc vss sg13_lv_nmos w=6u l=0.3u
xccp out azb cc vdd sg13_lv_pmos w=6u l=0.3u
xcpn vcm azb cc vss sg13_lv_nmos w=1u l=0.3u
xcpp vcm az cc vdd sg13_lv_pmos w=1u l=0.3u
xcc cc vss cap_cmim w=17u l=17u

.ends isd_sw
