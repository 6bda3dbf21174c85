comp: conversion and modulator StrongARM comparators

* SUPPLIES
* Each comparator has a supply of its own, so that its energy is read apart from the buffers.
vsup vdd 0 {vdd}
vdda vdda 0 {vdd}
vddm vddm 0 {vdd}
vcm cm 0 {vdd/2}

* CONVERSION COMPARATOR CLOCK
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.4n)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4

* CONVERSION COMPARATOR INPUTS
* inp is the trip point found below (vtrim) plus the strobe pattern, inn is vcm or vcm -/+ 0.5 V.
* Expected outp per strobe: 0 1 0 1 0 0 1.
vtrim trim cm 0
vpat pin trim pwl(0 -0.1m 76.4n -0.1m 77.4n 0.1m 147.8n 0.1m 148.8n -0.1m 219.2n -0.1m
+ 220.2n 0 290.6n 0 291.6n -0.1m 362n -0.1m 363n 0 433.4n 0 434.4n 0.1m)
vinn nin 0 pwl(0 {vdd/2} 219.2n {vdd/2} 220.2n {vdd/2-0.5} 290.6n {vdd/2-0.5} 291.6n {vdd/2}
+ 362n {vdd/2} 363n {vdd/2+0.5} 433.4n {vdd/2+0.5} 434.4n {vdd/2})
rinp pin inp 1k
rinn nin inn 1k
xcx inn 0 cap_cmim w=19.27u l=19.27u

* CONVERSION COMPARATOR
xdut inp inn clk outp outn vdda 0 sa_comp
xloadp outpb outp vdd 0 sg13g2_buf_1
xloadn outnb outn vdd 0 sg13g2_buf_1

* MODULATOR COMPARATOR CLOCK
* A 10 ns strobe once per two clocks, through the buf_2 that drives mclk in phase_gen.
vmclk mclksrc 0 pulse(0 {vdd} 20n 1n 1n 9n 142.8n)
rmclk mclksrc mclkin 50
xmclkbuf mclk mclkin vdd 0 sg13g2_buf_2

* MODULATOR COMPARATOR INPUTS
* The integrator output is modelled as 50 kOhm (an estimate of the closed-loop OTA at the kick
* edges) with the 64 fF feedback capacitor to ground. Each input step lands 40 ns before its
* strobe. Expected outp per strobe: 0 1 0 1 0 1.
vmtrim mtrim cm 0
vmpat mpin mtrim pwl(0 -2m 122.8n -2m 123.8n 2m 265.6n 2m 266.6n -2m 408.4n -2m 409.4n 0.5
+ 551.2n 0.5 552.2n -0.5 694n -0.5 695n 2m)
rmsrc mpin mod 50k
xcf mod 0 cap_cmim w=6.48u l=6.48u
rmref cm mref 1k

* MODULATOR COMPARATOR
xmod mod mref mclk moutp moutn vddm 0 sa_mod
xmloadp moutpb moutp vdd 0 sg13g2_buf_1
xmloadn moutnb moutn vdd 0 sg13g2_buf_1

* FLOATING REPLICAS
* Copies of both comparators whose inn (sa_comp) or inp (sa_mod) floats on a plain capacitor
* behind 1 GOhm, so that the charge left behind by a strobe and its reset reads as C dv.
rfp pin finp 1k
cfx finn 0 560f
rfx cm finn 1g
xfdut finp finn clk foutp foutn vdd 0 sa_comp
vfm fmsrc mtrim 2m
rfm fmsrc fmod 1g
cfm fmod 0 64f
xfmod fmod mref mclk fmoutp fmoutn vdd 0 sa_mod

* NOISE REPLICAS
* One more copy of each comparator is held at its integration bias: clk high, latch nodes at
* vdd and the pair drains at vdd - 0.2 V, halfway down their fall before the latch takes over.
* The pair current is read through the drain sources and turned into a voltage by noiseless
* CCVSs.
vnclk nclk 0 {vdd}
vnin nin_p cm dc 0 ac 1
xnz nin_p cm nclk nzp nzn vdd 0 sa_comp
vnzdp xnz.dp 0 {vdd-0.2}
vnzdn xnz.dn 0 {vdd-0.2}
vnzlp xnz.lp 0 {vdd}
vnzln xnz.ln 0 {vdd}
hnzp nzip 0 ccvs vnzdp 1k
hnzn nzin 0 ccvs vnzdn 1k
xnzm nin_p cm nclk nzmp nzmn vdd 0 sa_mod
vnzmdp xnzm.dp 0 {vdd-0.2}
vnzmdn xnzm.dn 0 {vdd-0.2}
vnzmlp xnzm.lp 0 {vdd}
vnzmln xnzm.ln 0 {vdd}
hnzmp nzmip 0 ccvs vnzmdp 1k
hnzmn nzmin 0 ccvs vnzmdn 1k

