.subckt ota_fc inp inn out en enb vdd vss

* BIAS REFERENCE
* About 2.5 uA at tt from (vdd - Vgs)/R. rppd rather than rhigh, because the rhigh
* temperature coefficient would double the current spread between ss_cold and ff_hot.
xen rtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrb rtop nb1 vss rppd w=0.5u l=700u
xnb nb1 nb1 vss vss sg13_lv_nmos w=1u l=1u m=2

* PMOS SOURCE BIAS
* One NMOS finger (1 um / 1 um) and one PMOS finger (2.08 um / 1 um) carry one bias
* unit, about 1.5 uA at tt. Every mirror below is a whole number of these fingers.
* PMOS fingers stay narrow because the model loses current above about 15 um.
xnp pb1 nb1 vss vss sg13_lv_nmos w=1u l=1u
xpb pb1 pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u

* PMOS CASCODE BIAS
* The drop on xrcp (about 0.24 V at tt) sets the drain voltage of the folding sources.
xnc pb2 nb1 vss vss sg13_lv_nmos w=1u l=1u
xpc pb2 pb2 rcp vdd sg13_lv_pmos w=3.3u l=0.3u m=2
xrcp vdd rcp vss rppd w=0.5u l=330u

* NMOS CASCODE BIAS
* rcn (about 0.27 V at tt) is also the target of the output cascode boost. rppd makes
* it track the mirror's saturation voltage, higher at ff_hot and lower at ss_cold.
xpn nb2 pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u
xnn nb2 nb2 rcn vss sg13_lv_nmos w=3.3u l=0.5u
xrcn rcn vss vss rppd w=0.5u l=340u

* INPUT PAIR
* 28 fingers, about 34 uA at tt. The pair runs in weak inversion for the most gm per
* current, and its cascode keeps the NMOS output conductance off the folding nodes.
xm0 tail nb1 vss vss sg13_lv_nmos w=1u l=1u m=28
xm1 cl inp tail vss sg13_lv_nmos w=5u l=0.5u m=4
xm2 cr inn tail vss sg13_lv_nmos w=5u l=0.5u m=4
xm1c fl ncas cl vss sg13_lv_nmos w=4u l=0.3u
xm2c fr ncas cr vss sg13_lv_nmos w=4u l=0.3u

* INPUT CASCODE BIAS
* ncas rides on the tail node, one Vgs plus about 0.2 V above it, so the pair keeps
* its drain voltage over the whole common-mode range.
xpx ncas pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u
xrx ncas nx vss rppd w=0.5u l=300u
xnx nx nx tail vss sg13_lv_nmos w=0.3u l=0.3u

* FOLDED CASCODE
* 15 fingers each, so about 6 uA is left for each cascode branch at tt. Short, wide
* cascodes keep the folding-node pole near 430 MHz, and the small mirror keeps its
* pole above 250 MHz. xm7 leaves saturation at ff_hot, which only shifts the offset
* that the autozero removes.
xm3 fl pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u m=15
xm4 fr pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u m=15
xm5 dl pb2 fl vdd sg13_lv_pmos w=4u l=0.3u m=2
xm6 out pb2 fr vdd sg13_lv_pmos w=4u l=0.3u m=2
xm7 dl nb2 sl vss sg13_lv_nmos w=4u l=0.5u
xm8 out g8 sr vss sg13_lv_nmos w=4u l=0.5u
xm9 sl dl vss vss sg13_lv_nmos w=1u l=1u m=2
xm10 sr dl vss vss sg13_lv_nmos w=1u l=1u m=2

* OUTPUT CASCODE BOOST
* The NMOS side alone cannot reach 60 dB at ff_hot, so the output cascode gate is
* driven by a PMOS pair that holds sr at rcn. One bias unit, and narrow long inputs
* so that the pair's source sits high enough for g8.
xba ta pb1 vdd vdd sg13_lv_pmos w=2.08u l=1u
xb1 g8 sr ta vdd sg13_lv_pmos w=1u l=1u
xb2 ga rcn ta vdd sg13_lv_pmos w=1u l=1u
xb3 g8 ga vss vss sg13_lv_nmos w=1u l=1u
xb4 ga ga vss vss sg13_lv_nmos w=1u l=1u

* POWER DOWN
* Every bias gate goes to its off rail. The output and the inputs are left floating.
xoff1 nb1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff2 nb2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff3 dl enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff4 pb1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff5 pb2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff6 g8 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ota_fc
