* STATIC STEPS OF THE DAC
* The core's own drive: every switch and code input of phase_gen comes from a logic
* level through 100 Ohm with a 1 ns edge, cb tied to ca, and phase 2 never entered,
* so ca sets the plates. Four windows follow one another, each with x floated,
* 100 ns of leakage drift and then one plate edge every 40 ns:
*  conversion (0.3 to 1.26 us): S_R and S_RA open, S_P holds vg, LSB code 1000
*  MSB test (1.3 to 2.32 us): S_X joins x to vg, S_RA holds a, S_P opens at 1.6 us
*  MCT 5 (2.36 to 3.14 us): the MSB test again, S_P open from 2.9 us
*  bridge (3.18 to 3.94 us): as the MSB test, but S_RA opens with S_P at 3.7 us
.param ts=40n tc=460n tm=1760n tk=3060n tb=3860n

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* SWITCH CONTROLS
vrx rx_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vra ra_s 0 pwl(0 {vdd} 300n {vdd} 301n 0 1300n 0 1301n {vdd} 3700n {vdd} 3701n 0)
vsx sx_s 0 pwl(0 0 1300n 0 1301n {vdd})
vsp sp_s 0 pwl(0 {vdd} 1600n {vdd} 1601n 0 2360n 0 2361n {vdd} 2900n {vdd} 2901n 0
+ 3180n 0 3181n {vdd} 3700n {vdd} 3701n 0)
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rrx rx_s rx 100
rra ra_s ra 100
rsx sx_s sx 100
rsp sp_s sp 100
rlo lo_s lo 100
rhi hi_s hi 100

* PLATE CODES
* Each MSB bit rises and falls in the conversion and the MSB test settings. For MCT 5,
* b9 rises while S_P holds the node at vcm, so that the code change (b9 down, b8 to
* b4 up) and its return start from vcm, as in the static window of mct. The half
* microsecond that S_P then holds the node lets vcm recover from b9's charge (about
* 60 ns time constant); with 200 ns the node still drifted 0.27 mV in 100 ns.
vc9 c9_s 0 pwl(0 0 {tc} 0 {tc+1n} {vdd} {tc+ts} {vdd} {tc+ts+1n} 0
+ {tm} 0 {tm+1n} {vdd} {tm+ts} {vdd} {tm+ts+1n} 0
+ 2400n 0 2401n {vdd} {tk} {vdd} {tk+1n} 0 {tk+ts} 0 {tk+ts+1n} {vdd} 3220n {vdd} 3221n 0)
vc8 c8_s 0 pwl(0 0 {tc+2*ts} 0 {tc+2*ts+1n} {vdd} {tc+3*ts} {vdd} {tc+3*ts+1n} 0
+ {tm+2*ts} 0 {tm+2*ts+1n} {vdd} {tm+3*ts} {vdd} {tm+3*ts+1n} 0
+ {tk} 0 {tk+1n} {vdd} {tk+ts} {vdd} {tk+ts+1n} 0)
vc7 c7_s 0 pwl(0 0 {tc+4*ts} 0 {tc+4*ts+1n} {vdd} {tc+5*ts} {vdd} {tc+5*ts+1n} 0
+ {tm+4*ts} 0 {tm+4*ts+1n} {vdd} {tm+5*ts} {vdd} {tm+5*ts+1n} 0
+ {tk} 0 {tk+1n} {vdd} {tk+ts} {vdd} {tk+ts+1n} 0)
vc6 c6_s 0 pwl(0 0 {tc+6*ts} 0 {tc+6*ts+1n} {vdd} {tc+7*ts} {vdd} {tc+7*ts+1n} 0
+ {tm+6*ts} 0 {tm+6*ts+1n} {vdd} {tm+7*ts} {vdd} {tm+7*ts+1n} 0
+ {tk} 0 {tk+1n} {vdd} {tk+ts} {vdd} {tk+ts+1n} 0)
vc5 c5_s 0 pwl(0 0 {tc+8*ts} 0 {tc+8*ts+1n} {vdd} {tc+9*ts} {vdd} {tc+9*ts+1n} 0
+ {tm+8*ts} 0 {tm+8*ts+1n} {vdd} {tm+9*ts} {vdd} {tm+9*ts+1n} 0
+ {tk} 0 {tk+1n} {vdd} {tk+ts} {vdd} {tk+ts+1n} 0)
vc4 c4_s 0 pwl(0 0 {tc+10*ts} 0 {tc+10*ts+1n} {vdd} {tc+11*ts} {vdd} {tc+11*ts+1n} 0
+ {tm+10*ts} 0 {tm+10*ts+1n} {vdd} {tm+11*ts} {vdd} {tm+11*ts+1n} 0
+ {tk} 0 {tk+1n} {vdd} {tk+ts} {vdd} {tk+ts+1n} 0)

