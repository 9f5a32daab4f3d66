# Open-loop preset search on short runs: ring band and vctrl, then the tank code
# Sourced by the command benches after lib.sh.

ring_target_hz=533.333e6

# Ring, its V-to-I, buffers and bias at a fixed vctrl; prints the ring frequency
ring_run() {
  local name=$1 vctrl=$2 band=$3
  {
    deck_head "ring run at vctrl $vctrl, band $band"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "vctrl vctrl 0 $vctrl"
    tie band 5 "$band"
    echo "xen en vddl 0 sg13g2_tiehi"
    echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
    echo "xvtoi vctrl ib_vtoi vring iring_copy vdd 0 vtoi"
    echo "xring vring band0 band1 band2 band3 band4 a b c an bn cn 0 ring"
    echo "xringbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vdd 0 ringbuf"
    # loads: switch gates of the combiner, the divider's input, the pump's mirror
    for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
    echo "cck ckring 0 20f"
    echo "xmcopy iring_copy iring_copy 0 0 sg13g2_lv_nmos w=4u l=1u"
    echo "xmtail ib_tail ib_tail 0 0 sg13g2_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13g2_lv_nmos w=2u l=1u"
    echo "xmvc ib_vc ib_vc 0 0 sg13g2_lv_nmos w=2u l=1u"
    echo ".ic v(a)=0 v(an)={vdd}"
    echo ".tran 20p 40n"
    echo ".meas tran t_first when v(ckring)={vdd/2} rise=10"
    echo ".meas tran t_last when v(ckring)={vdd/2} rise=30"
    echo ".meas tran fring param='20/(t_last-t_first)'"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  value fring "$name.log"
}

# Nearest band at the window centre by binary search, as the calibration does
find_band() {
  local low=0 high=31 mid f
  while (( high - low > 1 )); do
    mid=$(( (low + high) / 2 ))
    f=$(ring_run "band_$mid" 0.575 "$mid")
    if awk -v f="$f" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then low=$mid; else high=$mid; fi
  done
  local f_low f_high
  f_low=$(ring_run "band_$low" 0.575 "$low")
  f_high=$(ring_run "band_$high" 0.575 "$high")
  awk -v a="$f_low" -v b="$f_high" -v t="$ring_target_hz" -v la="$low" -v lb="$high" \
    'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }'
}

# vctrl that puts the chosen band on target, by two runs and a secant step
find_vctrl() {
  local band=$1 v1=0.45 v2=0.70 f1 f2 v3 f3
  f1=$(ring_run "vc_a" $v1 "$band")
  f2=$(ring_run "vc_b" $v2 "$band")
  v3=$(awk -v v1=$v1 -v v2=$v2 -v f1="$f1" -v f2="$f2" -v t="$ring_target_hz" \
    'BEGIN { printf "%.4f", v1 + (t - f1) * (v2 - v1) / (f2 - f1) }')
  f3=$(ring_run "vc_c" "$v3" "$band")
  awk -v v2=$v2 -v v3="$v3" -v f2="$f2" -v f3="$f3" -v t="$ring_target_hz" \
    'BEGIN { printf "%.4f", v3 + (t - f3) * (v2 - v3) / (f2 - f3) }'
}
