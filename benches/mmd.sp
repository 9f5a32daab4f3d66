* mmd: ratios 4 to 15, slow ring clocks, modulus sequences, supply current
.include sg13g2_stdcell.spice
.include analog/mmd.spice
.param tring=1.875n

* 1 Gohm from every node to ground (1 nA at most), without which ngspice finds no operating point for the
* TSPC cells at ss and -40 C, nor at slow for some moduli. 10 Gohm is not enough at slow.
.options rshunt=1e9

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* ring clock through a CMOS buffer, current sensed into the divider
vclk clksrc 0 pulse(0 {vdd} 1n 40p 40p {tring/2-40p} {tring})
xclk ckbuf clksrc vdd 0 sg13g2_buf_4
vsense ckbuf ckring 0

xdut ckring p0 p1 p2 p3 ckdiv vddd 0 mmd

* ckdiv load: PFD flop clock and a buffer into the modulus logic
xpfd pfdq pfdqn ckdiv one vdd vdd 0 sg13g2_dfrbp_1
xtie one vdd 0 sg13g2_tiehi
cwire ckdiv 0 3f
xgenck genck ckdiv vdd 0 sg13g2_buf_1

* modulus sequences from ckdiv-clocked flops: s gives 4,6,6 and t gives 4,7
vrel rel 0 pwl(0 0 3n 0 3.05n {vdd})
ven_s en_s 0 0
ven_t en_t 0 0
xrs rst_s rel en_s vdd 0 sg13g2_and2_1
xrt rst_t rel en_t vdd 0 sg13g2_and2_1
xs0 s0 s0n genck s0d rst_s vdd 0 sg13g2_dfrbp_1
xs1 s1 s1n genck s0 rst_s vdd 0 sg13g2_dfrbp_1
xs0d s0d s0 s1 vdd 0 sg13g2_nor2_1
xt t tn genck tn rst_t vdd 0 sg13g2_dfrbp_1
xg1 g1 s0 s1 t vdd 0 sg13g2_or3_1

* fixed words, or the sequences when sel is high
vp0 f0 0 0
vp1 f1 0 0
vp2 f2 0 0
vp3 f3 0 0
vsel sel 0 0
xm0 p0 f0 t sel vdd 0 sg13g2_mux2_1
xm1 p1 f1 g1 sel vdd 0 sg13g2_mux2_1
xm2 p2 f2 one sel vdd 0 sg13g2_mux2_1
xm3 p3 f3 0 sel vdd 0 sg13g2_mux2_1

.control
set wr_singlescale

* fixed ratios at 533 MHz
foreach nv 4 5 6 7 8 9 10 11 12 13 14 15
  let n = $nv
  let v0 = 1.2*(n - 2*floor(n/2))
  let v1 = 1.2*(floor(n/2) - 2*floor(n/4))
  let v2 = 1.2*(floor(n/4) - 2*floor(n/8))
  let v3 = 1.2*floor(n/8)
  alter vp0 dc = $&v0
  alter vp1 dc = $&v1
  alter vp2 dc = $&v2
  alter vp3 dc = $&v3
  let tstop = (3*n + 3)*1.875e-9
  tran 37.5p $&tstop
  meas tran ta when v(ckdiv)=0.6 rise=2
  meas tran tb when v(ckdiv)=0.6 rise=3
  let ratio = (tb - ta)/1.875e-9
  echo "ratio_p$nv = $&ratio"

* ckring rising edge to ckdiv rising edge, which the loop sees as a fixed phase lag
  if $nv = 6
    let tfrom = tb - 1.875e-9
    meas tran tr when v(ckring)=0.6 rise=1 from=$&tfrom
    let ckdiv_delay_ps = (tb - tr)*1e12
    echo "ckdiv_delay_ps = $&ckdiv_delay_ps"
  end
end

* modulus 4 at 800 MHz
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 1.2
alter vp3 dc = 0
alter @vclk[pulse] = [ 0 1.2 1n 40p 40p 585p 1.25n ]
tran 25p 25n
meas tran ta when v(ckdiv)=0.6 rise=2
meas tran tb when v(ckdiv)=0.6 rise=4
let ratio = (tb - ta)/2/1.25e-9
echo "ratio_p4_800mhz = $&ratio"

