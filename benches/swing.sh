#!/usr/bin/env bash
# Tank swing and headroom at 1.60 GHz with the trim's tank code
set -euo pipefail
shopt -s inherit_errexit

# Swing, common mode and headroom over whole tank cycles:
# swing_stats FILE FROM_S TO_S TAIL_COLUMN GATE_COLUMN
swing_stats() {
  local file=$1 from=$2 to=$3 tail_column=$4 gate_column=$5
  awk -v from="$from" -v to="$to" -v tcol="$tail_column" -v gcol="$gate_column" '
    function fail(message) { printf "swing_stats: %s in %s\n", message, FILENAME > "/dev/stderr"; bad = 1; exit 2 }
    NR == 1 {
      for (k = 1; k <= NF; k++) col[$k] = k
      if (!("time" in col) || !("vd" in col) || !("v(n1)" in col) || !("v(n2)" in col) || !(tcol in col) || !(gcol in col))
        fail("missing column (needs time, vd, v(n1), v(n2), " tcol ", " gcol ")")
      next
    }
    {
      if (NF != length(col)) fail("line " NR " has " NF " fields")
      for (k = 1; k <= NF; k++) if ($k !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) fail("garbled line " NR)
      t = $col["time"] + 0
      if (rows && t < last_t) fail("time runs backwards at line " NR)
      last_t = t; rows++
      if (t < from || t > to) next
      vd = $col["vd"] + 0; n1 = $col["v(n1)"] + 0; n2 = $col["v(n2)"] + 0; vt = $col[tcol] + 0; vg = $col[gcol] + 0
      low = (n1 < n2) ? n1 : n2
      cm = (n1 + n2) / 2

      # running integrals, read at each crossing
      if (seen) {
        cm_area += (t - prev_t) * (cm + prev_cm) / 2
        tail_area += (t - prev_t) * (vt + prev_vt) / 2
        gate_area += (t - prev_t) * (vg + prev_vg) / 2
      }

      if (seen && prev_vd < 0 && vd >= 0) {
        if (started) {
          peak = (high - deep) / 2
          peak_sum += peak; cycles++
          if (cycles == 1 || peak < peak_low) peak_low = peak
          if (lowest == "" || cycle_low < lowest) lowest = cycle_low
          cm_done = cm_area; tail_done = tail_area; gate_done = gate_area; t_done = t
        } else {
          cm_start = cm_area; tail_start = tail_area; gate_start = gate_area; t_start = t
        }
        started = 1; high = vd; deep = vd; cycle_low = low
      } else if (started) {
        if (vd > high) high = vd
        if (vd < deep) deep = vd
        if (low < cycle_low) cycle_low = low
      }
      seen = 1; prev_t = t; prev_vd = vd; prev_cm = cm; prev_vt = vt; prev_vg = vg
    }
    END {
      if (bad) exit 2
      if (cycles < 20) { printf "swing_stats: %d whole tank cycles in %s, 20 needed\n", cycles, FILENAME > "/dev/stderr"; exit 2 }
      span = t_done - t_start
      cm_mean = (cm_done - cm_start) / span
      tail_mean = (tail_done - tail_start) / span
      gate_mean = (gate_done - gate_start) / span
      printf "tank_cycles = %d\n", cycles
      printf "vdiff_peak_mv = %.1f\n", peak_sum / cycles * 1000
      printf "vdiff_peak_low_mv = %.1f\n", peak_low * 1000
      printf "tank_cm_mv = %.1f\n", cm_mean * 1000
      printf "tank_low_mv = %.1f\n", lowest * 1000
      printf "tail_mv = %.1f\n", tail_mean * 1000
      printf "headroom_mv = %.1f\n", (lowest - tail_mean) * 1000
      printf "tail_gate_mv = %.1f\n", gate_mean * 1000
    }' "$file"
}

