* tankdiv testbench: division ratio, duty cycle and power from 1.4 to 1.9 GHz, output disabled
.include sg13g2_stdcell.spice
.include ../analog/outbuf.spice
.include ../analog/tankdiv.spice
.param famp=0.6 fin=1.6g
.options method=trap
* 10 Gohm from every node to ground (0.1 nA), without which ngspice finds no operating point at ss and -40 C
.options rshunt=1e10

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}

* tank stand-in, 0.6 V differential peak around 0.7 V through 100 ohm
vs1 s1 0 sin(0.7 {famp/2} {fin} 0 0 0)
vs2 s2 0 sin(0.7 {famp/2} {fin} 0 0 180)
rs1 s1 n1 100
rs2 s2 n2 100

* the output buffer with its enable low gives the ungated clock
xoen oen vddl 0 sg13g2_tielo
xob n1 n2 oen clkout ckfree vdd 0 outbuf
cload clkout 0 300f
cw_ckfree ckfree 0 10f

xdut ckfree cktank vddd 0 tankdiv

* the logic's input: a flip-flop's clock pin at the end of a 100 um route
cw_cktank cktank 0 20f
xlogic qlogic cktank dlogic vddl vddl 0 sg13g2_dfrbpq_1
xtie dlogic vddl 0 sg13g2_tiehi

.control
set num_threads=1
let worst_ratio_error = 0
let worst_duty_error = 0
let point = 0
let ratio_1g6 = 0
let duty_1g6_pct = 0
let power_1g6_uw = 0
foreach f 1.4e9 1.6e9 1.9e9
  alterparam fin = $f
  reset
  tran 10p 75n 0 10p
  let half = v(vdd)[0]/2

  * cktank over three of its periods after the buffer's bias has settled (25 ns)
  let t1 = 0
  let t2 = 0
  let tfa = 0
  let tfb = 0
  meas tran t1 when v(cktank)=$&half rise=1 td=25n
  meas tran t2 when v(cktank)=$&half rise=4 td=25n
  meas tran tfa when v(cktank)=$&half fall=1 td=25n
  meas tran tfb when v(cktank)=$&half fall=2 td=25n
  let tf = tfa
  if tfa < t1
    let tf = tfb
  end
  if t2 <= t1
    echo "tankdiv: no cktank edges at $f Hz"
    quit 1
  end
  let period = (t2 - t1)/3
  let ratio = period*$f
  let duty_pct = 100*(tf - t1)/period
  meas tran idiv avg i(vddd) from=t1 to=t2
  let power_uw = -1e6*idiv*v(vdd)[0]
  let ghz = $f/1e9
  echo "fin_ghz = $&ghz ratio = $&ratio duty_pct = $&duty_pct power_uw = $&power_uw"
  if abs(ratio - 16) > worst_ratio_error
    let worst_ratio_error = abs(ratio - 16)
  end
  if abs(duty_pct - 50) > worst_duty_error
    let worst_duty_error = abs(duty_pct - 50)
  end
  if point = 1
    let ratio_1g6 = ratio
    let duty_1g6_pct = duty_pct
    let power_1g6_uw = power_uw
  end
  let point = point + 1
end
print ratio_1g6 duty_1g6_pct power_1g6_uw worst_ratio_error worst_duty_error
.endc
.end
