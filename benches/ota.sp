ota: integrator OTA loop gain in both phases with the real loads, settling, wake-up and supply current

* CONFIGURATION
* ph1 = 1 autozero (unity feedback), 0 integrate. selx = 1 for S_X, 0 for S_A.
* flipped = 1 puts C_f the other way round, as in the second half of a measurement.
* The pulse levels equal the DC levels in the loop-gain runs, and step only in the
* settling run (stepping = 1). plates = 0 keeps the plates still in that run.
.param ph1=1 selx=1 flipped=0 enon=1 stepping=0 plates=1
.param tclk=71.4n tgap=1n
.param vvdd={vdd}

* SUPPLIES
* The OTA has its own source, so that its current is measured alone.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50

* COMMON MODE
xrcm1 vdd vcm 0 rhigh w=0.5u l=18u
xrcm2 vcm 0 0 rhigh w=0.5u l=18u
xccm 0 vcm 0 0 sg13_lv_nmos w=10u l=7.5u m=2

* ENABLE
* en rises at 100 ns with a 1 ns edge in the wake-up run, through kit cells. The
* parking switch S_P follows enb, as in the converter.
vens ens 0 pwl(0 {enon*vvdd} 100n {enon*vvdd} 101n {vvdd})
xenbuf en ens vdd 0 sg13g2_buf_1
xenbinv enb ens vdd 0 sg13g2_inv_1

