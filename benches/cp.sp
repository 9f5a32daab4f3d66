* cp: pump currents and mismatch from the corner's own copy current, static offset, preset
.include sg13g2_stdcell.spice
.param vc=0.575

* 10 Gohm from every node to ground (0.1 nA), without which ngspice finds no operating point at ss and -40 C
.options rshunt=1e10

vdd vdd 0 {vdd}
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* trim code and preset through kit buffers
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 {vdd}
xc0 icp0 c0s vdd 0 sg13g2_buf_1
xc1 icp1 c1s vdd 0 sg13g2_buf_1
xc2 icp2 c2s vdd 0 sg13g2_buf_1
vpr pres 0 0
xpr pre pres vdd 0 sg13g2_buf_1
vprehi preh 0 {vdd}
xprh prehi preh vdd 0 sg13g2_buf_1

* bias and V-to-I for each pump, as in the top level, the V-to-I at the window centre
* The ring is replaced by a kit resistor at its lock current (1.4 mA at 0.87 V). The copy does not
* depend on vring, and a running ring would dominate the time of the preset run.
vvtoi vtoi_in 0 0.575
xen en vdd 0 sg13g2_tiehi
xbias1 en vpre1 ibv1 ibt1 ibp1 ibc1 vdd 0 bias
xvtoi1 vtoi_in ibv1 vring1 copy1 vdd 0 vtoi
xbias2 en vpre2 ibv2 ibt2 ibp2 ibc2 vdd 0 bias
xvtoi2 vtoi_in ibv2 vring2 copy2 vdd 0 vtoi
xbias3 en vpre3 ibv3 ibt3 ibp3 ibc3 vdd 0 bias
xvtoi3 vtoi_in ibv3 vring3 copy3 vdd 0 vtoi
xbias4 en vpre4 ibv4 ibt4 ibp4 ibc4 vdd 0 bias
xvtoi4 vtoi_in ibv4 vring4 copy4 vdd 0 vtoi

* ring stand-ins, 600 ohm
xrr1 vring1 0 0 rppd w=10u l=22u
xrr2 vring2 0 0 rppd w=10u l=22u
xrr3 vring3 0 0 rppd w=10u l=22u
xrr4 vring4 0 0 rppd w=10u l=22u

* the bias's other consumers: tail, peak detector and window comparator inputs
xmt1 ibt1 ibt1 0 0 sg13_lv_nmos w=2u l=1u
xmp1 ibp1 ibp1 0 0 sg13_lv_nmos w=2u l=1u
xmc1 ibc1 ibc1 0 0 sg13_lv_nmos w=2u l=1u
xmt2 ibt2 ibt2 0 0 sg13_lv_nmos w=2u l=1u
xmp2 ibp2 ibp2 0 0 sg13_lv_nmos w=2u l=1u
xmc2 ibc2 ibc2 0 0 sg13_lv_nmos w=2u l=1u
xmt3 ibt3 ibt3 0 0 sg13_lv_nmos w=2u l=1u
xmp3 ibp3 ibp3 0 0 sg13_lv_nmos w=2u l=1u
xmc3 ibc3 ibc3 0 0 sg13_lv_nmos w=2u l=1u
xmt4 ibt4 ibt4 0 0 sg13_lv_nmos w=2u l=1u
xmp4 ibp4 ibp4 0 0 sg13_lv_nmos w=2u l=1u
xmc4 ibc4 ibc4 0 0 sg13_lv_nmos w=2u l=1u

* copy current meters
vcopy1 copy1 iring1 0
vcopy2 copy2 iring2 0
vcopy3 copy3 iring3 0
vcopy4 copy4 iring4 0

* pump 1 driven by the PFD, reference and divider edges aligned
vref refs 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
vdiv divs 0 pulse(0 {vdd} 2n 40p 40p 1.8n 10n)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv ckdiv divs vdd 0 sg13g2_buf_2
xpfd ref ckdiv up upb dn dnb vdd 0 pfd
xcp1 up upb dn dnb iring1 icp0 icp1 icp2 pre vpre1 vc1 vdd 0 cp
vvc1 vc1 0 {vc}

* pumps 2 and 3 held in opposite states, swapped between the two sweeps of each code
vsel sels 0 {vdd}
vselb selbs 0 0
xsel sel sels vdd 0 sg13g2_buf_1
xselb selb selbs vdd 0 sg13g2_buf_1
xcp2 sel selb selb sel iring2 icp0 icp1 icp2 pre vpre2 vc2 vdd 0 cp
xcp3 selb sel sel selb iring3 icp0 icp1 icp2 pre vpre3 vc3 vdd 0 cp
vam2 vc2 vcs 0
vam3 vc3 vcs 0
vvc vcs 0 {vc}

* pump 4 in preset, on the loop filter, towards its own bias's vpre
xcp4 lo hi lo hi iring4 icp0 icp1 icp2 prehi vpre4 vc4 vdd 0 cp
xlpf vc4 0 lpf
.ic v(vc4)=0 v(xlpf.zero)=0

