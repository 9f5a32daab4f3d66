#!/usr/bin/env bash
# Tuning range: every band at the window's ends on the ring, the bands near 1.6 GHz counted at the tank, and the lock band's tank code
source benches/lib.sh
source "$root/benches/presets.sh"

ends=(0.35 0.80)

# Every band at both ends, the ring loaded by the combiner's switch gates. Each run counts
# 15 periods after 20 ns, once the ring and its bias have settled (a count over 28 to 33 ns
# reads to well under 1e-4, against band steps of about 5 %). A band is at most about 5 %
# slower than the one before it, so each run's time step and length (20 of the last band's
# periods after 21 ns) come from that band; a deck's first band starts from a short step and a
# long run. Four decks, each end's bands 0 to 15 and 16 to 31, run side by side.
bands_deck() {
  local vc=$1 first=$2 last=$3 band tag
  deck_head "ring bands $first to $last at vctrl $vc"
  ring_fixture
  echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
  for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
  echo ".control"
  echo "let fspan = 0.4e9"
  echo "let fstep = 1.2e9"
  for band in $(seq "$first" "$last"); do
    tag="b${band}_v${vc/./}"
    echo "alterparam code=$band"
    echo "alterparam vc=$vc"
    echo "let tstop = 21e-9 + 20 / fspan"
    echo "let tstep = 1 / (50 * fstep)"
    echo "reset"
    echo "tran \$&tstep \$&tstop"
    echo "let half = v(vdd)[0] / 2"
    echo "let t1 = 0"
    echo "let t2 = 0"
    echo "meas tran t1 when v(ckring)=\$&half td=20n rise=1"
    echo "meas tran t2 when v(ckring)=\$&half td=20n rise=16"
    echo "if t2 > t1"
    echo "  let f_$tag = 15 / (t2 - t1)"
    echo "  let fspan = f_$tag"
    echo "  let fstep = f_$tag"
    echo "  echo \"fring_$tag = \$&f_$tag\""
    echo "end"
  done
  echo ".endc"
  echo ".end"
}
band_pids=()
band_decks=()
for vc in "${ends[@]}"; do
  for half in 0 1; do
    deck="bands_v${vc/./}_$half"
    bands_deck "$vc" $((16 * half)) $((16 * half + 15)) > "$deck.sp"
    ( spice "$deck" ) &
    band_pids+=("$!")
    band_decks+=("$deck")
  done
done
for index in "${!band_pids[@]}"; do
  wait "${band_pids[$index]}" || { echo "the ring band deck ${band_decks[$index]} failed (see $PWD/${band_decks[$index]}.log)" >&2; exit 1; }
done
cat bands_v*_[01].log > bands.log
report_cpu bands_cpu_minutes

# Output frequency is three times the ring's; the table rows are band, f at 0.35 V, f at 0.80 V
for band in $(seq 0 31); do
  low=$(value "fring_b${band}_v035" bands.log)
  high=$(value "fring_b${band}_v080" bands.log)
  awk -v b="$band" -v l="$low" -v h="$high" 'BEGIN { printf "%d %.6e %.6e\n", b, 3 * l, 3 * h }'
done > ring_table.txt
# exit 1 only says that no band holds the target on the ring alone
status=0
"$meas" range ring_table.txt --target 1.6e9 > ring_range.txt || status=$?
(( status <= 1 )) || exit 1
sed -i 's/^/ring_/' ring_range.txt
grep -E "_fine_pct|_step_pct" ring_range.txt

# The band whose centre lies nearest 1.60 GHz and its two neighbours are counted at the tank
awk '{ d = ($2 + $3) / 2 - 1.6e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } }
     END { print band - 1; print band; print band + 1 }' ring_table.txt |
  awk '$1 >= 0 && $1 <= 31' > near_bands.txt

# Each end of each band, moved in by 0.075 V at a time (three times at most) where the tank
# cannot follow, since the output covers only what the tank follows. A code follows when
# the tank holds its phase against three times the ring over the follow window (tank_end).
# Prints 'vctrl code tank_hz' for BAND END RING_LOW RING_HIGH, tank_hz 'none' when no step follows.
tank_end_job() {
  local band=$1 end=$2 ring_low=$3 ring_high=$4 f_out=none step vc f_guess result code f_tank
  for step in 0 1 2 3; do
    vc=$(awk -v e="$end" -v s="$step" 'BEGIN { printf "%.3f", e ? 0.80 - 0.075 * s : 0.35 + 0.075 * s }')
    f_guess=$(awk -v v="$vc" -v l="$ring_low" -v h="$ring_high" 'BEGIN { printf "%.6e", 3 * (l + (h - l) * (v - 0.35) / 0.45) }')
    result=$(tank_end "tank_b${band}_v${vc/./}" "$band" "$vc" "$f_guess")
    read -r code f_tank <<< "$result"
    if [ "$f_tank" != none ]; then f_out=$f_tank; break; fi
  done
  echo "$vc $code $f_out"
}