* moduli 4 to 8 at slow ring clocks, three output periods each, every period against the modulus.
* The later cells' high phases grow with the ring period, and a TSPC node that took a share of
* charge can bleed away before the phase ends, which a 533 MHz run never shows. Each edge time is
* preset to -1 before its meas, because a failed meas keeps the value of the one before.
set slow_worst = 0
set slow_missing = 0
foreach tps 1875 3000 4000
  let ring_period = $tps*1e-12
  let high = ring_period/2 - 40e-12
  alter @vclk[pulse] = [ 0 1.2 1n 40p 40p $&high $&ring_period ]
  foreach nv 4 5 6 7 8
    let n = $nv
    let v0 = 1.2*(n - 2*floor(n/2))
    let v1 = 1.2*(floor(n/2) - 2*floor(n/4))
    let v2 = 1.2*(floor(n/4) - 2*floor(n/8))
    let v3 = 1.2*floor(n/8)
    alter vp0 dc = $&v0
    alter vp1 dc = $&v1
    alter vp2 dc = $&v2
    alter vp3 dc = $&v3
    let tstep = ring_period/50
    let tstop = (5*n + 3)*ring_period
    tran $&tstep $&tstop

    let ring_period = $tps*1e-12
    let worst = 0
    let missing = 0
    let sum = 0
    let slow_edge = -1
    meas tran slow_edge when v(ckdiv)=0.6 rise=2
    let last = slow_edge
    if last lt 0
      let missing = 1
    end
    let k = 3
    while k le 5
      let slow_edge = -1
      meas tran slow_edge when v(ckdiv)=0.6 rise=$&k
      if slow_edge lt 0
        let missing = 1
      else
        let cycles = (slow_edge - last)/ring_period
        let sum = sum + cycles
        let err = abs(cycles - $nv)
        if err gt worst
          let worst = err
        end
      end
      let last = slow_edge
      let k = k + 1
    end

* The index in $nv[0] ends the variable's name before the underscore
    if missing
      echo "slow_missing_p$nv[0]_t$tps = 1"
      let total = $slow_missing + 1
      set slow_missing = $&total
    else
      let ratio = sum/3
      echo "slow_ratio_p$nv[0]_t$tps = $&ratio"
      echo "slow_error_p$nv[0]_t$tps = $&worst"
      if worst gt $slow_worst
        set slow_worst = $&worst
      end
    end
  end
end
echo "slow_worst_error = $slow_worst"
echo "slow_cases_missing = $slow_missing"
alter @vclk[pulse] = [ 0 1.2 1n 40p 40p 897.5p 1.875n ]

* sequences 4,6,6 (run 1) and 4,7 (run 2): each period against the word present at its start edge.
* seq_period_12 is run 1, the period that starts at ckdiv rising edge 2.
alter vsel dc = 1.2
foreach run 1 2
  if $run eq 1
    alter ven_s dc = 1.2
    alter ven_t dc = 0
  else
    alter ven_s dc = 0
    alter ven_t dc = 1.2
  end
  tran 37.5p 80n
  let worst = 0
  let r = 2
  while r lt 8
    let r1 = r + 1
    meas tran ta when v(ckdiv)=0.6 rise=$&r
    meas tran tb when v(ckdiv)=0.6 rise=$&r1
    let tw = ta - 0.05e-9
    meas tran w0 find v(p0) at=$&tw
    meas tran w1 find v(p1) at=$&tw
    meas tran w2 find v(p2) at=$&tw
    meas tran w3 find v(p3) at=$&tw
    let word = (w0 gt 0.6) + 2*(w1 gt 0.6) + 4*(w2 gt 0.6) + 8*(w3 gt 0.6)
    let period = (tb - ta)/1.875e-9
    let id = 10*$run + r
    echo "seq_period_$&id = $&period"
    echo "seq_word_$&id = $&word"
    let err = abs(period - word)
    if err gt worst
      let worst = err
    end
    let r = r + 1
  end
  echo "seq_worst_error_$run = $&worst"
  meas tran tp when v(ckdiv)=0.6 rise=4
  meas tran tq when v(p1)=0.6 cross=1 from=$&tp
  let word_delay_ns = (tq - tp)*1e9
  echo "seq_word_delay_ns_$run = $&word_delay_ns"

* supply current over one 4,6,6 pattern (16 ring periods), ring clock load on one rising edge
  if $run eq 1
    meas tran ta when v(ckdiv)=0.6 rise=3
    meas tran tb when v(ckdiv)=0.6 rise=6
    meas tran iavg avg i(vddd) from=$&ta to=$&tb
    meas tran qin integ i(vsense) from=51.5n to=52.45n
    let idd_ua = -iavg*1e6
    let power_uw = -iavg*1.2e6
    let cin_ff = qin/1.2*1e15
    echo "idd_533mhz_ua = $&idd_ua"
    echo "power_533mhz_uw = $&power_uw"
    echo "ckring_load_ff = $&cin_ff"
  end
end
.endc
.end
