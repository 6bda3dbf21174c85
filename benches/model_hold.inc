* HOLD FOR ONE FRAME
* Conversion setting through phase_gen: S_R and S_RA open on a rising clock edge
* (T1 = 305.7 ns, T2 = 1662.8 ns, T3 = 3020 ns) and close 15 clocks later. 10 ns
* after each opening b9 and b5 (34 units) step down, stay or step up, which puts x
* about 0.5 V below vcm, at vcm and 0.5 V above. The conversion comparator strobes
* in the low half of every clock.
.param tclk=71.428n t1={20n+4*tclk} t2={20n+23*tclk} t3={20n+42*tclk}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* CONTROLS
vrx rx_s 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t1+15*tclk} 0 {t1+15*tclk+1n} {vdd}
+ {t2} {vdd} {t2+1n} 0 {t2+15*tclk} 0 {t2+15*tclk+1n} {vdd}
+ {t3} {vdd} {t3+1n} 0 {t3+15*tclk} 0 {t3+15*tclk+1n} {vdd})
vcode code_s 0 pwl(0 {vdd} {t1+10n} {vdd} {t1+11n} 0 {t3+10n} 0 {t3+11n} {vdd})
vcstb cstb_s 0 pulse(0 {vdd} {20n+tclk/2} 1n 1n {tclk/2-1n} {tclk})
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rrx rx_s rx 100
rcode code_s code 100
rcstb cstb_s cstb 100
rlo lo_s lo 100
rhi hi_s hi 100

* CORE
xcore vin vref vcm lo rx rx lo lo hi lo lo hi lo cstb lo
+ lo code lo lo lo code lo lo lo lo lo
+ lo code lo lo lo code lo lo lo lo lo
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0

.control
set numdgt=10
* Steps of at most 0.5 ns: with 1 ns the run at tt and 125 C stopped at 1.85 us with
* a timestep too small at vref.
save xcore.x xcore.vcmh
tran 0.5n 4160n

* LEVELS
* From just before the first strobe after the step to 14 clocks later.
foreach index 0 1 2
  if $index = 0
    set case = lo
    let t = 305.7n + 35n
  end
  if $index = 1
    set case = mid
    let t = 1662.8n + 35n
  end
  if $index = 2
    set case = hi
    let t = 3020n + 35n
  end
  meas tran level find v(xcore.x) at=$&t
  let hold_{$case}_x_a = level
  print hold_{$case}_x_a
  meas tran level find v(xcore.vcmh) at=$&t
  let hold_{$case}_h_a = level
  print hold_{$case}_h_a
  let t = t + 14 * 71.428n
  meas tran level find v(xcore.x) at=$&t
  let hold_{$case}_x_b = level
  print hold_{$case}_x_b
  meas tran level find v(xcore.vcmh) at=$&t
  let hold_{$case}_h_b = level
  print hold_{$case}_h_b
end
.endc
