# Open-loop preset search on short runs: ring band and vctrl, then the tank code
# Sourced by the command benches after lib.sh.

ring_target_hz=533.333e6

# Ring runs last ring_run_to ns and count from ring_run_from ns, once the ring and its bias
# have settled (31 periods at the target). A bench may shorten them before its first search.
ring_run_from=20
ring_run_to=80

# The tail bias's diode and the combiner's switch gates on the six phases
ring_loads() {
  echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
  for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
}

# Ring frequency at one vctrl and band, the ring loaded by the combiner's switch gates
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

# A band's count at 0.575 V from an earlier ring_run in this folder, or a new run
ring_again() {
  if [ -s "$1.fring" ]; then cat "$1.fring"; else ring_run "$1" 0.575 "$2"; fi
}

# Nearest band at the window centre by binary search, as the calibration does
find_band() {
  local low=0 high=31 mid f
  while (( high - low > 1 )); do
    mid=$(( (low + high) / 2 ))
    f=$(ring_run "band_$mid" 0.575 "$mid")
    if awk -v f="$f" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then low=$mid; else high=$mid; fi
  done
  # the search has run at least one of the last two bands already
  local f_low f_high
  f_low=$(ring_again "band_$low" "$low")
  f_high=$(ring_again "band_$high" "$high")
  awk -v a="$f_low" -v b="$f_high" -v t="$ring_target_hz" -v la="$low" -v lb="$high" \
    'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }'
}

# vctrl that puts the chosen band on target, by two runs side by side and a secant step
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

# Band and vctrl for the target in four or five ring runs: bands 0 and 31 side by side, the
# band that a straight line in the period between them predicts, its neighbour on the target's
# side, and a secant from the kept band's run to a second vctrl 50 mV towards the target. The
# neighbour is skipped when the line puts it farther from the target by more than a tenth of a
# step, and otherwise the nearer count is kept, as in find_band. Prints 'band vctrl'.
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

  # The neighbour on the target's side is run unless the line puts it farther from the target
  # by more than 10 % of a step, and it is kept when its count is nearer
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

# The 1.6 GHz side of the tank decks: combiner, coil, peak detector with its clock, and the
# output buffer disabled, as during calibration, with a capacitor for the tank divider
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

# Ring with the combiner, coil and the tank's loads at one band, vctrl and tank code, for STOP_NS,
# written out with both tank nodes and the combiner's tail node and tail gate for the swing bench.
# The output stays disabled as during the calibration. A capacitor stands for the tank
# divider's clock input and route on ckfree, since the buffer in between keeps it off the tank.
tank_run() {
  local name=$1 band=$2 vc=$3 code=$4 stop=$5
  tank_deck "$name" "tank at band $band, vctrl $vc, tank code $code" "$code" "$stop" ring_fixture "$vc" "$band"
}

# The tank deck and its run: tank_deck NAME TITLE CODE STOP_NS DRIVE [ARGS...], where the command
# DRIVE ARGS prints the lines that drive the six phases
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

# Tank phase against three times the ring, from two edge lists as 'amelok-meas edges --list'
# prints them. At every ring edge inside the tank's edges the tank's phase is read in cycles,
# interpolated between its edges. Prints the drift at the last ring edge (positive when the
# tank ran ahead), the largest drift and the ring periods spanned. A third argument lowers the
# 31 ring edges that a window must hold.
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

# A tank follows when its phase stays within a tenth of a cycle of three times the ring over
# the window. The window opens at 25 ns, once the ring's bias has settled and a code near the
# lock range's edge has pulled in (opened at 20 ns, code 12 at slow and -40 C still moved by
# 0.1 cycle), and holds 34 ring periods at 533 MHz, a few more than the 31 edges that
# tank_drift needs; tank_end lengthens it for a slower ring. Past the lock range's edge the tank
# slips a whole cycle once a beat, and the beat is sqrt(2 * half-range * excess): with a
# half-range near 130 MHz, only a code whose free-running tank lies within about 0.9 MHz of the
# edge beats slower than once in 65 ns and can read as following (0.4 MHz for a 100 ns window),
# against about 20 MHz between codes.
tank_window_from=25
tank_window_to=90
tank_follow_cycles=0.1

# The transistor ring alone at BAND and VCTRL for 26 ns, its node voltages at the end written
# to ring_state.ic for the tank decks to start from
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

# The tank deck of tank_run with the ring, the V-to-I and the bias started from ring_state.ic.
# The state is loaded without uic, so the operating point solves only the devices' internal
# nodes, and the tank starts from rest. The buffers and phases are left to the operating point,
# because with them held as well it failed (slow, -40 C, code 12, before commit a71e0a0).
settled_tank_run() {
  local name=$1 band=$2 vc=$3 code=$4 stop=$5
  tank_deck "$name" "tank from the settled ring at band $band, vctrl $vc, tank code $code" "$code" "$stop" settled_ring "$vc" "$band"
}

