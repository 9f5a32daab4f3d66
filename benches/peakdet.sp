* peakdet testbench: threshold of amp_ok against a differential sine whose amplitude ramps up and back down
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../analog/peakdet.spice
.param code=7
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.options method=trap

vdd vdd 0 {vdd}
vddin vddin 0 {vdd}
iib vddin ib 20u

* tank stand-in, differential peak amplitude from node amp, 100 ohm source
vamp amp 0 pwl(0 0.1 150n 0.1 650n 0.95 1.15u 0.1 1.25u 0.1)
bs1 s1 0 v = 0.7 + 0.5*v(amp)*sin(2*pi*1.6e9*time)
bs2 s2 0 v = 0.7 - 0.5*v(amp)*sin(2*pi*1.6e9*time)
rs1 s1 n1 100
rs2 s2 n2 100

* reference clock and threshold code through kit buffers
vclk clkin 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
xclk clk clkin vddin 0 sg13g2_buf_1
vt0 t0in 0 {b0*vdd}
vt1 t1in 0 {b1*vdd}
vt2 t2in 0 {b2*vdd}
vt3 t3in 0 {b3*vdd}
xt0 thr0 t0in vddin 0 sg13g2_buf_1
xt1 thr1 t1in vddin 0 sg13g2_buf_1
xt2 thr2 t2in vddin 0 sg13g2_buf_1
xt3 thr3 t3in vddin 0 sg13g2_buf_1

xdut n1 n2 thr0 thr1 thr2 thr3 clk ib amp_ok vdd 0 peakdet
cload amp_ok 0 5f

.tran 25p 1.25u 0 25p
.control
set num_threads=1
let code = 0
while code < 16
  alterparam code=$&code
  reset
  run

* the up and down crossings lag by the same filter delay, so their mean is the threshold
  let tup = 0
  let tdown = 0
  meas tran tup when v(amp_ok)=0.6 rise=1 td=160n
  meas tran tdown when v(amp_ok)=0.6 fall=1 td=650n
  meas tran aup find v(amp) at=tup
  meas tran adown find v(amp) at=tdown
  let threshold_mv = 500*(aup + adown)
  let lag_ns = 1000*(aup - adown)/2/1.7
  meas tran ipd avg i(vdd) from=100n to=1.1u
  let power_uw = -ipd*v(vdd)[0]*1e6
  echo threshold_mv_code$&code = $&threshold_mv
  echo lag_ns_code$&code = $&lag_ns
  echo peakdet_power_uw_code$&code = $&power_uw
  let code = code + 7
  if code = 14
    let code = 15
  end
end
.endc
.end