# Known answers for swing_stats
test_swing_stats() {
  local dir
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN

  # 1.6 GHz, peaks of 400 and 300 mV on alternate cycles, one side OFFSET lower
  signal() {
    awk -v offset="$1" -v tail="${2:-v(xcombiner.tail)}" -v gate="${3:-v(ib_tail)}" 'BEGIN {
      pi = atan2(0, -1); f = 1.6e9
      printf "time vd v(n1) v(n2) %s %s\n", tail, gate
      for (k = 0; k <= 10000; k++) {
        t = k * 5e-12
        a = (int(t * f) % 2 == 0) ? 0.4 : 0.3
        s = a * sin(2 * pi * f * t)
        n1 = 0.675 + offset / 2 + s / 2; n2 = 0.675 - offset / 2 - s / 2
        printf "%.6e %.6e %.6e %.6e %.6e %.6e\n", t, n1 - n2, n1, n2, 0.2, 0.45 + 0.02 * sin(4 * pi * f * t)
      } }'
  }
  check() {
    local label=$1 name=$2 low=$3 high=$4 got
    got=$(awk -v n="$name" '$1 == n { print $3 }' "$dir/out.txt")
    awk -v g="$got" -v a="$low" -v b="$high" 'BEGIN { exit !(g != "" && g >= a && g <= b) }' ||
      { echo "test_swing_stats: $label: $name = '$got', expected $low to $high" >&2; exit 1; }
  }
  must_fail() {
    local label=$1
    if swing_stats "$dir/in.txt" 5e-9 45e-9 'v(xcombiner.tail)' 'v(ib_tail)' > /dev/null 2>&1; then
      echo "test_swing_stats: $label passed" >&2; exit 1
    fi
  }

  # n2 the lower side, then n1
  for offset in 0.05 -0.05; do
    signal "$offset" > "$dir/in.txt"
    swing_stats "$dir/in.txt" 5e-9 45e-9 'v(xcombiner.tail)' 'v(ib_tail)' > "$dir/out.txt"
    check "offset $offset" vdiff_peak_mv 349 351
    check "offset $offset" vdiff_peak_low_mv 299 301
    check "offset $offset" tank_cm_mv 674 676
    check "offset $offset" tank_low_mv 449 451
    check "offset $offset" tail_mv 199 201
    check "offset $offset" headroom_mv 249 251
    check "offset $offset" tail_gate_mv 449.5 450.5
    check "offset $offset" tank_cycles 63 64
  done

  # inputs that must fail
  signal 0 'v(tail)' > "$dir/in.txt"
  must_fail "a file without the tail column"
  signal 0 'v(xcombiner.tail)' 'v(ib)' > "$dir/in.txt"
  must_fail "a file without the gate column"
  signal 0 | awk 'NR == 500 { $3 = "0.6x" } { print }' > "$dir/in.txt"
  must_fail "a garbled value"
  signal 0 | awk 'NR == 500 { $2 = "nan" } { print }' > "$dir/in.txt"
  must_fail "a NaN"
  signal 0 | awk 'NR == 500 { NF = 4 } { print }' > "$dir/in.txt"
  must_fail "a short line"
  signal 0 | awk 'NR <= 1200' > "$dir/in.txt"
  must_fail "a file of 7 cycles"
  : > "$dir/in.txt"
  must_fail "an empty file"
  echo "test_swing_stats: pass"
}

# Ideal ring phases: one period of ring node a (slow, -40 C), mean and harmonics 1 to 7
# B sources keep the drive free of breakpoints, which a PWL would add.
ring_harmonics="0.3993 0.0754 0.5009 -0.0602 -0.0154 0.0517 0.0734 -0.0382 -0.0011 0.0145 0.0067 -0.0092 0.0055 0.0029 0.0039"

