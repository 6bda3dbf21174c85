* MAJOR-CARRY STEPS OF THE DAC
* The core's own drive: every switch and code input of phase_gen comes from a logic
* level through 100 Ohm with a 1 ns edge (written with the windows by thusar.blocks),
* cb tied to ca, and phase 2 never entered, so ca sets the plates. Windows:
*  conversion: S_R and S_RA float x and a, S_P holds vg, LSB code 1000 under the MSB carries
*  MSB test: S_X joins x to vg, S_RA holds a, S_P floats the node
*  LSB test: S_A joins a to vg, S_R holds x, S_P floats the node
*  bridge: as the MSB test, with a floated by S_RA as well

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rlo lo_s lo 100
rhi hi_s hi 100

* CORE
* track low keeps the sampling gates off and the drivers on. int_rst high shorts C_f,
* and the autozero switch joins out to vg, as in the static window of mct.
xcore vin vref vcm lo rx ra sx sa sp lo lo hi lo lo lo
+ c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0 v(xcore.xpg.stb)=0 v(xcore.xpg.fl)=0