* KLU breaks .noise, so the Sparse solver is selected.
.options sparse method=gear reltol=1e-4

.control
set noaskquit

* TRIP POINT SEARCH
* Kickback onto the unequal source impedances gives each comparator an offset of its own, so
* the resolution runs are placed relative to the trip point. The first strobe of each comparator
* is bisected alone, 14 steps over +/-50 mV (sa_comp) and +/-100 mV (sa_mod).
set clo = -50m
set chi = 50m
set mlo = -100m
set mhi = 100m
repeat 14
  let cmid = ($clo + $chi)/2
  let mmid = ($mlo + $mhi)/2
  alter vtrim dc = $&cmid
  alter vmtrim dc = $&mmid
  tran 20p 60n
  let cdec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  let mdec = v(moutp)[length(v(moutp))-1] - v(moutn)[length(v(moutn))-1]
  if cdec > 0
    set chi = "$&cmid"
  else
    set clo = "$&cmid"
  end
  if mdec > 0
    set mhi = "$&mmid"
  else
    set mlo = "$&mmid"
  end
  destroy all
end

* The first strobe sits 0.1 mV (sa_mod 2 mV) below the trim, so the trip point is that much lower.
let ctrip = ($clo + $chi)/2 - 0.1m
let mtrip = ($mlo + $mhi)/2 - 2m
alter vtrim dc = $&ctrip
alter vmtrim dc = $&mtrip
let offset_uv = ctrip*1e6
let mod_offset_uv = mtrip*1e6
echo "offset_uv = $&offset_uv"
echo "mod_offset_uv = $&mod_offset_uv"

* PATTERN RUN
tran 10p 780n
let vh = v(vdd)[0]/2
let vstart = v(vdd)[0] - 0.02
let vend = v(vdd)[0] - 0.3

* sa_comp resolution, strobe 2 at +0.1 mV and strobe 3 at -0.1 mV
meas tran tclk2 when v(clk)=$&vh rise=2
meas tran tclk3 when v(clk)=$&vh rise=3
meas tran toutp2 when v(outp)=$&vh rise=1 from=90n
meas tran toutn3 when v(outn)=$&vh rise=1 from=160n
let tres_ns = (toutp2 - tclk2)*1e9
let tres_neg_ns = (toutn3 - tclk3)*1e9
echo "tres_ns = $&tres_ns"
echo "tres_neg_ns = $&tres_neg_ns"

* Integration window of strobe 2: from the pair drains leaving vdd to the latch nodes 0.3 V
* down, where the PMOS pair takes over.
meas tran tint0 when v(xdut.dp)=$&vstart fall=1 from=90n
meas tran tint1 when v(xdut.lp)=$&vend fall=1 from=90n
let tint_ns = (tint1 - tint0)*1e9
echo "tint_ns = $&tint_ns"

* sa_comp decisions, 30 ns after each rising edge
let errors = 0
let expect = vector(7)
compose expect values 0 1 0 1 0 0 1
let k = 0
repeat 7
  let tk = 50n + 71.4n*k
  meas tran dk find v(outp) at=$&tk
  if (dk > vh) ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* sa_comp energy over one clock period around strobe 2
meas tran qa integ i(vdda) from=90n to=161.4n
let energy_fj = -qa*v(vdd)[0]*1e15
echo "energy_fj = $&energy_fj"

* sa_comp kickback on inn over strobe 2 and its reset
meas tran vinn0 find v(inn) at=90n
meas tran vinnmin min v(inn) from=90n to=161n
meas tran vinnmax max v(inn) from=90n to=161n
meas tran vf0 find v(finn) at=90n
meas tran vf1 find v(finn) at=161n
let kick_peak_mv = max(abs(vinnmin - vinn0), abs(vinnmax - vinn0))*1e3
let kick_net_ac = 560f*(vf1 - vf0)*1e18
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_net_ac = $&kick_net_ac"

