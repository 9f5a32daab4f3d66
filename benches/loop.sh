#!/usr/bin/env bash
# Closed loop from preset codes, every deck started in lock from the whole deck's pinned end state
mode=${1:-split}

# Preset tank code, printed as 'code swing_mv runs lowest highest'
# The verdict reads 15 to 40 ns. Its drift over a window is never larger than over a longer one
# from the same start, so a code that followed over 15 to 50 ns still follows.
tank_verdict_limit=3
preset_tank_code() {
  local band=$1 vc=$2 f_out prediction nearest lowest highest code runs result verdict swing side=
  f_out=$(awk -v r="$ring_target_hz" 'BEGIN { printf "%.6e", 3 * r }')
  prediction=$(tank_predict "$f_out")
  read -r nearest lowest highest _ <<< "$prediction"
  [[ "$nearest $lowest $highest" =~ ^[0-9]+\ [0-9]+\ [0-9]+$ ]] ||
    { echo "preset_tank_code: garbled prediction '$prediction'" >&2; exit 1; }
  code=$nearest
  ring_state "$band" "$vc"
  for ((runs = 1; runs <= tank_verdict_limit; runs++)); do
    result=$(tank_verdict "tank_code$code" "$band" "$vc" "$code" 40 15 40 12)
    echo "tank_code$code $result" >> tank_codes.txt
    read -r verdict _ _ swing _ <<< "$result"
    [[ "$swing" =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "preset_tank_code: garbled verdict for code $code: '$result'" >&2; exit 1; }
    case $verdict in
      follows) echo "$code $swing $runs $lowest $highest"; return 0 ;;
      fast | slow) ;;
      *) echo "preset_tank_code: garbled verdict for code $code: '$result'" >&2; exit 1 ;;
    esac
    # a turn of side means that no code in between follows
    [ -z "$side" ] || [ "$side" = "$verdict" ] || break
    side=$verdict
    # a fast tank needs more of the bank's capacitance
    if [ "$verdict" = fast ]; then code=$((code + 1)); else code=$((code - 1)); fi
    (( code >= 0 && code <= 15 )) || break
  done
  echo "preset_tank_code: no tank code follows at band $band, vctrl $vc (see $PWD/tank_codes.txt)" >&2
  exit 1
}

# Preset tank code on set verdicts
test_preset_tank_code() {
  local dir got
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  ring_target_hz=533.333e6
  # stand-ins from the test's own lists
  tank_predict() { echo "$predicted"; }
  ring_state() { :; }
  tank_verdict() { awk -v c="$4" '$1 == c { print $2, 533.33e6, 0.01, 700 + c, c; found = 1 }
                                  END { if (!found) exit 1 }' "$dir/verdicts.txt"; }
  expect() {
    local label=$1 want=$2
    got=$(cd "$dir" && preset_tank_code 16 0.5627 2> /dev/null) || got=failed
    [ "$got" = "$want" ] || { echo "test_preset_tank_code: $label gave '$got', expected '$want'" >&2; exit 1; }
  }
  predicted="6 2 15"
  printf '%s\n' "5 slow" "6 follows" "7 follows" > "$dir/verdicts.txt"
  expect "a following prediction" "6 706 1 2 15"
  printf '%s\n' "6 fast" "7 fast" "8 follows" > "$dir/verdicts.txt"
  expect "a fast tank" "8 708 3 2 15"
  printf '%s\n' "4 follows" "5 slow" "6 slow" > "$dir/verdicts.txt"
  expect "a slow tank" "4 704 3 2 15"
  printf '%s\n' "6 slow" "5 slow" "4 slow" "3 follows" > "$dir/verdicts.txt"
  expect "three verdicts without a follower" failed
  printf '%s\n' "6 fast" "7 slow" > "$dir/verdicts.txt"
  expect "a turn of side" failed
  predicted="15 10 15"
  printf '%s\n' "15 fast" > "$dir/verdicts.txt"
  expect "the bank's end" failed
  predicted="6 2 15"
  printf '%s\n' "6 follow" > "$dir/verdicts.txt"
  expect "a garbled verdict" failed
  predicted="6 2"
  printf '%s\n' "6 follows" > "$dir/verdicts.txt"
  expect "a garbled prediction" failed
  echo "test_preset_tank_code: pass"
}


# Nearest band at 0.575 V from band 16 and a line through the counts
# The ring's period is close to linear in the band code (about 2.7 % of it a band at tt), so each
# run is placed where the line through the last two counts meets the target. The pair of
# neighbouring bands around the target, and so the band, are those of the binary search whenever
# the frequency falls with the code.
band_period_step=0.027
find_band_near() {
  local below=-1 above=32 band=16 last= low high f f_last next
  while (( above - below > 1 )); do
    f=$(ring_again "band_$band" "$band")
    awk -v f="$f" 'BEGIN { exit !(f ~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ && f > 0) }' ||
      { echo "find_band_near: band $band counts '$f'" >&2; return 1; }
    if awk -v f="$f" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then below=$band; else above=$band; fi
    (( above - below > 1 )) || break
    next=$(awk -v b="$band" -v f="$f" -v a="$last" -v g="${f_last:-}" -v t="$ring_target_hz" -v s=$band_period_step \
      -v low="$below" -v high="$above" 'BEGIN {
        step = (a != "" && a != b) ? (1 / f - 1 / g) / (b - a) : s / f
        if (!(step > 0)) step = s / f
        k = b + (1 / t - 1 / f) / step
        k = (k < 0) ? int(k - 0.5) : int(k + 0.5)
        if (k <= low) k = low + 1
        if (k >= high) k = high - 1
        print k }')
    last=$band; f_last=$f; band=$next
  done
  if (( below < 0 )); then low=0; elif (( above > 31 )); then low=30; else low=$below; fi
  high=$((low + 1))
  awk -v a="$(ring_again "band_$low" "$low")" -v b="$(ring_again "band_$high" "$high")" -v t="$ring_target_hz" \
    -v la="$low" -v lb="$high" 'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }'
}

# Band search on set counts, against the binary search
test_find_band_near() {
  local dir target got want runs check_runs failures=0
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  # ring with a period of 1.40 ns + 0.051 ns a band, and a bent one
  ring_run() {
    local band=$3
    awk -v b="$band" -v bend="$bend" 'BEGIN { p = 1.40e-9 + 0.051e-9 * b + bend * 0.004e-9 * b * b; printf "%.0f\n", 1 / p }' |
      tee "$1.fring"
    echo "$band" >> runs.txt
  }
  for bend in 0 1; do
    for target in 720e6 700e6 533.333e6 533.9e6 450e6 370e6 300e6 800e6; do
      ring_target_hz=$target
      want=$(cd "$dir" && rm -f band_*.fring runs.txt && find_band)
      got=$(cd "$dir" && rm -f band_*.fring runs.txt && find_band_near)
      runs=$(sort -u "$dir/runs.txt" | wc -l)
      [ "$got" = "$want" ] || { echo "test_find_band_near: target $target (bend $bend) gave band '$got', the binary search $want" >&2; failures=$((failures + 1)); }
      (( runs <= 5 )) || { echo "test_find_band_near: target $target (bend $bend) took $runs runs" >&2; failures=$((failures + 1)); }
    done
  done

  # a target that lies between bands 16 and 17 needs only those two
  bend=0
  ring_target_hz=$(awk 'BEGIN { printf "%.6e", 1 / (1.40e-9 + 0.051e-9 * 16.4) }')
  got=$(cd "$dir" && rm -f band_*.fring runs.txt && find_band_near)
  check_runs=$(sort -u "$dir/runs.txt" | tr '\n' ' ')
  [ "$got $check_runs" = "16 16 17 " ] || { echo "test_find_band_near: a target at band 16.4 gave '$got' after runs $check_runs" >&2; failures=$((failures + 1)); }

  ring_run() { echo "garbled" | tee "$1.fring"; }
  if (cd "$dir" && rm -f band_*.fring && find_band_near) > /dev/null 2>&1; then
    echo "test_find_band_near: a garbled count passed" >&2; failures=$((failures + 1))
  fi
  (( failures == 0 )) || exit 1
  echo "test_find_band_near: pass"
}

# MASH start inside its cycle
mash_start_cycles=12
mash_cycle=6,6,4
ref_period_ns=10

# State after CYCLES edges and the words of the periods that follow: mash_state CYCLES
mash_state() {
  local cycles=$1
  vvp -n "${mash_state_vvp:-mash_state.vvp}" +cycles="$cycles" +words=8 > "mash_$cycles.txt" 2>&1 ||
    { echo "mash_state: the state program failed for $cycles cycles" >&2; cat "mash_$cycles.txt" >&2; return 1; }
  awk '$1 == "mash_plusargs" && $2 == "=" { for (k = 3; k <= NF; k++) if ($k !~ /^\+[a-z0-9_]+=[0-9]+$/) bad = 1; args = NF - 2 }
       $1 == "mash_words" && $2 == "=" { for (k = 3; k <= NF; k++) if ($k !~ /^[4-7]$/) bad = 1; words = NF - 2 }
       END { exit !(args == 10 && words == 8 && !bad) }' "mash_$cycles.txt" ||
    { echo "mash_state: garbled state for $cycles cycles in $PWD/mash_$cycles.txt" >&2; return 1; }
}

# sim_args entries of a state
mash_args() {
  awk '$1 == "mash_plusargs" { for (k = 3; k <= NF; k++) printf " \"%s\"", $k }' "mash_$1.txt"
}

# Words of the periods after a state's last edge
mash_words() {
  awk '$1 == "mash_words" { for (k = 3; k <= NF; k++) printf "%s%s", $k, (k < NF) ? " " : "\n" }' "mash_$1.txt"
}

# Reference placement
# Each cycle's own error spans 2.5 ns over the MASH cycle, so a start is placed and judged by
# the divider's mean phase over three edges.

# Mean phase from one edge and the moduli after it: mean_phase EDGE_NS PERIOD_NS W1 W2
mean_phase() {
  awk -v t="$1" -v p="$2" -v a="$3" -v b="$4" -v grid=$ref_period_ns 'BEGIN {
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
    if (t !~ number || p !~ number || !(p > 0) || a !~ /^[4-7]$/ || b !~ /^[4-7]$/) {
      printf "mean_phase: garbled input \"%s %s %s %s\"\n", t, p, a, b > "/dev/stderr"; exit 1 }
    printf "%.4f\n", t + (2 * p * a + p * b - 3 * grid) / 3 }'
}

