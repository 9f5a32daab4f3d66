#!/usr/bin/env bash
# Tuning range: every band at the window's ends on the ring, and the range's two ends counted at the tank
set -euo pipefail

# Frequency of each band from the rising edges inside its count window: band_counts SCHEDULE EDGES,
# where each line of SCHEDULE is 'band start_s count_from_s count_to_s'.
# A band with fewer than 3 whole periods in its window fails.
band_counts() {
  awk 'BEGIN { n = 0; m = 0 }
       FNR == 1 { file++ }
       file == 1 && NF == 4 { band[n] = $1; from[n] = $3 + 0; to[n] = $4 + 0; n++; next }
       file == 2 && $1 ~ /^edge_[0-9]+_s$/ && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { edge[m++] = $3 + 0; next }
       file == 2 && $1 ~ /^edges_(count|first_s|last_s)$/ && $2 == "=" { next }
       { printf "band_counts: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit 2 }
       END {
         if (bad) exit 2
         if (n == 0) { print "band_counts: empty schedule" > "/dev/stderr"; exit 2 }
         for (i = 0; i < n; i++) {
           count = 0
           for (j = 0; j < m; j++) if (edge[j] >= from[i] && edge[j] <= to[i]) { if (!count) t1 = edge[j]; t2 = edge[j]; count++ }
           if (count < 4) { printf "band_counts: band %d has %d edges in its window\n", band[i], count > "/dev/stderr"; exit 2 }
           printf "%d %.6e %d\n", band[i], (count - 1) / (t2 - t1), count - 1
         } }' "$1" "$2"
}

# Test of band_counts on edge lists with known answers; exits non-zero on a failure
test_band_counts() {
  local dir got
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN

  # band 3 at 500 MHz from 0.3 ns, band 4 at 400 MHz from 100.2 ns
  printf '3 0 10e-9 100e-9\n4 100e-9 110e-9 200e-9\n' > "$dir/schedule"
  edges() {
    awk 'BEGIN { n = 0
                 for (t = 0.3e-9; t < 100e-9; t += 2e-9) edge[n++] = t
                 for (t = 100.2e-9; t < 200e-9; t += 2.5e-9) edge[n++] = t
                 print "edges_count = " n
                 for (k = 0; k < n; k++) printf "edge_%d_s = %.12e\n", k, edge[k] }'
  }
  edges > "$dir/edges"
  got=$(band_counts "$dir/schedule" "$dir/edges")
  awk '$1 == 3 { a = $2 } $1 == 4 { b = $2 } NR == 1 && $1 != 3 { bad = 1 }
       END { exit !(!bad && a > 499.999e6 && a < 500.001e6 && b > 399.999e6 && b < 400.001e6) }' <<< "$got" ||
    { echo "test_band_counts: gave '$got', expected band 3 at 500 MHz, then band 4 at 400 MHz" >&2; exit 1; }

  # a garbled edge, a window with three edges and an empty schedule must fail
  edges | sed 's/^edge_7_s = .*/edge_7_s = 1.2e-9x/' > "$dir/edges"
  if band_counts "$dir/schedule" "$dir/edges" > /dev/null 2>&1; then
    echo "test_band_counts: a garbled edge passed" >&2; exit 1
  fi
  edges > "$dir/edges"
  printf '3 0 10e-9 15e-9\n' > "$dir/schedule"
  if band_counts "$dir/schedule" "$dir/edges" > /dev/null 2>&1; then
    echo "test_band_counts: a window of three edges passed" >&2; exit 1
  fi
  : > "$dir/schedule"
  if band_counts "$dir/schedule" "$dir/edges" > /dev/null 2>&1; then
    echo "test_band_counts: an empty schedule passed" >&2; exit 1
  fi
  echo "test_band_counts: pass"
}

if [ "${1:-}" = test ]; then
  test_band_counts
  exit 0
fi

source benches/lib.sh
source "$root/benches/presets.sh"

