* V-to-I into the ring: ring current and pump copy against vctrl
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/bias.spice
.include ../analog/vtoi.spice
.include ../analog/ring.spice

.param vc=0.575

vsupring vddring 0 {vdd}
vsupbias vddbias 0 {vdd}
vctrl vctrl 0 {vc}

rens vddbias en 1k
xbias en vpre ibvtoi ibtail ibpk ibvc vddbias 0 bias
XMTAIL ibtail ibtail 0 0 sg13_lv_nmos w=2u l=1u
XMPK ibpk ibpk 0 0 sg13_lv_nmos w=2u l=1u
XMVC ibvc ibvc 0 0 sg13_lv_nmos w=2u l=1u

xvtoi vctrl ibvtoi vringsrc copy vddring 0 vtoi
vringmeter vringsrc vring 0
vcopy copy copyd 0
XMCOPY copyd copyd 0 0 sg13_lv_nmos w=2u l=1u

* ring on band 16 and its buffers' input load
xring vring band band band band band16 a b c an bn cn 0 ring
vband band 0 0
vband16 band16 0 {vdd}
XLP1 la a vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN1 la a 0 0 sg13_lv_nmos w=3u l=0.13u
XLP2 lb b vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN2 lb b 0 0 sg13_lv_nmos w=3u l=0.13u
XLP3 lc c vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN3 lc c 0 0 sg13_lv_nmos w=3u l=0.13u
XLP4 lan an vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN4 lan an 0 0 sg13_lv_nmos w=3u l=0.13u
XLP5 lbn bn vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN5 lbn bn 0 0 sg13_lv_nmos w=3u l=0.13u
XLP6 lcn cn vddring vddring sg13_lv_pmos w=1u l=0.13u
XLN6 lcn cn 0 0 sg13_lv_nmos w=3u l=0.13u

* the ring must run: at DC it rests at its metastable point and draws a different current
.ic v(a)=0 v(an)=0.8

.options method=trap
.control
set num_threads=1
let isave = vector(5)
let index = 0
foreach nm 0350 0550 0600 0800 0575
  let vv = $nm/1000
  alterparam vc=$&vv
  reset
  tran 20p 40n 0 20p
  meas tran tstart when v(a)=0.45 rise=1 td=12n
  meas tran tstop when v(a)=0.45 rise=6 td=12n
  meas tran iringavg avg i(vringmeter) from=tstart to=tstop
  meas tran icopyavg avg i(vcopy) from=tstart to=tstop
  meas tran vringavg avg v(vring) from=tstart to=tstop
  let iring_ma = iringavg*1000
  let vringv = vringavg
  echo iring_v{$nm}_ma = $&iring_ma
  echo vring_v{$nm}_v = $&vringv
  let isave[index] = iringavg
  let index = index + 1
end
let copy_ua = icopyavg*1e6
let ratio = iringavg/icopyavg
let gm = (isave[2]-isave[1])/0.05*1000
let gm_window = (isave[3]-isave[0])/0.45*1000
let change = (isave[3]-isave[0])/isave[4]*100
echo iring_copy_v0575_ua = $&copy_ua
echo iring_over_copy = $&ratio
echo gm_v0575_ma_per_v = $&gm
echo gm_0350_0800_ma_per_v = $&gm_window
echo iring_change_0350_0800_pct = $&change
.endc
.end
