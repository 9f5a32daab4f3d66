#!/usr/bin/env bash
# Each block's own bench at the crossings of the specification's ranges (make crossings)
set -euo pipefail
shopt -s inherit_errexit

[ -f signoff/amelok.toml ] || { echo "run from the project's root" >&2; exit 2; }
out=build/crossings
all_benches="bias vtoi ring ringbuf combiner combiner_bias coil peakdet peakdet_bias vcmon div23 mmd pfd lpf cp outbuf tankdiv"
crossings="ss_wcs_cold ff_bcs_hot_low ss_bcs_hot ff_wcs_cold"

# CROSSINGS narrows the corners (tt gives a reference), named benches the benches
corners=${CROSSINGS:-$crossings}

# Benches that set their own temperatures and so are not held to the corner's
own_temperature="coil"

# Budgets: bench|figure|reduce|names|low|high|budget as written in the table.
# reduce is value, min, max or maxabs over the names; {mv} is the corner's supply in mV.
checks() {
  cat <<'EOF'
bias|Supply power at the corner's supply (mW)|value|p_bias_v{mv}_mw|-|0.3|at most 0.3
bias|Bias current after start-up (uA)|value|ib_vtoi_v{mv}_ua|10|-|at least 10 (running state)
vtoi|Transconductance at 0.575 V (mA/V)|value|gm_v0575_ma_per_v|0|-|positive
vtoi|Ring current change, 0.35 to 0.80 V (%)|value|iring_change_0350_0800_pct|0|-|positive
ring|Fine range of band 16, 0.35 to 0.80 V (%)|value|fine_range_0350_0800_pct|14|-|at least 14
ring|Largest band step (%)|max|band_step_fast_pct,band_step_mid_pct|-|5|at most 5
ring|Overlap of bands 0 and 1 (% of a step)|value|overlap_fast_pct_of_step|20|-|at least 20
ring|Band 0 at 0.575 V (MHz)|value|f_b0_v0575_mhz|533.3|-|at least 533.3
ring|Band 31 at 0.575 V (MHz)|value|f_b31_v0575_mhz|-|533.3|at most 533.3
ringbuf|Highest phase duty cycle (%)|max|duty_max_pct|-|53|at most 53
ringbuf|Lowest phase duty cycle (%)|min|duty_min_pct|47|-|at least 47
ringbuf|Largest phase spacing error (ps)|value|phase_err_max_ps|-|6|at most 6
combiner|Tank swing at the best code (mV)|value|tank_swing_mv|300|-|at least 300
combiner|Tank common mode (V)|value|tank_cm|0.55|-|at least 0.55
combiner|Tank follows three times the ring|value|follows_3x_ring|1|-|1
combiner|Lock-range codes left on the nearer side|min|lock_codes_below,lock_codes_above|1|-|at least 1
coil|Q at 27 C|value|coil_q_27c|9.5|10.5|10 +- 0.5
coil|Q at 125 C|value|coil_q_125c|6.5|-|at least 6.5
peakdet|Threshold at code 0 (mV)|value|threshold_mv_code0|-|300|at most 300
peakdet|Threshold at code 15 (mV)|value|threshold_mv_code15|300|-|at least 300
peakdet|Threshold step, code 0 to 15 (mV)|value|threshold_step_mv|0|-|positive
vcmon|High trip, vctrl rising (V)|value|vc_hi_trip_up_v|0.70|0.80|0.75 +- 0.05
vcmon|High release, vctrl falling (V)|value|vc_hi_release_down_v|0.70|0.80|0.75 +- 0.05
vcmon|Low trip, vctrl falling (V)|value|vc_lo_trip_down_v|0.35|0.45|0.40 +- 0.05
vcmon|Low release, vctrl rising (V)|value|vc_lo_release_up_v|0.35|0.45|0.40 +- 0.05
div23|Ratio with p = 0 at 800 MHz|value|ratio_p0|1.99|2.01|2
div23|Ratio with p = 1 at 800 MHz|value|ratio_p1|2.99|3.01|3
mmd|Ratio error, fixed moduli 4 to 15|maxabs|ratio_error_p4,ratio_error_p5,ratio_error_p6,ratio_error_p7,ratio_error_p8,ratio_error_p9,ratio_error_p10,ratio_error_p11,ratio_error_p12,ratio_error_p13,ratio_error_p14,ratio_error_p15|-|0.01|0
mmd|Ratio with modulus 4 at 800 MHz|value|ratio_p4_800mhz|3.99|4.01|4
mmd|Period error in the modulus sequences|max|seq_worst_error_1,seq_worst_error_2|-|0.01|0
mmd|Period error, moduli 4 to 8 at ring periods of 1.875 to 4 ns|value|slow_worst_error|-|0.01|0
mmd|Slow-clock cases with a missing output edge|value|slow_cases_missing|-|0|0
pfd|up - dn, reference 100 ps ahead (ps)|value|up_minus_dn_ps_lead100|90|110|100 +- 10
pfd|up - dn, reference 100 ps behind (ps)|value|up_minus_dn_ps_lag100|-110|-90|-100 +- 10
pfd|up - dn, edges aligned (ps)|value|up_minus_dn_ps_zero|-10|10|0 +- 10
pfd|Reset pulse (ps)|value|reset_width_ps|50|-|at least 50
lpf|Zero (kHz)|value|zero_khz|138.6|221.4|180 +- 23 %
lpf|C2 pole (MHz)|value|pole_mhz|5.62|8.98|7.3 +- 23 %
lpf|C1/C2|value|c1_c2_ratio|37|41|39 +- 2
cp|Worst up/down mismatch, 0.35 to 0.80 V, every code (%)|value|mismatch_worst_pct|-|3|at most 3
cp|Preset error (mV)|value|preset_error_mv|-10|10|0 +- 10
outbuf|Output duty cycle (%)|value|duty_pct|45|55|50 +- 5
outbuf|Output while disabled (V)|value|vmax_before_en|-|0.5|at most 0.5
outbuf|Shortest high pulse (ps)|value|min_high_ps|281|-|at least 281
tankdiv|Ratio at 1.6 GHz|value|ratio_1g6|15.99|16.01|16
tankdiv|Worst ratio error, 1.4 to 1.9 GHz|value|worst_ratio_error|-|0.01|0
EOF
}

