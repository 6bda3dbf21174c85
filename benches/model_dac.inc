* STATIC STEPS OF THE DAC
* The core's own drive: every switch and code input of phase_gen comes from a logic
* level through 100 Ohm with a 1 ns edge, cb tied to ca, and phase 2 never entered,
* so ca sets the plates. Four windows follow one another, each with x floated,
* 100 ns of leakage drift from 300 ns after the switch opens, then one plate edge
* every 40 ns:
*  conversion (0.3 to 1.51 us): S_R and S_RA open, S_P holds vg, LSB code 1000
*  MSB test (1.55 to 2.82 us): S_X joins x to vg, S_RA holds a, S_P opens at 1.85 us
*  MCT 5 (2.86 to 3.89 us): the MSB test again, S_P open from 3.4 us
*  bridge (3.93 to 4.94 us): as the MSB test, but S_RA opens with S_P at 4.45 us
* The node still settles for some time after a switch opens: with the drift read from
* 50 ns after the opening, the MCT 5 ratio at ss_cold read 0.7251, from 300 ns 0.7266.
.param ts=40n tc=710n tm=2260n tk=3810n tb=4860n

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* SWITCH CONTROLS
vrx rx_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vra ra_s 0 pwl(0 {vdd} 300n {vdd} 301n 0 1550n 0 1551n {vdd} 4450n {vdd} 4451n 0)
vsx sx_s 0 pwl(0 0 1550n 0 1551n {vdd})
vsp sp_s 0 pwl(0 {vdd} 1850n {vdd} 1851n 0 2860n 0 2861n {vdd} 3400n {vdd} 3401n 0
+ 3930n 0 3931n {vdd} 4450n {vdd} 4451n 0)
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
+ 2900n 0 2901n {vdd} {tk} {vdd} {tk+1n} 0 {tk+ts} 0 {tk+ts+1n} {vdd} 3970n {vdd} 3971n 0)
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
tran 0.5n 4950n

* LEVELS OF X
* Each level 5 ns before the next edge, the drift 100 ns apart before the first edge.
foreach index 0 1 2 3
  if $index = 0
    set setting = conv
    let edges = 20
    let t = 600n
  end
  if $index = 1
    set setting = isd
    let edges = 14
    let t = 2150n
  end
  if $index = 2
    set setting = mct
    let edges = 2
    let t = 3700n
  end
  if $index = 3
    set setting = bridge
    let edges = 2
    let t = 4750n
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