* b3 starts at vref and falls then rises, in the conversion and the bridge settings.
vc3 c3_s 0 pwl(0 {vdd} {tc+12*ts} {vdd} {tc+12*ts+1n} 0 {tc+13*ts} 0 {tc+13*ts+1n} {vdd}
+ {tb} {vdd} {tb+1n} 0 {tb+ts} 0 {tb+ts+1n} {vdd})
vc2 c2_s 0 pwl(0 0 {tc+14*ts} 0 {tc+14*ts+1n} {vdd} {tc+15*ts} {vdd} {tc+15*ts+1n} 0)
vc1 c1_s 0 pwl(0 0 {tc+16*ts} 0 {tc+16*ts+1n} {vdd} {tc+17*ts} {vdd} {tc+17*ts+1n} 0)
vc0 c0_s 0 pwl(0 0 {tc+18*ts} 0 {tc+18*ts+1n} {vdd} {tc+19*ts} {vdd} {tc+19*ts+1n} 0)
vc10 c10_s 0 pwl(0 0 {tm+12*ts} 0 {tm+12*ts+1n} {vdd} {tm+13*ts} {vdd} {tm+13*ts+1n} 0)
rc9 c9_s c9 100
rc8 c8_s c8 100
rc7 c7_s c7 100
rc6 c6_s c6 100
rc5 c5_s c5 100
rc4 c4_s c4 100
rc3 c3_s c3 100
rc2 c2_s c2 100
rc1 c1_s c1 100
rc0 c0_s c0 100
rc10 c10_s c10 100

* CORE
* track low keeps the sampling gates off and the drivers on. int_rst high shorts C_f,
* and the autozero switch joins out to vg, as in the static window of mct.
xcore vin vref vcm lo rx ra sx lo sp lo lo hi lo lo lo
+ c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0 v(xcore.xpg.stb)=0 v(xcore.xpg.fl)=0

.control
set numdgt=10
save xcore.x
tran 0.5n 3950n

* LEVELS OF X
* Each level 5 ns before the next edge, the drift 100 ns apart before the first edge.
foreach index 0 1 2 3
  if $index = 0
    set setting = conv
    let edges = 20
    let t = 350n
  end
  if $index = 1
    set setting = isd
    let edges = 14
    let t = 1650n
  end
  if $index = 2
    set setting = mct
    let edges = 2
    let t = 2950n
  end
  if $index = 3
    set setting = bridge
    let edges = 2
    let t = 3750n
  end
  meas tran level find v(xcore.x) at=$&t
  let {$setting}_drift_0 = level
  print {$setting}_drift_0
  let t = t + 100n
  meas tran level find v(xcore.x) at=$&t
  let {$setting}_drift_1 = level
  print {$setting}_drift_1
  let t = t + 5n
  let k = 0
  while k lt edges
    meas tran level find v(xcore.x) at=$&t
    let {$setting}_level_{$&k} = level
    print {$setting}_level_{$&k}
    let t = t + 40n
    let k = k + 1
  end
  meas tran level find v(xcore.x) at=$&t
  let {$setting}_level_{$&k} = level
  print {$setting}_level_{$&k}
end
.endc