# The same budgets for a bench fed by the bias block
all_checks() {
  checks | awk -F'|' -v OFS='|' '
    { print }
    $1 == "combiner" || $1 == "peakdet" { variant[n++] = $0 }
    END { for (k = 0; k < n; k++) { $0 = variant[k]; $1 = $1 "_bias"; print } }'
}

# Judge figures (corner bench name value) against the checks; prints markdown rows and exits 1 on a miss
judge() {
  local figures=$1 corner_list=$2 bench_list=$3
  all_checks | awk -F'|' -v figures="$figures" -v corner_list="$corner_list" -v bench_list="$bench_list" '
    function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    BEGIN {
      ncorner = split(corner_list, corner, " ")
      nbench = split(bench_list, wanted, " ")
      for (k = 1; k <= nbench; k++) selected[wanted[k]] = 1
      while ((getline line < figures) > 0) {
        n = split(line, f, " ")
        if (n < 3) { print "garbled figure line: " line > "/dev/stderr"; bad = 1; continue }
        if (f[3] == "ERROR") { state[f[1], f[2]] = "error"; continue }
        if (f[3] == "NOTRUN") { state[f[1], f[2]] = "not run"; continue }
        if (n != 4) { print "garbled figure line: " line > "/dev/stderr"; bad = 1; continue }
        value[f[1], f[2], f[3]] = f[4]
        if (f[3] == "__vdd") supply_mv[f[1]] = sprintf("%d", f[4] * 1000 + 0.5)
      }
      close(figures)
      if (bad) exit 2
      header = "| Block | Figure | Budget |"
      rule = "|---|---|---|"
      for (c = 1; c <= ncorner; c++) { header = header " " corner[c] " |"; rule = rule "---|" }
      print header
      print rule
    }
    !($1 in selected) { next }
    {
      row = "| " $1 " | " $2 " | " $7 " |"
      for (c = 1; c <= ncorner; c++) {
        cn = corner[c]
        if ((cn, $1) in state) { row = row " " state[cn, $1] " |"; misses++; continue }
        names = $4
        gsub(/\{mv\}/, supply_mv[cn], names)
        k = split(names, name, ",")
        result = ""; missing = ""
        for (j = 1; j <= k; j++) {
          if (!((cn, $1, name[j]) in value)) { missing = name[j]; break }
          v = value[cn, $1, name[j]]
          if (!isnum(v)) { missing = name[j]; break }
          v = v + 0
          if ($3 == "maxabs") v = v < 0 ? -v : v
          if (result == "") result = v
          else if ($3 == "max" || $3 == "maxabs") { if (v > result) result = v }
          else if ($3 == "min") { if (v < result) result = v }
          else { print "reduce " $3 " takes more than one name in " $4 > "/dev/stderr"; exit 2 }
        }
        if (missing != "") { row = row " missing " missing " |"; misses++; continue }
        verdict = "pass"
        if ($5 != "-" && result < $5 + 0) verdict = "MISS"
        if ($6 != "-" && result > $6 + 0) verdict = "MISS"
        if (verdict == "MISS") misses++
        row = row sprintf(" %.4g %s |", result, verdict)
      }
      print row
    }
    END { if (bad) exit 2; if (misses) exit 1 }
  '
}

