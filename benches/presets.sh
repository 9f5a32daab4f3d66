# Open-loop preset searches: ring band and vctrl, then the tank code

ring_target_hz=533.333e6

# Ring run window (ns)
ring_run_from=20
ring_run_to=80

# Tail diode and switch gate loads
ring_loads() {
  echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
  for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
}

# Ring frequency at one vctrl and band
ring_run() {
  local name=$1 vctrl=$2 band=$3
  {
    deck_head "ring run at vctrl $vctrl, band $band"
    ring_fixture "$vctrl" "$band"
    ring_loads
    echo ".tran 20p ${ring_run_to}n"
    echo ".meas tran icopy avg i(vcopy) from=${ring_run_from}n to=${ring_run_to}n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  "$meas" freq "$name.txt" --col 'v(ckring)' --from ${ring_run_from}e-9 --to ${ring_run_to}e-9 --level 0.6 |
    awk '{ print $3 }' | tee "$name.fring"
}

# Earlier count at 0.575 V, or a new run
ring_again() {
  if [ -s "$1.fring" ]; then cat "$1.fring"; else ring_run "$1" 0.575 "$2"; fi
}

# Nearest band by binary search
find_band() {
  local low=0 high=31 mid f
  while (( high - low > 1 )); do
    mid=$(( (low + high) / 2 ))
    f=$(ring_run "band_$mid" 0.575 "$mid")
    if awk -v f="$f" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then low=$mid; else high=$mid; fi
  done
  local f_low f_high
  f_low=$(ring_again "band_$low" "$low")
  f_high=$(ring_again "band_$high" "$high")
  awk -v a="$f_low" -v b="$f_high" -v t="$ring_target_hz" -v la="$low" -v lb="$high" \
    'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }'
}

# vctrl on target by secant
find_vctrl() {
  local band=$1 v1=0.45 v2=0.70 f1 f2 v3 f3 first
  ( ring_run "vc_a" $v1 "$band" > /dev/null ) &
  first=$!
  f2=$(ring_run "vc_b" $v2 "$band")
  wait "$first" || { echo "find_vctrl: the ring run at $v1 V failed (see $PWD/vc_a.log)" >&2; exit 1; }
  f1=$(cat vc_a.fring)
  [ -n "$f1" ] || { echo "find_vctrl: no count in $PWD/vc_a.fring" >&2; exit 1; }
  v3=$(awk -v v1=$v1 -v v2=$v2 -v f1="$f1" -v f2="$f2" -v t="$ring_target_hz" \
    'BEGIN { printf "%.4f", v1 + (t - f1) * (v2 - v1) / (f2 - f1) }')
  f3=$(ring_run "vc_c" "$v3" "$band")
  awk -v v2=$v2 -v v3="$v3" -v f2="$f2" -v f3="$f3" -v t="$ring_target_hz" \
    'BEGIN { printf "%.4f", v3 + (t - f3) * (v2 - v3) / (f2 - f3) }'
}

# Band and vctrl from a line through bands 0 and 31: prints 'band vctrl'
find_band_vctrl() {
  local first f0 f31 band f_band f_next next side try v2 f2
  ( ring_run band_0 0.575 0 > /dev/null ) &
  first=$!
  f31=$(ring_run band_31 0.575 31)
  wait "$first" || { echo "find_band_vctrl: the ring run at band 0 failed (see $PWD/band_0.log)" >&2; exit 1; }
  f0=$(cat band_0.fring)
  band=$(awk -v a="$f0" -v b="$f31" -v t="$ring_target_hz" 'BEGIN {
    if (!(a > b && b > 0)) exit 1
    k = int((1 / t - 1 / a) / (1 / b - 1 / a) * 31 + 0.5); print (k < 0) ? 0 : (k > 31) ? 31 : k }') ||
    { echo "find_band_vctrl: bands 0 and 31 count $f0 and $f31 Hz" >&2; exit 1; }
  f_band=$(ring_again "band_$band" "$band")

  # Neighbour on the target's side
  for try in 1 2 3 4; do
    side=$(awk -v f="$f_band" -v t="$ring_target_hz" 'BEGIN { print (f > t) ? 1 : -1 }')
    next=$((band + side))
    (( next >= 0 && next <= 31 )) || break
    awk -v f="$f_band" -v a="$f0" -v b="$f31" -v s="$side" -v t="$ring_target_hz" \
      'function abs(x) { return x < 0 ? -x : x }
       BEGIN { step = (1 / b - 1 / a) / 31; exit !(abs(1 / f + s * step - 1 / t) - abs(1 / f - 1 / t) > 0.1 * step) }' && break
    f_next=$(ring_again "band_$next" "$next")
    awk -v f="$f_band" -v g="$f_next" -v t="$ring_target_hz" 'function abs(x) { return x < 0 ? -x : x }
      BEGIN { exit !(abs(g - t) < abs(f - t)) }' || break
    band=$next
    f_band=$f_next
  done

  v2=$(awk -v f="$f_band" -v t="$ring_target_hz" 'BEGIN { print (f > t) ? 0.525 : 0.625 }')
  f2=$(ring_run "vc_$v2" "$v2" "$band")
  awk -v v1=0.575 -v v2="$v2" -v f1="$f_band" -v f2="$f2" -v t="$ring_target_hz" -v band="$band" 'BEGIN {
    if (!(f2 != f1)) { print "find_band_vctrl: vctrl does not move the ring" > "/dev/stderr"; exit 1 }
    printf "%d %.4f\n", band, v1 + (t - f1) * (v2 - v1) / (f2 - f1) }'
}

