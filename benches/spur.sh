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

# Band at 0.575 V by binary search
declare -A band_hz=()
band_freq() {
  local band=$1
  [ -n "${band_hz[$band]:-}" ] || band_hz[$band]=$(spur_ring "band_$band" 0.575 "$band")
  echo "band $band ${band_hz[$band]}" >> search.txt
}

: > search.txt
low=0 high=31
while (( high - low > 1 )); do
  mid=$(( (low + high) / 2 ))
  band_freq "$mid"
  if awk -v f="${band_hz[$mid]}" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then low=$mid; else high=$mid; fi
done
band_freq "$low"
band_freq "$high"
band=$(awk -v a="${band_hz[$low]}" -v b="${band_hz[$high]}" -v t="$ring_target_hz" -v la="$low" -v lb="$high" \
  'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }')

# vctrl by two secant steps
v1=0.575 f1=${band_hz[$band]}
v2=$(awk -v f="$f1" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", (f > t) ? 0.475 : 0.675 }')
f2=$(spur_ring vc_a "$v2" "$band")
v3=$(awk -v v1=$v1 -v v2="$v2" -v f1="$f1" -v f2="$f2" -v t="$ring_target_hz" \
  'BEGIN { if (f2 == f1) exit 1; printf "%.4f", v1 + (t - f1) * (v2 - v1) / (f2 - f1) }') ||
  { echo "spur: the ring did not move between vctrl $v1 and $v2" >&2; exit 1; }
f3=$(spur_ring vc_b "$v3" "$band")
vctrl=$(awk -v v2="$v2" -v v3="$v3" -v f2="$f2" -v f3="$f3" -v t="$ring_target_hz" \
  'BEGIN { if (f3 == f2) exit 1; printf "%.4f", v3 + (t - f3) * (v2 - v3) / (f2 - f3) }') ||
  { echo "spur: the ring did not move between vctrl $v2 and $v3" >&2; exit 1; }
echo "vctrl $v2 $f2" >> search.txt
echo "vctrl $v3 $f3" >> search.txt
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
predicted=$(awk -v f="$(awk -v r="$ring_target_hz" 'BEGIN { print 3 * r }')" '
  $1 == 0 { a = $2 } $1 == 15 { b = $2 }
  END { if (!(a > b && b > 0)) exit 1
        k = int(15 * (1 / f^2 - 1 / a^2) / (1 / b^2 - 1 / a^2) + 0.5)
        print (k < 0) ? 0 : (k > 15) ? 15 : k }' tank_resonance.txt) ||
  { echo "spur: the bank does not tune (tank_resonance.txt)" >&2; exit 1; }
near=()
for code in $((predicted - 1)) "$predicted" $((predicted + 1)); do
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