# Bias and ring buffers on ideal phases at 533.33 MHz
ideal_ring() {
  local node slot=0
  echo "vdd vdd 0 {vdd}"
  echo "vddl vddl 0 {vdd}"
  echo "xen en vddl 0 sg13g2_tiehi"
  echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
  for node in ib_vtoi ib_pk ib_vc; do echo "xm_$node $node $node 0 0 sg13_lv_nmos w=2u l=1u"; done
  for node in a bn c an b cn; do
    awk -v node="$node" -v slot=$slot -v f="$ring_target_hz" -v terms="$ring_harmonics" 'BEGIN {
      n = split(terms, c, " ")
      phase = sprintf("2 * pi * %s * (time - %.6e)", f, slot / (6 * f))
      line = "b_" node " " node " 0 v = " c[1]
      for (k = 1; 2 * k + 1 <= n; k++)
        line = line sprintf(" + (%s) * cos(%d * %s) + (%s) * sin(%d * %s)", c[2 * k], k, phase, c[2 * k + 1], k, phase)
      print line }'
    slot=$((slot + 1))
  done
  echo "xringbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vdd 0 ringbuf"
  echo "cck ckring 0 20f"
}

# Tank run on ideal phases
ideal_tank_run() {
  local name=$1 code=$4 stop=$5
  tank_deck "$name" "tank driven by ideal ring phases, tank code $code" "$code" "$stop" ideal_ring
}

# One code's run and verdict
swing_verdict() {
  tank_verdict "$1" "$band" "$vctrl" "$2" "$3" "$verdict_from" "$verdict_to" "$verdict_edges"
}

