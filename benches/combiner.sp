* combiner testbench: tank frequency, swing and common mode per tank code, locked and free-running
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../analog/combiner.spice
.include ../analog/coil.spice
.include ../analog/outbuf.spice
.include ../analog/peakdet.spice
.param tper=1.875n code=8 drive=1 enable=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.options method=trap

* one supply a block, so that each block's power can be read
vdd vdd 0 {vdd}
vddob vddob 0 {vdd}
vddpd vddpd 0 {vdd}
vddph vddph 0 {vdd}
vddin vddin 0 {vdd}
iib vddin ib 20u
iibpd vddin ibpd 20u

* ring phases, 533.3 MHz, ph_k lagging ph0 by k x 60 degrees
* the kit inverters give real edges and the ring buffer's drive
* drive=0 holds every phase low, which opens every arm
vs0 s0 0 pulse({vdd} {vdd*(1-drive)} {0*tper/6} 40p 40p {tper/2-40p} {tper})
vs1 s1 0 pulse({vdd} {vdd*(1-drive)} {1*tper/6} 40p 40p {tper/2-40p} {tper})
vs2 s2 0 pulse({vdd} {vdd*(1-drive)} {2*tper/6} 40p 40p {tper/2-40p} {tper})
vs3 s3 0 pulse({vdd} {vdd*(1-drive)} {3*tper/6} 40p 40p {tper/2-40p} {tper})
vs4 s4 0 pulse({vdd} {vdd*(1-drive)} {4*tper/6} 40p 40p {tper/2-40p} {tper})
vs5 s5 0 pulse({vdd} {vdd*(1-drive)} {5*tper/6} 40p 40p {tper/2-40p} {tper})
xi0 ph0 s0 vddph 0 sg13g2_inv_4
xi1 ph1 s1 vddph 0 sg13g2_inv_4
xi2 ph2 s2 vddph 0 sg13g2_inv_4
xi3 ph3 s3 vddph 0 sg13g2_inv_4
xi4 ph4 s4 vddph 0 sg13g2_inv_4
xi5 ph5 s5 vddph 0 sg13g2_inv_4

* free-running tank
* With the arms open, two sinks of half the tail current feed the PMOS pair. They add no loss,
* so the tank sees only its own devices, the open arms and the loads.
isk1 n1 0 {0.6m*(1-drive)}
isk2 n2 0 {0.6m*(1-drive)}
ikick n1 0 pulse(0 200u 0.1n 20p 20p 0.3n 1)

* tank code
vt0 t0in 0 {b0*vdd}
vt1 t1in 0 {b1*vdd}
vt2 t2in 0 {b2*vdd}
vt3 t3in 0 {b3*vdd}
xt0 tank0 t0in vddin 0 sg13g2_buf_1
xt1 tank1 t1in vddin 0 sg13g2_buf_1
xt2 tank2 t2in vddin 0 sg13g2_buf_1
xt3 tank3 t3in vddin 0 sg13g2_buf_1

xdut ph0 ph1 ph2 ph3 ph4 ph5 tank0 tank1 tank2 tank3 ib n1 n2 vdd 0 combiner
xcoil n1 n2 0 coil

* loads: output buffer into 300 fF, peak detector at threshold 7
* The buffer is enabled in the final run only. Its input load is the same either way, and the
* sweeps run faster with it off.
ven enin 0 {vdd*enable}
xen en enin vddin 0 sg13g2_buf_1
xob n1 n2 en clkout ckfree vddob 0 outbuf
cload clkout 0 300f
* route and tank divider input
* A capacitor stands in for the tank divider, because its TSPC stages leave ngspice without an
* operating point at ss and -40 C.
cw_ckfree ckfree 0 15f
vclk clkin 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
xclk clk clkin vddin 0 sg13g2_buf_1
xthr0 thr0 vddin vddin 0 sg13g2_buf_1
xthr1 thr1 vddin vddin 0 sg13g2_buf_1
xthr2 thr2 vddin vddin 0 sg13g2_buf_1
xthr3 thr3 0 vddin 0 sg13g2_buf_1
xpd n1 n2 thr0 thr1 thr2 thr3 clk ibpd amp_ok vddpd 0 peakdet

