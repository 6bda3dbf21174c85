* TRACKING NEAR NYQUIST
* The core in the track setting: S_R and S_RA hold x, a and vcmh at vcm, the six
* MSB plates track vin through their gates and the LSB plates sit at code 1000. vin
* is a full-scale sine of 490.196 kHz, a period of 2.04 us, through 1 kOhm.
.param fin=490.196k

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 sin(0.5 0.5 {fin})
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* CONTROLS
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rlo lo_s lo 100
rhi hi_s hi 100

* CORE
xcore vin vref vcm hi hi hi lo lo hi lo lo hi lo lo lo
+ lo lo lo lo lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo hi lo lo lo
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0

.control
save vin_s vdd xcore.b9 xcore.b8 xcore.b7 xcore.b6 xcore.b5 xcore.b4
tran 1n 3100n 0 1n

* WEIGHTED PLATE VOLTAGE
* The sampled charge as a voltage referred to the input, sum 2^k (v(b_k) - vdd/2) / 63
* over the MSB plates, on a uniform 1 ns grid. The node vcm carries about 20 mV of
* ripple at the input frequency (the plates' current through the divider), which x
* and vcmh both take at the sampling instant, so it is left out.
linearize vin_s vdd xcore.b9 xcore.b8 xcore.b7 xcore.b6 xcore.b5 xcore.b4
let plates = (32 * v(xcore.b9) + 16 * v(xcore.b8) + 8 * v(xcore.b7) + 4 * v(xcore.b6) + 2 * v(xcore.b5) + v(xcore.b4)) / 63 - v(vdd) / 2
wrdata tracking.dat vin_s plates
.endc