# Ring fixture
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
  # Top level's wire loads
  for node in a b c an bn cn; do echo "cw_$node $node 0 3f"; done
  echo "cw_vring vring 0 10f"
  echo ".ic v(a)=0 v(an)={vdd}"
}

# Tank side, output disabled as during calibration
tank_side() {
  tie thr 4 8
  echo "xoen oen vddl 0 sg13g2_tielo"
  echo "xrefbuf ref refin vddl 0 sg13g2_buf_1"
  echo "vref refin 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)"
  echo "xcombiner ph0 ph1 ph2 ph3 ph4 ph5 tank0 tank1 tank2 tank3 ib_tail n1 n2 vdd 0 combiner"
  echo "xcoil n1 n2 0 coil"
  echo "xpeakdet n1 n2 thr0 thr1 thr2 thr3 ref ib_pk amp_ok vdd 0 peakdet"
  echo "xoutbuf n1 n2 oen clkout ckfree vdd 0 outbuf"
  echo "cload clkout 0 300f"
  echo "cw_ckfree ckfree 0 15f"
}

# Tank run from the ring's operating point
tank_run() {
  local name=$1 band=$2 vc=$3 code=$4 stop=$5
  tank_deck "$name" "tank at band $band, vctrl $vc, tank code $code" "$code" "$stop" ring_fixture "$vc" "$band"
}

