.subckt sa_comp inp inn clk outp outn vdd vss

* INPUT PAIR
* At ss_cold and 0.5 V of gate drive, L = 0.5 um carries about 17 times the current
* of the minimum length, so the pair still conducts at 0.54 V common mode. Two fingers
* of 1.5 um keep the gate-drain overlap on x small (4.5 fF of gate in reset at tt).
xin1 dp inp tail vss sg13_lv_nmos w=3u l=0.5u ng=2
xin2 dn inn tail vss sg13_lv_nmos w=3u l=0.5u ng=2

* TAIL
* A narrow, long tail starves the pair towards weak inversion for more gm per
* current, which lowers the integration noise. The tail is precharged to vdd, so the
* pair is off in reset and its gate charge is the same before every strobe.
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=2u
xrt tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* INTEGRATION CAPS
* About 55 fF of NMOS gate on each drain, sized for 0.2 mV of noise at ff_hot.
xcp vss dp vss vss sg13_lv_nmos w=3u l=1.5u
xcn vss dn vss vss sg13_lv_nmos w=3u l=1.5u

* LATCH
* Minimum length for fast regeneration, 2 um to pull the integration caps down
* once the latch takes over.
xln1 lp ln dp vss sg13_lv_nmos w=2u l=0.13u
xln2 ln lp dn vss sg13_lv_nmos w=2u l=0.13u
xlp1 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u
xlp2 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u

* RESET
* 1 um restores the integration caps to vdd well within the 35 ns reset.
xrp lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* Inverters give lp and ln the same load whatever the latch below holds, so the
* previous decision does not shift the next one. Minimum size keeps that load light.
xbpp ip lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbpn ip lp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbnp im ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xbnn im ln vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT SR LATCH
* NOR pair: ip high sets outp, im high sets outn, both low in reset hold the decision.
* The PMOS are four times as wide as the NMOS because two of them stack in the pull-up.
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

.ends sa_comp
