* CONVERSION COMPARATOR NOISE
* The core in the track setting, x and vcmh held at vcm by S_R, the comparator
* strobed through phase_gen as in a conversion. With no input between them, the
* integration window of strobe 2 is read from the transient: from the pair drains
* leaving vdd to the lower latch node 0.3 V down. The window hardly depends on the
* input, because the drains fall at the tail current's common-mode rate.
.param tclk=71.428n

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* CONTROLS
vcstb cstb_s 0 pulse(0 {vdd} 50n 1n 1n {tclk/2-1n} {tclk})
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rcstb cstb_s cstb 100
rlo lo_s lo 100
rhi hi_s hi 100

* CORE
xcore vin vref vcm hi hi hi lo lo hi lo lo hi lo cstb lo
+ lo lo lo lo lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo hi lo lo lo
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0

* NOISE REPLICA
* A copy of the comparator held at its integration bias: clk high, latch nodes at
* vdd and the pair drains at vdd - 0.2 V, halfway down their fall before the latch
* takes over. The pair current is read through the drain sources and turned into a
* voltage by noiseless CCVSs.
vnclk nclk 0 {vdd}
vnin nin_p vcm dc 0 ac 1
xnz nin_p vcm nclk nzp nzn vdd 0 sa_comp
vnzdp xnz.dp 0 {vdd-0.2}
vnzdn xnz.dn 0 {vdd-0.2}
vnzlp xnz.lp 0 {vdd}
vnzln xnz.ln 0 {vdd}
hnzp nzip 0 ccvs vnzdp 1k
hnzn nzin 0 ccvs vnzdn 1k

* KLU breaks .noise, so the Sparse solver is selected.
.options sparse

.control
set numdgt=10

* INPUT-REFERRED SPECTRUM
* Run first: after the transient, the operating point of .noise failed to converge.
noise v(nzip,nzin) vnin dec 40 1k 100g
setplot noise1
wrdata noise.dat inoise_spectrum

* INTEGRATION WINDOW OF STROBE 2
save xcore.cclk xcore.xcmp.dp xcore.xcmp.lp xcore.xcmp.ln vdd
tran 20p 200n
let vh = v(vdd)[0] / 2
let vstart = v(vdd)[0] - 0.02
let vend = v(vdd)[0] - 0.3
let latch = (v(xcore.xcmp.lp) + v(xcore.xcmp.ln) - abs(v(xcore.xcmp.lp) - v(xcore.xcmp.ln))) / 2
meas tran tstrobe when v(xcore.cclk)=$&vh rise=2
meas tran tint0 when v(xcore.xcmp.dp)=$&vstart fall=1 from=$&tstrobe
meas tran tint1 when latch=$&vend fall=1 from=$&tstrobe
let comp_tint_ns = (tint1 - tint0) * 1e9
print comp_tint_ns
.endc