# The ring fixture at VCTRL and BAND with its node voltages from ring_state.ic
settled_ring() {
  ring_fixture "$1" "$2" | grep -v '^\.ic'
  awk '$1 == ".ic" && $2 !~ /^v\((vdd|vddl|vctrl|bandsrc[0-9]|ph[0-5]|ckring|xringbuf\.)/' ring_state.ic
}

# One code at one band and vctrl, its run ending at STOP ns (default tank_window_to): prints the
# verdict (follows, fast or slow), the ring frequency, the drift, the swing (mV, differential
# peak over the last 10 ns) and the code. The follow window runs from FROM to TO ns (default
# tank_window_from to STOP) and must hold LEAST ring edges (default 31).
# Just outside the lock range the phase can wobble by a few tenths of a cycle without
# slipping, so the drift's sign cannot tell the side: a code that does not follow is fast
# when its free-running tank lies above three times the ring.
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

# Differential peak of vd between FROM_NS and TO_NS, in mV
tank_swing() {
  awk -v from="$2e-9" -v to="$3e-9" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "vd") col = k; next }
    col && $1 >= from && $1 <= to { if (n == 0 || $col > high) high = $col; if (n == 0 || $col < low) low = $col; n++ }
    END { if (!col || n < 10) { print "tank_swing: no vd samples in " FILENAME > "/dev/stderr"; exit 2 }
          printf "%.1f\n", (high - low) / 2 * 1000 }' "$1"
}

# The tank with every phase held high, so that all arms conduct and the tail splits evenly
# between the sides, and its code as the parameter code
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

# Inside a loop over $code: the code's small-signal resonance, the peak of the tank's
# impedance from 1.0 to 2.4 GHz, printed as resonance_hz_CODE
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