# The lock band's tank code at 1.60 GHz by the trim's rule. vctrl comes from the band's two
# ends and one ring run corrected along the same slope. Prints 'vctrl code swing_mv left right'.
lock_job() {
  local band=$1 vc_guess=$2 slope=$3 f_check lock_vctrl lock_result
  f_check=$(ring_run lock_ring "$vc_guess" "$band")
  lock_vctrl=$(awk -v v="$vc_guess" -v f="$f_check" -v k="$slope" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", v + (t - f) / k }')
  lock_result=$(choose_tank tank_lock "$band" "$lock_vctrl")
  echo "$lock_vctrl $lock_result"
}

# The tank runs are independent, so they run side by side, three at a time. Each job has a
# folder of its own because both ends of a band reach vctrl 0.575 on their last step and
# would write the same decks. The free-running tank is run here first, once, for all of them.
tank_free
jobs_max=3
jobs_running=0
job_dirs=()
job_pids=()
start_job() {
  local dir=$1
  shift
  mkdir -p "$dir"
  cp .spiceinit tank_free.txt "$dir"/
  if (( jobs_running >= jobs_max )); then
    wait -n || true
    jobs_running=$((jobs_running - 1))
  fi
  ( cd "$dir"; "$@" ) > "$dir/result.txt" 2> "$dir/job.log" &
  job_pids+=("$!")
  job_dirs+=("$dir")
  jobs_running=$((jobs_running + 1))
}

# lock band first, as its search is the longest job
lock_band=$(sed -n 2p near_bands.txt)
[ -n "$lock_band" ] || lock_band=$(sed -n 1p near_bands.txt)
lock_ends=$(awk -v b="$lock_band" '$1 == b { print $2 / 3, $3 / 3 }' ring_table.txt)
read -r lock_low lock_high <<< "$lock_ends"
slope=$(awk -v l="$lock_low" -v h="$lock_high" 'BEGIN { printf "%.6e", (h - l) / 0.45 }')
vc_guess=$(awk -v l="$lock_low" -v k="$slope" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", 0.35 + (t - l) / k }')
start_job tank_lock lock_job "$lock_band" "$vc_guess" "$slope"

while read -r band; do
  ring_low=$(awk -v b="$band" '$1 == b { print $2 / 3 }' ring_table.txt)
  ring_high=$(awk -v b="$band" '$1 == b { print $3 / 3 }' ring_table.txt)
  for end in 0 1; do
    start_job "tank_b${band}_end$end" tank_end_job "$band" "$end" "$ring_low" "$ring_high"
  done
done < near_bands.txt

# every job is waited for, so the CPU times below hold all of their ngspice runs
failed=0
for index in "${!job_pids[@]}"; do
  status=0
  wait "${job_pids[$index]}" || status=$?
  if (( status != 0 )); then
    echo "tank job ${job_dirs[$index]} failed with status $status (see $PWD/${job_dirs[$index]}/job.log)" >&2
    tail -5 "${job_dirs[$index]}/job.log" >&2
    failed=1
  fi
done
(( failed == 0 )) || exit 1

# results in the order of the bands and their ends
: > output_table.txt
while read -r band; do
  row="$band"
  for end in 0 1; do
    vc="" code="" f_out=""
    read -r vc code f_out < "tank_b${band}_end$end/result.txt" || true
    [ -n "$f_out" ] || { echo "no result in $PWD/tank_b${band}_end$end/result.txt" >&2; exit 1; }
    echo "tank_b${band}_end${end}_vctrl = $vc"
    echo "tank_b${band}_end${end}_code = $code"
    row="$row $f_out"
  done
  echo "$row" >> output_table.txt
done < near_bands.txt

# A band that the tank cannot follow at either end, even moved in, stands out of the output's range
awk '$2 != "none" && $3 != "none"' output_table.txt > followed_table.txt
"$meas" range followed_table.txt --target 1.6e9 | grep -E "^(fmin_ghz|fmax_ghz|overlap_pct) "

lock_vctrl="" lock_code="" lock_swing="" lock_left="" lock_right=""
read -r lock_vctrl lock_code lock_swing lock_left lock_right < tank_lock/result.txt || true
[ -n "$lock_right" ] || { echo "no result in $PWD/tank_lock/result.txt" >&2; exit 1; }
echo "tank_lock_band = $lock_band"
echo "tank_lock_vctrl = $lock_vctrl"
echo "tank_lock_fout_hz = $(awk '$2 == "follows" { f = $3 } END { printf "%.6e", 3 * f }' tank_lock/tank_lock_codes.txt)"
echo "tank_lock_code = $lock_code"
echo "tank_lock_swing_mv = $lock_swing"
echo "tank_lock_codes_below = $lock_left"
echo "tank_lock_codes_above = $lock_right"
report_cpu range_cpu_minutes
