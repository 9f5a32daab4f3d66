* div23: one 2/3 cell at 800 MHz, both moduli
.include sg13g2_stdcell.spice
.param tck=1.25n

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0.2n 30p 30p {tck/2-30p} {tck})
xclk ck clksrc vdd 0 sg13g2_buf_2
vp psrc 0 0
xp p psrc vdd 0 sg13g2_buf_1
xtie mi vdd 0 sg13g2_tiehi

xdut ck p mi o mo vddc 0 div23

* next cell on o, previous cell's mod input on mo
xnext o 0 mi onext monext vdd 0 div23
xprev ck 0 mo oprev moprev vdd 0 div23

.control
set wr_singlescale
foreach pv 0 1.2
  alter vp dc = $pv
* from rest: the TSPC loops have no single operating point, and at ss and -40 C ngspice finds none
  tran 25p 40n uic
  meas tran per trig v(o) val=0.6 rise=10 targ v(o) val=0.6 rise=11
  meas tran mo_rise when v(mo)=0.6 rise=5
  meas tran mo_fall when v(mo)=0.6 fall=1 from=$&mo_rise
  meas tran iavg avg i(vddc) from=20n to=35n
  let ratio = per/1.25e-9
  let width = (mo_fall - mo_rise)/1.25e-9
  let power_uw = -iavg*1.2e6
  if $pv = 0
    echo "ratio_p0 = $&ratio"
    echo "mo_width_p0 = $&width"
    echo "power_p0_uw = $&power_uw"
  else
    echo "ratio_p1 = $&ratio"
    echo "mo_width_p1 = $&width"
    echo "power_p1_uw = $&power_uw"
  end
end
.endc
.end