# Tank deck: tank_deck NAME TITLE CODE STOP_NS DRIVE [ARGS...]
tank_deck() {
  local name=$1 title=$2 code=$3 stop=$4
  shift 4
  {
    deck_head "$title"
    "$@"
    tie tank 4 "$code"
    tank_side
    echo ".tran 12.5p ${stop}n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "let vd = v(n1) - v(n2)"
    echo "wrdata $name.txt v(ckring) vd v(n1) v(n2) v(xcombiner.tail) v(ib_tail)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Tank phase drift against three times the ring: tank_drift RING TANK [LEAST]
tank_drift() {
  awk -v least="${3:-31}" 'function abs(x) { return x < 0 ? -x : x }
       FNR == 1 { file++ }
       $1 ~ /^edge_[0-9]+_s$/ && $2 == "=" && $3 ~ /^[-+.0-9eE]+$/ {
         if (file == 1) ring[nr++] = $3 + 0; else tank[nt++] = $3 + 0
         next }
       $1 ~ /^edges_(count|first_s|last_s)$/ && $2 == "=" { next }
       { printf "tank_drift: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit 2 }
       END {
         if (bad) exit 2
         if (file != 2 || nt < 2) { print "tank_drift: needs a ring and a tank edge list" > "/dev/stderr"; exit 2 }
         j = 0; n = 0
         for (i = 0; i < nr; i++) {
           if (ring[i] < tank[0] || ring[i] >= tank[nt - 1]) continue
           while (tank[j + 1] <= ring[i]) j++
           phase = j + (ring[i] - tank[j]) / (tank[j + 1] - tank[j])
           if (n == 0) { first = phase; start = i }
           drift = phase - first - 3 * (i - start)
           if (abs(drift) > worst) worst = abs(drift)
           n++
         }
         if (n < least) { printf "tank_drift: %d ring edges inside the tank edges, %d needed\n", n, least > "/dev/stderr"; exit 2 }
         printf "%.4f %.4f %d\n", drift, worst, n - 1
       }' "$1" "$2"
}

# Follow window
# Past the lock range's edge the tank slips a cycle once a beat, so a shorter window lets more
# codes near the edge read as following.
tank_window_from=25
tank_window_to=90
tank_follow_cycles=0.1
# Ring periods and edges of a range end's window
tank_end_periods=34
tank_end_edges=31

# Settled ring state for the tank decks
ring_state() {
  local band=$1 vc=$2
  {
    deck_head "ring state at band $band, vctrl $vc"
    ring_fixture "$vc" "$band"
    ring_loads
    echo ".tran 20p 26n"
    echo ".control"
    echo "run"
    echo "wrnodev ring_state.ic"
    echo ".endc"
    echo ".end"
  } > ring_state.sp
  spice ring_state
  grep -q '^\.ic v(vring)' ring_state.ic || { echo "ring_state: no ring state in $PWD/ring_state.ic" >&2; exit 1; }
}

# Tank run from the settled ring
# The buffers and phases are left to the operating point, because with them held as well the
# operating point failed.
settled_tank_run() {
  local name=$1 band=$2 vc=$3 code=$4 stop=$5
  tank_deck "$name" "tank from the settled ring at band $band, vctrl $vc, tank code $code" "$code" "$stop" settled_ring "$vc" "$band"
}

# Ring fixture with the settled state
settled_ring() {
  ring_fixture "$1" "$2" | grep -v '^\.ic'
  awk '$1 == ".ic" && $2 !~ /^v\((vdd|vddl|vctrl|bandsrc[0-9]|ph[0-5]|ckring|xringbuf\.)/' ring_state.ic
}

# Verdict of one code: tank_verdict NAME BAND VCTRL CODE [STOP FROM TO LEAST]
# Just outside the lock range the phase can wobble without slipping, so the side comes from
# the free-running tank, never from the drift's sign.
tank_verdict() {
  local name=$1 band=$2 vc=$3 code=$4 stop=${5:-$tank_window_to}
  local from=${6:-$tank_window_from} to=${7:-${5:-$tank_window_to}} least=${8:-31} half drift f_ring swing f_free
  tank_free
  tank_run "$name" "$band" "$vc" "$code" "$stop"
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  "$meas" edges "$name.txt" --col 'v(ckring)' --level "$half" --list \
    --from "${from}e-9" --to "${to}e-9" > "${name}_ring.txt"
  "$meas" edges "$name.txt" --col vd --level 0 --list \
    --from "${from}e-9" --to "${to}e-9" > "${name}_tank.txt"
  drift=$(tank_drift "${name}_ring.txt" "${name}_tank.txt" "$least")
  f_ring=$("$meas" freq "$name.txt" --col 'v(ckring)' --level "$half" \
    --from "${from}e-9" --to "${to}e-9" | awk '{ print $3 }')
  swing=$(tank_swing "$name.txt" $((stop - 10)) "$stop")
  f_free=$(awk -v c="$code" '$1 == c { print $2 }' tank_free.txt)
  awk -v d="$drift" -v f="$f_ring" -v s="$swing" -v c="$code" -v free="$f_free" -v limit=$tank_follow_cycles \
    'BEGIN { split(d, x, " "); v = (x[2] < limit) ? "follows" : (free > 3 * f) ? "fast" : "slow"
             if (f == "" || free == "" || x[2] == "") exit 1
             printf "%s %s %s %s %s\n", v, f, x[1], s, c }'
}

# Differential peak (mV)
tank_swing() {
  awk -v from="$2e-9" -v to="$3e-9" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "vd") col = k; next }
    col && $1 >= from && $1 <= to { if (n == 0 || $col > high) high = $col; if (n == 0 || $col < low) low = $col; n++ }
    END { if (!col || n < 10) { print "tank_swing: no vd samples in " FILENAME > "/dev/stderr"; exit 2 }
          printf "%.1f\n", (high - low) / 2 * 1000 }' "$1"
}