.tran 12.5p 40n 0 12.5p
.control
set num_threads=1
let fring = 1/1.875e-9
let supply = 0
let bestcode = -1
let bestswing = 0
let locked = 0*vector(16)
let swing = 0*vector(16)
let free = 0*vector(16)

* locked, every code
let code = 0
while code < 16
  alterparam drive=1
  alterparam code=$&code
  reset
  run
  let supply = v(vdd)[0]
  let vd = v(n1) - v(n2)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=30n
  meas tran tb when vd=0 rise=15 td=30n
  meas tran vmax max vd from=30n to=40n
  meas tran vmin min vd from=30n to=40n
  let f = 14/(tb - ta)
  let sw = (vmax - vmin)/2
  let swing[code] = sw
  let ferr = abs(f/(3*fring) - 1)
  if ferr < 5e-4
    let locked[code] = 1
    if sw > bestswing
      let bestswing = sw
      let bestcode = code
    end
  end
  let fmhz = f/1e6
  let swmv = sw*1000
  let lk = locked[code]
  if tb > ta
    echo freq_mhz_code$&code = $&fmhz
  end
  echo swing_mv_code$&code = $&swmv
  echo locked_code$&code = $&lk
  let code = code + 1
end

* free-running at every fourth code and the top one
let code = 0
while code < 16
  alterparam drive=0
  alterparam code=$&code
  reset
  run
  let vd = v(n1) - v(n2)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=30n
  meas tran tb when vd=0 rise=15 td=30n
  * a failed count prints no figure: the tank may not start within the window
  if tb > ta
    let fmhz = 14/(tb - ta)/1e6
    let free[code] = fmhz
    echo free_mhz_code$&code = $&fmhz
  else
    echo no free-running count at code $&code
  end
  let code = code + 4
  if code = 16
    let code = 15
  end
end

* lock range around the best code
let below = 0
let above = 0
if bestcode >= 0
  let k = bestcode - 1
  while k >= 0
    if locked[k] = 0
      break
    end
    let below = below + 1
    let k = k - 1
  end
  let k = bestcode + 1
  while k < 16
    if locked[k] = 0
      break
    end
    let above = above + 1
    let k = k + 1
  end
end
echo best_code = $&bestcode
echo lock_codes_below = $&below
echo lock_codes_above = $&above

* nominal code in detail
alterparam drive=1
alterparam enable=1
alterparam code=$&bestcode
reset
tran 12.5p 60n 0 12.5p
let vd = v(n1) - v(n2)
let vc = (v(n1) + v(n2))/2
meas tran ta when vd=0 rise=1 td=50n
meas tran tb when vd=0 rise=15 td=50n
meas tran vmax max vd from=50n to=60n
meas tran vmin min vd from=50n to=60n
meas tran tank_cm avg vc from=50n to=60n
meas tran tank_low min v(n1) from=50n to=60n
meas tran tail_avg avg v(xdut.tail) from=50n to=60n
meas tran icomb avg i(vdd) from=50n to=60n
meas tran iob avg i(vddob) from=50n to=60n
meas tran ipd avg i(vddpd) from=50n to=60n
meas tran iph avg i(vddph) from=50n to=60n
let tank_freq_mhz = 14/(tb - ta)/1e6
let tank_swing_mv = 1000*(vmax - vmin)/2
let ferr = abs(14/(tb - ta)/(3*fring) - 1)
let follows_3x_ring = 0
if ferr < 5e-4
  let follows_3x_ring = 1
end
let combiner_power_mw = 1000*(-icomb + 20e-6)*supply
let outbuf_power_mw = -1000*iob*supply
let peakdet_power_mw = -1000*ipd*supply
let phase_drive_uw = -1e6*iph*supply
print tank_freq_mhz tank_swing_mv tank_cm tank_low tail_avg follows_3x_ring
print combiner_power_mw outbuf_power_mw peakdet_power_mw phase_drive_uw
.endc
.end