# Band sweep
# One transient steps the band word through a segment of bands, so the ring starts from its
# operating point once a segment. From there it takes 14 ns to come within 0.02 % of its final
# count (vring falls from about 1.07 V), while after a band step it settles within two periods.
# A segment's first band is counted over 6 periods from 14 ns, and every other band is held for
# 6 periods of its expected frequency and counted from 1.5 periods after its step. The period
# grows linearly with the band code (at tt by 0.059 to 0.061 ns a code from band 0 to 9), so
# each band's period is extrapolated from the last two counted, and the first step from band 0
# assumes 5 % of its period, the bank's LSB against the smallest node. A segment's time step is
# 1/50 of the last counted band's period, since every band in it is slower. Band 0 runs alone,
# counted over 12 ns with a step for 1.5 GHz. Segments start at 8, 16 and 24 because a step
# that turns over four or five bits settles more slowly. At tt the sweep's counts lay within
# 0.12 % of separate runs counting 20 periods from 21 ns, at a quarter of their CPU.
sweep_settle_ns=14
sweep_skip_periods=1.5
sweep_hold_periods=6
sweep_first_periods=6
sweep_segments=("0" "1 7" "8 15" "16 23" "24 31")

# Band bits as PWL sources that follow a schedule of 'band start_s' lines
band_sources() {
  local schedule=$1 bit
  for bit in 0 1 2 3 4; do
    awk -v bit=$bit -v vdd="$SIGNOFF_VDD" '
      { band = $1; t = $2; level = (int(band / 2 ^ bit) % 2) * vdd
        if (NR == 1) { points = "0 " level }
        else if (level != last) { points = points sprintf(" %.4e %s %.4e %s", t, last, t + 50e-12, level) }
        last = level }
      END { printf "vband%d bandsrc%d 0 pwl(%s)\n", bit, bit, points }' "$schedule"
    echo "rband$bit bandsrc$bit band$bit 1k"
  done
}

