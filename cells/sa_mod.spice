.subckt sa_mod inp inn clk outp outn vdd vss

* INPUT PAIR
* The smallest pair that keeps the noise below 1 mV, so the kickback onto the
* integrator output stays small. L = 0.4 um still conducts at 0.54 V common mode
* at ss_cold.
xin1 dp inp tail vss sg13_lv_nmos w=0.5u l=0.4u
xin2 dn inn tail vss sg13_lv_nmos w=0.5u l=0.4u

* TAIL
* Starved as in sa_comp for gm per current. The vdd precharge returns the gate
* charge on inp to the same value once the comparator is back in reset.
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=2u
xrt tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* LATCH
* Minimum length, 1 um with no integration caps to pull down.
xln1 lp ln dp vss sg13_lv_nmos w=1u l=0.13u
xln2 ln lp dn vss sg13_lv_nmos w=1u l=0.13u
xlp1 lp ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xlp2 ln lp vdd vdd sg13_lv_pmos w=1u l=0.13u

* RESET
* Only wiring and junctions to restore.
xrp lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrn ln clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
xbpp ip lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbpn ip lp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbnp im ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xbnn im ln vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT SR LATCH
xa1 a2 im vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2 outp outn a2 vdd sg13_lv_pmos w=2u l=0.13u
xa3 outp im vss vss sg13_lv_nmos w=0.5u l=0.13u
xa4 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 b2 ip vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2 outn outp b2 vdd sg13_lv_pmos w=2u l=0.13u
xb3 outn ip vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* ESTIMATED WIRE LOADS
cwdp dp vss 2f
cwdn dn vss 2f
cwlp lp vss 2f
cwln ln vss 2f

.ends sa_mod
