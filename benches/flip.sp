flip: gain and offset of the integrator state through the C_f flip

* The integrator is reset, integrates one cycle (with b4 stepping one unit when ustep
* is 1), holds phase 2 for one clock in which C_f may flip, and integrates a second
* cycle with the plates still. The state s (out - vg) is read at the end of both phase
* 2s, in four runs: straight, flipped throughout, flipped from the zero state and
* flipped from one unit's state. The flip gives s2 = -gain s1 + its offset + the fixed
* charge of a flipped cycle.

.param flip=0 start_flipped=0 ustep=0
.param tclk=71.4n tgap=1n thold={tclk}
.param vvdd={vdd}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vrefs vref_s 0 {vref}
rref vref_s vref 50
xrcm1 vdd vcm 0 rhigh w=0.5u l=18u
xrcm2 vcm 0 0 rhigh w=0.5u l=18u
xccm 0 vcm 0 0 sg13_lv_nmos w=10u l=7.5u m=2
ven en 0 {vvdd}
venb enb 0 0

* PHASES
* Reset to 30 ns, phase 2 of the first cycle at 2 tclk, the flip clock at 3 tclk, then
* phase 1 and phase 2 of the second cycle.
.param t2a={2*tclk} t1b={3*tclk} t2b={4*tclk+thold}
vaz az 0 pwl(0 {vvdd} {t2a} {vvdd} {t2a+0.2n} 0 {t1b+thold+tgap} 0 {t1b+thold+tgap+0.2n} {vvdd} {t2b} {vvdd} {t2b+0.2n} 0)
vazb azb 0 pwl(0 0 {t2a} 0 {t2a+0.2n} {vvdd} {t1b+thold+tgap} {vvdd} {t1b+thold+tgap+0.2n} 0 {t2b} 0 {t2b+0.2n} {vvdd})
vci ci 0 pwl(0 0 {t2a+tgap} 0 {t2a+tgap+0.2n} {vvdd} {t1b+thold} {vvdd} {t1b+thold+0.2n} 0 {t2b+tgap} 0 {t2b+tgap+0.2n} {vvdd})
vcib cib 0 pwl(0 {vvdd} {t2a+tgap} {vvdd} {t2a+tgap+0.2n} 0 {t1b+thold} 0 {t1b+thold+0.2n} {vvdd} {t2b+tgap} {vvdd} {t2b+tgap+0.2n} 0)
vrst rst 0 pwl(0 {vvdd} 30n {vvdd} 30.2n 0)
vrstb rstb 0 pwl(0 0 30n 0 30.2n {vvdd})
vst st 0 pwl(0 {(1-start_flipped)*vvdd} {t1b+tgap} {(1-start_flipped)*vvdd} {t1b+tgap+0.2n} {abs(1-start_flipped-flip)*vvdd})
vstb stb 0 pwl(0 {start_flipped*vvdd} {t1b+tgap} {start_flipped*vvdd} {t1b+tgap+0.2n} {(1-abs(1-start_flipped-flip))*vvdd})
vfl fl 0 pwl(0 {start_flipped*vvdd} {t1b+2*tgap} {start_flipped*vvdd} {t1b+2*tgap+0.2n} {(1-abs(1-start_flipped-flip))*vvdd})
vflb flb 0 pwl(0 {(1-start_flipped)*vvdd} {t1b+2*tgap} {(1-start_flipped)*vvdd} {t1b+2*tgap+0.2n} {abs(1-start_flipped-flip)*vvdd})
vsx sx 0 {vvdd}
vsxb sxb 0 0
vsa sa 0 0
vsab sab 0 {vvdd}
vrx rx 0 0
vrxb rxb 0 {vvdd}
vra ra 0 {vvdd}
vrab rab 0 0

vpl pl 0 {vvdd}
vb4g b4g 0 pwl(0 0 {t2a+2*tgap} 0 {t2a+2*tgap+0.5n} {ustep*vvdd} {t1b+thold+2*tgap} {ustep*vvdd} {t1b+thold+2*tgap+0.5n} 0)
vbrg brefg 0 {vvdd}
.include plates.inc

xdac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bref x a vg vcm vcmh sx sxb sa sab rx rxb ra rab
+ enb en vdd 0 cdac
xisd vg vp out az azb ci cib rst rstb st stb fl flb vcm vdd 0 isd_sw
xota vp vg out en enb vdda 0 ota_fc
xcmod out vcm 0 modp modn vdd 0 sa_mod
cwo out 0 10f
cwp vp 0 5f

.control
save v(vg) v(out)
foreach case 0 1 2 3
  if $case = 0
    alterparam flip = 0
    alterparam start_flipped = 0
    alterparam ustep = 0
  end
  if $case = 1
    alterparam flip = 0
    alterparam start_flipped = 1
    alterparam ustep = 0
  end
  if $case = 2
    alterparam flip = 1
    alterparam start_flipped = 0
    alterparam ustep = 0
  end
  if $case = 3
    alterparam flip = 1
    alterparam start_flipped = 0
    alterparam ustep = 1
  end
  reset
  tran 0.2n 430n
  let vcf = v(out) - v(vg)
  meas tran s1 find vcf at=212n
  meas tran s2 find vcf at=423n
  let s1mv = s1*1e3
  let s2mv = s2*1e3
  echo "s1_$case = $&s1mv"
  echo "s2_$case = $&s2mv"
  let ds = s2mv - s1mv
  if $case = 0
    set fixed_mv = "$&ds"
  end
  if $case = 1
    set fixed_flipped_mv = "$&ds"
  end
  if $case = 2
    set s1z = "$&s1mv"
    set s2z = "$&s2mv"
  end
  if $case = 3
    let flip_gain = ($s2z - s2mv) / (s1mv - $s1z)
    let flip_offset_mv = $s2z + flip_gain * $s1z - $fixed_flipped_mv
    echo "fixed_mv = $fixed_mv"
    echo "fixed_flipped_mv = $fixed_flipped_mv"
    echo "flip_gain = $&flip_gain"
    echo "flip_offset_mv = $&flip_offset_mv"
  end
end

.endc
.end
