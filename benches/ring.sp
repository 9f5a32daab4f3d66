* Ring with bias, V-to-I and buffers: frequency against vctrl and band
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/bias.spice
.include ../analog/vtoi.spice
.include ../analog/ring.spice
.include ../analog/ringbuf.spice

.param vc=0.575 code=16

* supplies, split to read each block's current
vsupring vddring 0 {vdd}
vsupbuf vddbuf 0 {vdd}
vsupbias vddbias 0 {vdd}
vctrl vctrl 0 {vc}

* bias and its other consumers
rens vddbias en 1k
xbias en vpre ibvtoi ibtail ibpk ibvc vddbias 0 bias
XMTAIL ibtail ibtail 0 0 sg13_lv_nmos w=2u l=1u
XMPK ibpk ibpk 0 0 sg13_lv_nmos w=2u l=1u
XMVC ibvc ibvc 0 0 sg13_lv_nmos w=2u l=1u

* v-to-i with the pump's input diode on iring_copy
xvtoi vctrl ibvtoi vringsrc copy vddring 0 vtoi
vringmeter vringsrc vring 0
vcopy copy copyd 0
XMCOPY copyd copyd 0 0 sg13_lv_nmos w=2u l=1u

* ring, band word through 1 kohm
xring vring band0 band1 band2 band3 band4 a b c an bn cn 0 ring
vband0 bandsrc0 0 {vdd*(code%2)}
vband1 bandsrc1 0 {vdd*(floor(code/2)%2)}
vband2 bandsrc2 0 {vdd*(floor(code/4)%2)}
vband3 bandsrc3 0 {vdd*(floor(code/8)%2)}
vband4 bandsrc4 0 {vdd*(floor(code/16)%2)}
rband0 bandsrc0 band0 1k
rband1 bandsrc1 band1 1k
rband2 bandsrc2 band2 1k
rband3 bandsrc3 band3 1k
rband4 bandsrc4 band4 1k

* buffers with combiner and divider loads
xbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vddbuf 0 ringbuf
cph0 ph0 0 60f
cph1 ph1 0 60f
cph2 ph2 0 60f
cph3 ph3 0 60f
cph4 ph4 0 60f
cph5 ph5 0 60f
cckring ckring 0 15f

* ring-node wire loads of the top level
cwa a 0 3f
cwb b 0 3f
cwc c 0 3f
cwan an 0 3f
cwbn bn 0 3f
cwcn cn 0 3f

* kick the ring out of its metastable point
.ic v(a)=0 v(an)=0.8

.options method=trap
.control
set num_threads=1
let fsave = vector(14)
let index = 0

* every run counts the whole periods from 20 to 80 ns, so the slowest band still counts at ss and -40 C

* fine tuning on band 16
let cd = 16
foreach nm 0350 0400 0550 0600 0750 0800 0575
  let vv = $nm/1000
  alterparam vc=$&vv
  alterparam code=$&cd
  reset
  tran 20p 80n 0 20p
  meas tran tstart when v(ph0)=0.6 rise=1 td=20n
  meas tran tnext when v(ph0)=0.6 rise=2 td=20n
  meas tran tstop when v(ph0)=0.6 rise=last td=20n
  let f = floor((tstop-tstart)/(tnext-tstart) + 0.5)/(tstop-tstart)/1e6
  echo f_b{$&cd}_v{$nm}_mhz = $&f
  let fsave[index] = f
  let index = index + 1
end

* power and currents at the window centre, from the last run
meas tran iring avg i(vsupring) from=tstart to=tstop
meas tran ibuf avg i(vsupbuf) from=tstart to=tstop
meas tran ibias avg i(vsupbias) from=tstart to=tstop
meas tran icopy avg i(vcopy) from=tstart to=tstop
meas tran iringonly avg i(vringmeter) from=tstart to=tstop
meas tran vringavg avg v(vring) from=tstart to=tstop
meas tran vsup avg v(vddring) from=tstart to=tstop
let pring = -iring*vsup*1000
let pbuf = -ibuf*vsup*1000
let pbias = -ibias*vsup*1000
let icopy_ua = icopy*1e6
let copy_ratio = iringonly/icopy
let iring_ma = iringonly*1000
echo p_ring_vtoi_mw = $&pring
echo p_ringbuf_mw = $&pbuf
echo p_bias_mw = $&pbias
echo iring_copy_ua = $&icopy_ua
echo iring_ma = $&iring_ma
echo vring_v = $&vringavg
echo iring_over_copy = $&copy_ratio

* band ends and neighbours at the window centre
foreach cd 0 1 15 17 31
  let cd = $cd
  set nm = "0575"
  let vv = 0.575
  alterparam vc=$&vv
  alterparam code=$&cd
  reset
  tran 20p 80n 0 20p
  meas tran tstart when v(ph0)=0.6 rise=1 td=20n
  meas tran tnext when v(ph0)=0.6 rise=2 td=20n
  meas tran tstop when v(ph0)=0.6 rise=last td=20n
  let f = floor((tstop-tstart)/(tnext-tstart) + 0.5)/(tstop-tstart)/1e6
  echo f_b{$&cd}_v{$nm}_mhz = $&f
  let fsave[index] = f
  let index = index + 1
end

* overlap at the fast end
let cd = 0
set nm = "0350"
let vv = 0.35
alterparam vc=$&vv
alterparam code=$&cd
reset
tran 20p 80n 0 20p
meas tran tstart when v(ph0)=0.6 rise=1 td=20n
meas tran tnext when v(ph0)=0.6 rise=2 td=20n
meas tran tstop when v(ph0)=0.6 rise=last td=20n
let f = floor((tstop-tstart)/(tnext-tstart) + 0.5)/(tstop-tstart)/1e6
echo f_b{$&cd}_v{$nm}_mhz = $&f
let fsave[index] = f
let index = index + 1
let cd = 1
set nm = "0800"
let vv = 0.80
alterparam vc=$&vv
alterparam code=$&cd
reset
tran 20p 80n 0 20p
meas tran tstart when v(ph0)=0.6 rise=1 td=20n
meas tran tnext when v(ph0)=0.6 rise=2 td=20n
meas tran tstop when v(ph0)=0.6 rise=last td=20n
let f = floor((tstop-tstart)/(tnext-tstart) + 0.5)/(tstop-tstart)/1e6
echo f_b{$&cd}_v{$nm}_mhz = $&f
let fsave[index] = f
let index = index + 1

* summary
let kv = (fsave[3]-fsave[2])/0.05
let fine = (fsave[4]-fsave[1])/fsave[6]*100
let fine_window = (fsave[5]-fsave[0])/fsave[6]*100
let step_fast = (fsave[7]-fsave[8])/fsave[8]*100
let step_mid = (fsave[9]-fsave[10])/fsave[6]*50
let overlap_fast = (fsave[13]-fsave[12])/(fsave[7]-fsave[8])*100
let span = fsave[7]/fsave[11]
echo kv_mhz_per_v = $&kv
echo fine_range_0400_0750_pct = $&fine
echo fine_range_0350_0800_pct = $&fine_window
echo band_step_fast_pct = $&step_fast
echo band_step_mid_pct = $&step_mid
echo overlap_fast_pct_of_step = $&overlap_fast
echo band_span_ratio = $&span
.endc
.end