# The judge on figures with known answers, both orders of every worst-of pick, and broken input
self_test() {
  local dir
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  local corner_list="one two"

  # one passes every ring budget, two misses the step (larger second) and the overlap
  cat > "$dir/figures" <<'EOF'
one ring __vdd 1.14
one ring fine_range_0350_0800_pct 18.5
one ring band_step_fast_pct 4.9
one ring band_step_mid_pct 4.1
one ring overlap_fast_pct_of_step 440
one ring f_b0_v0575_mhz 1050
one ring f_b31_v0575_mhz 250
two ring __vdd 1.26
two ring fine_range_0350_0800_pct 14
two ring band_step_fast_pct 4.1
two ring band_step_mid_pct 5.2
two ring overlap_fast_pct_of_step 19
two ring f_b0_v0575_mhz 1050
two ring f_b31_v0575_mhz 250
EOF
  local rows
  if rows=$(judge "$dir/figures" "$corner_list" ring); then
    echo "self-test: a miss was not reported" >&2; return 1
  fi
  grep -q "Largest band step (%) | at most 5 | 4.9 pass | 5.2 MISS |" <<< "$rows" \
    || { echo "self-test: worst step, larger second" >&2; return 1; }
  grep -q "Overlap.*| 440 pass | 19 MISS |" <<< "$rows" || { echo "self-test: overlap" >&2; return 1; }
  grep -q "Fine range.*| 18.5 pass | 14 pass |" <<< "$rows" || { echo "self-test: fine range at its limit" >&2; return 1; }

  # larger value first, a minimum, and a signed maximum
  cat > "$dir/figures" <<'EOF'
one ring __vdd 1.14
one ring fine_range_0350_0800_pct 18.5
one ring band_step_fast_pct 5.2
one ring band_step_mid_pct 4.1
one ring overlap_fast_pct_of_step 440
one ring f_b0_v0575_mhz 1050
one ring f_b31_v0575_mhz 250
one combiner __vdd 1.14
one combiner tank_swing_mv 549
one combiner tank_cm 0.61
one combiner follows_3x_ring 1
one combiner lock_codes_below 0
one combiner lock_codes_above 3
one mmd __vdd 1.14
EOF
  for k in 4 5 6 7 8 9 10 11 12 13 14 15; do echo "one mmd ratio_error_p$k 0" >> "$dir/figures"; done
  echo "one mmd ratio_error_p9 -1" >> "$dir/figures"
  echo "one mmd ratio_p4_800mhz 4" >> "$dir/figures"
  echo "one mmd seq_worst_error_1 0" >> "$dir/figures"
  echo "one mmd seq_worst_error_2 0" >> "$dir/figures"
  echo "one mmd slow_worst_error 1" >> "$dir/figures"
  echo "one mmd slow_cases_missing 2" >> "$dir/figures"
  rows=$(judge "$dir/figures" one "ring combiner mmd") && { echo "self-test: misses not reported" >&2; return 1; }
  grep -q "Largest band step (%) | at most 5 | 5.2 MISS |" <<< "$rows" \
    || { echo "self-test: worst step, larger first" >&2; return 1; }
  grep -q "nearer side | at least 1 | 0 MISS |" <<< "$rows" || { echo "self-test: nearer side" >&2; return 1; }
  grep -q "fixed moduli 4 to 15 | 0 | 1 MISS |" <<< "$rows" || { echo "self-test: negative ratio error" >&2; return 1; }
  grep -q "Tank swing.*| 549 pass |" <<< "$rows" || { echo "self-test: swing" >&2; return 1; }
  grep -q "ring periods of 1.875 to 4 ns | 0 | 1 MISS |" <<< "$rows" || { echo "self-test: slow-clock period" >&2; return 1; }
  grep -q "missing output edge | 0 | 2 MISS |" <<< "$rows" || { echo "self-test: slow-clock missing edges" >&2; return 1; }

  # the supply picks the figure's name
  printf 'one bias __vdd 1.26\none bias p_bias_v1260_mw 0.18\none bias ib_vtoi_v1260_ua 20.3\none bias p_bias_v1140_mw 0.5\n' > "$dir/figures"
  rows=$(judge "$dir/figures" one bias) || { echo "self-test: bias at 1.26 V" >&2; return 1; }
  grep -q "| 0.18 pass |" <<< "$rows" || { echo "self-test: supply in the name" >&2; return 1; }

  # a missing figure, a failed run and a garbled value are misses, a garbled line is an error
  printf 'one bias __vdd 1.14\none bias p_bias_v1140_mw 0.15\n' > "$dir/figures"
  rows=$(judge "$dir/figures" one bias) && { echo "self-test: missing figure passed" >&2; return 1; }
  grep -q "missing ib_vtoi_v1140_ua" <<< "$rows" || { echo "self-test: missing figure" >&2; return 1; }
  printf 'one bias ERROR\n' > "$dir/figures"
  rows=$(judge "$dir/figures" one bias) && { echo "self-test: failed run passed" >&2; return 1; }
  grep -q "| error |" <<< "$rows" || { echo "self-test: failed run" >&2; return 1; }
  printf 'one bias NOTRUN\n' > "$dir/figures"
  rows=$(judge "$dir/figures" one bias) && { echo "self-test: a run that is not there passed" >&2; return 1; }
  grep -q "| not run |" <<< "$rows" || { echo "self-test: run not there" >&2; return 1; }
  printf 'one bias __vdd 1.14\none bias p_bias_v1140_mw 0.1.5\none bias ib_vtoi_v1140_ua 20\n' > "$dir/figures"
  rows=$(judge "$dir/figures" one bias) && { echo "self-test: garbled value passed" >&2; return 1; }
  printf 'one bias p_bias_v1140_mw\n' > "$dir/figures"
  local status=0
  judge "$dir/figures" one bias > /dev/null 2>&1 || status=$?
  [ "$status" -eq 2 ] || { echo "self-test: garbled line gave status $status" >&2; return 1; }
  echo "crossings self-test passed"
}