* SWITCH PHASES
* In the settling run, phase 2 starts at 71.4 ns and repeats every two clocks. Into
* phase 2 the autozero switch opens, C_f connects 1 ns later and the plates move 1 ns
* after that. Into phase 1 C_f disconnects, then autozero closes, then the plates move.
vaz az 0 pulse({ph1*vvdd} {(1-stepping)*ph1*vvdd} {tclk} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vazb azb 0 pulse({(1-ph1)*vvdd} {(stepping+(1-stepping)*(1-ph1))*vvdd} {tclk} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vci ci 0 pulse({(1-ph1)*vvdd} {(stepping+(1-stepping)*(1-ph1))*vvdd} {tclk+tgap} 0.2n 0.2n {tclk-2*tgap-0.2n} {2*tclk})
vcib cib 0 pulse({ph1*vvdd} {(1-stepping)*ph1*vvdd} {tclk+tgap} 0.2n 0.2n {tclk-2*tgap-0.2n} {2*tclk})
vrst rst 0 pwl(0 {stepping*vvdd} 30n {stepping*vvdd} 30.2n 0)
vrstb rstb 0 pwl(0 {(1-stepping)*vvdd} 30n {(1-stepping)*vvdd} 30.2n {vvdd})

* C_F FLIP
vst st 0 {(1-flipped)*vvdd}
vstb stb 0 {flipped*vvdd}
vfl fl 0 {flipped*vvdd}
vflb flb 0 {(1-flipped)*vvdd}

* TEST AND RESET SWITCHES
* S_X setting: x on vg, a held at vcm. S_A setting: a on vg, x and vcmh held at vcm.
vsx sx 0 {selx*vvdd}
vsxb sxb 0 {(1-selx)*vvdd}
vsa sa 0 {(1-selx)*vvdd}
vsab sab 0 {selx*vvdd}
vrx rx 0 {(1-selx)*vvdd}
vrxb rxb 0 {selx*vvdd}
vra ra 0 {selx*vvdd}
vrab rab 0 {(1-selx)*vvdd}

* BOTTOM PLATES
* Every plate has its kit driver, held at 0 by its NMOS. In the settling run b4 (one
* unit) falls in every phase 2, which moves out up by one step, and the reference
* plate rises in the third phase 2.
vpl pl 0 {vvdd}
vb4g b4g 0 pulse({(1-stepping*plates)*vvdd} {vvdd} {tclk+2*tgap} 0.5n 0.5n {tclk-0.5n} {2*tclk})
vbrg brefg 0 pwl(0 {vvdd} {5*tclk+2*tgap} {vvdd} {5*tclk+2*tgap+0.5n} {(1-stepping*plates)*vvdd})
.include plates.inc

* INTEGRATOR
* The loop is broken at the OTA's inverting input (vgi) by vinj and iinj.
xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh sx sxb sa sab rx rxb ra rab
+ enb en vdd 0 cdac
xisd vg vp out az azb ci cib rst rstb st stb fl flb vcm vdd 0 isd_sw
xota vp vgi out en enb vdda 0 ota_fc
.param avi=0 aii=0
vinj vgi vg dc 0 ac {avi}
iinj 0 vg dc 0 ac {aii}

* MODULATOR COMPARATOR, IN RESET
xcmod out vcm 0 modp modn vdd 0 sa_mod

* ESTIMATED WIRE LOADS
cwo out 0 10f
cwp vp 0 5f

* OPERATING POINT OF THE FLOATING NODES
* vg and vp have no DC path in phase 2. In the loop-gain runs 10 MOhm sets their
* operating point against the switch leakage at ff_hot, with its corner near 20 kHz,
* three decades below the crossover. The transient runs open it, because its current
* would integrate on C_f.
.param rdc=10meg
rdcg out vg {rdc}
rdcp vp vcm {rdc}

.options method=gear reltol=1e-4
.control
save v(vg) v(vgi) v(out) v(en) v(vdd) vinj#branch vdda#branch
set pm_min = 999
set gain_min = 999

* LOOP GAIN
* Middlebrook's double injection: a voltage run and a current run give the exact
* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances at the break.
foreach flip 0 1
foreach phase 1 0
  foreach sel 1 0
    alterparam flipped = $flip
    alterparam ph1 = $phase
    alterparam selx = $sel
    alterparam avi = 1
    alterparam aii = 0
    reset
    ac dec 40 10 10g
    let tv = -v(vg)/v(vgi)
    set vplot = $curplot
    alterparam avi = 0
    alterparam aii = 1
    reset
    ac dec 40 10 10g
    let ti = (1 + i(vinj))/(-i(vinj))
    let tv = {$vplot}.tv
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    meas ac fu when tmag=1 fall=1
    meas ac phu find tph when tmag=1 fall=1
    meas ac tdc find tdb at=10
    let pm = 180 + phu
    let fumhz = fu/1e6
    if $phase = 1
      set name = az
    else
      set name = int
    end
    if $sel = 1
      set name = {$name}_x
    else
      set name = {$name}_a
    end
    if $flip = 1
      set name = {$name}_flip
    end
    echo "pm_$name = $&pm"
    echo "ugf_{$name}_mhz = $&fumhz"
    if $phase = 1
      echo "gain_{$name}_db = $&tdc"
      if tdc < $gain_min
        set gain_min = "$&tdc"
      end
    end
    if pm < $pm_min
      set pm_min = "$&pm"
      set fu_worst = "$&fumhz"
    end
  end
end
end
echo "pm_deg = $pm_min"
echo "ugf_mhz = $fu_worst"
echo "gain_db = $gain_min"

* SUPPLY CURRENT
alterparam flipped = 0
alterparam ph1 = 1
alterparam selx = 1
alterparam avi = 0
alterparam aii = 0
reset
op
let iq = -i(vdda)*1e6
echo "iq_ua = $&iq"

* PHASE 2 SETTLING
* Three cycles from a reset C_f. The output also drifts with the junction leakage of
* the vg network (about 1 nA at ff_hot) and with vcm recovering from the switch edges.
* Neither depends on the plates, so a first run with the plates still measures that
* drift. The error is the output at the strobe, half a clock into phase 2, against the
* output at the end of the same phase 2 less the drift in between.
alterparam stepping = 1
alterparam plates = 0
alterparam rdc = 1e15
reset
tran 0.1n 430n
meas tran va0 find v(out) at=91.4n
meas tran vb0 find v(out) at=139.4n
meas tran va1 find v(out) at=234.2n
meas tran vb1 find v(out) at=282.2n
meas tran va2 find v(out) at=377.0n
meas tran vb2 find v(out) at=425.0n
let d0 = (vb0 - va0)/48e-9
let d1 = (vb1 - va1)/48e-9
let d2 = (vb2 - va2)/48e-9
set slope0 = "$&d0"
set slope1 = "$&d1"
set slope2 = "$&d2"
let dmax = abs(d0)
if abs(d1) > dmax
  let dmax = abs(d1)
end
if abs(d2) > dmax
  let dmax = abs(d2)
end
let drift_uv_ns = dmax*1e-3
set drift_fig = "$&drift_uv_ns"

alterparam plates = 1
reset
tran 0.1n 430n
meas tran vs0 find v(out) at=107.1n
meas tran ve0 find v(out) at=139.4n
meas tran vs1 find v(out) at=249.9n
meas tran ve1 find v(out) at=282.2n
meas tran vs2 find v(out) at=392.7n
meas tran ve2 find v(out) at=425.0n
let e0 = abs(vs0 - ve0 + $slope0*32.3e-9)
let e1 = abs(vs1 - ve1 + $slope1*32.3e-9)
let e2 = abs(vs2 - ve2 + $slope2*32.3e-9)
let err = e0
if e1 > err
  let err = e1
end
if e2 > err
  let err = e2
end
let settle_mv = err*1e3
echo "settle_mv = $&settle_mv"
echo "drift_uv_ns = $drift_fig"

* WAKE-UP
* The OTA starts off with S_P holding vg at vcm. The wake-up time ends when the
* supply current is within 1 % and the output within 1 mV of their final values.
alterparam stepping = 0
alterparam enon = 0
reset
tran 0.2n 2.1u
meas tran ioff find i(vdda) at=90n
meas tran ifinal find i(vdda) at=2.09u
meas tran vfinal find v(out) at=2.09u
let enmid = v(en) - v(vdd)/2
meas tran ten when enmid=0 rise=1
let ierr = abs(i(vdda)/ifinal - 1)
let verr = abs(v(out) - vfinal)
meas tran ti when ierr=0.01 fall=last
if vecmax(verr) > 1e-3
  meas tran tv when verr=1e-3 fall=last
else
  let tv = ten
end
let tw = ti
if tv > ti
  let tw = tv
end
let wake_ns = (tw - ten)*1e9
let ioff_ua = -ioff*1e6
echo "wake_ns = $&wake_ns"
echo "ioff_ua = $&ioff_ua"
.endc
.end