# Tank with every phase held high
tank_held() {
  echo ".param code=0"
  echo ".param t0={code%2} t1={floor(code/2)%2} t2={floor(code/4)%2} t3={floor(code/8)%2}"
  echo "vdd vdd 0 {vdd}"
  echo "vddl vddl 0 {vdd}"
  echo "xen en vddl 0 sg13g2_tiehi"
  echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
  for node in ib_vtoi ib_pk ib_vc; do echo "xm_$node $node $node 0 0 sg13_lv_nmos w=2u l=1u"; done
  for k in 0 1 2 3 4 5; do echo "xph$k ph$k vddl 0 sg13g2_tiehi"; done
  for bit in 0 1 2 3; do
    echo "vtank$bit tanksrc$bit 0 {vdd*t$bit}"
    echo "xtank$bit tank$bit tanksrc$bit vddl 0 sg13g2_buf_1"
  done
  tank_side
}

# Small-signal resonance of $code
tank_resonance() {
  echo "  ac lin 561 1.0e9 2.4e9"
  echo "  let z = vm(n1, n2)"
  echo "  let zmax = vecmax(z)"
  echo "  let k = 0"
  echo "  let kpeak = 0"
  echo "  while k < length(z)"
  echo "    if z[k] >= zmax"
  echo "      let kpeak = k"
  echo "    end"
  echo "    let k = k + 1"
  echo "  end"
  echo "  let fres = real(frequency[kpeak])"
  echo "  echo \"resonance_hz_\$code = \$&fres\""
}

# Free-running table of every code, once a run folder
# The drawn core at slow and 125 C does not start at code 0, so a code that does not start
# takes its small-signal resonance, scaled.
tank_free_transient=1
tank_free() {
  [ -s tank_free.txt ] && return 0
  {
    deck_head "free-running tank, every code"
    tank_held
    # Unbalanced start
    (( tank_free_transient == 0 )) || echo ".ic v(n1)={vdd} v(n2)={vdd/2}"
    echo "iprobe n2 n1 dc 0 ac 1"
    echo ".control"
    echo "foreach code 0 15"
    echo "  alterparam code = \$code"
    echo "  reset"
    if (( tank_free_transient )); then
      echo "  tran 12.5p 18n"
      echo "  let vd = v(n1) - v(n2)"
      # Rising crossings after 8 ns
      echo "  let rises = 0"
      echo "  let k = 1"
      echo "  while k < length(vd)"
      echo "    if time[k] > 8e-9"
      echo "      if vd[k - 1] < 0"
      echo "        if vd[k] >= 0"
      echo "          let rises = rises + 1"
      echo "        end"
      echo "      end"
      echo "    end"
      echo "    let k = k + 1"
      echo "  end"
      echo "  let f = 0"
      echo "  if rises >= 13"
      echo "    let ta = 0"
      echo "    let tb = 0"
      echo "    meas tran ta when vd=0 rise=1 td=8n"
      echo "    meas tran tb when vd=0 rise=13 td=8n"
      echo "    if tb > ta"
      echo "      let f = 12 / (tb - ta)"
      echo "    end"
      echo "  end"
      echo "  echo \"free_hz_\$code = \$&f\""
      echo "  reset"
    fi
    tank_resonance
    echo "end"
    echo ".endc"
    echo ".end"
  } > tank_free.sp
  spice tank_free
  local f0 f15 r0 r15
  r0=$(value resonance_hz_0 tank_free.log)
  r15=$(value resonance_hz_15 tank_free.log)
  if (( tank_free_transient == 0 )); then
    f0=$r0
    f15=$r15
  else
    f0=$(value free_hz_0 tank_free.log)
    f15=$(value free_hz_15 tank_free.log)
  fi
  awk -v a="$f0" -v b="$f15" -v ra="$r0" -v rb="$r15" 'BEGIN {
    if (!(ra > 1e9 && rb > 1e9 && ra > rb)) { print "tank_free: no resonance in the sweep, or the bank does not tune" > "/dev/stderr"; exit 1 }
    if (!(a > 1e9)) { a = (b > 1e9) ? ra * b / rb : ra; print "tank_free: code 0 does not start, its resonance stands in" > "/dev/stderr" }
    if (!(b > 1e9)) { b = (a > 1e9) ? rb * a / ra : rb; print "tank_free: code 15 does not start, its resonance stands in" > "/dev/stderr" }
    if (!(a > b)) { print "tank_free: the bank does not tune" > "/dev/stderr"; exit 1 }
    for (code = 0; code < 16; code++) printf "%d %.6e\n", code, 1 / sqrt(1 / a^2 + (1 / b^2 - 1 / a^2) * code / 15) }' > tank_free.txt.new
  mv tank_free.txt.new tank_free.txt
}

# Assumed lock range; it sets only the number of runs
tank_lock_fast=0.05
tank_lock_slow=0.095

