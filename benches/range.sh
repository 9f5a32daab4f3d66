#!/usr/bin/env bash
# Tuning range: every band on the ring at the window's ends, the range's ends at the tank
set -euo pipefail

# Band frequencies from edge lists: band_counts SCHEDULE EDGES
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

# Known answers for band_counts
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

# Grid of one end, outermost first: end_grid END RING_TABLE BANDS
end_grid() {
  local end=$1 table=$2 bands=$3 order=-g
  (( end )) && order=-gr
  awk -v end="$end" '
    function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
    FILENAME == ARGV[1] && NF == 1 && $1 ~ /^[0-9]+$/ { want[$1] = 1; n++; next }
    FILENAME == ARGV[2] && NF == 3 && $1 ~ /^[0-9]+$/ && number($2) && number($3) && $2 > 0 && $3 > $2 {
      low[$1] = $2; high[$1] = $3; next }
    { printf "end_grid: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit 2 }
    END {
      if (bad) exit 2
      if (!n) { print "end_grid: no bands" > "/dev/stderr"; exit 2 }
      for (band in want) {
        if (!(band in low)) { printf "end_grid: band %d is not in the ring table\n", band > "/dev/stderr"; exit 2 }
        for (step = 0; step < 4; step++) {
          v = end ? 0.80 - 0.075 * step : 0.35 + 0.075 * step
          printf "%d %.3f %.6e\n", band, v, low[band] + (high[band] - low[band]) * (v - 0.35) / 0.45 } } }' \
    "$bands" "$table" | sort -k3,3"${order#-}" -k1,1n
}

# First grid point to run: first_point GRID FREE FAST SLOW WIDE_FAST WIDE_SLOW
first_point() {
  awk -v fast="$3" -v slow="$4" -v wide_fast="$5" -v wide_slow="$6" '
    function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
    function reach(f, up, down,   k, e) {
      for (k = 0; k < codes; k++) { e = free[k] / f - 1; if (e <= up && e >= -down) return 1 }
      return 0 }
    FILENAME == ARGV[1] && NF == 3 && number($3) && $3 > 0 { f[n++] = $3; next }
    FILENAME == ARGV[2] && NF == 2 && number($2) && $2 > 0 { free[codes++] = $2; next }
    { printf "first_point: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit 2 }
    END {
      if (bad) exit 2
      if (!n || !codes) { print "first_point: an empty grid or tank table" > "/dev/stderr"; exit 2 }
      if (reach(f[0], wide_fast, wide_slow)) { print 0; exit }
      for (i = 0; i < n; i++) if (reach(f[i], fast, slow)) { print i; exit }
      print n - 1 }' "$1" "$2"
}

# Outermost following point into $found: outermost_follow COUNT GUESS PROBE.
# PROBE is called as a plain command, never as a condition, so that a failed run still stops
# the bench.
outermost_follow() {
  local count=$1 guess=$2 probe=$3 below=-1 above=$1 step=1 index middle
  "$probe" "$guess"
  if (( held )); then
    above=$guess
    while index=$((above - step)); (( index > below || (index = below + 1) < above )); do
      "$probe" "$index"
      if (( held )); then above=$index; step=$((step * 2)); else below=$index; break; fi
    done
  else
    below=$guess
    while index=$((below + step)); (( index < above || (index = above - 1) > below )); do
      "$probe" "$index"
      if (( held )); then above=$index; break; else below=$index; step=$((step * 2)); fi
    done
  fi
  while (( above - below > 1 )); do
    middle=$(( (above + below) / 2 ))
    "$probe" "$middle"
    if (( held )); then above=$middle; else below=$middle; fi
  done
  found=$above
}

# Output table of the run: output_table RING_TABLE BANDS LOW_END HIGH_END
output_table() {
  awk 'function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
       FILENAME == ARGV[1] && NF == 3 && $1 ~ /^[0-9]+$/ && number($2) && number($3) { low[$1] = $2; high[$1] = $3; next }
       FILENAME == ARGV[2] && NF == 1 && $1 ~ /^[0-9]+$/ { near[n++] = $1; next }
       (FILENAME == ARGV[3] || FILENAME == ARGV[4]) && FNR == 1 && NF == 4 && $1 ~ /^[0-9]+$/ && number($4) && $4 > 0 {
         e = (FILENAME == ARGV[4]); end_band[e] = $1; end_hz[e] = $4; ends++; next }
       { printf "output_table: garbled line %d of %s: %s\n", FNR, FILENAME, $0 > "/dev/stderr"; bad = 1; exit 2 }
       END {
         if (bad) exit 2
         if (ends != 2 || !n) { print "output_table: needs a band list and one point at each end" > "/dev/stderr"; exit 2 }
         for (i = 0; i < n; i++) {
           b = near[i]
           if (!(b in low)) { printf "output_table: band %d is not in the ring table\n", b > "/dev/stderr"; exit 2 }
           l = (b == end_band[0] || low[b] < end_hz[0]) ? end_hz[0] : low[b]
           h = (b == end_band[1] || high[b] > end_hz[1]) ? end_hz[1] : high[b]
           if (l < h) printf "%d %.6e %.6e\n", b, l, h } }' "$@"
}

# Known answers for the grid, search and output table
test_range_search() {
  local dir index guess expected probes calls
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  fail() { echo "test_range_search: $*" >&2; exit 1; }

  # bands 4 and 5 of three, 1.4 to 1.85 and 1.35 to 1.8 GHz: a vctrl step moves 75 MHz
  printf '3 1.45e9 1.9e9\n4 1.4e9 1.85e9\n5 1.35e9 1.8e9\n' > "$dir/ring"
  printf '5\n4\n' > "$dir/bands"
  end_grid 0 "$dir/ring" "$dir/bands" > "$dir/grid0"
  end_grid 1 "$dir/ring" "$dir/bands" > "$dir/grid1"
  [ "$(wc -l < "$dir/grid0")" = 8 ] || fail "the low grid has $(wc -l < "$dir/grid0") points, expected 8"
  [ "$(head -3 "$dir/grid0" | awk '{ printf "%s/%s ", $1, $2 }')" = "5/0.350 4/0.350 5/0.425 " ] ||
    fail "the low grid starts $(head -3 "$dir/grid0" | tr '\n' ' '), expected band 5 and 4 at 0.35 V, then 5 at 0.425 V"
  awk 'NR == 3 { exit !($3 > 1.42499e9 && $3 < 1.42501e9) }' "$dir/grid0" ||
    fail "band 5 at 0.425 V guessed $(sed -n 3p "$dir/grid0"), expected 1.425 GHz"
  [ "$(head -2 "$dir/grid1" | awk '{ printf "%s/%s ", $1, $2 }')" = "4/0.800 5/0.800 " ] ||
    fail "the high grid starts $(head -2 "$dir/grid1" | tr '\n' ' '), expected band 4, then 5 at 0.80 V"
  if end_grid 0 <(sed 's/^4 1.4e9/4 1.4e9x/' "$dir/ring") "$dir/bands" > /dev/null 2>&1; then fail "a garbled ring table passed"; fi
  if end_grid 0 "$dir/ring" <(echo 6) > /dev/null 2>&1; then fail "a band missing from the ring table passed"; fi
  if end_grid 0 "$dir/ring" /dev/null > /dev/null 2>&1; then fail "an empty band list passed"; fi

  # the bank's lowest code at 1.5 GHz: 5 % fast reaches 1.4286 GHz, 8 % fast 1.3889 GHz
  printf '0 1.7e9\n1 1.6e9\n2 1.5e9\n' > "$dir/free"
  index=$(first_point "$dir/grid0" "$dir/free" 0.05 0.095 0.08 0.11)
  [ "$index" = 3 ] || fail "first_point gave point $index at the low end, expected 3 (band 4 at 0.425 V, 1.475 GHz)"
  index=$(first_point "$dir/grid0" "$dir/free" 0.05 0.095 0.12 0.11)
  [ "$index" = 0 ] || fail "first_point with a 12 % range gave point $index, expected the outermost"
  # the top code 8.1 % below band 4 at 0.80 V and 5.6 % below band 5
  index=$(first_point "$dir/grid1" "$dir/free" 0.05 0.095 0.08 0.05)
  [ "$index" = 0 ] || fail "first_point gave point $index at the high end, expected the outermost"
  index=$(first_point "$dir/grid1" "$dir/free" 0.05 0.06 0.08 0.05)
  [ "$index" = 1 ] || fail "first_point gave point $index at the high end, expected 1 (band 5 at 0.80 V, 1.80 GHz)"
  if first_point "$dir/grid0" <(echo "2 1.5e9x") 0.05 0.095 0.08 0.11 > /dev/null 2>&1; then fail "a garbled tank table passed"; fi
  if first_point "$dir/grid0" /dev/null 0.05 0.095 0.08 0.11 > /dev/null 2>&1; then fail "an empty tank table passed"; fi

  # every outermost point from 0 to 12 (none follows) from three guesses
  threshold_probe() { calls=$((calls + 1)); held=$(( $1 >= expected )); echo "$1" >> "$dir/probed"; }
  for expected in 0 1 5 11 12; do
    for guess in 0 5 11; do
      calls=0; : > "$dir/probed"
      outermost_follow 12 "$guess" threshold_probe
      [ "$found" = "$expected" ] || fail "the search from point $guess found $found, expected $expected"
      (( calls <= 8 )) || fail "the search from point $guess took $calls runs for point $expected"
      awk '$1 < 0 || $1 > 11 { exit 1 }' "$dir/probed" || fail "the search ran a point outside the grid"
    done
  done
  # a good guess takes two runs, an outermost one that follows takes one
  expected=5 calls=0; outermost_follow 12 5 threshold_probe
  [ "$calls" = 2 ] || fail "from the end point itself the search took $calls runs, expected 2"
  expected=0 calls=0; outermost_follow 12 0 threshold_probe
  [ "$calls" = 1 ] || fail "from the outermost point that follows the search took $calls runs, expected 1"
  failing_probe() { exit 3; }
  if ( outermost_follow 12 5 failing_probe ) 2> /dev/null; then fail "a failed run did not stop the search"; fi

  # the low end at band 5 at 0.425 V: band 4 (ring end 1.40 GHz) takes the end's count too;
  # the high end at band 4 at 0.80 V: band 5 keeps its ring end
  echo "5 0.425 15 1.43e9" > "$dir/low"
  echo "4 0.800 0 1.851e9" > "$dir/high"
  output_table "$dir/ring" "$dir/bands" "$dir/low" "$dir/high" > "$dir/table"
  [ "$(cat "$dir/table")" = "$(printf '5 1.430000e+09 1.800000e+09\n4 1.430000e+09 1.851000e+09')" ] ||
    fail "output_table gave '$(cat "$dir/table")'"
  # a low end above band 5's top takes the band out
  echo "4 0.575 3 1.81e9" > "$dir/low"
  [ "$(output_table "$dir/ring" "$dir/bands" "$dir/low" "$dir/high" | awk '{ print $1 }')" = 4 ] ||
    fail "a band above the low end stayed in the run"
  if output_table "$dir/ring" "$dir/bands" <(echo "4 0.575 3 none") "$dir/high" > /dev/null 2>&1; then
    fail "an end with no tank count passed"
  fi
  if output_table "$dir/ring" "$dir/bands" /dev/null "$dir/high" > /dev/null 2>&1; then fail "a missing end passed"; fi
  echo "test_range_search: pass"
}

if [ "${1:-}" = test ]; then
  test_band_counts
  test_range_search
  exit 0
fi

source benches/lib.sh
source "$root/benches/presets.sh"
# Free-running table from the small-signal resonances
tank_free_transient=0

# End window from 25 ns, at least 40 ns and 20 ring periods
# A code within about 2.4 MHz of the lock range's edge beats slower than once in 40 ns and can
# read as following.
tank_window_to=65
tank_end_periods=20
tank_end_edges=18

# Band sweep
# A step that turns over four or five bits settles slowly, so segments start at 8, 16 and 24.
sweep_settle_ns=14
sweep_skip_periods=1.5
sweep_hold_periods=6
sweep_first_periods=6
sweep_segments=("0" "1 7" "8 15" "16 23" "24 31")

# Band bits as PWL sources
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

# One segment: sweep_segment NAME VCTRL FIRST LAST STEP_HZ PERIOD_S SLOPE_S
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

# Every band at one vctrl: sweep_end VCTRL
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

# Both ends side by side. Each is a waited background job, because a function called on the
# left of || runs with errexit off and would go on past a failed step.
( sweep_end 0.35 ) &
low_pid=$!
( sweep_end 0.80 ) &
high_pid=$!
wait "$low_pid" || { echo "the band sweep at 0.35 V failed (see $PWD/sweep_v035_*.log)" >&2; exit 1; }
wait "$high_pid" || { echo "the band sweep at 0.80 V failed (see $PWD/sweep_v080_*.log)" >&2; exit 1; }
report_cpu bands_cpu_minutes

# Ring table at the output
for band in $(seq 0 31); do
  low=$(awk -v b="$band" '$1 == b { print $2 }' sweep_v035.counts)
  high=$(awk -v b="$band" '$1 == b { print $2 }' sweep_v080.counts)
  [ -n "$low" ] && [ -n "$high" ] || { echo "band $band has no count at one end" >&2; exit 1; }
  awk -v b="$band" -v l="$low" -v h="$high" 'BEGIN { printf "%d %.6e %.6e\n", b, 3 * l, 3 * h }'
done > ring_table.txt
# Exit status 1 only says that no band holds the target on the ring alone.
status=0
"$meas" range ring_table.txt --target 1.6e9 > ring_range.txt || status=$?
(( status <= 1 )) || exit 1
sed -i 's/^/ring_/' ring_range.txt
grep -E "_fine_pct|_step_pct" ring_range.txt

# Run of bands around 1.60 GHz
awk '{ d = ($2 + $3) / 2 - 1.6e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } }
     END { print band - 1; print band; print band + 1 }' ring_table.txt |
  awk '$1 >= 0 && $1 <= 31' > near_bands.txt

# Outer ends at the tank
# Wide lock range for the first point
end_first_fast=0.08
end_first_slow=0.11

# Verdict of one grid point
point_follows() {
  local index=$1 band vc f_guess result code f_tank
  read -r band vc f_guess < <(sed -n "$((index + 1))p" grid.txt)
  [ -n "${f_guess:-}" ] || { echo "point_follows: no point $index in $PWD/grid.txt" >&2; exit 1; }
  result=$(tank_end "tank_b${band}_v${vc/./}" "$band" "$vc" "$f_guess")
  read -r code f_tank <<< "$result"
  [ -n "${f_tank:-}" ] || { echo "point_follows: tank_end gave no result at band $band, vctrl $vc" >&2; exit 1; }
  echo "$index $band $vc $code $f_tank" >> points.txt
  held=0
  [ "$f_tank" = none ] || held=1
}

# One end's search in its own folder
end_search() {
  local end=$1 dir="tank_end$1" count first
  mkdir -p "$dir"
  cp .spiceinit tank_free.txt "$dir"/
  cd "$dir"
  end_grid "$end" ../ring_table.txt ../near_bands.txt > grid.txt
  count=$(wc -l < grid.txt)
  first=$(first_point grid.txt tank_free.txt $tank_lock_fast $tank_lock_slow $end_first_fast $end_first_slow)
  : > points.txt
  outermost_follow "$count" "$first" point_follows
  (( found < count )) || { echo "no point of the run follows at end $end (see $PWD/points.txt)" >&2; exit 1; }
  awk -v i="$found" '$1 == i { print $2, $3, $4, $5; exit }' points.txt > "../end_point$end.txt"
}

# Both ends side by side
tank_free
( end_search 0 ) &
low_pid=$!
( end_search 1 ) &
high_pid=$!
wait "$low_pid" || { echo "the low end's search failed (see $PWD/tank_end0)" >&2; exit 1; }
wait "$high_pid" || { echo "the high end's search failed (see $PWD/tank_end1)" >&2; exit 1; }

for end in 0 1; do
  read -r band vc code f_tank < "end_point$end.txt"
  echo "tank_end${end}_band = $band"
  echo "tank_end${end}_vctrl = $vc"
  echo "tank_end${end}_code = $code"
  echo "tank_end${end}_runs = $(wc -l < "tank_end$end/points.txt")"
done
output_table ring_table.txt near_bands.txt end_point0.txt end_point1.txt > output_table.txt
"$meas" range output_table.txt --target 1.6e9 | grep -E "^(fmin_ghz|fmax_ghz|overlap_pct) "
report_cpu bench_cpu_minutes
