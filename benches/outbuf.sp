* outbuf testbench: duty cycle, enable without runt pulses, supply current into 300 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../analog/outbuf.spice
.include ../analog/tankdiv.spice
.param famp=0.6 fout=1.6g
.options method=trap
* 10 Gohm from every node to ground (0.1 nA), without which ngspice finds no operating point at ss and -40 C
.options rshunt=1e10

vdd vdd 0 {vdd}
vddin vddin 0 {vdd}
vddd vddd 0 {vdd}

* tank stand-in, 0.6 V differential peak around 0.7 V through 100 ohm
vs1 s1 0 sin(0.7 {famp/2} {fout} 0 0 0)
vs2 s2 0 sin(0.7 {famp/2} {fout} 0 0 180)
rs1 s1 n1 100
rs2 s2 n2 100

* enable from the reference domain, asynchronous to the clock
ven enin 0 pulse(0 {vdd} 15.13n 50p 50p 25.11n 100n)
xenbuf en enin vddin 0 sg13g2_buf_1

xdut n1 n2 en clkout ckfree vdd 0 outbuf
cload clkout 0 300f

* the tank divider on the ungated clock, at the end of a 50 um route
cw_ckfree ckfree 0 10f
xdiv ckfree cktank vddd 0 tankdiv
cw_cktank cktank 0 20f

.tran 12.5p 60n 0 12.5p
.control
set num_threads=1
run

* duty cycle with en high
meas tran thigh1 when v(clkout)={vdd/2} rise=30
meas tran tlow1 when v(clkout)={vdd/2} fall=30
meas tran thigh2 when v(clkout)={vdd/2} rise=31
let period = thigh2 - thigh1
let duty_pct = 100*(tlow1 - thigh1)/period
if tlow1 < thigh1
  let duty_pct = 100*(1 - (thigh1 - tlow1)/period)
end
print duty_pct

* supply current and power with en high, over 10 periods from 30 ns
meas tran iavg avg i(vdd) from=30n to=36.25n
let outbuf_power_mw = -iavg*v(vdd)[0]*1000
print outbuf_power_mw

* every high pulse must be a full one, and nothing may reach vdd/2 while en is low
let vout = v(clkout)
let tpoint = time
let half = v(vdd)[0]/2
let npoints = length(vout)
let k = 1
let state = 0
let tstart = 0
let npulses = 0
let min_high_ps = 1e6
let max_high_ps = 0
while k < npoints
  if state = 0
    if vout[k] > half
      let state = 1
      let tstart = tpoint[k]
    end
  else
    if vout[k] < half
      let state = 0
      let width = (tpoint[k] - tstart)*1e12
      let npulses = npulses + 1
      if width < min_high_ps
        let min_high_ps = width
      end
      if width > max_high_ps
        let max_high_ps = width
      end
    end
  end
  let k = k + 1
end
print npulses min_high_ps max_high_ps
meas tran vmax_before_en max v(clkout) from=0 to=15n
meas tran vmax_after_en max v(clkout) from=42n to=60n

* the ungated clock keeps running while en is low
meas tran tfree1 when v(ckfree)={vdd/2} rise=1 td=42n
meas tran tfree2 when v(ckfree)={vdd/2} rise=25 td=42n
let ckfree_ghz_en_low = 24/(tfree2 - tfree1)/1e9
print ckfree_ghz_en_low
.endc
.end
