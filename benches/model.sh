#!/usr/bin/env bash
# Block characterisation at -40 C, the corner's temperature and 125 C, then the model's rows
source benches/lib.sh
for part in place ring blocks tank peakdet; do source "$root/benches/model/$part.sh"; done

vgrid=(0.35 0.4625 0.575 0.6875 0.80)
vstep=0.1125
band_ref=16
ring_start_ns=20
ring_settle_ns=4
band_settle_ns=10
ring_edges=8
tank_bank_limit_pct=0.3
corner_temp=$SIGNOFF_TEMP
temps=(-40 "$corner_temp" 125)
# A corner at an end of the range needs the two ends alone, and the model takes a line between them.
(( corner_temp == -40 || corner_temp == 125 )) && temps=(-40 125)
parts=all
# Loop bench's set: ring, pump, filter and PFD at the corner's temperature
if [ -n "${AMELOK_PARAMS_ONLY:-}" ]; then
  temps=("$corner_temp")
  parts=loop
fi
order=("$corner_temp")
for temp in "${temps[@]}"; do [ "$temp" = "$corner_temp" ] || order+=("$temp"); done
params=$SIGNOFF_DIR/params.txt

# Logged number, checked
number() {
  local found
  found=$(value "$1" "$2")
  awk -v x="$found" 'BEGIN { exit !(x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }' ||
    { echo "$1 in $2 is not a number: $found" >&2; exit 1; }
  echo "$found"
}
no_failed_measures() {
  if grep -E "failed!|out of interval" "$1" > /dev/null; then
    echo "a measure failed in $1" >&2
    grep -E "failed!|out of interval" "$1" | head -3 >&2
    exit 1
  fi
}
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
# Temperature tag for printed names
tag() { if (( $1 < 0 )); then echo "m${1#-}c"; else echo "${1}c"; fi; }

# Ring windows from floor frequencies
ring_floors() {
  local temp=$1 scale=0.9 v
  [ "$SIGNOFF_PROCESS" = ss ] && scale=0.72
  [ "$SIGNOFF_PROCESS" = ff ] && scale=1.15
  if [ "$temp" = "${order[0]}" ]; then
    for v in "${vgrid[@]}"; do echo "$band_ref $v $(calc "$scale * (463e6 + ($v - 0.35) * 316e6)")"; done
    echo "0 0.575 $(calc "$scale * 957e6")"
    echo "31 0.575 $(calc "$scale * 380e6")"
  else
    awk '{ print $1, $2, 0.92 * $3 }' "ring_${order[0]}.freq"
  fi
}

# Counts of each window
ring_counts() {
  local name=$1 band v from to mid f edges f1 f2 copy
  while read -r band v from to; do
    mid=$(calc "($from + $to) / 2")
    f=$("$meas" freq "$name.txt" --col 'v(ckring)' --from "$from" --to "$to" --level 0.6 | awk '{ print $3 }')
    edges=$("$meas" edges "$name.txt" --col 'v(ckring)' --level 0.6 --from "$from" --to "$to" | awk '$1 == "edges_count" { print $3 }')
    (( edges >= ring_edges )) || { echo "only $edges ckring edges at band $band, $v V in $name" >&2; exit 1; }
    f1=$("$meas" freq "$name.txt" --col 'v(ckring)' --from "$from" --to "$mid" --level 0.6 | awk '{ print $3 }')
    f2=$("$meas" freq "$name.txt" --col 'v(ckring)' --from "$mid" --to "$to" --level 0.6 | awk '{ print $3 }')
    copy=$("$meas" mean "$name.txt" --col 'i(vcopy)' --from "$from" --to "$to" | awk '{ print $3 }')
    echo "$band $v $f $edges $(calc "($f2 / $f1 - 1) * 100") $copy"
  done < "$name.windows"
}