summary_only=0
case ${1:-} in
  --self-test) self_test; exit ;;
  --summary) summary_only=1; shift ;;
esac

benches=${*:-$all_benches}
for bench in $benches; do
  [[ " $all_benches " == *" $bench "* ]] || { echo "unknown bench $bench" >&2; exit 2; }
done
command -v signoff > /dev/null || { echo "signoff is not installed" >&2; exit 1; }
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
mkdir -p "$out"

# The crossings as corners of their own, beside the locked ones
config=$out/crossings.toml
cat > "$config" <<'EOF'
# Generated by benches/crossings.sh: the locked configuration and the crossings of the specification's ranges
include = "signoff/amelok.toml"

# slow and cold
[[corner]]
name = "ss_wcs_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

# fast and hot at low supply
[[corner]]
name = "ff_bcs_hot_low"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

# slow devices with the best passives
[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

# fast devices with the worst passives
[[corner]]
name = "ff_wcs_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
EOF

# The tank and peak detector benches take an ideal 20 uA, while the bias block's outputs move by
# -40 to +60 % over the crossings and set the tail current and the detector's thresholds. Each _bias
# variant feeds them from the bias block instead, with diode loads on the outputs it leaves free.
mkdir -p "$out/decks"
variant() {
  local name=$1 source=$2
  shift 2
  awk -v lines="$*" '
    BEGIN { n = split(lines, pair, ";") ; for (k = 1; k <= n; k++) { split(pair[k], kv, "=>"); want[kv[1]] = kv[2] } }
    ($0 in want) { print want[$0]; done[$0]++; next }
    { print }
    END { for (line in want) if (done[line] != 1) { print "variant: " FILENAME " has no line \"" line "\"" > "/dev/stderr"; exit 1 } }' \
    "$source" | sed 's/\\n/\n/g' > "$out/decks/$name.sp"
  printf '\n[[bench]]\nname = "%s"\ndeck = "%s"\n' "$name" "$out/decks/$name.sp" >> "$config"
}
bias_lines='rbiasen vddbias biasen 1k\nvbias vddbias 0 {vdd}\nxbias biasen vpre ibvtoi ibtail ibpk ibvc vddbias 0 bias'
diode() { echo "\\nXMD$1 $1 $1 0 0 sg13_lv_nmos w=2u l=1u"; }
variant combiner_bias benches/combiner.sp \
  "iib vddin ib 20u=>* bias block in place of the 20 uA sources\n$bias_lines\nvib ibtail ib 0$(diode ibvtoi)$(diode ibvc);iibpd vddin ibpd 20u=>vibpd ibpk ibpd 0"
variant peakdet_bias benches/peakdet.sp \
  "iib vddin ib 20u=>* bias block in place of the 20 uA source\n$bias_lines\nvib ibpk ib 0$(diode ibvtoi)$(diode ibtail)$(diode ibvc)"

corner_vdd() {
  case $1 in
    tt) echo 1.2 ;;
    ss_wcs_cold|ff_bcs_hot_low|ss_bcs_hot) echo 1.14 ;;
    ff_wcs_cold) echo 1.26 ;;
    *) echo "unknown corner $1" >&2; exit 2 ;;
  esac
}