# Predicted codes: prints 'nearest lowest highest'
tank_predict() {
  tank_free
  awk -v f="$1" -v up=$tank_lock_fast -v down=$tank_lock_slow 'function abs(x) { return x < 0 ? -x : x }
    { e = $2 / f - 1; if (best == "" || abs(e) < best) { best = abs(e); code = $1 }
      if (e <= up && e >= -down) { if (low == "") low = $1; high = $1 } }
    END { if (low == "") { low = code; high = code }
          print code, low, high }' tank_free.txt
}

# The trim's code search: find_tank NAME BAND VCTRL [START_CODE F_OUT]
# Prints 'code swing_mv left right', or 'none' when no code follows.
find_tank() {
  local name=$1 band=$2 vc=$3 start=${4:-} f_out=${5:-}
  local -A verdicts=()
  local nearest low high lowest highest centre swing verdict found held prediction
  [ -n "$f_out" ] || f_out=$(awk -v r="$ring_target_hz" 'BEGIN { printf "%.6e", 3 * r }')
  prediction=$(tank_predict "$f_out")
  read -r nearest low high <<< "$prediction"
  if [ -n "$start" ]; then
    low=$(( low + start - nearest )); high=$(( high + start - nearest ))
    (( low < 0 )) && low=0
    (( high > 15 )) && high=15
  fi

  # Verdict of one code
  run_code() {
    local code=$1
    if [ -z "${verdicts[$code]:-}" ]; then
      verdicts[$code]=$(tank_verdict "${name}_code$code" "$band" "$vc" "$code")
      echo "${name}_code$code ${verdicts[$code]}" >> "${name}_codes.txt"
    fi
    verdict=${verdicts[$code]%% *}
    case $verdict in
      follows | fast | slow) ;;
      *) echo "find_tank: no verdict for code $code" >&2; exit 1 ;;
    esac
  }

  # TEST on CODE into $held. Called as a plain command, never as a condition, so that a failed
  # run still stops the bench.
  holds() {
    local test=$1 code=$2
    held=1
    (( code > 15 )) && return
    run_code "$code"
    if [ "$test" = slow ]; then
      [ "$verdict" = slow ] || held=0
    else
      [ "$verdict" != fast ] || held=0
    fi
  }

  # First code for which TEST holds
  first_code() {
    local test=$1 guess=$2 below=-1 above=16 step=1 code middle
    holds "$test" "$guess"
    if (( held )); then
      above=$guess
      while code=$((above - step)); (( code > below || (code = below + 1) < above )); do
        holds "$test" "$code"
        if (( held )); then above=$code; step=$((step * 2)); else below=$code; break; fi
      done
    else
      below=$guess
      while code=$((below + step)); (( code < above || (code = above - 1) > below )); do
        holds "$test" "$code"
        if (( held )); then above=$code; break; else below=$code; step=$((step * 2)); fi
      done
    fi
    while (( above - below > 1 )); do
      middle=$(( (above + below) / 2 ))
      holds "$test" "$middle"
      if (( held )); then above=$middle; else below=$middle; fi
    done
    found=$above
  }

  first_code notfast "$low"
  lowest=$found
  if (( lowest > 15 )); then echo "none"; return; fi
  run_code "$lowest"
  if [ "$verdict" != follows ]; then echo "none"; return; fi
  first_code slow $((high + 1))
  highest=$((found - 1))

  # Centre code
  centre=$(( (lowest + highest) / 2 ))
  if (( (lowest + highest) % 2 )); then
    centre=$(awk -v a=$centre -v b=$((centre + 1)) -v f="$f_out" 'function abs(x) { return x < 0 ? -x : x }
      $1 == a { ea = abs($2 - f) } $1 == b { eb = abs($2 - f) } END { print (eb < ea) ? b : a }' tank_free.txt)
  fi
  # The centre's record must exist for the swing bench.
  run_code "$centre"
  swing=$(echo "${verdicts[$centre]}" | awk '{ print $4 }')
  echo "$centre $swing $((centre - lowest)) $((highest - centre))"
}

