* UNIT GROUPS
* One unit is a 2.25 x 2.25 um cap_cmim, about 7.95 fF, so 64 units put 510 fF on x
* (kT/C of 0.12 mV at 125 C). Groups nest instances, never m, so that every unit
* draws its own mismatch.
.subckt cdac_u1 top bot
xc top bot cap_cmim w=2.25u l=2.25u
.ends cdac_u1

.subckt cdac_u2 top bot
x0 top bot cdac_u1
x1 top bot cdac_u1
.ends cdac_u2

.subckt cdac_u4 top bot
x0 top bot cdac_u2
x1 top bot cdac_u2
.ends cdac_u4

.subckt cdac_u8 top bot
x0 top bot cdac_u4
x1 top bot cdac_u4
.ends cdac_u8

.subckt cdac_u16 top bot
x0 top bot cdac_u8
x1 top bot cdac_u8
.ends cdac_u16

.subckt cdac_u32 top bot
x0 top bot cdac_u16
x1 top bot cdac_u16
.ends cdac_u32

* TRANSMISSION GATE
* Both devices at the same length. Bodies at the rails, so that an off gate sits
* below or above both terminals, which keeps leakage on the floating x low.
.subckt cdac_tg t1 t2 on onb vdd vss wn=1u wp=2u l=0.4u
xn t1 on t2 vss sg13_lv_nmos w={wn} l={l}
xp t1 onb t2 vdd sg13_lv_pmos w={wp} l={l}
.ends cdac_tg

.subckt cdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh sx sxb sa sab rx rxb ra rab pk pkb vdd vss

* MSB SEGMENT
xm9 x b9 cdac_u32
xm8 x b8 cdac_u16
xm7 x b7 cdac_u8
xm6 x b6 cdac_u4
xm5 x b5 cdac_u2
xm4 x b4 cdac_u1

* LSB SEGMENT
xl3 a b3 cdac_u8
xl2 a b2 cdac_u4
xl1 a b1 cdac_u2
xl0 a b0 cdac_u1
xldum a vss cdac_u1

* BRIDGE
* Sized from the extracted layout at tt: a unit is 8.28 fF with its strap coupling,
* a sees 21.2 fF to everything but x (wiring, shields, the S_A and S_RA junctions),
* and 0.44 fF straight to x, which adds to the bridge:
* Cb = (16 x 8.28 fF + 21.2 fF) / 15 - 0.44 fF = 9.80 fF, so the LSB segment weighs
* one unit on x. 2.5 um square gives 9.78 fF, the nearest size whose centred plate
* stays on the 5 nm grid. Its top plate is on x, so that a sees only the bottom plate.
xcb x a cap_cmim w=2.5u l=2.5u

* REFERENCE CAPACITOR
* C_sR = 1.38 Cu (11.0 fF): xi = 1.25 with 3 sigma of 63 units, about 46 of 64 counts.
xcsr vg bref cap_cmim w=2.655u l=2.655u

* HOLD CAPACITOR ON VCMH
* MIM, 1.0 pF for 0.07 mV of kT/C at 125 C. A MOS gate here leaked about 12 nA at
* ff_hot and moved the comparator reference by 6 mV over a frame.
xch vcmh vss cap_cmim w=25.8u l=25.8u

* TEST SWITCHES
* S_X and S_A carry the MCT charge into the integrator. 0.4 um keeps 0.55 V of drive
* at ss_cold. Widths are the least that settle: the junction and gate-induced leakage
* of every device on x scales with width (0.77 nA at ff_hot with S_X at 3/6 um and S_R
* at 2/4 um, 0.3 nA at 1/2 and 1/2), and a longer channel does not reduce it.
xsx x vg sx sxb vdd vss cdac_tg wn=2u wp=4u l=0.4u
xsa a vg sa sab vdd vss cdac_tg wn=1u wp=2u l=0.4u

* RESET SWITCHES
* S_R defines the sampling instant, so x and vcmh open at once from one control.
* 1/2 um holds x within 4 mV of vcm while a full-scale input near Nyquist tracks,
* and that error is linear because x stays at vcm.
xrx x vcm rx rxb vdd vss cdac_tg wn=1u wp=2u l=0.4u
xra a vcm ra rab vdd vss cdac_tg wn=1u wp=2u l=0.4u

* HOLD NODE MIRROR
* vcmh must droop and settle like x, so its devices copy those on x scaled by
* C_h / C_x (about 1.7): S_R for the settling, and an off copy of S_X for the leakage
* (S_X sees vg, which S_P holds at vcm while converting).
xrh vcmh vcm rx rxb vdd vss cdac_tg wn=1.7u wp=3.4u l=0.4u
xlh vcmh vcm vss vdd vdd vss cdac_tg wn=3.4u wp=6.8u l=0.4u

* PARKING SWITCH
* Holds vg at vcm while the OTA is off.
xsp vg vcm pk pkb vdd vss cdac_tg wn=0.5u wp=1u l=0.4u

.ends cdac