corner_temp() {
  case $1 in
    tt) echo 27 ;;
    ss_wcs_cold|ff_wcs_cold) echo -40 ;;
    ff_bcs_hot_low|ss_bcs_hot) echo 125 ;;
    *) echo "unknown corner $1" >&2; exit 2 ;;
  esac
}

# One bench at one corner into its own folder: figures.txt, or ERROR with the reason on stderr
run_one() {
  local bench=$1 corner=$2
  local dir=$out/runs/$bench-$corner
  local figures=$dir/figures.txt
  local vdd temp
  vdd=$(corner_vdd "$corner")
  temp=$(corner_temp "$corner")
  rm -rf "$dir"
  mkdir -p "$dir"

  # the tree as it stands at the start, narrowed to the bench's cells once they are known
  local file
  for file in benches/$bench.sp $out/decks/$bench.sp analog/*.spice; do
    if [ -f "$file" ]; then
      echo "$file $(git hash-object "$file")" >> "$dir/tree.txt"
    fi
  done

  if ! grep -q "^name = \"$bench\"" signoff/amelok.toml "$config"; then
    echo "$bench: no bench of that name in signoff/amelok.toml" >&2
    echo "$corner $bench ERROR" > "$figures"
    return
  fi
  local start=$SECONDS status=0
  signoff sim "$config" "$bench" --corner "$corner" --out "$dir/signoff" > "$dir/sim.out" 2>&1 || status=$?
  echo "$((SECONDS - start))" > "$dir/seconds.txt"
  local cells
  cells=$(find "$dir/signoff/spec/$bench" -name cells.spice 2> /dev/null | head -1 || true)
  [ -n "$cells" ] || cells=/dev/null
  awk 'NR == FNR { if (tolower($1) == ".subckt") used["analog/" $2 ".spice"] = 1; next }
       FNR == 1 || ($1 in used) || ($1 == "analog/mmd.spice" && used["analog/div23.spice"])' \
    "$cells" "$dir/tree.txt" > "$dir/files.txt"
  if [ "$status" -ne 0 ]; then
    echo "$bench at $corner: signoff sim failed (see $dir/sim.out)" >&2
    tail -3 "$dir/sim.out" >&2
    echo "$corner $bench ERROR" > "$figures"
    return
  fi

  # the deck must run at the corner's supply and temperature
  local deck log
  deck=$(find "$dir/signoff/spec/$bench" -name run.sp 2> /dev/null | head -1 || true)
  log=$(find "$dir/signoff/spec/$bench" -name run.log 2> /dev/null | head -1 || true)
  if [ -z "$deck" ] || [ -z "$log" ]; then
    echo "$bench at $corner: no deck or log in $dir/signoff" >&2
    echo "$corner $bench ERROR" > "$figures"
    return
  fi
  local deck_vdd
  deck_vdd=$(awk -F'[= ]+' '/^\.param vdd=/ { v = $3 } END { print v }' "$deck")
  if [ -n "$deck_vdd" ] && ! awk -v a="$deck_vdd" -v b="$vdd" 'BEGIN { exit !(a + 0 == b + 0) }'; then
    echo "$bench at $corner: the deck sets vdd=$deck_vdd over the corner's $vdd" >&2
    echo "$corner $bench ERROR" > "$figures"
    return
  fi
  if [[ " $own_temperature " != *" $bench "* ]] \
    && ! awk -v t="$temp" '/Doing analysis at TEMP/ { n++; if ($6 + 0 != t + 0) bad = 1 } END { exit !(n > 0 && !bad) }' "$log"; then
    echo "$bench at $corner: not every analysis ran at $temp C" >&2
    echo "$corner $bench ERROR" > "$figures"
    return
  fi

  # every "name = value" that the deck printed, the last one of a name
  {
    echo "$corner $bench __vdd $vdd"
    awk -v c="$corner" -v b="$bench" '
      $2 == "=" && $1 ~ /^[A-Za-z_][A-Za-z0-9_]*$/ && NF >= 3 { if (!($1 in v)) order[n++] = $1; v[$1] = $3 }
      END { for (k = 0; k < n; k++) print c, b, order[k], v[order[k]] }' "$log"
  } > "$figures.tmp"

  # figures that the bench gives only in parts
  case $bench in
    mmd)
      awk -v c="$corner" '$3 ~ /^ratio_p([4-9]|1[0-5])$/ { k = substr($3, 8); printf "%s mmd ratio_error_p%d %.6g\n", c, k, $4 - k }' \
        "$figures.tmp" >> "$figures.tmp2"
      ;;
    peakdet)
      awk -v c="$corner" '$3 == "threshold_mv_code0" { a = $4 } $3 == "threshold_mv_code15" { b = $4 }
                          END { if (a != "" && b != "") printf "%s peakdet threshold_step_mv %.6g\n", c, b - a }' \
        "$figures.tmp" >> "$figures.tmp2"
      ;;
  esac
  touch "$figures.tmp2"
  cat "$figures.tmp" "$figures.tmp2" > "$figures"
  rm -f "$figures.tmp" "$figures.tmp2"
}

for corner in $corners; do
  corner_vdd "$corner" > /dev/null
  (( summary_only )) && continue
  for bench in $benches; do
    echo "== $bench at $corner" >&2
    run_one "$bench" "$corner"
  done
done

# Summary over every run present, named or not in this call
summary_corners=$crossings
if compgen -G "$out/runs/*-tt" > /dev/null; then
  summary_corners="tt $crossings"
fi
figures=$out/figures.txt
: > "$figures"
for corner in $summary_corners; do
  for bench in $all_benches; do
    if [ -f "$out/runs/$bench-$corner/figures.txt" ]; then
      cat "$out/runs/$bench-$corner/figures.txt" >> "$figures"
    else
      echo "$corner $bench NOTRUN" >> "$figures"
    fi
  done
done

# The files and CPU time of every run, then the judged figures
{
  echo "# Crossings"
  echo
  echo "Generated by benches/crossings.sh. Every figure is from the schematic, in each block's own bench."
  echo
  echo "| Run | Seconds | Files as simulated (git hash-object) |"
  echo "|---|---|---|"
  for corner in $summary_corners; do
    for bench in $all_benches; do
      dir=$out/runs/$bench-$corner
      [ -d "$dir" ] || continue
      files=$(awk '{ printf "%s%s %s", (NR > 1 ? ", " : ""), $1, $2 }' "$dir/files.txt" 2> /dev/null || true)
      echo "| $bench at $corner | $(cat "$dir/seconds.txt" 2> /dev/null || echo none) | $files |"
    done
  done
  echo
} > "$out/summary.md"

status=0
judge "$figures" "$summary_corners" "$all_benches" >> "$out/summary.md" || status=$?
cat "$out/summary.md"
if [ "$status" -ne 0 ]; then
  echo "crossings: a budget was missed, or a run failed or is missing (see $out/summary.md)" >&2
fi
exit "$status"
