* pfd: reset pulse, up and dn widths at 0 and +-100 ps, loaded by the pump
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
vdiv divs 0 pulse(0 {vdd} 2n 40p 40p 1.8n 10n)
xbref ref refs vdd 0 sg13g2_buf_2
xbdiv ckdiv divs vdd 0 sg13g2_buf_2

xdut ref ckdiv up upb dn dnb vdd 0 pfd

* pump load with its own ring current copy
xcp up upb dn dnb iring hi lo lo lo vpre vctrl vdd 0 cp
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
irng vdd irs 20u
rrng irs iring 10k
vpre vpre 0 0.575
vvc vctrl 0 0.575

.control
set wr_singlescale
foreach case 1 2 3
  if $case eq 1
    alter @vdiv[pulse] = [ 0 1.2 2.1n 40p 40p 1.8n 10n ]
    set name = lead100
  end
  if $case eq 2
    alter @vdiv[pulse] = [ 0 1.2 2n 40p 40p 1.8n 10n ]
    set name = zero
  end
  if $case eq 3
    alter @vdiv[pulse] = [ 0 1.2 1.9n 40p 40p 1.8n 10n ]
    set name = lag100
  end
  tran 10p 35n
  meas tran wup trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
  meas tran wdn trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
  meas tran wrst trig v(xdut.rstb) val=0.6 fall=3 targ v(xdut.rstb) val=0.6 rise=3
  meas tran dly trig v(xdut.resetb_early) val=0.6 fall=3 targ v(xdut.rstb) val=0.6 fall=3
  meas tran skew trig v(up) val=0.6 rise=3 targ v(upb) val=0.6 fall=3
  let up_ps = wup*1e12
  let dn_ps = wdn*1e12
  let rst_ps = wrst*1e12
  let diff_ps = (wup - wdn)*1e12
  let skew_ps = skew*1e12
  echo "up_width_ps_$name = $&up_ps"
  echo "dn_width_ps_$name = $&dn_ps"
  echo "up_minus_dn_ps_$name = $&diff_ps"
  if $case eq 2
    let dly_ps = dly*1e12
    echo "reset_width_ps = $&rst_ps"
    echo "reset_delay_ps = $&dly_ps"
    echo "up_upb_skew_ps = $&skew_ps"
  end
end
.endc
.end