.control
set wr_singlescale

* supply of the corner, for the code inputs; scalars stay in this plot
op
let vs = v(vdd)
let icopy = i(vcopy2)*1e6
echo "copy_ua = $&icopy"
set keep = $curplot

* Icp up and down over the window for every code
* Each pump's up and down currents come from the same instance, because under mismatch every
* pump has its own bias and V-to-I. The mismatch is (I_dn - I_up) / I_up at each vctrl, and the
* largest magnitude of either pump is kept with its sign.
let worst_all = 0
let icp4 = vector(19)
let mis4 = vector(19)
foreach code 0 1 2 3 4 5 6 7
  setplot $keep
  let k = $code
  let v0 = vs*(k - 2*floor(k/2))
  let v1 = vs*(floor(k/2) - 2*floor(k/4))
  let v2 = vs*floor(k/4)
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vsel dc = $&vs
  alter vselb dc = 0
  dc vvc 0.35 0.8 0.025
  set sweep_up = $curplot
  let iup = i(vam2)
  let idn3 = -i(vam3)
  let copy_mid = i(vcopy2)[9]
  setplot $keep
  alter vsel dc = 0
  alter vselb dc = $&vs
  dc vvc 0.35 0.8 0.025
  set sweep = $curplot
  let idn = -i(vam2)
  let iup3 = i(vam3)
  let iup = {$sweep_up}.iup
  let idn3 = {$sweep_up}.idn3
  let mis = 100*(idn - iup)/iup
  let mis3 = 100*(idn3 - iup3)/iup3
  let signed = 0
  let j = 0
  while j lt length(mis)
    if abs(mis[j]) gt abs(signed)
      let signed = mis[j]
    end
    if abs(mis3[j]) gt abs(signed)
      let signed = mis3[j]
    end
    let j = j + 1
  end
  let worst = abs(signed)
  let iup_ua = iup[9]*1e6
  let idn_ua = idn[9]*1e6
  let up_lo = iup[0]*1e6
  let up_hi = iup[18]*1e6
  let ratio = iup[9]/{$sweep_up}.copy_mid
  echo "icp_up_ua_code$code = $&iup_ua"
  echo "icp_dn_ua_code$code = $&idn_ua"
  echo "icp_ratio_code$code = $&ratio"
  echo "icp_up_035_ua_code$code = $&up_lo"
  echo "icp_up_080_ua_code$code = $&up_hi"
  echo "mismatch_pct_code$code = $&signed"
  set worst_here = "$&worst"
  set signed_here = "$&signed"
  setplot $keep
  if $worst_here gt abs(worst_all)
    let worst_all = $signed_here
  end
  if $code eq 4
    let icp4 = ({$sweep}.iup + {$sweep}.idn)/2
    let mis4 = {$sweep}.mis
  end
end
echo "mismatch_worst_pct = $&worst_all"

* code 4 over the window, for the model
let j = 0
while j lt length(mis4)
  let mv = 350 + 25*j
  let m = mis4[j]
  echo "mismatch_pct_code4_$&mv = $&m"
  let j = j + 1
end

* net charge per reference cycle at zero phase error, code 4, over measured Icp
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $&vs
let offset_worst = 0
foreach mv 350 450 575 700 800
  setplot $keep
  let vv = $mv/1000
  alter vvc1 dc = $&vv
  tran 10p 33n
  meas tran q integ i(vvc1) from=22n to=32n
  meas tran vdump avg v(xcp1.dump) from=22n to=32n
  let idx = ($mv - 350)/25
  let q_fc = q*1e15
  let offset = q/{$keep}.icp4[idx]*1e12
  let dump_mv = vdump*1e3 - $mv
  echo "charge_fc_$mv = $&q_fc"
  echo "offset_ps_$mv = $&offset"
  echo "dump_error_mv_$mv = $&dump_mv"
  set offset_here = "$&offset"
  setplot $keep
  if abs($offset_here) gt abs(offset_worst)
    let offset_worst = $offset_here
  end
end
echo "offset_ps = $&offset_worst"

* preset from 0 V on the filter, clocks stopped
alter @vref[pulse] = [ 0 0 2n 40p 40p 4.96n 10n ]
alter @vdiv[pulse] = [ 0 0 2n 40p 40p 1.8n 10n ]
tran 20n 8u
meas tran vpreset find v(vc4) at=8u
meas tran vtarget find v(vpre4) at=8u
let vnear = vtarget - 0.01
meas tran tsettle when v(vc4)=$&vnear rise=1
let vpre_error_mv = (vpreset - vtarget)*1e3
let settle_us = tsettle*1e6
echo "preset_target = $&vtarget"
echo "preset_vctrl = $&vpreset"
echo "preset_error_mv = $&vpre_error_mv"
echo "preset_settle_us = $&settle_us"
.endc
.end
