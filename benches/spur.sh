#!/usr/bin/env bash
# Ring spur at the tank, one mismatch sample a run
source benches/lib.sh
source "$root/benches/presets.sh"

half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# Short ring run for the searches
spur_ring() {
  local name=$1 vctrl=$2 band=$3
  {
    deck_head "ring search run at vctrl $vctrl, band $band"
    ring_fixture "$vctrl" "$band"
    ring_loads
    echo ".tran 25p 26n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  "$meas" freq "$name.txt" --col 'v(ckring)' --from 14e-9 --to 26e-9 --level "$half" | awk '{ print $3 }'
}

# Band and vctrl by the preset's line search on the short ring runs
ring_run() { spur_ring "$1" "$2" "$3" | tee "$1.fring"; }
setting=$(find_band_vctrl)
read -r band vctrl <<< "$setting"
[ -n "${vctrl:-}" ] || { echo "spur: no band and vctrl from the ring runs" >&2; exit 1; }
for run in band_*.fring vc_*.fring; do echo "${run%.fring} $(cat "$run")"; done > search.txt
awk -v v="$vctrl" 'BEGIN { exit !(v > 0.2 && v < 1.0) }' ||
  { echo "spur: vctrl search ended at $vctrl V" >&2; exit 1; }

# Tank code nearest three times the target by its small-signal resonance
tank_ac() {
  local name=$1
  shift
  {
    deck_head "tank resonance, codes $*"
    tank_held
    echo "iprobe n2 n1 dc 0 ac 1"
    echo ".control"
    echo "foreach code $*"
    echo "  alterparam code = \$code"
    echo "  reset"
    tank_resonance
    echo "end"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  for code in "$@"; do echo "$code $(value "resonance_hz_$code" "$name.log")"; done >> tank_resonance.txt
}
: > tank_resonance.txt
tank_ac tank_ac_ends 0 15
# The nearest code on the line and its neighbour on the target's side
prediction=$(awk -v f="$(awk -v r="$ring_target_hz" 'BEGIN { print 3 * r }')" '
  $1 == 0 { a = $2 } $1 == 15 { b = $2 }
  END { if (!(a > b && b > 0)) exit 1
        x = 15 * (1 / f^2 - 1 / a^2) / (1 / b^2 - 1 / a^2); k = int(x + 0.5)
        k = (k < 0) ? 0 : (k > 15) ? 15 : k
        print k, (x > k) ? 1 : -1 }' tank_resonance.txt) ||
  { echo "spur: the bank does not tune (tank_resonance.txt)" >&2; exit 1; }
read -r predicted side <<< "$prediction"
near=()
for code in "$predicted" $((predicted + side)); do
  if (( code > 0 && code < 15 )); then near+=("$code"); fi
done
if (( ${#near[@]} > 0 )); then tank_ac tank_ac_near "${near[@]}"; fi
tank_code=$(awk -v f="$(awk -v r="$ring_target_hz" 'BEGIN { print 3 * r }')" \
  'function abs(x) { return x < 0 ? -x : x }
   $2 > 1.05e9 && $2 < 2.35e9 { e = abs($2 - f); if (best == "" || e < best) { best = e; code = $1 } }
   END { if (code == "") exit 1; print code }' tank_resonance.txt) ||
  { echo "spur: no tank resonance inside the AC sweep (tank_resonance.txt)" >&2; exit 1; }

# Spur run
# The window holds 16 ring periods from 15 ns, the fewest that the sideband measure takes.
window_from=15e-9
stop_ns=$(awk -v r="$ring_target_hz" 'BEGIN { printf "%.1f", 15 + 16.5 / r * 1e9 }')
{
  deck_head "ring spur at band $band, vctrl $vctrl, tank code $tank_code"
  ring_fixture "$vctrl" "$band"
  tie tank 4 "$tank_code"
  tank_side
  echo ".tran 12.5p ${stop_ns}n 0 12.5p"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "run"
  echo "linearize v(ckring) v(n1) v(n2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)"
  echo "let vd = v(n1) - v(n2)"
  echo "wrdata spur.txt v(ckring) vd v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)"
  echo ".endc"
  echo ".end"
} > spur.sp
spice spur

fring=$("$meas" freq spur.txt --col 'v(ckring)' --from $window_from --to "${stop_ns}e-9" --level "$half" | awk '{ print $3 }')
ftank=$("$meas" freq spur.txt --col vd --from $window_from --to "${stop_ns}e-9" --level 0 | awk '{ print $3 }')
# A slipping tank loses a cycle in the window's 48 (2 %). The check allows 5e-4, because
# from 15 ns the tank's phase still settles by about 0.006 cycle over the window.
awk -v r="$fring" -v t="$ftank" 'BEGIN { e = t / (3 * r) - 1; exit !(e < 5e-4 && e > -5e-4) }' ||
  { echo "spur: the tank runs at $ftank Hz, not three times the ring's $fring Hz" >&2; exit 1; }
carrier=$(awk -v r="$fring" 'BEGIN { printf "%.9e", 3 * r }')
"$meas" sideband spur.txt --col vd --carrier "$carrier" --offset "$fring" --from $window_from > sideband.txt

grep -E "^sideband_(low_|high_)?dbc " sideband.txt
echo "carrier_dbv = $(value carrier_dbv sideband.txt)"
echo "fring_hz = $fring"
echo "fout_hz = $ftank"
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "tank_code = $tank_code"
report_cpu bench_cpu_minutes