# One segment of the sweep: sweep_segment NAME VCTRL FIRST LAST STEP_HZ PERIOD_S SLOPE_S.
# PERIOD_S and SLOPE_S give the expected period of band FIRST and its growth a code.
# Appends 'band frequency periods' for each band to NAME.counts.
sweep_segment() {
  local name=$1 vc=$2 first=$3 last=$4 step_hz=$5 period=$6 slope=$7 stop
  awk -v first="$first" -v last="$last" -v period="$period" -v slope="$slope" \
      -v settle="${sweep_settle_ns}e-9" -v skip=$sweep_skip_periods -v hold=$sweep_hold_periods \
      -v counted=$sweep_first_periods '
    BEGIN { t = 0
            for (band = first; band <= last; band++) {
              expected = period + (band - first) * slope
              count_from = (band == first) ? settle : t + skip * expected
              held = (band == first) ? settle + counted * expected : hold * expected
              printf "%d %.4e %.4e %.4e\n", band, t, count_from, t + held
              t += held } }' > "$name.schedule"
  stop=$(awk 'END { printf "%.4e", $4 }' "$name.schedule")
  {
    deck_head "ring bands $first to $last at vctrl $vc"
    ring_fixture "$vc" "$first" | grep -v -E '^(vband|rband)'
    band_sources "$name.schedule"
    ring_loads
    echo ".tran $(awk -v f="$step_hz" 'BEGIN { printf "%.4e", 1 / (50 * f) }') $stop"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  "$meas" edges "$name.txt" --col 'v(ckring)' --level "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
    --list > "${name}_edges.txt"
  band_counts "$name.schedule" "${name}_edges.txt" >> "$name.counts"
}

# Every band at one vctrl, segment by segment: sweep_end VCTRL
sweep_end() {
  local vc=$1 name segment first last step_hz period slope f_last
  name="sweep_v${vc/./}"
  : > "$name.counts"
  for segment in "${sweep_segments[@]}"; do
    read -r first last <<< "$segment"
    last=${last:-$first}
    if (( first == 0 )); then
      step_hz=1.5e9 period=2e-9 slope=0
    else
      read -r period slope f_last < <(awk -v first="$first" '
        { t[$1] = 1 / $2; f = $2; b = $1 }
        END { s = (b - 1 in t) ? t[b] - t[b - 1] : 0.05 * t[b]
              printf "%.4e %.4e %.6e\n", t[b] + (first - b) * s, s, f }' "$name.counts")
      step_hz=$f_last
    fi
    sweep_segment "${name}_$first" "$vc" "$first" "$last" "$step_hz" "$period" "$slope"
    cat "${name}_$first.counts" >> "$name.counts"
  done
}

# Both ends side by side. Each runs as a background job and is waited for, since a function
# called on the left of || runs with errexit off and would go on past a failed step.
( sweep_end 0.35 ) &
low_pid=$!
( sweep_end 0.80 ) &
high_pid=$!
wait "$low_pid" || { echo "the band sweep at 0.35 V failed (see $PWD/sweep_v035_*.log)" >&2; exit 1; }
wait "$high_pid" || { echo "the band sweep at 0.80 V failed (see $PWD/sweep_v080_*.log)" >&2; exit 1; }
report_cpu bands_cpu_minutes

# Output frequency is three times the ring's; the table rows are band, f at 0.35 V, f at 0.80 V
for band in $(seq 0 31); do
  low=$(awk -v b="$band" '$1 == b { print $2 }' sweep_v035.counts)
  high=$(awk -v b="$band" '$1 == b { print $2 }' sweep_v080.counts)
  [ -n "$low" ] && [ -n "$high" ] || { echo "band $band has no count at one end" >&2; exit 1; }
  awk -v b="$band" -v l="$low" -v h="$high" 'BEGIN { printf "%d %.6e %.6e\n", b, 3 * l, 3 * h }'
done > ring_table.txt
# exit 1 only says that no band holds the target on the ring alone
status=0
"$meas" range ring_table.txt --target 1.6e9 > ring_range.txt || status=$?
(( status <= 1 )) || exit 1
sed -i 's/^/ring_/' ring_range.txt
grep -E "_fine_pct|_step_pct" ring_range.txt

# The band whose centre lies nearest 1.60 GHz and its two neighbours form the output's run
awk '{ d = ($2 + $3) / 2 - 1.6e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } }
     END { print band - 1; print band; print band + 1 }' ring_table.txt |
  awk '$1 >= 0 && $1 <= 31' > near_bands.txt

# One end of a band counted at the tank, moved in by 0.075 V at a time (three times at most)
# where the tank cannot follow, since the output covers only what the tank follows. A code
# follows when the tank holds its phase against three times the ring over the follow window
# (tank_end). Every step is run: the lock range varies too much to skip one from the
# free-running prediction (at tt code 15 followed 7.6 % fast at 1.353 GHz, while at fast it
# did not follow 5.5 % fast at 1.447 GHz). Prints 'vctrl code tank_hz' for BAND END
# RING_LOW RING_HIGH, tank_hz 'none' when no step follows.
tank_end_job() {
  local band=$1 end=$2 ring_low=$3 ring_high=$4 f_out=none code=none step vc f_guess result f_tank
  for step in 0 1 2 3; do
    vc=$(awk -v e="$end" -v s="$step" 'BEGIN { printf "%.3f", e ? 0.80 - 0.075 * s : 0.35 + 0.075 * s }')
    f_guess=$(awk -v v="$vc" -v l="$ring_low" -v h="$ring_high" 'BEGIN { printf "%.6e", 3 * (l + (h - l) * (v - 0.35) / 0.45) }')
    result=$(tank_end "tank_b${band}_v${vc/./}" "$band" "$vc" "$f_guess")
    read -r code f_tank <<< "$result"
    if [ "$f_tank" != none ]; then f_out=$f_tank; break; fi
  done
  echo "$vc $code $f_out"
}

# The tank runs only at the run's outer ends. The slowest band's low end and the fastest band's
# high end are counted at the tank first. Where the tank follows there only once moved in, the
# range's end is set by the tank's bank rather than by the ring, so the next band inward is
# counted at that end too, as long as its ring end lies beyond the end found so far (at fast,
# bands 25, 24 and 23 at the low end). Every other end of the run is the ring's own count,
# which the tank follows exactly where it follows at all. At tt the ring under the running
# combiner counted up to 0.09 % faster at 0.80 V than in the sweep, and overlap_pct read 833.4
# against 845.1 with every end counted at the tank. A band whose end the tank follows at no
# step leaves the run. The two ends run side by side, each band's end in a folder of its own.
# Prints 'band vctrl code tank_hz' for each end counted to outer_endEND.txt.
outer_end() {
  local end=$1 band dir ring_low ring_high ring_end best=none vc code f_tank
  local -a bands
  if (( end == 0 )); then mapfile -t bands < <(sort -n -r near_bands.txt); else mapfile -t bands < <(sort -n near_bands.txt); fi
  : > "outer_end$end.txt"
  for band in "${bands[@]}"; do
    ring_low=$(awk -v b="$band" '$1 == b { print $2 / 3 }' ring_table.txt)
    ring_high=$(awk -v b="$band" '$1 == b { print $3 / 3 }' ring_table.txt)
    ring_end=$(awk -v l="$ring_low" -v h="$ring_high" -v e="$end" 'BEGIN { printf "%.6e", 3 * (e ? h : l) }')
    if [ "$best" != none ] && awk -v r="$ring_end" -v b="$best" -v e="$end" 'BEGIN { exit !(e ? r <= b : r >= b) }'; then
      break
    fi
    dir="tank_b${band}_end$end"
    mkdir -p "$dir"
    cp .spiceinit tank_free.txt "$dir"/
    ( cd "$dir"; tank_end_job "$band" "$end" "$ring_low" "$ring_high" ) > "$dir/result.txt" 2> "$dir/job.log" &
    wait "$!" || { echo "tank job $dir failed (see $PWD/$dir/job.log)" >&2; tail -5 "$dir/job.log" >&2; exit 1; }
    read -r vc code f_tank < "$dir/result.txt"
    echo "$band $vc $code $f_tank" >> "outer_end$end.txt"
    [ "$f_tank" != none ] || continue
    if [ "$best" = none ] || awk -v f="$f_tank" -v b="$best" -v e="$end" 'BEGIN { exit !(e ? f > b : f < b) }'; then
      best=$f_tank
    fi
    # followed at the window's own end: the ring sets the range here
    if [ "$vc" = "$(awk -v e="$end" 'BEGIN { printf "%.3f", e ? 0.80 : 0.35 }')" ]; then break; fi
  done
  [ "$best" != none ] || { echo "no band of the run follows at end $end" >&2; exit 1; }
}
tank_free
( outer_end 0 ) &
low_pid=$!
( outer_end 1 ) &
high_pid=$!
wait "$low_pid" || exit 1
wait "$high_pid" || exit 1

# The run's table: tank counts where the tank was run, the ring's elsewhere; a band that the
# tank follows at no step at one end leaves the run
for end in 0 1; do
  while read -r band vc code f_tank; do
    [ "$f_tank" != none ] || continue
    echo "tank_b${band}_end${end}_vctrl = $vc"
    echo "tank_b${band}_end${end}_code = $code"
  done < "outer_end$end.txt"
done
awk 'FILENAME == "outer_end0.txt" { low[$1] = $4; next }
     FILENAME == "outer_end1.txt" { high[$1] = $4; next }
     FILENAME == "near_bands.txt" { near[$1] = 1; next }
     $1 in near {
       l = ($1 in low) ? low[$1] : $2; h = ($1 in high) ? high[$1] : $3
       if (l != "none" && h != "none") print $1, l, h }' outer_end0.txt outer_end1.txt near_bands.txt ring_table.txt > output_table.txt
"$meas" range output_table.txt --target 1.6e9 | grep -E "^(fmin_ghz|fmax_ghz|overlap_pct) "
report_cpu bench_cpu_minutes