# Ring grid and band table
characterise_ring() {
  local temp=$1 t0 t31 f16 fit
  ring_floors "$temp" | ring_schedule > "ring_$temp.segments"
  ring_deck "ring_$temp" "$temp" "ring_$temp.segments"
  ring_counts "ring_$temp" > "ring_$temp.counts"
  awk '{ print $1, $2, $3 }' "ring_$temp.counts" > "ring_$temp.freq"
  entry[ring_f_hz@$temp]=$(awk -v b="$band_ref" '$1 == b { printf " %s", $3 }' "ring_$temp.counts")
  entry[copy_i_a@$temp]=$(awk -v b="$band_ref" '$1 == b { printf " %s", $6 }' "ring_$temp.counts")

  read -r t0 t31 f16 < <(awk '$2 == 0.575 && $1 == 0 { a = 1 / $3 } $2 == 0.575 && $1 == 31 { b = 1 / $3 }
                               $2 == 0.575 && $1 == 16 { c = $3 } END { print a, b, c }' "ring_$temp.counts")
  entry[ring_band_f_hz@$temp]=$(awk -v a="$t0" -v b="$t31" 'BEGIN { for (k = 0; k < 32; k++) printf " %.6e", 1 / (a + (b - a) * k / 31) }')
  fit=$(calc "(1 / ($t0 + ($t31 - $t0) * 16 / 31) / $f16 - 1) * 100")
  echo "ring_band16_fit_error_pct_$(tag "$temp") = $fit"
  fit_error[band@$temp]=$fit
}

# Every other block at one temperature
characterise_blocks() {
  local temp=$1 code sweep lead_charge r c1 c2 lpf_error thr0 thr8 thr15 fit centre far run
  local f0 f8 f15 f_centre f_far scale check f1 alpha f_low f_high whole f_locked a_locked model_swing low_share chirp_stop
  if [ "$temp" = "$corner_temp" ] && [ "$parts" = all ]; then
    start_deck "start_$temp" "$temp"
    no_failed_measures "start_$temp.log"
    entry[bias_start_s]=" $(bias_start "start_$temp")"
  fi

  # Pump, filter and output buffer input
  blocks_deck "blocks_$temp" "$temp"
  no_failed_measures "blocks_$temp.log"
  for sweep in 0_up 1_up 2_up 3_up 4_up 4_dn 5_up 6_up 7_up 7_dn; do
    [ -s "pump_${temp}_$sweep.txt" ] || { echo "no pump sweep pump_${temp}_$sweep.txt" >&2; exit 1; }
  done
  entry[icp_ratio@$temp]=$(for code in 0 1 2 3 4 5 6 7; do
    awk '$1 + 0 == 0.575 { printf " %.6g", $2 / $3; found = 1 } END { if (!found) exit 1 }' "pump_${temp}_${code}_up.txt"
  done)
  entry[pump_mismatch@$temp]=$(paste "pump_${temp}_4_up.txt" "pump_${temp}_4_dn.txt" |
    awk '{ printf " %.6g", (-$5 - $2) / $2 }')
  read -r r c1 c2 lpf_error < <(lpf_fit "blocks_$temp.log")
  entry[lpf_r_ohm@$temp]=" $r"
  entry[lpf_c1_f@$temp]=" $c1"
  entry[lpf_c2_f@$temp]=" $c2"
  fit_error[lpf@$temp]=$lpf_error

  # PFD, window comparator, preset voltage
  pfd_deck "pfd_$temp" "$temp"
  no_failed_measures "pfd_$temp.log"
  entry[pfd_overlap_s@$temp]=" $(number pfd_overlap_s "pfd_$temp.log")"
  # The pump's sweeps drive its switches directly, so the PFD's lead charge gives the sign.
  lead_charge=$(number pfd_lead_charge_fc "pfd_$temp.log")
  echo "pfd_lead_charge_fc_$(tag "$temp") = $lead_charge"
  entry[icp_ratio@$temp]=$(echo "${entry[icp_ratio@$temp]}" |
    awk -v q="$lead_charge" '{ for (k = 1; k <= NF; k++) printf " %.6g", (q > 0 ? 1 : -1) * $k }')
  [ "$parts" = loop ] && return
  vcmon_deck "vcmon_$temp" "$temp"
  no_failed_measures "vcmon_$temp.log"
  entry[vcmon_hi_v@$temp]=" $(number vcmon_hi_v "vcmon_$temp.log")"
  entry[vcmon_lo_v@$temp]=" $(number vcmon_lo_v "vcmon_$temp.log")"
  entry[vpre_v@$temp]=" $(number vpre_v "vcmon_$temp.log")"

  # Peak detector thresholds
  peakdet_deck "peakdet_$temp" "$temp"
  no_failed_measures "peakdet_$temp.log"
  peakdet_thresholds "peakdet_$temp" > "peakdet_$temp.thr"
  read -r thr0 thr8 thr15 < <(awk '{ v[$1] = $2 } END { print v[0], v[8], v[15] }' "peakdet_$temp.thr")
  entry[peakdet_thr_mv@$temp]=$(awk -v a="$thr0" -v b="$thr15" 'BEGIN { for (k = 0; k < 16; k++) printf " %.5g", a + (b - a) * k / 15 }')
  fit=$(calc "$thr0 + ($thr15 - $thr0) * 8 / 15 - $thr8")
  echo "peakdet_code8_fit_error_mv_$(tag "$temp") = $fit"
  fit_error[thr@$temp]=$fit
  entry[peakdet_beat_factor@$temp]=" $(peakdet_beat "peakdet_$temp")"

  # Tank resonance and ring-downs
  tank_ac_deck "tank_ac_$temp" "$temp"
  no_failed_measures "tank_ac_$temp.log"
  f0=$(number tank_ac_hz_0 "tank_ac_$temp.log")
  f8=$(number tank_ac_hz_8 "tank_ac_$temp.log")
  f15=$(number tank_ac_hz_15 "tank_ac_$temp.log")
  tank_bank_table "$f0" "$f15" > "tank_ac_$temp.txt"
  fit=$(tank_bank_error "tank_ac_$temp.txt" "$f8" "$tank_bank_limit_pct")
  echo "tank_bank_code8_fit_error_pct_$(tag "$temp") = $fit"
  fit_error[bank@$temp]=$fit
  centre=$(awk '{ d = $2 - 1.6e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; c = $1 } } END { print c }' "tank_ac_$temp.txt")
  far=$(( centre < 8 ? 15 : 0 ))
  outbuf_load "blocks_$temp.log" > "tank_load_$temp.txt"
  printf 'centre %d 1 533.333e6 0 1 12\nfar %d 1 533.333e6 0 1 12\n' "$centre" "$far" > "tank_held_$temp.runs"
  tank_tran_deck "tank_held_$temp" "$temp" "$(cat "tank_load_$temp.txt")" "tank_held_$temp.runs"
  for run in centre far; do tank_cycles "tank_held_${temp}_$run.txt" > "tank_held_${temp}_$run.cycles"; done
  read -r f_centre _ _ < <(cycles_mean "tank_held_${temp}_centre.cycles" 5e-9 12e-9)
  read -r f_far _ _ < <(cycles_mean "tank_held_${temp}_far.cycles" 5e-9 12e-9)
  scale=$(awk -v c="$centre" -v f="$f_centre" '$1 == c { printf "%.8g", f / $2 }' "tank_ac_$temp.txt")
  entry[tank_free_hz@$temp]=$(awk -v s="$scale" '{ printf " %.6e", $2 * s }' "tank_ac_$temp.txt")
  fit=$(awk -v c="$far" -v s="$scale" -v f="$f_far" '$1 == c { printf "%.4f", ($2 * s / f - 1) * 100 }' "tank_ac_$temp.txt")
  echo "tank_free_fit_error_pct_$(tag "$temp") = $fit"
  fit_error[tank@$temp]=$fit

  # Chirp and the check code at 1.6 GHz
  check=$(( centre < 15 ? centre + 1 : centre - 1 ))
  read -r low_share chirp_stop < <(awk -v list="${entry[tank_free_hz@$temp]}" 'BEGIN {
    n = split(list, f, " "); h = 0.15
    for (k = 1; k <= n; k++) { d = 1.6e9 / f[k] - 1; if (d < 0) d = -d; if (d + 0.03 > h) h = d + 0.03 }
    printf "%.4f %.0f\n", 1 - h, 10 + 2 * h / 0.3 * 100 }')
  f1=$(calc "$low_share * $f_centre / 3")
  alpha=$(calc "0.3 * $f_centre / 3 / 100e-9")
  printf 'chirp %d 0 %s %s 10e-9 %s\nlocked %d 0 533.3333333e6 0 1 16\n' "$centre" "$f1" "$alpha" "$chirp_stop" "$check" > "tank_chirp_$temp.runs"
  tank_tran_deck "tank_chirp_$temp" "$temp" "$(cat "tank_load_$temp.txt")" "tank_chirp_$temp.runs"
  for run in chirp locked; do tank_cycles "tank_chirp_${temp}_$run.txt" > "tank_chirp_${temp}_$run.cycles"; done
  read -r f_low f_high whole < <(chirp_lock "tank_chirp_${temp}_chirp.cycles" "$f1" "$alpha" 10e-9 "tank_swing_$temp.txt")
  entry[tank_lock_frac@$temp]=" $(calc "($f_high - $f_low) / ($f_high + $f_low)")"
  echo "tank_follows_whole_chirp_$(tag "$temp") = $whole"

  # Swing of every code at 1.6 GHz
  entry[tank_swing_mv@$temp]=$(awk -v fc="$f_centre" -v list="${entry[tank_free_hz@$temp]}" '
    { n++; f[n] = $1; a[n] = $2; followed[n] = $3 }
    END {
      split(list, free, " ")
      for (c = 0; c < 16; c++) {
        feq = 1.6e9 * fc / free[c + 1]
        if (feq < f[1] || feq > f[n]) { printf "tank code %d lies outside the chirp\n", c > "/dev/stderr"; exit 1 }
        best = 0
        for (i = 1; i <= n; i++) { d = f[i] - feq; if (d < 0) d = -d; if (!best || d < bd) { best = i; bd = d } }
        s = 0; m = 0; peak = 0
        for (i = best - 16; i <= best + 16; i++) if (i >= 1 && i <= n) {
          if (a[i] > peak) peak = a[i]
          if (i >= best - 4 && i <= best + 4) { s += a[i]; m++ }
        }
        printf " %.4g", 1000 * (followed[best] ? s / m : peak)
      }
    }' "tank_swing_$temp.txt")
  read -r f_locked a_locked _ < <(cycles_mean "tank_chirp_${temp}_locked.cycles" 10e-9 16e-9)
  echo "tank_locked_check_freq_error_pct_$(tag "$temp") = $(calc "($f_locked / 1.6e9 - 1) * 100")"
  model_swing=$(echo "${entry[tank_swing_mv@$temp]}" | awk -v c="$check" '{ print $(c + 1) }')
  fit=$(calc "($model_swing / (1000 * $a_locked) - 1) * 100")
  echo "tank_swing_fit_error_pct_$(tag "$temp") = $fit"
  fit_error[swing@$temp]=$fit
}

# A part at a temperature as a background job
launch() {
  local part=$1 temp=$2 name=job_$1_$2 key
  (
    entry=()
    fit_error=()
    "characterise_$part" "$temp"
    {
      for key in "${!entry[@]}"; do printf 'entry[%q]=%q\n' "$key" "${entry[$key]}"; done
      for key in "${!fit_error[@]}"; do printf 'fit_error[%q]=%q\n' "$key" "${fit_error[$key]}"; done
    } > "$name.entries"
  ) > "$name.out" 2> "$name.err" &
  job_names+=("$name")
  job_pids+=($!)
}

# Wait for the round
finish_round() {
  local k failed=0
  for k in "${!job_pids[@]}"; do
    if ! wait "${job_pids[k]}"; then
      echo "characterisation job ${job_names[k]} failed (see $PWD/${job_names[k]}.err)" >&2
      tail -5 "${job_names[k]}.err" >&2
      failed=1
    fi
  done
  (( failed == 0 )) || exit 1
  for k in "${!job_names[@]}"; do
    [ -f "${job_names[k]}.entries" ] || { echo "job ${job_names[k]} left no entries" >&2; exit 1; }
    source "${job_names[k]}.entries"
  done
  job_names=()
  job_pids=()
}

declare -A entry fit_error
job_names=()
job_pids=()

# Two rounds, since the first temperature's ring counts set the other rings' windows
if (( ${#order[@]} == 1 )); then
  launch ring "${order[0]}"
  launch blocks "${order[0]}"
  finish_round
else
  launch ring "${order[0]}"
  for temp in "${order[@]:1}"; do launch blocks "$temp"; done
  finish_round
  launch blocks "${order[0]}"
  for temp in "${order[@]:1}"; do launch ring "$temp"; done
  finish_round
fi

# Figures and worst fits
worst_drift=0
worst_band_fit=0
worst_tank_fit=0
worst_bank_fit=0
worst_swing_fit=0
worst_thr_fit=0
worst_lpf_fit=0
for temp in "${order[@]}"; do
  for part in ring blocks; do
    cat "job_${part}_$temp.out"
    cat "job_${part}_$temp.err" >&2
  done
  [ "$parts" = all ] || continue
  worst_drift=$(awk -v w="$worst_drift" '{ d = $5 < 0 ? -$5 : $5; if (d > w) w = d } END { print w }' "ring_$temp.counts")
  worst_band_fit=$(awk -v w="$worst_band_fit" -v e="${fit_error[band@$temp]}" 'BEGIN { e = e < 0 ? -e : e; print (e > w ? e : w) }')
  worst_lpf_fit=$(awk -v w="$worst_lpf_fit" -v e="${fit_error[lpf@$temp]}" 'BEGIN { print (e > w ? e : w) }')
  worst_thr_fit=$(awk -v w="$worst_thr_fit" -v e="${fit_error[thr@$temp]}" 'BEGIN { e = e < 0 ? -e : e; print (e > w ? e : w) }')
  worst_tank_fit=$(awk -v w="$worst_tank_fit" -v e="${fit_error[tank@$temp]}" 'BEGIN { e = e < 0 ? -e : e; print (e > w ? e : w) }')
  worst_swing_fit=$(awk -v w="$worst_swing_fit" -v e="${fit_error[swing@$temp]}" 'BEGIN { e = e < 0 ? -e : e; print (e > w ? e : w) }')
  worst_bank_fit=$(awk -v w="$worst_bank_fit" -v e="${fit_error[bank@$temp]}" 'BEGIN { e = e < 0 ? -e : e; print (e > w ? e : w) }')
done

# Parameter file
keys=(ring_f_hz ring_band_f_hz copy_i_a icp_ratio pump_mismatch pfd_overlap_s lpf_r_ohm lpf_c1_f lpf_c2_f)
[ "$parts" = all ] && keys+=(vpre_v vcmon_hi_v vcmon_lo_v tank_free_hz tank_lock_frac tank_swing_mv peakdet_beat_factor peakdet_thr_mv)
{
  echo "# written by benches/model.sh at corner $SIGNOFF_CORNER"
  [ "$parts" = loop ] && echo "parts = loop"
  echo "vdd_v = $SIGNOFF_VDD"
  echo "temps_c = ${temps[*]}"
  echo "vgrid_v = ${vgrid[*]}"
  echo "band_ref = $band_ref"
  [ "$parts" = all ] && echo "bias_start_s =${entry[bias_start_s]}"
  for temp in "${temps[@]}"; do
    for key in "${keys[@]}"; do
      [ -n "${entry[$key@$temp]:-}" ] || { echo "no $key at $temp C" >&2; exit 1; }
      echo "$key@$temp =${entry[$key@$temp]}"
    done
  done
} > "$params"

# The loop bench takes the parameter file alone
[ "$parts" = all ] || exit 0

# Datasheet figures at the corner's temperature
read -r lock_band lock_v kv < <(awk -v grid="${vgrid[*]}" -v ring="${entry[ring_f_hz@$corner_temp]}" \
    -v bands="${entry[ring_band_f_hz@$corner_temp]}" -v ref="$band_ref" -v target=533.333e6 'BEGIN {
  n = split(grid, v, " "); split(ring, f, " "); split(bands, b, " ")
  for (k = 1; k <= 32; k++) { d = b[k] - target; if (d < 0) d = -d; if (k == 1 || d < best) { best = d; band = k - 1 } }
  r = b[band + 1] / b[ref + 1]
  for (i = 1; i < n; i++) if (f[i] * r <= target && f[i + 1] * r >= target) {
    kv = (f[i + 1] - f[i]) * r / (v[i + 1] - v[i])
    printf "%d %.4f %.4g\n", band, v[i] + (target - f[i] * r) / kv, kv / 1e6; exit
  }
  print "no vctrl on the grid holds 533.33 MHz in band " band > "/dev/stderr"; exit 1 }')
echo "ring_lock_band = $lock_band"
echo "ring_lock_vctrl_v = $lock_v"
echo "kv_lock_mhz_per_v = $kv"
echo "copy_ua_0575 = $(echo "${entry[copy_i_a@$corner_temp]}" | awk '{ printf "%.4g", $3 * 1e6 }')"
echo "lpf_r_kohm = $(echo "${entry[lpf_r_ohm@$corner_temp]}" | awk '{ printf "%.4g", $1 / 1e3 }')"
echo "lpf_c1_pf = $(echo "${entry[lpf_c1_f@$corner_temp]}" | awk '{ printf "%.4g", $1 * 1e12 }')"
echo "lpf_c2_pf = $(echo "${entry[lpf_c2_f@$corner_temp]}" | awk '{ printf "%.4g", $1 * 1e12 }')"
echo "tank_lock_frac = $(echo "${entry[tank_lock_frac@$corner_temp]}" | awk '{ print $1 }')"
echo "ring_settle_drift_pct = $worst_drift"
echo "ring_band_fit_error_pct = $worst_band_fit"
echo "lpf_fit_error_pct = $worst_lpf_fit"
echo "tank_bank_fit_error_pct = $worst_bank_fit"
echo "tank_free_fit_error_pct = $worst_tank_fit"
echo "tank_swing_fit_error_pct = $worst_swing_fit"
echo "peakdet_fit_error_mv = $worst_thr_fit"
# times must run in this shell, since in a pipe it would count only its own subshell.
times > cpu_times.txt
echo "characterise_cpu_s = $(awk 'NR == 2 { for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); sum += part[1] * 60 + part[2] } }
                                   END { if (!(sum > 0)) exit 1; printf "%.0f", sum }' cpu_times.txt)"

# Jitter part at tt, then the model
if [ "$SIGNOFF_CORNER" = tt ]; then
  [ -f "$root/benches/noise.sh" ] || { echo "benches/noise.sh is missing: the jitter part cannot run" >&2; exit 1; }
  bash "$root/benches/noise.sh" "$params"
fi
model=$root/build/bin/amelok-model
[ -x "$model" ] || { echo "missing $model: the model is not built, params.txt is written" >&2; exit 1; }
"$model" rows "$params" --spectra "$SIGNOFF_DIR/phase_noise.txt" | awk '$2 == "=" && NF == 3'
report_cpu bench_cpu_minutes
