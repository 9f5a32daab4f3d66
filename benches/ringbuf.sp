* Ring buffers driven by the ring at lock: duty cycle, phase spacing, power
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

* kick the ring out of its metastable point
.ic v(a)=0 v(an)=0.8

.options method=trap
.control
set num_threads=1
* 44 ns holds the ten periods after 14 ns down to about 370 MHz, for band 16 at ss and -40 C
tran 10p 44n 0 10p

* period from ph0
meas tran tstart when v(ph0)=0.6 rise=1 td=14n
meas tran tstop when v(ph0)=0.6 rise=11 td=14n
let period = (tstop-tstart)/10
let f = 1/period/1e6
echo f_mhz = $&f

* duty of every phase from its own crossings
let dutymax = 0
let dutymin = 100
let spacingerr = 0
foreach k 0 1 2 3 4 5
  meas tran rise{$k} when v(ph{$k})=0.6 rise=2 td=14n
  let start = rise{$k}
  meas tran fall{$k} when v(ph{$k})=0.6 fall=1 td=$&start
  let duty = (fall{$k} - rise{$k})/period*100
  echo duty_ph{$k}_pct = $&duty
  if duty > dutymax
    let dutymax = duty
  end
  if duty < dutymin
    let dutymin = duty
  end
end

* phase of every rising edge against ph0, ideal k x 60 degrees
foreach k 1 2 3 4 5
  let lag = (rise{$k} - rise0)/period*360
  if lag < 0
    let lag = lag + 360
  end
  let err = (lag - $k*60)*period/360*1e12
  echo phase_ph{$k}_deg = $&lag
  echo phase_err_ph{$k}_ps = $&err
  if abs(err) > spacingerr
    let spacingerr = abs(err)
  end
end
echo duty_max_pct = $&dutymax
echo duty_min_pct = $&dutymin
echo phase_err_max_ps = $&spacingerr

* ckring
meas tran ckrise when v(ckring)=0.6 rise=2 td=14n
let cklag = (ckrise - rise0)/period*360
if cklag < 0
  let cklag = cklag + 360
end
echo ckring_phase_deg = $&cklag
meas tran ckfall when v(ckring)=0.6 fall=1 td=$&ckrise
let ckduty = (ckfall - ckrise)/period*100
echo duty_ckring_pct = $&ckduty

* edges into 60 fF
meas tran trise trig v(ph0) val=0.12 rise=3 targ v(ph0) val=1.08 rise=3
meas tran tfall trig v(ph0) val=1.08 fall=3 targ v(ph0) val=0.12 fall=3
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo rise_10_90_ps = $&trise_ps
echo fall_90_10_ps = $&tfall_ps

* power
meas tran ibuf avg i(vsupbuf) from=tstart to=tstop
meas tran vsup avg v(vddbuf) from=tstart to=tstop
let pbuf = -ibuf*vsup*1000
echo p_ringbuf_mw = $&pbuf
.endc
.end
