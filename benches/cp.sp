* cp: pump currents and mismatch, charge per cycle at zero phase error, preset
.include sg13g2_stdcell.spice
.param vc=0.575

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

* ring current copies, one per pump, each an ideal source behind 10 kohm
iring1 vdd ir1 20u
rring1 ir1 iring1 10k
iring2 vdd ir2 20u
rring2 ir2 iring2 10k
iring3 vdd ir3 20u
rring3 ir3 iring3 10k
iring4 vdd ir4 20u
rring4 ir4 iring4 10k

* preset voltage from a high impedance
vpre0 vpre0 0 0.575
rpre vpre0 vpre 100k

* pump 1 driven by the PFD, reference and divider edges aligned
vref refs 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
vdiv divs 0 pulse(0 {vdd} 2n 40p 40p 1.8n 10n)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv ckdiv divs vdd 0 sg13g2_buf_2
xpfd ref ckdiv up upb dn dnb vdd 0 pfd
xcp1 up upb dn dnb iring1 icp0 icp1 icp2 pre vpre vc1 vdd 0 cp
vvc1 vc1 0 {vc}

* pumps 2 and 3 held in up and in down
xcp2 hi lo lo hi iring2 icp0 icp1 icp2 pre vpre vc2 vdd 0 cp
xcp3 lo hi hi lo iring3 icp0 icp1 icp2 pre vpre vc3 vdd 0 cp
vam2 vc2 vcs 0
vam3 vc3 vcs 0
vvc vcs 0 {vc}

* pump 4 in preset, on the loop filter
xcp4 lo hi lo hi iring4 icp0 icp1 icp2 prehi vpre vc4 vdd 0 cp
xlpf vc4 0 lpf
.ic v(vc4)=0 v(xlpf.zero)=0

.control
set wr_singlescale

* Icp up and down over the window for every code
let worst_all = 0
foreach code 0 1 2 3 4 5 6 7
  let k = $code
  let v0 = 1.2*(k - 2*floor(k/2))
  let v1 = 1.2*(floor(k/2) - 2*floor(k/4))
  let v2 = 1.2*floor(k/4)
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  dc vvc 0.35 0.8 0.025
  let iup = i(vam2)
  let idn = -i(vam3)
  let mis = 200*(iup - idn)/(iup + idn)
  let worst = vecmax(abs(mis))
  let iup_ua = iup[9]*1e6
  let idn_ua = idn[9]*1e6
  echo "icp_up_ua_code$code = $&iup_ua"
  echo "icp_dn_ua_code$code = $&idn_ua"
  echo "mismatch_pct_code$code = $&worst"
  let up_lo = iup[0]*1e6
  let up_hi = iup[18]*1e6
  echo "icp_up_035_ua_code$code = $&up_lo"
  echo "icp_up_080_ua_code$code = $&up_hi"
  if worst gt worst_all
    let worst_all = worst
  end
  if $code eq 4
    let ratio = (iup_ua + idn_ua)/2/20
    echo "icp_over_iring = $&ratio"
  end
end
echo "mismatch_worst_pct = $&worst_all"

* net charge per reference cycle at zero phase error, code 4
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 1.2
foreach mv 350 450 575 700 800
  let vv = $mv/1000
  alter vvc1 dc = $&vv
  tran 10p 33n
  meas tran q integ i(vvc1) from=22n to=32n
  meas tran vdump avg v(xcp1.dump) from=22n to=32n
  let q_fc = q*1e15
  let offset_ps = q/15e-6*1e12
  echo "charge_fc_$mv = $&q_fc"
  let dump_mv = (vdump - $mv/1000)*1e3
  echo "offset_ps_$mv = $&offset_ps"
  echo "dump_error_mv_$mv = $&dump_mv"
end

* preset from 0 V on the filter, clocks stopped
alter @vref[pulse] = [ 0 0 2n 40p 40p 4.96n 10n ]
alter @vdiv[pulse] = [ 0 0 2n 40p 40p 1.8n 10n ]
tran 20n 8u
meas tran vpreset find v(vc4) at=8u
meas tran tsettle when v(vc4)=0.565 rise=1
let vpre_error_mv = (vpreset - 0.575)*1e3
let settle_us = tsettle*1e6
echo "preset_vctrl = $&vpreset"
echo "preset_error_mv = $&vpre_error_mv"
echo "preset_settle_us = $&settle_us"
.endc
.end
