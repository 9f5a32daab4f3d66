# Open-loop preset search on short runs: ring band and vctrl, then the tank code
# Sourced by the command benches after lib.sh.

ring_target_hz=533.333e6

# Ring frequency at one vctrl and band, the ring loaded by the combiner's switch gates
ring_run() {
  local name=$1 vctrl=$2 band=$3
  {
    deck_head "ring run at vctrl $vctrl, band $band"
    ring_fixture "$vctrl" "$band"
    echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
    echo ".tran 20p 80n"
    echo ".meas tran icopy avg i(vcopy) from=20n to=80n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  # counted once the ring and its bias have settled: 31 periods at the target
  "$meas" freq "$name.txt" --col 'v(ckring)' --from 20e-9 --to 80e-9 --level 0.6 | awk '{ print $3 }' | tee "$name.fring"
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

# Ring, buffers, V-to-I and bias, with band and vctrl as parameters
ring_fixture() {
  echo ".param vc=${1:-0.575} code=${2:-16}"
  echo ".param b0={code%2} b1={floor(code/2)%2} b2={floor(code/4)%2} b3={floor(code/8)%2} b4={floor(code/16)%2}"
  echo "vdd vdd 0 {vdd}"
  echo "vddl vddl 0 {vdd}"
  echo "vctrl vctrl 0 {vc}"
  for bit in 0 1 2 3 4; do
    echo "vband$bit bandsrc$bit 0 {vdd*b$bit}"
    echo "rband$bit bandsrc$bit band$bit 1k"
  done
  echo "xen en vddl 0 sg13g2_tiehi"
  echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
  echo "xvtoi vctrl ib_vtoi vring iring_copy vdd 0 vtoi"
  echo "xring vring band0 band1 band2 band3 band4 a b c an bn cn 0 ring"
  echo "xringbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vdd 0 ringbuf"
  echo "vcopy iring_copy copy_diode 0"
  echo "xmcopy copy_diode copy_diode 0 0 sg13_lv_nmos w=4u l=1u"
  echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"
  echo "cck ckring 0 20f"
  # the top level's wire loads on the ring nodes and rail
  for node in a b c an bn cn; do echo "cw_$node $node 0 3f"; done
  echo "cw_vring vring 0 10f"
  echo ".ic v(a)=0 v(an)={vdd}"
}

# Ring with the combiner, coil and the tank's loads at one band, vctrl and tank code
tank_run() {
  local name=$1 band=$2 vc=$3 code=$4
  {
    deck_head "tank at band $band, vctrl $vc, tank code $code"
    ring_fixture "$vc" "$band"
    tie tank 4 "$code"
    tie thr 4 8
    echo "xoen oen vddl 0 sg13g2_tiehi"
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_1"
    echo "vref refin 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)"
    echo "xcombiner ph0 ph1 ph2 ph3 ph4 ph5 tank0 tank1 tank2 tank3 ib_tail n1 n2 vdd 0 combiner"
    echo "xcoil n1 n2 0 coil"
    echo "xpeakdet n1 n2 thr0 thr1 thr2 thr3 ref ib_pk amp_ok vdd 0 peakdet"
    echo "xoutbuf n1 n2 oen clkout vdd 0 outbuf"
    echo "cload clkout 0 300f"
    echo ".tran 10p 35n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring) v(n1) v(n2)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  local ring tank
  ring=$("$meas" freq "$name.txt" --col 'v(ckring)' --from 22e-9 --to 35e-9 --level 0.6 | awk '{ print $3 }')
  tank=$("$meas" freq "$name.txt" --col 'v(n1)' --col2 'v(n2)' --from 22e-9 --to 35e-9 | awk '{ print $3 }')
  echo "$ring $tank"
}


# Tank code at which the tank follows three times the ring (within 0.1 %),
# stepping from a start code towards the ring: a fast tank needs more capacitance.
# Prints the code and the tank frequency, or the last code and "none".
find_tank() {
  local name=$1 band=$2 vc=$3 code=$4 try verdict next f_ring f_tank result
  for try in 1 2 3 4 5 6; do
    result=$(tank_run "${name}_$try" "$band" "$vc" "$code")
    read -r f_ring f_tank <<< "$result"
    verdict=$(awk -v r="$f_ring" -v t="$f_tank" 'BEGIN { e = t / (3 * r) - 1; print (e > 1e-3) ? "fast" : (e < -1e-3) ? "slow" : "locked" }')
    if [ "$verdict" = locked ]; then echo "$code $f_tank"; return; fi
    if [ "$verdict" = fast ]; then next=$((code + 1)); else next=$((code - 1)); fi
    (( next >= 0 && next <= 15 )) || break
    code=$next
  done
  echo "$code none"
}