# Reference buffer delay: ref_lag REF_EDGES SOURCE_DELAY_NS
ref_lag() {
  local first
  first=$(edge_times "$1" | head -1)
  [ -n "$first" ] || { echo "ref_lag: no reference edge in $1" >&2; return 1; }
  awk -v t="$first" -v d="$2" 'BEGIN { l = t - d; if (!(l > 0 && l < 0.5)) { printf "ref_lag: a buffer delay of %.4f ns\n", l > "/dev/stderr"; exit 1 }
                                       printf "%.4f\n", l }'
}

# Edge times in ns from an edge list
edge_times() {
  awk '$1 ~ /^edge_[0-9]+_s$/ && $2 == "=" && $3 ~ /^[-+.0-9eE]+$/ { printf "%.5f\n", $3 * 1e9; n++; next }
       $1 ~ /^edges_(count|first_s|last_s)$/ && $2 == "=" { next }
       { printf "edge_times: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit }
       END { if (bad) exit 1 }' "$1"
}

# Pinned run's reference edge and end from an earlier run: pinned_place DIV_EDGES PERIOD_NS LEAST_NS WORDS
# The run ends 6 ns after a reference edge at the divider's mean phase, when the pair's pulses
# are over, the reference and ckdiv are low and the next edge is 2.75 ns away.
pinned_place() {
  local edges=$1 period=$2 least=$3 words=$4 times count last phase
  local -a word
  times=$(edge_times "$edges") || return 1
  count=$(grep -c . <<< "$times")
  read -r -a word <<< "$words"
  (( count >= 1 )) || { echo "pinned_place: no divider edge in $edges" >&2; return 1; }
  (( ${#word[@]} > count )) || { echo "pinned_place: $count divider edges but only ${#word[@]} words" >&2; return 1; }
  last=$(tail -1 <<< "$times")
  phase=$(mean_phase "$last" "$period" "${word[count - 1]}" "${word[count]}") || return 1
  awk -v f="$phase" -v least="$least" -v grid=$ref_period_ns 'function floor(x) { return x < int(x) ? int(x) - 1 : int(x) }
    BEGIN { delay = f - grid * floor((f - 1) / grid); stop = f + 6
            while (stop - grid >= least) stop -= grid; while (stop < least) stop += grid
            printf "%.4f %.4f\n", delay, stop }'
}

# Pinned end fit to start from: pinned_quiet DIV_EDGES REF_EDGES STOP_NS PERIOD_NS WORDS
pinned_quiet() {
  local div=$1 ref=$2 stop=$3 period=$4 words=$5 times count last ref_last phase
  local -a word
  times=$(edge_times "$div") || return 1
  count=$(grep -c . <<< "$times")
  read -r -a word <<< "$words"
  (( count >= 1 && ${#word[@]} > count )) || { echo "pinned_quiet: $count divider edges, ${#word[@]} words" >&2; return 1; }
  last=$(tail -1 <<< "$times")
  ref_last=$(edge_times "$ref" | tail -1)
  [ -n "$ref_last" ] || { echo "pinned_quiet: no reference edge in $ref" >&2; return 1; }
  phase=$(mean_phase "$last" "$period" "${word[count - 1]}" "${word[count]}") || return 1
  awk -v d="$last" -v r="$ref_last" -v f="$phase" -v s="$stop" -v p="$period" -v w="${word[count - 1]}" -v grid=$ref_period_ns '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
      if (abs(r - f) > 0.3) why = sprintf("the reference is %.3f ns off the divider'"'"'s mean phase", r - f)
      else if (s - r < 5.3) why = sprintf("the end is %.3f ns after a reference edge", s - r)
      else if (s - d < 4.2) why = sprintf("the end is %.3f ns after a divider edge", s - d)
      else if (d + p * w - s < 1.5 || r + grid - s < 1.5) why = "the next edge comes within 1.5 ns of the end"
      if (why != "") { print "pinned_quiet: " why > "/dev/stderr"; exit 1 } }'
}

# Divider's mean phase after a pinned state: step_phase DIV_EDGES STOP_NS PERIOD_NS WORDS
step_phase() {
  local div=$1 stop=$2 period=$3 last first
  local -a word
  read -r -a word <<< "$4"
  (( ${#word[@]} >= 3 )) || { echo "step_phase: three words needed, got '$4'" >&2; return 1; }
  last=$(edge_times "$div" | tail -1)
  [ -n "$last" ] || { echo "step_phase: no divider edge in $div" >&2; return 1; }
  first=$(awk -v d="$last" -v s="$stop" -v p="$period" -v w="${word[0]}" 'BEGIN { printf "%.4f", d + p * w - s }')
  awk -v t="$first" 'BEGIN { exit !(t > 1) }' ||
    { echo "step_phase: the next divider edge comes $first ns after the state" >&2; return 1; }
  mean_phase "$first" "$period" "${word[1]}" "${word[2]}"
}

# Mean phase of the first three edges after FROM_NS: edge_phase EDGES FROM_NS
edge_phase() {
  edge_times "$1" | awk -v from="$2" -v grid=$ref_period_ns '$1 > from && n < 3 { t[n++] = $1 }
    END { if (n < 3) { print "edge_phase: fewer than three edges after " from " ns" > "/dev/stderr"; exit 1 }
          for (k = 1; k < 3; k++) if (t[k] - t[k - 1] < 0.5 * grid || t[k] - t[k - 1] > 1.5 * grid) {
            print "edge_phase: a divider period of " t[k] - t[k - 1] " ns" > "/dev/stderr"; exit 1 }
          printf "%.4f\n", (t[0] + t[1] - grid + t[2] - 2 * grid) / 3 }'
}

# Pinned state on the settling deck's instances
settle_state() {
  awk '$1 != ".ic" { next }
       { line = $0; sub(/^\.ic +/, "", line); split(line, part, /=/); node = part[1]; gsub(/ /, "", node); value = part[2]; gsub(/ /, "", value) }
       node ~ /^v\(xdut\.x(bias|cp|lpf|pfd)\./ || node ~ /^v\(xdut\.(up|upb|dn|dnb|vpre|ib_tail|ib_pk|ib_vc|ib_vtoi|iring_copy)\)$/ {
         sub(/^v\(xdut\./, "v(", node); print ".ic " node "=" value; n++; next }
       node ~ /^v\((vctrl|ref|refin|refsrc)\)$/ || node ~ /^v\(xrefbuf\./ { print ".ic " node "=" value; n++ }
       END { if (n < 20) { print "settle_state: only " n " nodes mapped from " FILENAME > "/dev/stderr"; exit 1 } }' "$1"
}

# ngspice in a subshell of its own, whose children's times are then that run's CPU: timed_spice NAME
# ngspice's own analysis time follows the wall clock on a loaded machine (the lead deck took 310 s
# by it and 258 s of CPU), and the bench's shell also reaps background jobs at any time.
timed_spice() {
  ( spice "$1"; times > "$1.times" ) || exit 1
}

# Run cost of one deck from its rusage and its times: run_cost LOG TAG
# Time points and Newton iterations do not move with the machine's load, so each deck's line
# also goes into run_costs.txt for the bench's totals.
run_cost() {
  local log=$1 tag=$2 cost minutes points iterations
  cost=$(awk '
    function note(key, text) {
      if (key in found || text !~ /^[0-9]+$/) bad = bad " " key
      found[key] = text
    }
    function seconds(text, part) {
      if (text !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) { bad = bad " times"; return 0 }
      split(text, part, "m"); sub(/s$/, "", part[2]); return part[1] * 60 + part[2]
    }
    FILENAME == ARGV[2] { if (FNR == 2) { cpu = seconds($1) + seconds($2); timed = (NF == 2) }; next }
    /^Transient timepoints =/ { note("points", $NF) }
    /^Total iterations =/ { note("iterations", $NF) }
    END {
      if (!("points" in found) || !("iterations" in found) || !timed || bad != "") {
        print "run_cost: no single readable time point and iteration count in " ARGV[1] ", or no times in " ARGV[2] > "/dev/stderr"; exit 1 }
      printf "%.4f %d %d\n", cpu / 60, found["points"], found["iterations"] }' "$log" "${log%.log}.times") || return 1
  read -r minutes points iterations <<< "$cost"
  echo "${tag:-loop} $cost" >> run_costs.txt
  printf "%scpu_minutes = %.2f\n%stime_steps = %d\n%snewton_iterations = %d\n" "$tag" "$minutes" "$tag" "$points" "$tag" "$iterations"
}

# Totals of the decks that run_cost has read
cost_totals() {
  awk 'NF != 4 || $2 !~ /^[0-9]+(\.[0-9]+)?$/ || $3 !~ /^[0-9]+$/ || $4 !~ /^[0-9]+$/ {
         print "cost_totals: garbled line " FNR " of " FILENAME > "/dev/stderr"; bad = 1; exit }
       { minutes += $2; points += $3; iterations += $4; decks++ }
       END { if (bad) exit 1
             if (decks == 0) { print "cost_totals: no deck in " FILENAME > "/dev/stderr"; exit 1 }
             printf "deck_cpu_minutes = %.2f\nbench_time_steps = %d\nbench_newton_iterations = %d\n", minutes, points, iterations }' run_costs.txt
}

# Devices by block of a flattened deck: deck_devices DECK [INSTANCE]
# Prints 'block transistors kit_devices passives' for each block of INSTANCE (xdut), one line for
# its own devices and one 'bench' line for the rest of the deck. Kit devices are leaves, since
# .lib sections are not read, and a second definition of a subcircuit is ignored as in ngspice.
deck_devices() {
  local deck=$1 top=${2:-xdut}
  awk -v top="$top" -v kitdir="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice" '
    function resolve(file, base) {
      if (file ~ /^\//) return file
      if ((getline probe < (base "/" file)) >= 0) { close(base "/" file); return base "/" file }
      if ((getline probe < (kitdir "/" file)) >= 0) { close(kitdir "/" file); return kitdir "/" file }
      return ""
    }
    function dir_of(path) { if (path !~ /\//) return "."; sub(/\/[^\/]*$/, "", path); return path }
    function take(line, base,   word, n, k, name, path) {
      line = tolower(line)
      n = split(line, word, /[ \t]+/)
      if (word[1] == ".include" || word[1] == ".inc") {
        name = word[2]; gsub(/["\047]/, "", name)
        path = resolve(name, base)
        if (path == "") { printf "deck_devices: cannot find %s\n", name > "/dev/stderr"; failed = 1; return }
        read(path)
        return
      }
      if (word[1] == ".control") { incontrol = 1; return }
      if (word[1] == ".endc") { incontrol = 0; return }
      if (incontrol) return
      if (word[1] == ".subckt") {
        if (word[2] in defined) skipping = 1
        else { defined[word[2]] = 1; current = word[2] }
        return
      }
      if (word[1] == ".ends") { if (skipping) skipping = 0; else current = ""; return }
      if (skipping || word[1] ~ /^\./) return
      if (word[1] ~ /^x/) {
        for (k = 2; k <= n && word[k] !~ /=/; k++) name = word[k]
        children[current] = children[current] " " word[1] ":" name
        return
      }
      if (word[1] ~ /^[rcl]/) passive[current]++
      else if (word[1] ~ /^[mn]/) mos[current]++
    }
    function read(path,   raw, line, base, status) {
      base = dir_of(path)
      line = ""
      while ((status = getline raw < path) > 0) {
        sub(/\r$/, "", raw)
        if (raw ~ /^\+/) { line = line " " substr(raw, 2); continue }
        if (line != "") take(line, base)
        line = (raw ~ /^[ \t]*\*/ || raw ~ /^[ \t]*$/) ? "" : raw
        sub(/^[ \t]+/, "", line)
      }
      if (line != "") take(line, base)
      if (status < 0) { printf "deck_devices: cannot read %s\n", path > "/dev/stderr"; failed = 1 }
      close(path)
    }
    # transistors, other kit devices and passives under a subcircuit
    function tally(sub_name,   list, count, k, pair, child) {
      if (sub_name in done_t) return
      if (!(sub_name in defined)) {
        done_t[sub_name] = (sub_name ~ /^sg13_(lv|hv)_(nmos|pmos)$/) ? 1 : 0
        done_k[sub_name] = 1 - done_t[sub_name]; done_p[sub_name] = 0
        return
      }
      done_t[sub_name] = mos[sub_name] + 0; done_k[sub_name] = 0; done_p[sub_name] = passive[sub_name] + 0
      count = split(children[sub_name], list, " ")
      for (k = 1; k <= count; k++) {
        split(list[k], pair, ":"); child = pair[2]
        tally(child)
        done_t[sub_name] += done_t[child]; done_k[sub_name] += done_k[child]; done_p[sub_name] += done_p[child]
      }
    }
    BEGIN {
      read(ARGV[1]); ARGV[1] = ""
      if (failed) exit 1
      count = split(children[""], list, " ")
      for (k = 1; k <= count; k++) {
        split(list[k], pair, ":")
        if (pair[1] == top) { dut = pair[2]; continue }
        tally(pair[2]); bench_t += done_t[pair[2]]; bench_k += done_k[pair[2]]; bench_p += done_p[pair[2]]
      }
      bench_t += mos[""]; bench_p += passive[""]
      if (dut == "") { printf "deck_devices: no instance %s in the deck\n", top > "/dev/stderr"; exit 1 }
      count = split(children[dut], list, " ")
      for (k = 1; k <= count; k++) {
        split(list[k], pair, ":"); tally(pair[2])
        printf "%s %d %d %d\n", pair[1], done_t[pair[2]], done_k[pair[2]], done_p[pair[2]]
      }
      printf "%s %d %d %d\n", top, mos[dut], 0, passive[dut]
      printf "bench %d %d %d\n", bench_t, bench_k, bench_p
    }' "$deck"
}

# Run costs and device counts on known answers and broken inputs
test_run_cost() {
  local dir cases=$root/tests/cases/loop failures=0 got
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  check() {
    [ "$2" = "$3" ] || { echo "test_run_cost: $1 gave '$2', expected '$3'" >&2; failures=$((failures + 1)); }
  }
  must_fail() {
    local label=$1
    shift
    if (cd "$dir" && "$@") > /dev/null 2>&1; then echo "test_run_cost: $label did not fail" >&2; failures=$((failures + 1)); fi
  }

  got=$(cd "$dir" && run_cost "$cases/rusage_pinned.log" pinned_1_ | tr '\n' ' ')
  check "pinned run's cost" "$got" "pinned_1_cpu_minutes = 1.50 pinned_1_time_steps = 2000 pinned_1_newton_iterations = 12000 "
  got=$(cd "$dir" && run_cost "$cases/rusage_step.log" step_ | tr '\n' ' ')
  check "step run's cost" "$got" "step_cpu_minutes = 5.00 step_time_steps = 12000 step_newton_iterations = 48000 "
  got=$(cd "$dir" && cost_totals | tr '\n' ' ')
  check "bench totals" "$got" "deck_cpu_minutes = 6.50 bench_time_steps = 14000 bench_newton_iterations = 60000 "
  must_fail "a garbled time point count" run_cost "$cases/rusage_garbled.log" lag_
  must_fail "a log without iterations" run_cost "$cases/rusage_no_iterations.log" lag_
  must_fail "a log with two reports" run_cost "$cases/rusage_twice.log" lag_
  must_fail "a missing log" run_cost "$cases/absent.log" lag_
  must_fail "a log without times" run_cost "$cases/rusage_untimed.log" lag_
  must_fail "garbled times" run_cost "$cases/rusage_bad_times.log" lag_
  check "costs noted, failed logs left out" "$(wc -l < "$dir/run_costs.txt")" 2
  echo "lag_ 4.9 12O00 48000" >> "$dir/run_costs.txt"
  must_fail "a garbled cost line" cost_totals
  : > "$dir/run_costs.txt"
  must_fail "no deck" cost_totals

  got=$(deck_devices "$cases/devices.sp" | tr '\n' ' ')
  check "devices by block" "$got" "xchain 4 0 1 xbias 0 1 0 x3 2 0 0 xdut 0 0 1 bench 2 0 1 "
  must_fail "a missing include" deck_devices "$cases/devices_missing.sp"
  must_fail "no such instance" deck_devices "$cases/devices.sp" xnone

  (( failures == 0 )) || exit 1
  echo "test_run_cost: pass"
}

# Start steps on known answers and broken inputs
test_start_steps() {
  local dir failures=0
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  check() {
    [ "$2" = "$3" ] || { echo "test_start_steps: $1 gave '$2', expected '$3'" >&2; failures=$((failures + 1)); }
  }
  must_fail() {
    local label=$1
    shift
    if "$@" > /dev/null 2>&1; then echo "test_start_steps: $label did not fail" >&2; failures=$((failures + 1)); fi
  }
  edges() {
    local k=0 t
    for t in "$@"; do awk -v k=$k -v t="$t" 'BEGIN { printf "edge_%d_s = %.8e\n", k, t * 1e-9 }'; k=$((k + 1)); done
  }

  # edges 0, +1.25 and +2.5 ns off the grid
  check "mean phase, edge on the grid" "$(mean_phase 10 1.875 6 6)" 11.2500
  check "mean phase, edge 1.25 ns late" "$(mean_phase 10 1.875 6 4)" 10.0000
  check "mean phase, edge 2.5 ns late" "$(mean_phase 10 1.875 4 6)" 8.7500
  check "mean phase, ring 1 % slow" "$(mean_phase 10 1.89375 6 6)" 11.3625
  must_fail "mean phase, a modulus of 3" mean_phase 10 1.875 3 6
  must_fail "mean phase, a garbled edge" mean_phase 1O 1.875 6 6
  must_fail "mean phase, no period" mean_phase 10 0 6 6

  # pinned run with divider edges at 5.06 and 16.31 ns
  edges 5.06 16.31 > "$dir/div.txt"
  edges 5.06 15.06 > "$dir/ref.txt"
  check "pinned placement" "$(pinned_place "$dir/div.txt" 1.875 20 "6 4 6 6 4 6 6 4")" "5.0600 21.0600"
  check "pinned placement, a later end" "$(pinned_place "$dir/div.txt" 1.875 22 "6 4 6 6 4 6 6 4")" "5.0600 31.0600"
  check "pinned placement, the other MASH phase" "$(pinned_place "$dir/div.txt" 1.875 20 "4 6 6 4 6 6 4 6")" "7.5600 23.5600"
  must_fail "pinned placement, too few words" pinned_place "$dir/div.txt" 1.875 20 "6 4"
  : > "$dir/none.txt"
  must_fail "pinned placement, no edge" pinned_place "$dir/none.txt" 1.875 20 "6 4 6"
  { edges 5.06; echo "edge_1_s = 1.6e-08x"; } > "$dir/garbled.txt"
  must_fail "pinned placement, a garbled edge" pinned_place "$dir/garbled.txt" 1.875 20 "6 4 6 6"

  pinned_quiet "$dir/div.txt" "$dir/ref.txt" 21.06 1.875 "6 4 6 6 4 6 6 4" ||
    { echo "test_start_steps: a quiet end was refused" >&2; failures=$((failures + 1)); }
  must_fail "pinned end, the reference 0.44 ns off" pinned_quiet "$dir/div.txt" <(edges 5.06 15.5) 21.06 1.875 "6 4 6 6"
  must_fail "pinned end, 4.5 ns after a reference edge" pinned_quiet "$dir/div.txt" "$dir/ref.txt" 19.56 1.875 "6 4 6 6"
  must_fail "pinned end, 1 ns before a divider edge" pinned_quiet "$dir/div.txt" "$dir/ref.txt" 22.81 1.875 "6 4 6 6"
  must_fail "pinned end, no reference edge" pinned_quiet "$dir/div.txt" "$dir/none.txt" 21.06 1.875 "6 4 6 6"

  check "reference buffer delay" "$(ref_lag "$dir/ref.txt" 4.95)" 0.1100
  must_fail "reference buffer delay, an edge before its source" ref_lag "$dir/ref.txt" 5.2
  must_fail "reference buffer delay, a missed edge" ref_lag "$dir/ref.txt" 0.06
  must_fail "reference buffer delay, no edge" ref_lag "$dir/none.txt" 4.95

  # next edges 2.75, 14.0 and 25.25 ns after the state
  check "step phase" "$(step_phase "$dir/div.txt" 21.06 1.875 "4 6 6 4")" 4.0000
  check "step phase, the words turned" "$(step_phase "$dir/div.txt" 21.06 1.875 "4 6 4 6")" 2.7500
  must_fail "step phase, the next edge at the state" step_phase "$dir/div.txt" 23.56 1.875 "4 6 6"
  must_fail "step phase, two words" step_phase "$dir/div.txt" 21.06 1.875 "4 6"

  edges 2 11.25 22.5 30 > "$dir/settle.txt"
  check "settling run's phase" "$(edge_phase "$dir/settle.txt" 5)" 11.2500
  check "settling run's phase from the first edge" "$(edge_phase "$dir/settle.txt" 0)" 1.9167
  must_fail "settling run's phase, two edges" edge_phase "$dir/settle.txt" 15
  edges 11.25 30 37.5 > "$dir/skipped.txt"
  must_fail "settling run's phase, a missing edge" edge_phase "$dir/skipped.txt" 5

  # settling deck's state
  {
    echo "* Intermediate Transient Solution"
    for k in $(seq 1 24); do echo ".ic v(xdut.xcp.n$k) = 0.$k"; done
    echo ".ic v(xdut.xring.a) = 1.2"
    echo ".ic v(xdut.up) = 0"
    echo ".ic v(vctrl) = 0.5627"
  } > "$dir/state.ic"
  settle_state "$dir/state.ic" > "$dir/mapped.ic"
  check "state mapping, a pump node" "$(grep -c '^\.ic v(xcp\.n7)=0\.7$' "$dir/mapped.ic")" 1
  check "state mapping, the pump drivers and vctrl" "$(grep -c '^\.ic v(\(up\|vctrl\))=' "$dir/mapped.ic")" 2
  check "state mapping, the ring left out" "$(grep -c xring "$dir/mapped.ic")" 0
  head -5 "$dir/state.ic" > "$dir/short.ic"
  must_fail "state mapping, a short state" settle_state "$dir/short.ic"

  # loaded MASH against the product MASH from reset
  iverilog -g2012 -o "$dir/mash_state.vvp" "$root/benches/mash/mash_state.sv" "$root/rtl/mash.sv"
  iverilog -g2012 -o "$dir/loaded_tb.vvp" "$root/tests/rtl/mash_loaded_tb.sv" "$root/benches/mash/mash_loaded.sv" "$root/rtl/mash.sv"
  (
    cd "$dir"
    mash_state_vvp=$dir/mash_state.vvp
    mash_state 12 && mash_state 13 && mash_state 3
    check "words after 12 edges" "$(mash_words 12)" "6 6 4 6 6 4 6 6"
    check "words after 3 edges, still from reset" "$(mash_words 3)" "5 5 5 6 6 4 6 6"
    check "state entries" "$(mash_args 12 | wc -w)" 10
    loaded() { eval "vvp -n loaded_tb.vvp +cycles=$1 $2" | awk '$1 == "mash_loaded_misses" { print $3 }'; }
    check "loaded MASH, its own state" "$(loaded 12 "$(mash_args 12)")" 0
    check "loaded MASH, later in the cycle" "$(loaded 13 "$(mash_args 13)")" 0
    [ "$(loaded 12 "$(mash_args 13)")" != 0 ] || { echo "test_start_steps: a state one edge ahead passed" >&2; exit 1; }
    [ "$(loaded 12 "")" != 0 ] || { echo "test_start_steps: a missing state passed" >&2; exit 1; }
    mash_state_vvp=$dir/absent.vvp
    ! mash_state 12 2> /dev/null || { echo "test_start_steps: a missing state program passed" >&2; exit 1; }
    exit $failures
  ) || failures=$((failures + 1))

  (( failures == 0 )) || exit 1
  echo "test_start_steps: pass"
}

if [ "$mode" = test ]; then
  set -euo pipefail
  shopt -s inherit_errexit
  root=$PWD
  source benches/presets.sh
  test_preset_tank_code
  test_start_steps
  test_run_cost
  test_find_band_near
  exit 0
fi

# Devices by block of a deck that a run left, as a profile of the device evaluation
if [ "$mode" = devices ]; then
  deck_devices "${2:?usage: loop.sh devices DECK}" || exit 1
  exit 0
fi

source benches/lib.sh
source "$root/benches/presets.sh"
tank_run() {
  settled_tank_run "$@"
}

# d_cosim's Icarus loses a sim_args path of about 50 characters or more, so the decks name
# the compiled logic by a link in the run folder
ln -sf "$root/build/rtl/mash_cosim_loaded.vvp" "$root/build/rtl/divider_model.vvp" "$root/build/rtl/mash_state.vvp" .
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
: > run_costs.txt

stop_ns=${AMELOK_STOP_NS:-1500}
pinned_ns=20
pinned_count_from_ns=14
pinned_delay_ns=5.0
pinned_first_stop_ns=21.05
step_ps=1000
step_cycles=12
settle_lead_ns=1.2

# Loop deck: loop_deck NAME STOP_NS REF_DELAY_NS VCTRL BAND TANK START MASH_CYCLES [MAX_STEP_PS [TRTOL]]
# START is "pinned" (vctrl held, end state written to NAME_state.ic) or such a state. TRTOL
# overrides the trtol of 1 that ngspice sets for a deck with XSPICE devices.
loop_deck() {
  local name=$1 stop=$2 delay=$3 vctrl=$4 band=$5 tank=$6 start=$7 cycles=$8 max_step=${9:-10} trtol=${10:-}
  # decks run side by side share a state file, so it is written only once
  [ -s "mash_$cycles.txt" ] || mash_state "$cycles"
  {
    deck_head "Amelok closed loop"
    # reltol 5e-3 moves the 12-cycle means by under 3 ps
    echo ".options reltol=5e-3"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"

    echo "* reference, 100 MHz, through a source impedance and a kit buffer"
    echo "vrefsrc refsrc 0 pulse(0 {vdd} ${delay}n 50p 50p 4.95n 10n)"
    echo "rrefsrc refsrc refin 50"
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_4"

    echo "* MASH on ckdiv, started inside its cycle, its modulus to the divider through kit buffers"
    echo "aadc [ckdiv] [ckdiv_d] adc"
    echo "amash [ckdiv_d] [d3 d2 d1 d0] mash"
    echo "adac [d3 d2 d1 d0] [q3 q2 q1 q0] dac"
    echo ".model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
    echo ".model mash d_cosim simulation=\"ivlng\" sim_args=[\"mash_cosim_loaded.vvp\"$(mash_args "$cycles")] delay=10p"
    echo ".model dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p"
    for bit in 0 1 2 3; do echo "xpbuf$bit p$bit q$bit vddl 0 sg13g2_buf_1"; done

    echo "* static codes from kit tie cells"
    tie band 5 "$band"
    tie tank 4 "$tank"
    tie icp 3 "$icp_code"
    tie thr 4 8
    echo "xtie_pre pre vddl 0 sg13g2_tielo"
    echo "xtie_en en vddl 0 sg13g2_tiehi"
    echo "xtie_oen oen vddl 0 sg13g2_tiehi"

    echo "xdut ref ckdiv p0 p1 p2 p3 band0 band1 band2 band3 band4 tank0 tank1 tank2 tank3"
    echo "+ icp0 icp1 icp2 thr0 thr1 thr2 thr3 pre en oen amp_ok vc_hi vc_lo clkout cktank vctrl vdd 0 amelok"
    echo "cload clkout 0 300f"

    echo "* the logic's inputs"
    echo "xtankff qtank cktank vddl vddl vddl 0 sg13g2_dfrbpq_1"
    echo "xckroot ckroot ckdiv vddl 0 sg13g2_buf_8"
    echo "* route from the divider to the logic's clock root, about 300 um at the top level's 0.2 fF/um"
    echo "cw_ckroute ckdiv 0 60f"
    for input in amp_ok vc_hi vc_lo; do echo "xff_$input q_$input ckroot $input vddl vddl 0 sg13g2_dfrbpq_1"; done

    if [ "$start" = pinned ]; then
      echo "vhold vctrl 0 $vctrl"
      echo ".ic v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
      divider_ic
      pfd_ic xdut.xpfd
      logic_ic
    else
      state_ic "$start"
    fi
    echo ".tran 5p ${stop}n 0 ${max_step}p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    [ -z "$trtol" ] || echo "set xtrtol=$trtol"
    echo "run"
    echo "rusage all"
    echo "wrdata $name.txt v(ref) v(ckdiv) v(vctrl) v(xdut.xlpf.zero) i(vdd) v(clkout) v(xdut.ckring) v(p3) v(p2) v(p1) v(p0)"
    [ "$start" != pinned ] || echo "wrnodev ${name}_state.ic"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  timed_spice "$name"
  [ "$start" != pinned ] || [ -s "${name}_state.ic" ] || { echo "$name wrote no end state" >&2; exit 1; }
}

# Divider cells' flops in one consistent state. Without it the pinned run finds no operating
# point at tt or fast.
divider_ic() {
  local cell prefix line=".ic"
  for cell in xcell0 xcell1 xcell2; do
    prefix=xdut.xmmd.$cell
    line="$line v($prefix.ya)={vdd} v($prefix.yb)={vdd} v($prefix.ym)={vdd} v($prefix.ab)={vdd} v($prefix.bb)={vdd}"
    line="$line v($prefix.mb)={vdd} v($prefix.xa)=0 v($prefix.xa1)=0 v($prefix.xb)={vdd} v($prefix.xm)={vdd} v($prefix.xm1)={vdd}"
  done
  echo "$line"
}

# The logic's input flip-flops with Q low. Left free, they cost the pinned run its operating
# point at fast.
logic_ic() {
  local flop line=".ic"
  for flop in xff_amp_ok xff_vc_hi xff_vc_lo; do
    line="$line v($flop.net5)=0 v($flop.net1)={vdd} v($flop.net2)={vdd} v($flop.net6)=0 v($flop.net4)={vdd}"
  done
  echo "$line"
}

# Pinned end state on every node but the coil's and the MASH's bridge outputs.
# It is loaded without uic, because with uic the kit's OSDI transistors start from internal
# nodes at zero and the deck jumps at once. The coil is left free, since no operating point
# holds both ends of an inductor apart.
state_ic() {
  echo "* the pinned run's end state"
  awk '$1 == ".ic" && $2 !~ /^v\(xdut\.(n1\)|n2\)|xcoil\.)/ && $2 !~ /^v\(q[0-3]\)$/' "$1"
}

# Pinned run and its edge lists, printing the ring's count: pinned_count NAME VCTRL DELAY_NS STOP_NS
pinned_count() {
  local name=$1 vc=$2 delay=$3 stop=$4
  loop_deck "$name" "$stop" "$delay" "$vc" "$band" "$tank_code" pinned $mash_start_cycles
  "$meas" edges "$name.txt" --col 'v(ckdiv)' --level "$half" --list > "${name}_div.txt"
  "$meas" edges "$name.txt" --col 'v(ref)' --level "$half" --list > "${name}_ref.txt"
  echo "$stop" > "$name.stop"
  "$meas" freq "$name.txt" --col 'v(xdut.ckring)' --from ${pinned_count_from_ns}e-9 --to "${stop}e-9" --level 0.6 |
    awk '{ print $3 }'
}

# Band and vctrl
band=$(ring_run_from=14; ring_run_to=26; find_band_near)
icp_code=$(vvp -n "$root/build/rtl/icp_for_band.vvp" +band="$band")
vctrl=$(ring_run_from=20; ring_run_to=80; find_vctrl "$band")

# Model parameters beside the presets
# The subshell notes its own CPU, since the bench's count takes in a background job only
# when the shell reaps it.
characterise_pid=
if [ "$mode" != full ]; then
  mkdir -p characterise
  (
    cd "$root"
    SIGNOFF_DIR="$SIGNOFF_DIR/characterise" AMELOK_PARAMS_ONLY=1 bash benches/model.sh
    cd "$SIGNOFF_DIR"
    report_cpu characterise_cpu_minutes > characterise_cpu.txt
  ) > characterise.log 2>&1 &
  characterise_pid=$!
fi

report_cpu band_search_cpu_minutes
result=$(preset_tank_code "$band" "$vctrl"; report_cpu tank_preset_cpu_minutes > tank_preset_cpu.txt)
read -r tank_code tank_swing tank_runs tank_lowest tank_highest <<< "$result"
echo "preset_band = $band"
echo "preset_icp = $icp_code"
echo "preset_tank = $tank_code"
echo "tank_swing_mv = $tank_swing"
echo "tank_verdict_runs = $tank_runs"
echo "tank_predicted_codes_below = $((tank_code - tank_lowest))"
echo "tank_predicted_codes_above = $((tank_highest - tank_code))"
cat tank_preset_cpu.txt
echo "ring_preset_vctrl = $vctrl"

# MASH words of the pinned runs
mash_state $((mash_start_cycles + 1))
pinned_words=$(mash_words $((mash_start_cycles + 1)))
mash_state $mash_start_cycles
"$meas" rotation <(mash_words $mash_start_cycles | tr ' ' '\n') --cycle $mash_cycle --first 3 > /dev/null ||
  { echo "the pinned runs' MASH does not start in its cycle: $(mash_words $mash_start_cycles)" >&2; exit 1; }

# Preset from the whole deck's pinned counts, three at most
kv=$(awk -v f1="$(cat vc_a.fring)" -v f2="$(cat vc_b.fring)" 'BEGIN { printf "%.6e", (f2 - f1) / 0.25 }')
echo "ring_kv_mhz_per_v = $(awk -v k="$kv" 'BEGIN { print k / 1e6 }')"
period_ns() { awk -v f="$1" 'BEGIN { printf "%.6f", 1e9 / f }'; }
v_last=$vctrl
f_last=$(pinned_count pinned_1 "$v_last" $pinned_delay_ns $pinned_first_stop_ns)
pinned=pinned_1
run_cost pinned_1.log pinned_1_
ref_buffer_ns=$(ref_lag pinned_1_ref.txt $pinned_delay_ns)
echo "ref_buffer_delay_ns = $ref_buffer_ns"
# source delay of a placed reference edge
pinned_source() {
  local edge stop
  read -r edge stop <<< "$(pinned_place "$@")"
  [ -n "$stop" ] || return 1
  awk -v e="$edge" -v l="$ref_buffer_ns" -v s="$stop" 'BEGIN { printf "%.4f %s\n", e - l, s }'
}
for count in 2 3; do
  awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { e = f / t - 1; exit !(e > 1e-3 || e < -1e-3) }' || break
  v_next=$(awk -v v="$v_last" -v f="$f_last" -v k="$kv" -v t="$ring_target_hz" 'BEGIN { printf "%.5f", v + (t - f) / k }')
  read -r delay stop <<< "$(pinned_source "${pinned}_div.txt" "$(period_ns "$f_last")" $pinned_ns "$pinned_words")"
  f_next=$(pinned_count "pinned_$count" "$v_next" "$delay" "$stop")
  run_cost "pinned_$count.log" "pinned_${count}_"
  kv=$(awk -v v1="$v_last" -v v2="$v_next" -v f1="$f_last" -v f2="$f_next" -v k="$kv" \
    'BEGIN { d = v2 - v1; s = (d != 0) ? (f2 - f1) / d : k; printf "%.6e", (s > 0) ? s : k }')
  v_last=$v_next; f_last=$f_next; pinned=pinned_$count
done
vctrl=$v_last
period=$(period_ns "$f_last")
echo "preset_vctrl = $vctrl"
echo "preset_counts = ${pinned#pinned_}"
echo "preset_fring_hz = $f_last"
echo "preset_residual_pct = $(awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", (f / t - 1) * 100 }')"

# State run
# A pinned run whose reference or end misses is run again at the same vctrl, placed from its
# own edges, so that every deck starts with the pump in its lock condition.
if ! pinned_quiet "${pinned}_div.txt" "${pinned}_ref.txt" "$(cat "$pinned.stop")" "$period" "$pinned_words"; then
  read -r delay stop <<< "$(pinned_source "${pinned}_div.txt" "$period" $pinned_ns "$pinned_words")"
  pinned_count pinned_lock "$vctrl" "$delay" "$stop" > /dev/null
  run_cost pinned_lock.log pinned_lock_
  pinned=pinned_lock
  pinned_quiet "${pinned}_div.txt" "${pinned}_ref.txt" "$stop" "$period" "$pinned_words" ||
    { echo "the pinned run's end is not between PFD events (see $SIGNOFF_DIR/pinned_lock.log)" >&2; exit 1; }
fi
state=${pinned}_state.ic
pinned_stop=$(cat "$pinned.stop")
pinned_edges=$(edge_times "${pinned}_div.txt" | grep -c .)
step_cycles_mash=$((mash_start_cycles + pinned_edges))
mash_state $step_cycles_mash
echo "pinned_stop_ns = $pinned_stop"
echo "pinned_ref_delay_ns = $(awk '/^vrefsrc/ { sub(/n$/, "", $6); print $6 }' "$pinned.sp")"
echo "pinned_divider_edges = $pinned_edges"
"$meas" rotation <(mash_words $step_cycles_mash | tr ' ' '\n') --cycle $mash_cycle --first 3 > /dev/null ||
  { echo "the MASH state after the pinned run is not in its cycle: $(mash_words $step_cycles_mash)" >&2; exit 1; }

# divider's mean phase after the state
phase=$(step_phase "${pinned}_div.txt" "$pinned_stop" "$period" "$(mash_words $step_cycles_mash)")
echo "divider_mean_phase_ns = $phase"

# First three periods against the MASH's cycle
moduli_check() {
  "$meas" rotation "$1_moduli.txt" --cycle $mash_cycle --first 3 > /dev/null ||
    { echo "the $1 run's first divider periods are not a rotation of $mash_cycle: $(head -3 "$1_moduli.txt" | tr '\n' ' ')" >&2; exit 1; }
}

if [ "$mode" = full ]; then
  delay=$(awk -v f="$phase" -v l=$settle_lead_ns -v b="$ref_buffer_ns" 'BEGIN { printf "%.4f", f - l - b }')
  echo "ref_delay_ns = $delay"
  loop_deck loop $stop_ns "$delay" "$vctrl" "$band" "$tank_code" "$state" $step_cycles_mash
  "$meas" count loop.txt --clk 'v(xdut.ckring)' --div 'v(ckdiv)' --level 0.6 --word 'v(p3),v(p2),v(p1),v(p0)' \
    --moduli loop_moduli.txt
  moduli_check loop
  "$meas" lock loop.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
  "$meas" start-mean lock_error.txt --cycles 3
  window="--from $(( stop_ns - 500 ))e-9 --to ${stop_ns}e-9"
  "$meas" power loop.txt --v "$SIGNOFF_VDD" --i 'i(vdd)' $window
  "$meas" freq loop.txt --col 'v(clkout)' $window --level 0.6 | sed 's/^freq_hz/clkout_hz/'
  run_cost loop.log ""
  cost_totals
  report_cpu bench_cpu_minutes
  exit 0
fi

# Both step runs hold 14 reference edges from the step, so that the model, whose divider
# runs two periods ahead of its reference, still compares a whole 12-cycle mean
step_stop_ns=$(awk -v f="$phase" -v s=$step_ps -v n=$step_cycles 'BEGIN { printf "%d", f + s / 1000 + (n + 1) * 10 + 3.999 }')
echo "step_stop_ns = $step_stop_ns"

# Step run, the reference LEAD_PS ahead of the divider's mean phase (negative: behind it)
# A 15 ps maximum step with trtol 7 keeps every 12-cycle mean within 4.2 ps of 12.5 ps steps
# with trtol 1, for 17 % fewer Newton iterations.
step_max_ps=15
step_trtol=7
step_deck() {
  local name=$1 lead=$2 delay
  delay=$(awk -v f="$phase" -v l="$lead" -v b="$ref_buffer_ns" 'BEGIN { printf "%.4f", f - l / 1000 - b }')
  loop_deck "$name" "$step_stop_ns" "$delay" "$vctrl" "$band" "$tank_code" "$state" $step_cycles_mash "$step_max_ps" "$step_trtol"
}

# the characterisation's two runs end before the three below start
wait "$characterise_pid" || { echo "the characterisation failed (see $SIGNOFF_DIR/characterise.log)" >&2; tail -5 characterise.log >&2; exit 1; }
cat characterise_cpu.txt
(step_deck step $step_ps) > step_run.log 2>&1 &
step_pid=$!
(step_deck lag -$step_ps) > lag_run.log 2>&1 &
lag_pid=$!

# Settling run
icopy=$(value icopy vc_c.log)
echo "settle_kv_mhz_per_v = $(awk -v k="$kv" 'BEGIN { print k / 1e6 }')"
echo "settle_icopy_ua = $(awk -v i="$icopy" 'BEGIN { print i * 1e6 }')"
settle_state "$state" > settle_state.ic
settle_deck() {
  local name=$1 stop=$2 delay=$3 hold=${4:-}
  {
    echo "* Amelok settling run, behavioural oscillator and divider"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include sg13g2_stdcell.spice"
    echo ".options method=trap"
    echo ".param fring=$f_last kv=$kv vlock=$vctrl icopy=$icopy delay=${delay}n"
    echo ".model divider d_cosim simulation=\"ivlng\" sim_args=[\"divider_model.vvp\"$(mash_args $mash_start_cycles)] delay=10p"
    echo ".include $root/benches/behav/settle.spice"
    tie icp 3 "$icp_code"
    echo "* the logic's inputs"
    echo "xckroot ckroot ckdiv vddl 0 sg13g2_buf_8"
    echo "cw_ckroute ckdiv 0 60f"
    cat settle_state.ic
    [ -z "$hold" ] || echo "vhold vctrl 0 $vctrl"
    echo ".tran 10p ${stop}n 0 20p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "rusage all"
    echo "wrdata $name.txt v(ref) v(ckdiv) v(vctrl) v(ckring) v(m3) v(m2) v(m1) v(m0)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  timed_spice "$name"
}

# its reference placement from a short run with vctrl held
settle_deck settle_first 40 36 hold
run_cost settle_first.log settle_first_
"$meas" edges settle_first.txt --col 'v(ckdiv)' --level "$half" --list > settle_first_edges.txt
"$meas" edges settle_first.txt --col 'v(ref)' --level "$half" --list > settle_first_ref.txt
delay=$(awk -v f="$(edge_phase settle_first_edges.txt 0)" -v l=$settle_lead_ns -v b="$(ref_lag settle_first_ref.txt 36)" \
  'BEGIN { printf "%.4f", f - l - b }')
awk -v d="$delay" 'BEGIN { exit !(d > 0.5) }' || { echo "the settling run's reference would start at $delay ns" >&2; exit 1; }
echo "settle_ref_delay_ns = $delay"
settle_deck settle $stop_ns "$delay" > settle_run.log 2>&1 &
settle_pid=$!

# background runs
finish() {
  local pid=$1 name=$2
  wait "$pid" || { echo "the $name run failed (see $SIGNOFF_DIR/${name}_run.log)" >&2; tail -5 "${name}_run.log" >&2; exit 1; }
}
finish "$settle_pid" settle
"$meas" count settle.txt --clk 'v(ckring)' --div 'v(ckdiv)' --level 0.6 --word 'v(m3),v(m2),v(m1),v(m0)' \
  --moduli settle_moduli.txt > /dev/null
moduli_check settle
"$meas" lock settle.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
"$meas" start-mean lock_error.txt --cycles 3 | sed 's/^/settle_/'
run_cost settle.log settle_

# Filter capacitors at this corner
temp=$(awk -v t="$SIGNOFF_TEMP" 'BEGIN { printf "%g", t }')
c1=$(value "lpf_c1_f@$temp" characterise/params.txt)
c2=$(value "lpf_c2_f@$temp" characterise/params.txt)
echo "charge_c1_pf = $(awk -v c="$c1" 'BEGIN { printf "%.4f", c * 1e12 }')"
echo "charge_c2_pf = $(awk -v c="$c2" 'BEGIN { printf "%.4f", c * 1e12 }')"

# Step run figures
step_figures() {
  local name=$1 tag=$2 v_start
  "$meas" count "$name.txt" --clk 'v(xdut.ckring)' --div 'v(ckdiv)' --level 0.6 --word 'v(p3),v(p2),v(p1),v(p0)' \
    --moduli "${name}_moduli.txt" | sed "s/^/${tag}/"
  moduli_check "$name"
  "$meas" lock "$name.txt" --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last $step_cycles --mean 12 \
    --zero 'v(xdut.xlpf.zero)' --out "${name}_lock.txt" > /dev/null
  v_start=$("$meas" mean "$name.txt" --col 'v(xdut.xlpf.zero)' --from 0 --to 1e-12 | awk '{ print $3 }')
  echo "$v_start" > "$name.v0"
  "$meas" zero-change "${name}_lock.txt" --v0 "$v_start" --cycle $step_cycles --name "${tag}zero_change_mv"
  "$meas" charge "$name.txt" --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --node "v(vctrl)=$c2" \
    --node "v(xdut.xlpf.zero)=$c1" --min-error-ps 100 --out "${name}_charge.txt" | sed "s/^/${tag}/"
  run_cost "$name.log" "$tag"
}
finish "$step_pid" step
finish "$lag_pid" lag
step_figures step step_ | tee step_figures.txt
step_figures lag lag_ | tee lag_figures.txt
cat step_figures.txt lag_figures.txt > run_figures.txt


# rows' figures
"$meas" start-mean step_lock.txt --cycles 3 | sed 's/^/lead_/'
"$meas" start-mean lag_lock.txt --cycles 3 | sed 's/^/lag_/'
"$meas" zero-change step_lock.txt --v0 "$(cat step.v0)" --cycle $step_cycles --name lead_rise_mv
"$meas" zero-change lag_lock.txt --v0 "$(cat lag.v0)" --cycle $step_cycles --fall --name lag_fall_mv
"$meas" difference run_figures.txt --key step_zero_change_mv --less lag_zero_change_mv --name correction_mv
"$meas" sum run_figures.txt --key step_count_mismatches --key lag_count_mismatches --name count_mismatches
"$meas" sum run_figures.txt --key step_charge_sign_misses --key lag_charge_sign_misses --name charge_sign_misses
# the lead run's power is the power row's figure
"$meas" power step.txt --v "$SIGNOFF_VDD" --i 'i(vdd)' --from 100e-9 --to ${step_stop_ns}e-9

# Model step run from each transistor run's start
# Its divider runs ahead of its last reference edges, so it needs two periods more than it
# compares.
model_step() {
  local name=$1 tag=$2 ref_first div_first start zero fring cycles
  ref_first=$("$meas" edges "$name.txt" --col 'v(ref)' --level 0.6 | awk '$1 == "edges_first_s" { print $3 }')
  div_first=$("$meas" edges "$name.txt" --col 'v(ckdiv)' --level 0.6 | awk '$1 == "edges_first_s" { print $3 }')
  start=$(awk -v r="$ref_first" -v d="$div_first" 'BEGIN { printf "%.6e", r < d ? r : d }')
  zero=$("$meas" mean "$name.txt" --col 'v(xdut.xlpf.zero)' --from "$start" --to "$(awk -v t="$start" 'BEGIN { print t + 1e-11 }')" |
    awk '{ printf "%.6f", $3 }')
  fring=$(awk -v f="$f_last" -v k="$kv" -v v="$zero" -v v0="$vctrl" 'BEGIN { printf "%.6e", f + k * (v - v0) }')
  cycles=$(( $(grep -vc '^#' "${name}_lock.txt") - 2 ))
  echo "${tag}model_start_vctrl = $zero"
  "$root/build/bin/amelok-model" step characterise/params.txt --band "$band" --icp "$icp_code" --vctrl "$zero" \
    --fring "$fring" --delay-s "$(awk -v r="$ref_first" -v d="$div_first" 'BEGIN { printf "%.6e", r - d }')" \
    --moduli "${name}_moduli.txt" --cycles "$cycles" --out "${name}_model.txt" > "${name}_model.log" 2>&1 ||
    { echo "the model's $name run failed (see $SIGNOFF_DIR/${name}_model.log)" >&2; tail -3 "${name}_model.log" >&2; return 1; }
  "$meas" zero-change "${name}_model.txt" --v0 "$zero" --cycle $step_cycles --name "${tag}model_zero_change_mv"
  "$meas" compare "${name}_lock.txt" --with "${name}_model.txt" --step-ps $step_ps --zero | sed "s/^compare_/${tag}compare_/"
}

# A model that cannot run leaves model_error_pct unprinted, so that row fails as not measured
# while the transistor figures above still stand
if model_step step step_ > step_model_figures.txt && model_step lag lag_ > lag_model_figures.txt; then
  cat step_model_figures.txt lag_model_figures.txt | tee model_figures.txt
  "$meas" difference model_figures.txt --key step_model_zero_change_mv --less lag_model_zero_change_mv --name model_correction_mv
  "$meas" worst model_figures.txt --key step_compare_mean_pct --key step_compare_zero_pct \
    --key lag_compare_mean_pct --key lag_compare_zero_pct --name model_error_pct
fi
cost_totals
report_cpu bench_cpu_minutes
