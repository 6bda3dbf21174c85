* INTEGRATOR ALONE, DRIVEN AS THE CONTROLLER DRIVES THE CORE
* MSB setting (S_X on, S_RA on) with the OTA on from the start, so the operating
* point holds it settled. Every phase_gen input is a logic level through 100 Ohm,
* changing 1 ns after the rising clock edge as the controller's outputs do. The
* clocks j count from t0, the start of the integrator reset:
*  j = 0, 1      reset cycle, phase 1 then phase 2
*  j = 2 to 9    four cycles of the first half, plates still, decision 0
*  j = 10, 11    one cycle with the reference plate rising in phase 2 (decision 1)
*  j = 12        flip clock, phase 2 held with the reference plate still up
*  j = 13 to 20  four cycles of the second half, plates still, decision 0
* The modulator strobes in the second half of every counted phase 2, as in MCT.
.param tclk=71.428n t0={3*tclk} ref_step=1

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
vins vin_s 0 0.5
rin vin_s vin 1k
xvcm vdd vcm 0 vcm_gen

* STATIC CONTROLS
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rlo lo_s lo 100
rhi hi_s hi 100

* PHASES
vp2 p2_s 0 pwl(0 0
+ {t0+1*tclk} 0 {t0+1*tclk+1n} {vdd} {t0+2*tclk} {vdd} {t0+2*tclk+1n} 0
+ {t0+3*tclk} 0 {t0+3*tclk+1n} {vdd} {t0+4*tclk} {vdd} {t0+4*tclk+1n} 0
+ {t0+5*tclk} 0 {t0+5*tclk+1n} {vdd} {t0+6*tclk} {vdd} {t0+6*tclk+1n} 0
+ {t0+7*tclk} 0 {t0+7*tclk+1n} {vdd} {t0+8*tclk} {vdd} {t0+8*tclk+1n} 0
+ {t0+9*tclk} 0 {t0+9*tclk+1n} {vdd} {t0+10*tclk} {vdd} {t0+10*tclk+1n} 0
+ {t0+11*tclk} 0 {t0+11*tclk+1n} {vdd} {t0+13*tclk} {vdd} {t0+13*tclk+1n} 0
+ {t0+14*tclk} 0 {t0+14*tclk+1n} {vdd} {t0+15*tclk} {vdd} {t0+15*tclk+1n} 0
+ {t0+16*tclk} 0 {t0+16*tclk+1n} {vdd} {t0+17*tclk} {vdd} {t0+17*tclk+1n} 0
+ {t0+18*tclk} 0 {t0+18*tclk+1n} {vdd} {t0+19*tclk} {vdd} {t0+19*tclk+1n} 0
+ {t0+20*tclk} 0 {t0+20*tclk+1n} {vdd} {t0+21*tclk} {vdd} {t0+21*tclk+1n} 0)
virst irst_s 0 pwl(0 {vdd} {t0+2*tclk} {vdd} {t0+2*tclk+1n} 0)
vflip flip_s 0 pwl(0 0 {t0+12*tclk} 0 {t0+12*tclk+1n} {vdd})
vref10 ref_s 0 pwl(0 0 {t0+11*tclk} 0 {t0+11*tclk+1n} {ref_step*vdd} {t0+13*tclk} {ref_step*vdd} {t0+13*tclk+1n} 0)
rp2 p2_s p2 100
rirst irst_s irst 100
rflip flip_s flip 100
rref10 ref_s cb10 100

* MODULATOR STROBES
* Set on the falling edge of each counted phase 2 and cleared on the next rising edge.
vmstb mstb_s 0 pwl(0 0
+ {t0+3.5*tclk} 0 {t0+3.5*tclk+1n} {vdd} {t0+4*tclk} {vdd} {t0+4*tclk+1n} 0
+ {t0+5.5*tclk} 0 {t0+5.5*tclk+1n} {vdd} {t0+6*tclk} {vdd} {t0+6*tclk+1n} 0
+ {t0+7.5*tclk} 0 {t0+7.5*tclk+1n} {vdd} {t0+8*tclk} {vdd} {t0+8*tclk+1n} 0
+ {t0+9.5*tclk} 0 {t0+9.5*tclk+1n} {vdd} {t0+10*tclk} {vdd} {t0+10*tclk+1n} 0
+ {t0+11.5*tclk} 0 {t0+11.5*tclk+1n} {vdd} {t0+12*tclk} {vdd} {t0+12*tclk+1n} 0
+ {t0+14.5*tclk} 0 {t0+14.5*tclk+1n} {vdd} {t0+15*tclk} {vdd} {t0+15*tclk+1n} 0
+ {t0+16.5*tclk} 0 {t0+16.5*tclk+1n} {vdd} {t0+17*tclk} {vdd} {t0+17*tclk+1n} 0
+ {t0+18.5*tclk} 0 {t0+18.5*tclk+1n} {vdd} {t0+19*tclk} {vdd} {t0+19*tclk+1n} 0
+ {t0+20.5*tclk} 0 {t0+20.5*tclk+1n} {vdd} {t0+21*tclk} {vdd} {t0+21*tclk+1n} 0)
rmstb mstb_s mstb 100

* CORE
* Every plate code is 0 in both phases, so only the reference plate moves.
xcore vin vref vcm lo lo hi hi lo lo hi p2 irst mstb lo flip
+ lo lo lo lo lo lo lo lo lo lo lo
+ cb10 lo lo lo lo lo lo lo lo lo lo
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0 v(xcore.xpg.stb)=0 v(xcore.xpg.fl)=0

.control
set numdgt=10
save xcore.out xcore.vg

* Run "step" as above, then run "still" with the reference plate down throughout,
* for the slope and offset of the flip from two states.
foreach step 1 0
  set case = step
  if $step = 0
    set case = still
    alterparam ref_step = 0
    reset
  end
  tran 0.5n 1720n

* STATE AT THE END OF EACH PHASE 2
* s = out - vg, 3 ns before the rising edge that ends the phase.
  let tclk = 71.428e-9
  let t0 = 3 * tclk
  let s = v(xcore.out) - v(xcore.vg)
  let t = t0 + 2 * tclk - 3e-9
  meas tran level find s at=$&t
  let int_{$case}_s_reset = level
  print int_{$case}_s_reset
  meas tran level find v(xcore.out) at=$&t
  let int_{$case}_out_reset = level
  print int_{$case}_out_reset
  let k = 1
  repeat 4
    let t = t0 + (2 * k + 2) * tclk - 3e-9
    meas tran level find s at=$&t
    let int_{$case}_s_h1_{$&k} = level
    print int_{$case}_s_h1_{$&k}
    let k = k + 1
  end
  let t = t0 + 12 * tclk - 3e-9
  meas tran level find s at=$&t
  let int_{$case}_s_ref = level
  print int_{$case}_s_ref
  let t = t0 + 13 * tclk - 3e-9
  meas tran level find s at=$&t
  let int_{$case}_s_flip = level
  print int_{$case}_s_flip
  let k = 1
  repeat 4
    let t = t0 + (2 * k + 13) * tclk - 3e-9
    meas tran level find s at=$&t
    let int_{$case}_s_h2_{$&k} = level
    print int_{$case}_s_h2_{$&k}
    let k = k + 1
  end
end
.endc