# Range end at the tank: prints 'code tank_hz', or 'code none'
tank_end() {
  local name=$1 band=$2 vc=$3 f_out=$4 code nearest low high result verdict f_ring try prediction to
  prediction=$(tank_predict "$f_out")
  read -r nearest low high <<< "$prediction"
  code=$nearest
  # Longer run for a slower ring
  to=$(awk -v f="$f_out" -v from=$tank_window_from -v least=$tank_window_to -v periods=$tank_end_periods \
    'BEGIN { t = from + periods * 3 / f * 1e9; if (t < least) t = least; printf "%d", t + 0.999 }')
  for try in 1 2; do
    result=$(tank_verdict "${name}_code$code" "$band" "$vc" "$code" "$to" "$tank_window_from" "$to" "$tank_end_edges")
    read -r verdict f_ring _ <<< "$result"
    if [ "$verdict" = follows ]; then
      echo "$code $(awk -v f="$f_ring" 'BEGIN { printf "%.6e", 3 * f }')"
      return
    fi
    (( try < 2 )) || break
    if [ "$verdict" = fast ]; then (( code < 15 )) || break; code=$((code + 1))
    else (( code > 0 )) || break; code=$((code - 1)); fi
  done
  echo "$code none"
}

# Known answers for tank_drift
test_tank_drift() {
  local dir got
  dir=$(mktemp -d)
  # Ring at 500 MHz
  drift_edges() {
    awk -v period="$1" -v offset="$2" -v count="$3" 'BEGIN {
      print "edges_count = " count
      for (k = 0; k < count; k++) printf "edge_%d_s = %.12e\n", k, offset + k * period }'
  }
  drift_check() {
    local label=$1 expect_low=$2 expect_high=$3 got
    got=$(tank_drift "$dir/ring.txt" "$dir/tank.txt" | awk '{ print $1 }')
    awk -v g="$got" -v a="$expect_low" -v b="$expect_high" 'BEGIN { exit !(g >= a && g <= b) }' ||
      { echo "test_tank_drift: $label gave $got, expected $expect_low to $expect_high" >&2; rm -rf "$dir"; exit 1; }
  }
  drift_edges 2e-9 0 60 > "$dir/ring.txt"
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 }')" 0.1e-9 200 > "$dir/tank.txt"
  drift_check "a locked tank" -1e-6 1e-6
  # 0.5 % fast over 58 periods
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 / 1.005 }')" 0.1e-9 200 > "$dir/tank.txt"
  drift_check "a fast tank" 0.85 0.89
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 / 0.995 }')" 0.1e-9 200 > "$dir/tank.txt"
  drift_check "a slow tank" -0.89 -0.85
  # Tank at 1.5 times the ring
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 1.5 }')" 0.1e-9 100 > "$dir/tank.txt"
  drift_check "a tank at half the rate" -87.01 -86.99
  # Swapped lists
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 }')" 0.1e-9 200 > "$dir/tank.txt"
  got=$(tank_drift "$dir/tank.txt" "$dir/ring.txt" | awk '{ print ($1 < 0 ? -$1 : $1) }')
  awk -v g="$got" 'BEGIN { exit !(g > 100) }' ||
    { echo "test_tank_drift: swapped lists gave a drift of $got cycles" >&2; rm -rf "$dir"; exit 1; }
  # Garbled and short lists
  echo "edge_3_s = nan" >> "$dir/tank.txt"
  if tank_drift "$dir/ring.txt" "$dir/tank.txt" > /dev/null 2>&1; then
    echo "test_tank_drift: a garbled list passed" >&2; rm -rf "$dir"; exit 1
  fi
  drift_edges 2e-9 0 20 > "$dir/ring.txt"
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 }')" 0.1e-9 200 > "$dir/tank.txt"
  if tank_drift "$dir/ring.txt" "$dir/tank.txt" > /dev/null 2>&1; then
    echo "test_tank_drift: 20 ring edges passed" >&2; rm -rf "$dir"; exit 1
  fi
  # Own minimum of edges
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 / 1.005 }')" 0.1e-9 200 > "$dir/tank.txt"
  got=$(tank_drift "$dir/ring.txt" "$dir/tank.txt" 16 | awk '{ print $1 }')
  awk -v g="$got" 'BEGIN { exit !(g >= 0.26 && g <= 0.28) }' ||
    { echo "test_tank_drift: 0.5 % fast over 18 ring periods gave $got, expected 0.27" >&2; rm -rf "$dir"; exit 1; }
  drift_edges 2e-9 0 15 > "$dir/ring.txt"
  if tank_drift "$dir/ring.txt" "$dir/tank.txt" 16 > /dev/null 2>&1; then
    echo "test_tank_drift: 15 ring edges passed a minimum of 16" >&2; rm -rf "$dir"; exit 1
  fi
  rm -rf "$dir"
  echo "test_tank_drift: pass"
}
