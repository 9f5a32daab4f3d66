#!/usr/bin/env bash
# Reference spur: control ripple of the transistor PFD, pump and filter at lock, times the ring's gain
source benches/lib.sh
source "$root/benches/presets.sh"

half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# Stepped ring runs
# Only the first setting of a run pays for the ring's start-up, so it lasts 24 ns and is
# counted from 14 ns, and every later one lasts 10 ns and is counted over its last 7 ns.
# ring_steps NAME BAND:VCTRL... prints 'band vctrl freq_hz copy_a' a setting
ring_steps() {
  local name=$1 settings=("${@:2}") count=$(( $# - 1 ))
  local stop=$(( 24 + 10 * (count - 1) )) bit fixture
  fixture=$(ring_fixture 0.575 0)
  # the fixture's own sources give way to the steps below
  [ "$(grep -c -E '^(vctrl vctrl|vband[0-4] bandsrc[0-4]) 0 ' <<< "$fixture")" = 6 ] ||
    { echo "ring_steps: the ring fixture's vctrl and band sources have changed" >&2; exit 1; }
  {
    echo "* stepped ring run: ${settings[*]}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include sg13g2_stdcell.spice"
    echo ".options method=trap"
    grep -v -E '^(vctrl vctrl|vband[0-4] bandsrc[0-4]) 0 ' <<< "$fixture"
    echo "vctrl vctrl 0 $(step_pwl "${settings[@]#*:}")"
    for bit in 0 1 2 3 4; do
      echo "vband$bit bandsrc$bit 0 $(step_pwl $(for s in "${settings[@]%%:*}"; do echo "{vdd*$(( (s >> bit) & 1 ))}"; done))"
    done
    ring_loads
    echo ".tran 20p ${stop}n"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(ckring) i(vcopy)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  local k from to setting freq copy
  for ((k = 0; k < count; k++)); do
    setting=${settings[k]}
    if (( k == 0 )); then from=14; to=24; else from=$(( 17 + 10 * k )); to=$(( 24 + 10 * k )); fi
    freq=$("$meas" freq "$name.txt" --col 'v(ckring)' --from "${from}e-9" --to "${to}e-9" --level "$half" | awk '{ print $3 }')
    copy=$("$meas" mean "$name.txt" --col 'i(vcopy)' --from "${from}e-9" --to "${to}e-9" | awk '{ print $3 }')
    echo "${setting%%:*} ${setting#*:} $freq $copy"
  done
}

# PWL that holds each value for its setting's time (24 ns, then 10 ns each), 0.5 ns steps
step_pwl() {
  awk -v list="$*" 'BEGIN { n = split(list, v, " "); line = "pwl(0 " v[1]
    for (k = 2; k <= n; k++) { t = 24 + 10 * (k - 2); line = line sprintf(" %dn %s %.1fn %s", t, v[k - 1], t + 0.5, v[k]) }
    print line ")" }'
}

# Band, as the calibration picks it
# The four anchor bands only give a guess. A band that follows another in a stepped run reads
# slow, so only single runs take part in the choice.
ring_steps ring_anchors 0:0.575 10:0.575 21:0.575 31:0.575 > anchors.txt
guess=$(awk -v t="$ring_target_hz" '
  { band[n] = $1; period[n] = 1 / $3; n++ }
  END { if (n != 4) { print "ring_anchors: " n " counts of 4" > "/dev/stderr"; exit 1 }
        x = (1 / t < period[0]) ? band[0] : band[n - 1]
        for (k = 0; k + 1 < n; k++)
          if ((1 / t - period[k]) * (1 / t - period[k + 1]) <= 0)
            x = band[k] + (1 / t - period[k]) / (period[k + 1] - period[k]) * (band[k + 1] - band[k])
        x = int(x + 0.5); print (x < 0) ? 0 : (x > 31) ? 31 : x }' anchors.txt)

declare -A band_hz=()
: > bands.txt
run_band() {
  local band=$1 result
  result=$(ring_steps "ring_band$band" "$band:0.575")
  band_hz[$band]=$(awk '{ print $3 }' <<< "$result")
  echo "$band ${band_hz[$band]}" >> bands.txt
}
for band in $((guess - 1)) "$guess" $((guess + 1)); do
  (( band < 0 || band > 31 )) || run_band "$band"
done

# bracketing pair, 'low high' or 'more BAND' for the band still needed
bracket() {
  local band
  for ((band = 0; band < 31; band++)); do
    [ -n "${band_hz[$band]:-}" ] && [ -n "${band_hz[$((band + 1))]:-}" ] || continue
    if awk -v a="${band_hz[$band]}" -v b="${band_hz[$((band + 1))]}" -v t="$ring_target_hz" 'BEGIN { exit !(a > t && b <= t) }'; then
      echo "$band $((band + 1))"; return
    fi
  done
  if [ -n "${band_hz[0]:-}" ] && awk -v f="${band_hz[0]}" -v t="$ring_target_hz" 'BEGIN { exit !(f <= t) }'; then
    [ -n "${band_hz[1]:-}" ] && { echo "0 1"; return; }
    echo "more 1"; return
  fi
  if [ -n "${band_hz[31]:-}" ] && awk -v f="${band_hz[31]}" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then
    [ -n "${band_hz[30]:-}" ] && { echo "30 31"; return; }
    echo "more 30"; return
  fi
  # next band beyond the ones run, on the side that the counts point to
  for ((band = 0; band <= 31; band++)); do
    [ -n "${band_hz[$band]:-}" ] || continue
    if awk -v f="${band_hz[$band]}" -v t="$ring_target_hz" 'BEGIN { exit !(f > t) }'; then
      [ -n "${band_hz[$((band + 1))]:-}" ] || { echo "more $((band + 1))"; return; }
    else
      [ -n "${band_hz[$((band - 1))]:-}" ] || { echo "more $((band - 1))"; return; }
    fi
  done
  echo "none"
}

# two more single runs at most, should the guess have been two bands out
for attempt in 1 2 3; do
  pair=$(bracket)
  case $pair in
    more\ *) (( attempt < 3 )) || break
             run_band "${pair#more }" ;;
    *) break ;;
  esac
done
read -r low high <<< "$pair"
[[ $low =~ ^[0-9]+$ && $high =~ ^[0-9]+$ ]] || { echo "no band pair brackets $ring_target_hz Hz (bands.txt)" >&2; exit 1; }
band=$(awk -v a="${band_hz[$low]}" -v b="${band_hz[$high]}" -v t="$ring_target_hz" -v la="$low" -v lb="$high" \
  'function abs(x) { return x < 0 ? -x : x } BEGIN { print (abs(a - t) <= abs(b - t)) ? la : lb }')
icp_code=$(vvp -n "$root/build/rtl/icp_for_band.vvp" +band="$band")
[[ $icp_code =~ ^[0-7]$ ]] || { echo "icp_for_band gave '$icp_code' for band $band" >&2; exit 1; }

# Lock vctrl and gain
# The ring settles too slowly after a vctrl step within a run, so the secant's two points
# (40 mV apart about the guess) get a run each.
v_guess=$(awk -v f="${band_hz[$band]}" -v t="$ring_target_hz" 'BEGIN { v = 0.575 + (t - f) / 320e6
  if (v < 0.40) v = 0.40; if (v > 0.75) v = 0.75; printf "%.4f", v }')
v_a=$(awk -v v="$v_guess" 'BEGIN { printf "%.4f", v - 0.02 }')
v_b=$(awk -v v="$v_guess" 'BEGIN { printf "%.4f", v + 0.02 }')
{ ring_steps ring_gain_low "$band:$v_a"; ring_steps ring_gain_high "$band:$v_b"; } > gain.txt
result=$(awk -v t="$ring_target_hz" '
  NR == 1 { va = $2; fa = $3; ca = $4 } NR == 2 { vb = $2; fb = $3; cb = $4 }
  END { if (NR != 2 || !(fb > fa)) { print "the ring gains no frequency from vctrl (gain.txt)" > "/dev/stderr"; exit 1 }
        k = (fb - fa) / (vb - va); v = va + (t - fa) / k
        printf "%.4f %.6e %.6e\n", v, k, ca + (cb - ca) * (v - va) / (vb - va) }' gain.txt)
read -r vctrl kv ring_copy <<< "$result"
awk -v v="$vctrl" 'BEGIN { exit !(v >= 0.35 && v <= 0.80) }' ||
  { echo "lock vctrl $vctrl V lies outside the pump's window" >&2; exit 1; }

echo "band = $band"
echo "icp_code = $icp_code"
echo "lock_vctrl = $vctrl"
echo "kv_ring_mhz_per_v = $(awk -v k="$kv" 'BEGIN { printf "%.2f", k / 1e6 }')"
echo "kv_out_mhz_per_v = $(awk -v k="$kv" 'BEGIN { printf "%.2f", 3 * k / 1e6 }')"
echo "ring_copy_ua = $(awk -v c="$ring_copy" 'BEGIN { printf "%.3f", c * 1e6 }')"

# Pump deck
# A 600 ohm kit resistor stands in for the ring on the V-to-I's output (0.87 V at 1.45 mA).
# The copy does not depend on vring, and a running ring would set the time step.
# pump_deck NAME PERIODS DELAY_PS [FROM_PERIOD DELAY_PS]: the divider's delay after the
# reference, changed from the given period on
first_edge_ns=2
pump_deck() {
  local name=$1 periods=$2 delay=$3 from=${4:-$2} later=${5:-$3}
  local stop=$(( first_edge_ns + 10 * periods - 3 ))
  {
    echo "* pump and filter at lock, $periods reference periods"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include sg13g2_stdcell.spice"
    echo ".options method=trap"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"

    echo "* reference and divider"
    echo "vrefsrc refsrc 0 pulse(0 {vdd} ${first_edge_ns}n 50p 50p 4.95n 10n)"
    echo "rrefsrc refsrc refin 50"
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_4"
    echo "vdivsrc divsrc 0 $(awk -v first=$first_edge_ns -v n="$periods" -v d="$delay" -v k2="$from" -v d2="$later" '
      BEGIN { line = "pwl(0 0"
              for (k = 0; k < n; k++) {
                t = first + 10 * k + ((k < k2) ? d : d2) / 1000
                line = line sprintf(" %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t, t + 0.05, t + 1.85, t + 1.9) }
              print line ")" }')"
    echo "rdivsrc divsrc divin 50"
    echo "xdivbuf ckdiv divin vddl 0 sg13g2_buf_2"

    echo "* codes"
    tie icp 3 "$icp_code"
    echo "xtie_pre pre vddl 0 sg13g2_tielo"
    echo "xtie_en en vddl 0 sg13g2_tiehi"

    echo "* control path"
    echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
    echo "xpfd ref ckdiv up upb dn dnb vdd 0 pfd"
    echo "xcp up upb dn dnb iring_copy icp0 icp1 icp2 pre vpre pump_out vdd 0 cp"
    echo "vpump pump_out vctrl 0"
    echo "xlpf vctrl 0 lpf"
    echo "xvcmon vctrl ref ib_vc vc_hi vc_lo vdd 0 vcmon"
    echo "xvtoi vctrl ib_vtoi vring copy_out vdd 0 vtoi"
    echo "vcopy copy_out iring_copy 0"
    echo "xring_load vring 0 0 rppd w=10u l=22u"
    echo "* tail and peak detector bias inputs"
    echo "xload_tail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xload_pk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"

    echo "* top-level wire loads"
    for node in ref:10 ckdiv:5 up:3 upb:3 dn:3 dnb:3 vctrl:15 vring:10 iring_copy:5; do
      echo "cw_${node%%:*} ${node%%:*} 0 ${node#*:}f"
    done

    echo ".ic v(vctrl)=$vctrl v(xlpf.zero)=$vctrl"
    pfd_ic xpfd
    # At the default reltol trap rings through the switching in 50 ps steps and reads a
    # fraction of the charge and the ripple, so reltol is tightened to 1e-4.
    echo ".options reltol=1e-4"
    echo ".tran 10p ${stop}n 0 50p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.txt v(vctrl) i(vpump) i(vcopy) v(ref) v(ckdiv) v(xlpf.zero)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Locked phase
# The divider's phase with zero net charge a period, from the secant through five periods on
# the reference and five at 40 ps late.
shift_ps=40
charge_fc() {
  "$meas" mean "$1" --col 'i(vpump)' --from "$2e-9" --to "$(( $2 + 20 ))e-9" | awk '{ printf "%.6f", $3 * 10e-9 * 1e15 }'
}
pump_deck pump_search 10 0 5 $shift_ps
q_aligned=$(charge_fc pump_search.txt $(( first_edge_ns + 27 )))
q_late=$(charge_fc pump_search.txt $(( first_edge_ns + 77 )))
result=$(awk -v a="$q_aligned" -v b="$q_late" -v s=$shift_ps -v copy="$ring_copy" 'BEGIN {
  gain = (b - a) / s * 1e3
  if (!(gain > 0.1 * copy * 1e6 && gain < 1.5 * copy * 1e6)) {
    printf "the pump gives %.3f uA for the divider phase, against a copy current of %.2f uA\n", gain, copy * 1e6 > "/dev/stderr"; exit 1 }
  printf "%.3f %.4f\n", -a / gain * 1e3, gain }')
read -r lock_delay pump_gain <<< "$result"

# Ripple at lock, periods 6 and 7
from=$(( first_edge_ns + 57 ))
pump_deck pump_lock 8 "$lock_delay"
q_residual=$(charge_fc pump_lock.txt $from)
residual_ps=$(awk -v q="$q_residual" -v g="$pump_gain" 'BEGIN { printf "%.3f", q / g * 1e3 }')
awk -v r="$residual_ps" 'BEGIN { exit !(r < 5 && r > -5) }' ||
  { echo "the locked phase left $residual_ps ps of net charge a period" >&2; exit 1; }
"$meas" ripple pump_lock.txt --col 'v(vctrl)' --period 10e-9 --from "${from}e-9" --periods 2 \
  --kv "$(awk -v k="$kv" 'BEGIN { printf "%.6e", 3 * k }')" > ripple.txt
static=$("$meas" lock pump_lock.txt --ref 'v(ref)' --div 'v(ckdiv)' --level "$half" --last 2 --mean 2 |
  awk '$1 == "lock_mean_ps" { printf "%.2f", $3 }')
[ -n "$static" ] || { echo "no PFD edges to pair in pump_lock.txt" >&2; exit 1; }
copy=$("$meas" mean pump_lock.txt --col 'i(vcopy)' --from "${from}e-9" --to "$(( from + 20 ))e-9" | awk '{ print $3 }')

echo "lock_delay_ps = $lock_delay"
echo "pump_gain_ua = $pump_gain"
echo "aligned_charge_fc = $q_aligned"
echo "residual_offset_ps = $residual_ps"
echo "static_offset_ps = $static"
echo "copy_ua = $(awk -v c="$copy" 'BEGIN { printf "%.3f", c * 1e6 }')"
awk '$1 == "ripple_fundamental" { printf "ripple_fundamental_mv = %.6f\n", $3 * 1e3 }
     $1 == "ripple_pp" { printf "ripple_pp_mv = %.5f\n", $3 * 1e3 }
     $1 == "ripple_drift_per_period" { printf "ripple_drift_uv = %.3f\n", $3 * 1e6 }
     $1 == "spur_dbc" { printf "ref_spur_dbc = %.2f\n", $3; found = 1 }
     END { if (!found) { print "no spur_dbc in ripple.txt" > "/dev/stderr"; exit 1 } }' ripple.txt
report_cpu bench_cpu_minutes