* sa_mod resolution, strobe 2 at +2 mV and strobe 3 at -2 mV
meas tran tmclk2 when v(mclk)=$&vh rise=2
meas tran tmclk3 when v(mclk)=$&vh rise=3
meas tran tmoutp2 when v(moutp)=$&vh rise=1 from=160n
meas tran tmoutn3 when v(moutn)=$&vh rise=1 from=300n
let mod_tres_ns = (tmoutp2 - tmclk2)*1e9
let mod_tres_neg_ns = (tmoutn3 - tmclk3)*1e9
echo "mod_tres_ns = $&mod_tres_ns"
echo "mod_tres_neg_ns = $&mod_tres_neg_ns"
meas tran tmint0 when v(xmod.dp)=$&vstart fall=1 from=160n
meas tran tmint1 when v(xmod.lp)=$&vend fall=1 from=160n
let mod_tint_ns = (tmint1 - tmint0)*1e9
echo "mod_tint_ns = $&mod_tint_ns"

* sa_mod decisions, 20 ns after each rising edge
let merrors = 0
let mexpect = vector(6)
compose mexpect values 0 1 0 1 0 1
let k = 0
repeat 6
  let tk = 40n + 142.8n*k
  meas tran dk find v(moutp) at=$&tk
  if (dk > vh) ne mexpect[k]
    let merrors = merrors + 1
  end
  let k = k + 1
end
echo "mod_errors = $&merrors"

* sa_mod kickback on the integrator output, strobe 2 up to 25 ns after its falling edge
meas tran vm0 find v(mod) at=162n
meas tran vmmin min v(mod) from=162n to=197n
meas tran vmmax max v(mod) from=162n to=197n
meas tran vmend find v(mod) at=197n
meas tran vfm0 find v(fmod) at=162n
meas tran vfm1 find v(fmod) at=197n
let mod_kick_peak_mv = max(abs(vmmin - vm0), abs(vmmax - vm0))*1e3
let mod_kick_end_uv = (vmend - vm0)*1e6
let mod_kick_net_ac = 64f*(vfm1 - vfm0)*1e18
echo "mod_kick_peak_mv = $&mod_kick_peak_mv"
echo "mod_kick_end_uv = $&mod_kick_end_uv"
echo "mod_kick_net_ac = $&mod_kick_net_ac"

meas tran qm integ i(vddm) from=160n to=302n
let mod_energy_fj = -qm*v(vdd)[0]*1e15
echo "mod_energy_fj = $&mod_energy_fj"

* NOISE ESTIMATE
* An estimate, since devices are silent in transient: the input-referred PSD of each pair at
* its integration bias (.noise on the replicas), weighted by the sinc^2 of a boxcar of the
* measured integration window and integrated from 1 kHz to 100 GHz. Flicker noise is included.
set tint = "$&tint_ns"
set mtint = "$&mod_tint_ns"

noise v(nzip,nzin) vnin dec 40 1k 100g
setplot noise1
let tint = $tint*1e-9
let f = frequency
let x = pi*f*tint
let w = (sin(x)/x)^2
let s = w*inoise_spectrum^2
let n1 = length(f) - 1
let n2 = length(f) - 2
let df = f[1,$&n1] - f[0,$&n2]
let sm = (s[1,$&n1] + s[0,$&n2])/2
let noise_uv = sqrt(mean(sm*df)*length(df))*1e6
echo "noise_uv = $&noise_uv"

noise v(nzmip,nzmin) vnin dec 40 1k 100g
setplot noise3
let tint = $mtint*1e-9
let f = frequency
let x = pi*f*tint
let w = (sin(x)/x)^2
let s = w*inoise_spectrum^2
let n1 = length(f) - 1
let n2 = length(f) - 2
let df = f[1,$&n1] - f[0,$&n2]
let sm = (s[1,$&n1] + s[0,$&n2])/2
let mod_noise_uv = sqrt(mean(sm*df)*length(df))*1e6
echo "mod_noise_uv = $&mod_noise_uv"
.endc

.end