# Free-running tank frequency for every code, written once a run folder to tank_free.txt
# ('code frequency'). Every phase is held high, so all arms conduct, the tail splits evenly
# between the sides and the tank runs on its own PMOS pair. Only codes 0 and 15 are run and
# the others are interpolated, because 1/f^2 is linear in the code to 0.06 % at tt.
# The drawn core at the slow corner and 125 C does not start at code 0, so the same deck also
# takes each code's small-signal resonance, and a code that does not start is given its
# resonance, scaled by the other code's ratio of free-running to resonance where it started.
# With tank_free_transient=0 the table is the small-signal resonance alone, which lay 0.08 to
# 0.48 % from the free-running tank in the CI run of commit 4d49cfe (every corner and end,
# against 1.3 % between codes), and the deck takes about a sixth of the time.
tank_free_transient=1
tank_free() {
  [ -s tank_free.txt ] && return 0
  {
    deck_head "free-running tank, every code"
    tank_held
    # unbalanced start, so the tank need not grow out of noise
    (( tank_free_transient == 0 )) || echo ".ic v(n1)={vdd} v(n2)={vdd/2}"
    # the impedance probe carries no current in the transient
    echo "iprobe n2 n1 dc 0 ac 1"
    echo ".control"
    echo "foreach code 0 15"
    echo "  alterparam code = \$code"
    echo "  reset"
    if (( tank_free_transient )); then
      echo "  tran 12.5p 18n"
      echo "  let vd = v(n1) - v(n2)"
      # a tank that does not start would fail the count below, and a failed measure fails the run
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

# The lock range that the prediction assumes, as the free-running tank's offset from the output
# frequency on the fast and the slow side. Only the number of runs depends on it. On the drawn
# core (CI run of commit 6a2243f, eleven searches at three corners and both temperature ends)
# the last code that followed on the fast side lay 4.3 to 4.6 % fast and the first that did
# not 5.5 to 5.9 %; on the slow side the last that followed lay 7.1 to 10.0 % slow and the
# first that did not 8.0 to 10.9 %, where the bank's end did not come first.
tank_lock_fast=0.05
tank_lock_slow=0.095

# Code whose free-running tank lies nearest F_OUT, and the lowest and highest codes within
# the assumed lock range: prints 'nearest lowest highest'
tank_predict() {
  tank_free
  awk -v f="$1" -v up=$tank_lock_fast -v down=$tank_lock_slow 'function abs(x) { return x < 0 ? -x : x }
    { e = $2 / f - 1; if (best == "" || abs(e) < best) { best = abs(e); code = $1 }
      if (e <= up && e >= -down) { if (low == "") low = $1; high = $1 } }
    END { if (low == "") { low = code; high = code }
          print code, low, high }' tank_free.txt
}

# The codes that follow at one band and vctrl, the kept code at their centre, its swing and
# the codes of lock range left below and above it. Codes below the following run are fast
# and codes above it are slow, so each edge is the first code of a test that turns true
# going up the bank: not fast for the lowest, slow for the one past the highest. Each search
# starts at the free-running prediction, steps out by 1, 2, 4 codes and then bisects.
# Prints 'code swing_mv left right', or 'none' when no code follows.
# START_CODE (optional) moves the prediction's centre, F_OUT (optional) replaces 1.60 GHz.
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

  # verdict of one code into $verdict, each code run once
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

  # TEST on CODE into $held (1 or 0); the virtual code 16 past the bank is slow.
  # Called as a plain command, never as a condition, so that a failed run still stops the bench.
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

  # first code from 0 to 16 for which TEST holds, starting at GUESS, into $found. A step that
  # would pass the bank's end tries the end code instead.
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

  # centre, the nearer free-running code when the run has two middles
  centre=$(( (lowest + highest) / 2 ))
  if (( (lowest + highest) % 2 )); then
    centre=$(awk -v a=$centre -v b=$((centre + 1)) -v f="$f_out" 'function abs(x) { return x < 0 ? -x : x }
      $1 == a { ea = abs($2 - f) } $1 == b { eb = abs($2 - f) } END { print (eb < ea) ? b : a }' tank_free.txt)
  fi
  # the centre gets a verdict run of its own where the search skipped it, so that its record
  # (${name}_code$centre.txt) is always there for the swing bench
  run_code "$centre"
  swing=$(echo "${verdicts[$centre]}" | awk '{ print $4 }')
  echo "$centre $swing $((centre - lowest)) $((highest - centre))"
}

# One end of the range counted at the tank. The code nearest F_OUT by the free-running tank
# is tried, then at most one neighbour on the side its verdict gives. Prints 'code tank_hz'
# with the tank at three times the ring's count, or 'code none' when neither follows.
tank_end() {
  local name=$1 band=$2 vc=$3 f_out=$4 code nearest low high result verdict f_ring try prediction to
  prediction=$(tank_predict "$f_out")
  read -r nearest low high <<< "$prediction"
  code=$nearest
  # a slower ring needs a longer run for the same 34 periods in the window
  to=$(awk -v f="$f_out" -v from=$tank_window_from -v least=$tank_window_to \
    'BEGIN { t = from + 34 * 3 / f * 1e9; if (t < least) t = least; printf "%d", t + 0.999 }')
  for try in 1 2; do
    result=$(tank_verdict "${name}_code$code" "$band" "$vc" "$code" "$to")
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

# Test of tank_drift on edge lists with known answers; exits non-zero on a failure
test_tank_drift() {
  local dir got
  dir=$(mktemp -d)
  # ring at 500 MHz from 0 ns, tank edges from 0.1 ns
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
  # 0.5 % fast over 58 ring periods: 3 * 58 * 0.005 = 0.87 cycles ahead
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 / 1.005 }')" 0.1e-9 200 > "$dir/tank.txt"
  drift_check "a fast tank" 0.85 0.89
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 / 0.995 }')" 0.1e-9 200 > "$dir/tank.txt"
  drift_check "a slow tank" -0.89 -0.85
  # a tank at 1.5 times the ring loses 1.5 cycles a ring period, 58 periods
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 1.5 }')" 0.1e-9 100 > "$dir/tank.txt"
  drift_check "a tank at half the rate" -87.01 -86.99
  # the lists swapped read as far from following
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 }')" 0.1e-9 200 > "$dir/tank.txt"
  got=$(tank_drift "$dir/tank.txt" "$dir/ring.txt" | awk '{ print ($1 < 0 ? -$1 : $1) }')
  awk -v g="$got" 'BEGIN { exit !(g > 100) }' ||
    { echo "test_tank_drift: swapped lists gave a drift of $got cycles" >&2; rm -rf "$dir"; exit 1; }
  # a garbled list and a short one must fail
  echo "edge_3_s = nan" >> "$dir/tank.txt"
  if tank_drift "$dir/ring.txt" "$dir/tank.txt" > /dev/null 2>&1; then
    echo "test_tank_drift: a garbled list passed" >&2; rm -rf "$dir"; exit 1
  fi
  drift_edges 2e-9 0 20 > "$dir/ring.txt"
  drift_edges "$(awk 'BEGIN { printf "%.12e", 2e-9 / 3 }')" 0.1e-9 200 > "$dir/tank.txt"
  if tank_drift "$dir/ring.txt" "$dir/tank.txt" > /dev/null 2>&1; then
    echo "test_tank_drift: 20 ring edges passed" >&2; rm -rf "$dir"; exit 1
  fi
  # a shorter window with its own minimum: 20 edges pass a minimum of 16, 15 do not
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