# The trim's rule as find_tank applies it, both edge searches side by side.
# Prints 'code swing_mv left right'.
swing_find_tank() {
  local f_out nearest low high prediction edge code held round centre swing
  local -A verdicts=() test=() below=() above=() step=() mode=() found=() probe=() pids=()
  f_out=$(awk -v r="$ring_target_hz" 'BEGIN { printf "%.6e", 3 * r }')
  prediction=$(tank_predict "$f_out")
  read -r nearest low high <<< "$prediction"

  # Edge searches
  test[low]=notfast; probe[low]=$low
  test[high]=slow; probe[high]=$((high + 1))
  for edge in low high; do below[$edge]=-1; above[$edge]=16; step[$edge]=1; mode[$edge]=start; done

  # Verdict of CODE for EDGE's test
  judge() {
    local edge=$1 code=$2 verdict
    held=1
    (( code > 15 )) && return
    verdict=${verdicts[$code]%% *}
    case $verdict in
      follows | fast | slow) ;;
      *) echo "swing_find_tank: no verdict for code $code" >&2; exit 1 ;;
    esac
    if [ "${test[$edge]}" = slow ]; then [ "$verdict" = slow ] || held=0
    else [ "$verdict" != fast ] || held=0; fi
  }

  # Verdict line check
  verdict_line() {
    local number='[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?'
    [[ $2 =~ ^(follows|fast|slow)\ $number\ $number\ $number\ $1$ ]] ||
      { echo "swing_find_tank: garbled verdict for code $1: '$2'" >&2; exit 1; }
  }

  # Next probe of EDGE
  advance() {
    local edge=$1 code=${probe[$1]}
    judge "$edge" "$code"
    case ${mode[$edge]} in
      start)
        if (( held )); then above[$edge]=$code; mode[$edge]=down; else below[$edge]=$code; mode[$edge]=up; fi ;;
      down)
        if (( held )); then above[$edge]=$code; step[$edge]=$(( step[$edge] * 2 )); else below[$edge]=$code; mode[$edge]=bisect; fi ;;
      up)
        if (( held )); then above[$edge]=$code; mode[$edge]=bisect; else below[$edge]=$code; step[$edge]=$(( step[$edge] * 2 )); fi ;;
      bisect)
        if (( held )); then above[$edge]=$code; else below[$edge]=$code; fi ;;
    esac
    # Step clipped at the bounds
    if [ "${mode[$edge]}" = down ]; then
      code=$(( above[$edge] - step[$edge] ))
      (( code > below[$edge] )) || code=$(( below[$edge] + 1 ))
      if (( code < above[$edge] )); then probe[$edge]=$code; return; fi
      mode[$edge]=bisect
    elif [ "${mode[$edge]}" = up ]; then
      code=$(( below[$edge] + step[$edge] ))
      (( code < above[$edge] )) || code=$(( above[$edge] - 1 ))
      if (( code > below[$edge] )); then probe[$edge]=$code; return; fi
      mode[$edge]=bisect
    fi
    if (( above[$edge] - below[$edge] > 1 )); then
      probe[$edge]=$(( (above[$edge] + below[$edge]) / 2 ))
    else
      found[$edge]=${above[$edge]}; mode[$edge]=done
    fi
  }

  # Codes side by side
  run_codes() {
    local code
    pids=()
    for code in "$@"; do
      ( swing_verdict "tank_code$code" "$code" "$verdict_stop" > "tank_code$code.verdict" ) &
      pids[$code]=$!
    done
    for code in "$@"; do
      wait "${pids[$code]}" || { echo "swing_find_tank: the run of code $code failed (see $PWD/tank_code$code.log)" >&2; exit 1; }
      verdicts[$code]=$(cat "tank_code$code.verdict")
      verdict_line "$code" "${verdicts[$code]}"
      echo "tank_code$code ${verdicts[$code]}" >> tank_codes.txt
    done
  }

  for round in $(seq 1 40); do
    local -a wanted=()
    for edge in low high; do
      [ "${mode[$edge]}" != done ] || continue
      code=${probe[$edge]}
      if (( code <= 15 )) && [ -z "${verdicts[$code]:-}" ] && [[ " ${wanted[*]} " != *" $code "* ]]; then wanted+=("$code"); fi
    done
    (( ${#wanted[@]} == 0 )) || run_codes "${wanted[@]}"
    for edge in low high; do [ "${mode[$edge]}" = done ] || advance "$edge"; done
    [ "${mode[low]}" != done ] || [ "${mode[high]}" != done ] || break
  done
  [ "${mode[low]}" = done ] && [ "${mode[high]}" = done ] || { echo "swing_find_tank: the search did not end" >&2; exit 1; }

  local lowest=${found[low]} highest=$(( found[high] - 1 ))
  if (( lowest > 15 )) || [ "${verdicts[$lowest]%% *}" != follows ] || (( highest < lowest )); then
    echo "swing_find_tank: no tank code follows" >&2; exit 1
  fi

  # Centre code
  centre=$(( (lowest + highest) / 2 ))
  if (( (lowest + highest) % 2 )); then
    centre=$(awk -v a=$centre -v b=$((centre + 1)) -v f="$f_out" 'function abs(x) { return x < 0 ? -x : x }
      $1 == a { ea = abs($2 - f) } $1 == b { eb = abs($2 - f) } END { print (eb < ea) ? b : a }' tank_free.txt)
  fi
  if [ -z "${verdicts[$centre]:-}" ]; then
    verdicts[$centre]=$(swing_verdict "tank_code$centre" "$centre" "$verdict_stop")
    verdict_line "$centre" "${verdicts[$centre]}"
    echo "tank_code$centre ${verdicts[$centre]}" >> tank_codes.txt
  fi
  swing=$(echo "${verdicts[$centre]}" | awk '{ print $4 }')
  echo "$centre $swing $((centre - lowest)) $((highest - centre))"
}

# Known answers for find_band_vctrl and swing_find_tank
test_searches() {
  local dir low high got expected lo hi
  dir=$(mktemp -d)
  trap "rm -rf '$dir'" EXIT
  cd "$dir"

  # Ring stand-in
  ring_model() {
    awk -v v="$1" -v b="$2" -v bow="$3" 'BEGIN { printf "%.0f\n", (1 + 0.6 * (v - 0.575)) / (1.19e-9 + 0.0688e-9 * b + bow * b * (31 - b)) }'
  }
  ring_run() {
    [ -z "${ring_garbled:-}" ] || { echo "5.3e8x" | tee "$1.fring"; return; }
    ring_model "$2" "$3" "$ring_bow" | tee "$1.fring"
    echo "$1" >> ring_runs.txt
  }
  band_check() {
    local label=$1 bow=$2 band vctrl nearest runs
    rm -f ./*.fring ring_runs.txt
    ring_bow=$bow
    read -r band vctrl <<< "$(find_band_vctrl)"
    nearest=$(for b in $(seq 0 31); do echo "$b $(ring_model 0.575 "$b" "$bow")"; done |
      awk -v t="$ring_target_hz" 'function abs(x) { return x < 0 ? -x : x } { e = abs($2 - t); if (best == "" || e < best) { best = e; b = $1 } } END { print b }')
    expected=$(awk -v n="$nearest" -v bow="$bow" -v t="$ring_target_hz" 'BEGIN {
      f = 1 / (1.19e-9 + 0.0688e-9 * n + bow * n * (31 - n)); printf "%.4f", 0.575 + (t / f - 1) / 0.6 }')
    runs=$(wc -l < ring_runs.txt)
    [ "$band" = "$nearest" ] && awk -v a="$vctrl" -v b="$expected" 'BEGIN { exit !(a - b < 0.0002 && b - a < 0.0002) }' &&
      (( runs <= 5 )) ||
      { echo "test_searches: $label: band $band, vctrl $vctrl in $runs runs, expected $nearest, $expected" >&2; exit 1; }
  }
  band_check "a straight line" 0
  band_check "a bowed line" 2e-13
  band_check "a line bowed the other way" -2e-13
  ring_bow=0
  ring_garbled=1
  if ( find_band_vctrl ) > /dev/null 2>&1; then echo "test_searches: a garbled ring count passed" >&2; exit 1; fi
  ring_garbled=

  # Tank stand-in, codes LO to HI follow
  awk 'BEGIN { for (c = 0; c < 16; c++) printf "%d %.6e\n", c, 1.6e9 * (1 + 0.013 * (7 - c)) }' > tank_free.txt
  tank_model() {
    local code=$1
    if (( code < lo )); then echo fast; elif (( code > hi )); then echo slow; else echo follows; fi
  }
  swing_verdict() {
    echo "$2 $3" >> code_runs.txt
    [ -z "${tank_garbled:-}" ] || { echo "follows 5.3e8 0.01 x$2 $2"; return; }
    echo "$(tank_model "$2") 533333333 0.001 $((400 + $2)) $2"
  }
  tank_verdict() {
    echo "$(tank_model "$4") 533333333 0.001 $((400 + $4)) $4"
  }
  verdict_stop=50
  # Shared and hot-end lock ranges
  for range in "0.05 0.095" "0.12 0.13"; do
    read -r tank_lock_fast tank_lock_slow <<< "$range"
    for lo in $(seq 0 15); do
      for hi in $(seq "$lo" 15); do
        rm -f code_runs.txt tank_codes.txt
        got=$(swing_find_tank)
        expected=$(find_tank tank none none)
        [ "$got" = "$expected" ] ||
          { echo "test_searches: codes $lo to $hi follow: kept '$got', find_tank keeps '$expected'" >&2; exit 1; }
        # Each code once, for 50 ns
        awk -v keep="${got%% *}" '$2 != 50 || seen[$1]++ { bad = 1 } $1 == keep { kept = 1 }
          END { exit bad || !kept }' code_runs.txt ||
          { echo "test_searches: codes $lo to $hi follow: a code ran twice, or not for 50 ns" >&2; exit 1; }
      done
    done
  done
  tank_lock_fast=0.05
  tank_lock_slow=0.095
  # Inputs that must fail
  lo=9; hi=8
  if ( swing_find_tank ) > /dev/null 2>&1; then echo "test_searches: a bank with no following code passed" >&2; exit 1; fi
  lo=3; hi=12; tank_garbled=1
  if ( swing_find_tank ) > /dev/null 2>&1; then echo "test_searches: a garbled swing passed" >&2; exit 1; fi
  tank_garbled=
  swing_verdict() { return 1; }
  if ( swing_find_tank ) > /dev/null 2>&1; then echo "test_searches: a failed run passed" >&2; exit 1; fi
  echo "test_searches: pass"
}

# The whole run is one function, so that bash has read all of it before the first simulation.
main() {
  netlist=$(realpath "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}")
  source benches/lib.sh
  source "$root/benches/presets.sh"
  # Free-running table from the small-signal resonances
  tank_free_transient=0

  # Blocks from the netlist and the schematics
  # The combiner must never get a second copy from its schematic.
  netlist_files=("$netlist")
  while read -r file; do
    [ -n "$file" ] || continue
    case $file in /*) ;; *) file=$(dirname "$netlist")/$file ;; esac
    [ -f "$file" ] || { echo "swing: $netlist includes $file, which does not exist" >&2; exit 1; }
    netlist_files+=("$file")
  done < <(awk 'tolower($1) ~ /^\.inc(lude)?$/ { f = $2; gsub(/["'\'']/, "", f); print f }' "$netlist")

  defines() {
    awk -v name="$1" 'tolower($1) == ".subckt" && tolower($2) == name { found = 1 } END { exit !found }' "${netlist_files[@]}"
  }

  blocks=(bias vtoi ring ringbuf combiner coil peakdet outbuf)
  block_files=()
  from_netlist=()
  for block in "${blocks[@]}"; do
    if defines "$block"; then
      from_netlist+=("$block")
    elif [ "$block" = combiner ]; then
      echo "swing: the netlist $netlist does not define the combiner" >&2; exit 1
    elif [ -f "$root/analog/$block.spice" ]; then
      block_files+=("$root/analog/$block.spice")
    else
      echo "swing: block $block is neither in $netlist nor in analog/" >&2; exit 1
    fi
  done
  echo "swing: from the netlist: ${from_netlist[*]}" >&2
  echo "swing: from the schematics: ${block_files[*]:-none}" >&2

  # Tail net for the headroom
  awk 'tolower($1) == ".subckt" && tolower($2) == "combiner" { inside = 1; next }
       inside && tolower($1) == ".ends" { exit }
       inside { for (k = 2; k <= NF; k++) if (tolower($k) == "tail") found = 1 }
       END { exit !found }' "${netlist_files[@]}" ||
    { echo "swing: the combiner in $netlist has no net named tail to probe" >&2; exit 1; }

  # Schematics that the netlist lacks
  eval "lib_$(declare -f deck_head)"
  deck_head() {
    lib_deck_head "$@"
    local file
    for file in "${block_files[@]}"; do echo ".include $file"; done
  }

  # Drive
  # The chip's configuration starts every tank deck from the transistor ring's settled state,
  # the combiner's drives ideal phases.
  if [[ " ${from_netlist[*]} " == *" ring "* ]]; then
    ring_run_from=14
    ring_run_to=26
    setting=$(find_band_vctrl)
    read -r band vctrl <<< "$setting"
    [ -n "${vctrl:-}" ] || { echo "swing: no band and vctrl from the ring runs" >&2; exit 1; }
    ring_state "$band" "$vctrl"
    tank_run() { settled_tank_run "$@"; }
  else
    band=none
    vctrl=none
    tank_run() { ideal_tank_run "$@"; }
  fi

  # Verdict window
  verdict_from=15
  verdict_to=40
  verdict_edges=12
  verdict_stop=40

  # Search start
  # The whole bank followed at 125 C at tt and slow, so there both searches start at its ends.
  if awk -v t="${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}" 'BEGIN { exit !(t + 0 >= 85) }'; then
    tank_lock_fast=0.12
    tank_lock_slow=0.13
  else
    tank_lock_fast=0.055
  fi

  result=$(swing_find_tank)
  read -r code trim_swing codes_below codes_above <<< "$result"
  if [ "$band" != none ]; then
    echo "band = $band"
    echo "vctrl = $vctrl"
  fi
  echo "tank_code = $code"
  echo "codes_below = $codes_below"
  echo "codes_above = $codes_above"
  echo "trim_swing_mv = $trim_swing"

  # Kept code's own record
  record=tank_code$code
  for file in "$record.txt" "${record}_ring.txt" "${record}_tank.txt"; do
    [ -s "$file" ] || { echo "swing: the kept code's record $PWD/$file is missing" >&2; exit 1; }
  done
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  drift=$(tank_drift "${record}_ring.txt" "${record}_tank.txt" "$verdict_edges")
  read -r _ drift_worst _ <<< "$drift"
  f_ring=$("$meas" freq "$record.txt" --col 'v(ckring)' --level "$half" \
    --from ${verdict_from}e-9 --to ${verdict_to}e-9 | awk '$1 == "freq_hz" { print $3 }')
  [ -n "$f_ring" ] || { echo "swing: no ring frequency in $record.txt" >&2; exit 1; }
  echo "fout_hz = $(awk -v f="$f_ring" 'BEGIN { printf "%.6e", 3 * f }')"
  echo "drift_cycles = $drift_worst"
  echo "follows = $(awk -v d="$drift_worst" -v limit=$tank_follow_cycles 'BEGIN { print (d < limit) ? 1 : 0 }')"

  # Swing and headroom
  swing_stats "$record.txt" ${verdict_from}e-9 ${verdict_stop}e-9 'v(xcombiner.tail)' 'v(ib_tail)' |
    tee swing_stats.txt

  # Tail saturation margin
  # Extraction renames and splits the core's devices, so a replica of the tail transistor
  # takes the run's mean gate and drain voltages in an operating point of its own.
  geometry=$(awk 'tolower($1) == ".subckt" && tolower($2) == "combiner" { inside = 1; next }
                  inside && tolower($1) == ".ends" { exit }
                  inside && tolower($3) == "ib" && (tolower($2) == "tail" || tolower($4) == "tail") {
                    w = ""; l = ""; ng = 1
                    for (k = 5; k <= NF; k++) {
                      if ($k ~ /^w=/) w = substr($k, 3)
                      if ($k ~ /^l=/) l = substr($k, 3)
                      if ($k ~ /^ng=/) ng = substr($k, 4)
                    }
                    if (w != "" && l != "") { print w, l, ng; exit } }' "${netlist_files[@]}")
  read -r tail_width tail_length tail_fingers <<< "$geometry"
  [ -n "${tail_fingers:-}" ] || { echo "swing: no tail transistor (tail, gate ib) in the combiner of $netlist" >&2; exit 1; }
  gate=$(awk '$1 == "tail_gate_mv" { printf "%.5f", $3 / 1000 }' swing_stats.txt)
  drain=$(awk '$1 == "tail_mv" { printf "%.5f", $3 / 1000 }' swing_stats.txt)
  {
    echo "* tail replica at the swing run's mean bias"
    echo ".include $SIGNOFF_HEADER"
    echo "xreplica drain gate 0 0 sg13_lv_nmos w=$tail_width l=$tail_length ng=$tail_fingers"
    echo "vgate gate 0 $gate"
    echo "vdrain drain 0 $drain"
    echo ".control"
    echo "op"
    echo "let vdsat = @n.xreplica.nsg13_lv_nmos[vdss]"
    echo "echo \"tail_vdsat = \$&vdsat\""
    echo ".endc"
    echo ".end"
  } > tail_replica.sp
  spice tail_replica
  vdsat=$(value tail_vdsat tail_replica.log)
  echo "tail_vdsat_mv = $(awk -v d="$vdsat" 'BEGIN { printf "%.1f", d * 1000 }')"
  echo "tail_margin_mv = $(awk -v t="$drain" -v d="$vdsat" 'BEGIN { printf "%.1f", (t - d) * 1000 }')"
  report_cpu bench_cpu_minutes
}

if [ "${1:-}" = test ]; then
  test_swing_stats
  trap - RETURN
  source benches/presets.sh
  ( test_searches )
  exit 0
fi
main "$@"; exit
