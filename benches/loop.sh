#!/usr/bin/env bash
# Closed loop from preset codes, started from the whole deck's pinned end state.
# "full": the whole transistor loop for 1.5 us (two to three CPU hours at tt).
# Otherwise the specification's runs: the settling run with the behavioural oscillator and
# divider fitted at this corner around the transistor PFD, pump and filter, and two whole
# transistor runs with the reference 1 ns early and 1 ns late, compared with the model.
mode=${1:-split}

# The preset's tank code. The loop needs a code that the tank follows near the middle of its
# lock range, not the trim's whole search, so the code nearest the free-running prediction is
# run and, if it does not follow, the bench steps one code at a time toward the side that the
# verdict gives. Prints 'code swing_mv runs lowest highest', the last two being the predicted
# lock range's end codes.
# At tt this kept code 6 (820.3 mV) on one verdict run in 2.06 CPU minutes, where the trim's
# search kept code 7 (819.4 mV) after five runs in 6.93, and at slow code 2 (580.3 mV) in 2.32
# against code 7 (390.7 mV) in 8.42 (signoff sim on commits 0123cc6 and cde72ae).
# The verdict runs start from the ring's settled state and read 15 to 50 ns, as in the swing
# bench, in place of 90 ns runs from the ring's operating point read from 25 ns. The CI run of
# commit 4d49cfe kept codes 6, 2 and 10 at tt, slow and fast on one 90 ns run each, every one
# within 0.0004 cycle of the ring, far inside the 0.1 cycle that a verdict allows. From the
# settled ring at that run's band 16 and 0.5627 V, code 6 at tt followed within 0.0019 cycle
# (821.9 mV against 821.0) in 102 CPU seconds with the free-running tank and the ring state,
# beside other work (a script of ring_state and tank_verdict, before commit).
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
    result=$(tank_verdict "tank_code$code" "$band" "$vc" "$code" 50 15 50 16)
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

# Test of preset_tank_code on set verdicts; exits non-zero on a failure
test_preset_tank_code() {
  local dir got
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' RETURN
  ring_target_hz=533.333e6
  # stand-ins: the prediction and each code's verdict come from the test's own lists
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

if [ "$mode" = test ]; then
  set -euo pipefail
  shopt -s inherit_errexit
  test_preset_tank_code
  exit 0
fi

source benches/lib.sh
source "$root/benches/presets.sh"
tank_run() {
  settled_tank_run "$@"
}

# d_cosim's Icarus loses a sim_args path of about 50 characters or more (the settling run's
# divider gave no edge from a clone under /tmp/tmp.XXXXXXXXXX), so the decks name the
# compiled logic by a link in the run folder
ln -sf "$root/build/rtl/mash_cosim.vvp" "$root/build/rtl/divider_model.vvp" .

# The settling run keeps its whole 1.5 us, since its 12-cycle mean has not flattened earlier.
# At tt it went from -115 ps at 470 ns to -63 ps at 1.03 us and -39 ps at 1.43 us.
stop_ns=${AMELOK_STOP_NS:-1500}
# The pinned count runs from 14 to 20 ns. At tt and the same vctrl it read 533.409 MHz against
# 533.388 MHz from 20 to 50 ns of a 50 ns run (+0.004 %), where a count from 8 ns read
# 533.791 MHz (+0.075 %), because the ring and its bias are still settling then.
pinned_ns=20
pinned_count_from_ns=14
step_ps=1000
# reference cycles after the step, so that a whole 12-cycle mean exists
step_cycles=12

# Loop deck: loop_deck NAME STOP_NS REF_DELAY_NS VCTRL BAND TANK START [MAX_STEP_PS]
# START "pinned" holds vctrl with a bench source from an operating point, and writes every
# node voltage at the end to NAME_state.ic. Any other START is such a file, which the deck
# loads on its nodes by .ic, the PFD and its drivers cleared (state_ic).
loop_deck() {
  local name=$1 stop=$2 delay=$3 vctrl=$4 band=$5 tank=$6 start=$7 max_step=${8:-10}
  {
    deck_head "Amelok closed loop"
    # reltol 5e-3 moved the 12-cycle means by 2.7 ps at most, the counts and the correction
    # not at all, and cut the time points by 22 % (step run at tt against the default 1e-3)
    echo ".options reltol=5e-3"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"

    echo "* reference, 100 MHz, through a source impedance and a kit buffer"
    echo "vrefsrc refsrc 0 pulse(0 {vdd} ${delay}n 50p 50p 4.95n 10n)"
    echo "rrefsrc refsrc refin 50"
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_4"

    echo "* MASH on ckdiv, its modulus to the divider through kit buffers"
    echo "vrstn rstn 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})"
    echo "aadc [ckdiv rstn] [ckdiv_d rstn_d] adc"
    echo "amash [ckdiv_d rstn_d] [d3 d2 d1 d0] mash"
    echo "adac [d3 d2 d1 d0] [q3 q2 q1 q0] dac"
    echo ".model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
    echo ".model mash d_cosim simulation=\"ivlng\" sim_args=[\"mash_cosim.vvp\"] delay=10p"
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
    echo "* the logic's tank counter input"
    echo "xtankff qtank cktank vddl vddl vddl 0 sg13g2_dfrbpq_1"

    if [ "$start" = pinned ]; then
      echo "vhold vctrl 0 $vctrl"
      echo ".ic v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
      divider_ic
      pfd_ic xdut.xpfd
    else
      state_ic "$start"
    fi
    echo ".tran 5p ${stop}n 0 ${max_step}p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "rusage all"
    echo "wrdata $name.txt v(ref) v(ckdiv) v(vctrl) v(xdut.xlpf.zero) i(v.xdut.vpump) i(vdd) v(clkout) v(xdut.ckring) v(p3) v(p2) v(p1) v(p0)"
    [ "$start" != pinned ] || echo "wrnodev ${name}_state.ic"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  [ "$start" != pinned ] || [ -s "${name}_state.ic" ] || { echo "$name wrote no end state" >&2; exit 1; }
}

# Every divider cell's flops in one consistent state (A, B and M low, the second stages
# precharged), so that the pinned run's operating point does not have to find one. Without
# it the whole deck finds no operating point at tt with the divider cell whose clocked PMOS
# sits next to the latch node, nor at fast with either cell.
divider_ic() {
  local cell prefix line=".ic"
  for cell in xcell0 xcell1 xcell2; do
    prefix=xdut.xmmd.$cell
    line="$line v($prefix.ya)={vdd} v($prefix.yb)={vdd} v($prefix.ym)={vdd} v($prefix.ab)={vdd} v($prefix.bb)={vdd}"
    line="$line v($prefix.mb)={vdd} v($prefix.xa)=0 v($prefix.xa1)=0 v($prefix.xb)={vdd} v($prefix.xm)={vdd} v($prefix.xm1)={vdd}"
  done
  echo "$line"
}

# The pinned run's end state on every node but the coil's and the MASH's bridge outputs, with
# the PFD and its drivers cleared. The state is loaded without uic: the operating point holds
# every listed node at its value and solves only the devices' internal nodes, which wrnodev
# does not write. With uic the kit's OSDI transistors start from internal nodes at zero, and
# the probe deck at tt moved vctrl by 57 mV and drew 1.6 A from the supply within 50 fs.
# The coil is left free because an operating point with both ends of an inductor held apart
# has no solution. The tank therefore starts from rest (at tt the output toggles from 0.8 ns).
# The bridge outputs follow the MASH, which restarts from its reset in every deck.
state_ic() {
  cleared_ic > cleared.ic
  echo "* the pinned run's end state, the PFD and its drivers cleared"
  awk 'NR == FNR { if ($1 == ".ic") { sub(/=.*/, "", $2); cleared[$2] = 1 }; next }
       $1 == ".ic" && !($2 in cleared) && $2 !~ /^v\(xdut\.(n1\)|n2\)|xcoil\.)/ && $2 !~ /^v\(q[0-3]\)$/' cleared.ic "$1"
  cat cleared.ic
}

# One .ic line a node: the PFD's flip-flops cleared as pfd_ic sets them, and the pump's
# drivers at rest to match
cleared_ic() {
  pfd_ic xdut.xpfd | tr -s ' ' '\n' | grep '^v(' | sed 's/^/.ic /'
  echo ".ic v(xdut.up)=0"
  echo ".ic v(xdut.dn)=0"
  echo ".ic v(xdut.upb)={vdd}"
  echo ".ic v(xdut.dnb)={vdd}"
  echo ".ic v(xdut.xpfd.xbup.net1)={vdd}"
  echo ".ic v(xdut.xpfd.xbdn.net1)={vdd}"
  echo ".ic v(xdut.xpfd.xbupb.net1)=0"
  echo ".ic v(xdut.xpfd.xbdnb.net1)=0"
}

# Phase error at the first reference edge after FROM_S, from the lock measurement's table,
# and the worst whole 12-cycle mean of the first 200 ns (the table's first 11 means are shorter)
start_error() {
  awk -v tag="$2" -v from="$3" '!/^#/ { row++ }
       !/^#/ && $1 > from && !found { print tag "start_error_ps = " $2; found = 1 }
       !/^#/ && row >= 12 && $1 <= 215e-9 { m = $3 < 0 ? -$3 : $3; if (m > worst) worst = m }
       END { if (!found) { print "no reference edge after " from " s in " FILENAME > "/dev/stderr"; exit 1 }
             print tag "early_worst_mean_ps = " worst }' "$1"
}

# Run cost of one deck
run_cost() {
  awk -v tag="$2" '/Total analysis time/ { printf "%scpu_minutes = %.2f\n", tag, $NF / 60; found = 1 }
       /Transient timepoints/ { print tag "time_steps = " $NF }
       END { if (!found) { print "no analysis time in " FILENAME > "/dev/stderr"; exit 1 } }' "$1"
}

# Ring frequency of the whole deck with vctrl pinned, counted once the ring has started
pinned_count() {
  local name=$1 vc=$2
  loop_deck "$name" $pinned_ns 1000 "$vc" "$band" "$tank_code" pinned
  "$meas" freq "$name.txt" --col 'v(xdut.ckring)' --from ${pinned_count_from_ns}e-9 --to ${pinned_ns}e-9 --level 0.6 |
    awk '{ print $3 }'
}

# The divider's first rising edge after the pinned run's end, from a closed deck loaded with
# that state and the reference held off for one divider period of the slowest modulus
first_divider_edge() {
  local state=$1 bound
  bound=$(awk -v f="$f_last" 'BEGIN { printf "%.2f", 7.5 / f * 1e9 + 0.5 }')
  loop_deck probe "$bound" 1000 "$vctrl" "$band" "$tank_code" "$state"
  "$meas" edges probe.txt --col 'v(ckdiv)' --level 0.6 | awk '$1 == "edges_first_s" { printf "%.5f", $3 * 1e9 }'
}

# The band search needs only the side of the target, so it takes the swing bench's short ring
# runs, 26 ns counted from 14 ns. It kept band 16 at tt and 11 at slow as the 40 ns runs
# counted from 12 ns did, and 24 at fast as in the CI run of commit aa17a2b.
# The vctrl search stays on 80 ns runs counted from 20 ns, since the settling run's lock
# error follows the preset's residual. On the short runs the ring's vctrl moved by -0.1 mV at
# tt and -0.4 mV at slow, preset_residual_pct from 0.0142 to 0.0071 and from 0.0513 to
# 0.0337, and lock_error_ps from 29.37 to 26.44 and from 26.70 to 17.26 (signoff sim on
# commits cde72ae and 0123cc6).
band=$(ring_run_from=14; ring_run_to=26; find_band)
icp_code=$(vvp -n "$root/build/rtl/icp_for_band.vvp" +band="$band")
vctrl=$(ring_run_from=20; ring_run_to=80; find_vctrl "$band")

# The model's parameters at this corner, characterised in a folder of their own while the
# tank search and the pinned counts run. Its subshell notes its own CPU, since the bench's
# count takes in a background job whenever the shell reaps it.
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

# Preset from the whole deck's own pinned count. The ring runs' slope gives the
# first correction; later ones are secant steps. Three counts at most.
kv=$(awk -v f1="$(cat vc_a.fring)" -v f2="$(cat vc_b.fring)" 'BEGIN { printf "%.6e", (f2 - f1) / 0.25 }')
echo "ring_kv_mhz_per_v = $(awk -v k="$kv" 'BEGIN { print k / 1e6 }')"
v_last=$vctrl
f_last=$(pinned_count pinned_1 "$v_last")
pinned=pinned_1
run_cost pinned_1.log pinned_1_
for count in 2 3; do
  awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { e = f / t - 1; exit !(e > 1e-3 || e < -1e-3) }' || break
  v_next=$(awk -v v="$v_last" -v f="$f_last" -v k="$kv" -v t="$ring_target_hz" 'BEGIN { printf "%.5f", v + (t - f) / k }')
  f_next=$(pinned_count "pinned_$count" "$v_next")
  run_cost "pinned_$count.log" "pinned_${count}_"
  kv=$(awk -v v1="$v_last" -v v2="$v_next" -v f1="$f_last" -v f2="$f_next" -v k="$kv" \
    'BEGIN { d = v2 - v1; s = (d != 0) ? (f2 - f1) / d : k; printf "%.6e", (s > 0) ? s : k }')
  v_last=$v_next; f_last=$f_next; pinned=pinned_$count
done
vctrl=$v_last
state=${pinned}_state.ic
echo "preset_vctrl = $vctrl"
echo "preset_counts = ${pinned#pinned_}"
echo "preset_fring_hz = $f_last"
echo "preset_residual_pct = $(awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", (f / t - 1) * 100 }')"

# The reference is placed against the divider's first edge after the state was written. An
# edge within 1.2 ns of that instant leaves no room for the leading reference, so the pinned
# run is then made 3 ns longer, which moves the instant past that edge.
probe_divider() {
  div_first_ns=$(first_divider_edge "$state")
  [ -n "$div_first_ns" ] || { echo "the divider gave no edge in the probe run (see $SIGNOFF_DIR/probe.log)" >&2; exit 1; }
  run_cost probe.log "$1"
}
probe_divider probe_
if awk -v d="$div_first_ns" 'BEGIN { exit !(d < 1.2) }'; then
  echo "divider_early_edge_ns = $div_first_ns"
  loop_deck pinned_later $((pinned_ns + 3)) 1000 "$vctrl" "$band" "$tank_code" pinned
  run_cost pinned_later.log pinned_later_
  state=pinned_later_state.ic
  probe_divider probe_later_
fi
echo "divider_first_edge_ns = $div_first_ns"

if [ "$mode" = full ]; then
  delay=$(awk -v d="$div_first_ns" 'BEGIN { printf "%.4f", d - 1.2 }')
  echo "ref_delay_ns = $delay"
  loop_deck loop $stop_ns "$delay" "$vctrl" "$band" "$tank_code" "$state"
  "$meas" lock loop.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
  start_error lock_error.txt "" 0
  window="--from $(( stop_ns - 500 ))e-9 --to ${stop_ns}e-9"
  "$meas" power loop.txt --v "$SIGNOFF_VDD" --i 'i(vdd)' $window
  "$meas" freq loop.txt --col 'v(clkout)' $window --level 0.6 | sed 's/^freq_hz/clkout_hz/'
  run_cost loop.log ""
  report_cpu bench_cpu_minutes
  exit 0
fi

# Both step runs hold 14 reference edges from the step, so that the model, whose divider runs
# two periods ahead of its reference, still compares a whole 12-cycle mean
step_stop_ns=$(awk -v d="$div_first_ns" -v s=$step_ps -v n=$step_cycles 'BEGIN { printf "%d", d + s / 1000 + (n + 1) * 10 + 3.999 }')
echo "step_stop_ns = $step_stop_ns"

# Whole transistor run from the pinned state with the reference LEAD_PS ahead of the divider's
# first edge (negative: behind it)
# The step runs take a 12.5 ps maximum step. The lead and lag decks of a signoff sim at tt on
# commit cde72ae, rerun with it, moved the 12-cycle means by 2.3 ps at most against 10 ps,
# kept the counts and charge signs, moved the correction from 2.466304 to 2.466620 mV and
# took 13 % fewer Newton iterations (53,511 to 46,266 in the lead run). Run side by side, the
# lead deck took 345 CPU seconds against 397 at 10 ps. 20 ps moved the means by up to 12 ps.
step_max_ps=12.5
step_deck() {
  local name=$1 lead=$2 delay
  delay=$(awk -v d="$div_first_ns" -v l="$lead" 'BEGIN { printf "%.4f", d - l / 1000 }')
  loop_deck "$name" "$step_stop_ns" "$delay" "$vctrl" "$band" "$tank_code" "$state" "$step_max_ps"
}
# the characterisation's two runs end before the three below start
wait "$characterise_pid" || { echo "the characterisation failed (see $SIGNOFF_DIR/characterise.log)" >&2; tail -5 characterise.log >&2; exit 1; }
cat characterise_cpu.txt
(step_deck step $step_ps) > step_run.log 2>&1 &
step_pid=$!
(step_deck lag -$step_ps) > lag_run.log 2>&1 &
lag_pid=$!

# Settling run: the oscillator fitted at this corner, running at the whole deck's pinned count
icopy=$(value icopy vc_c.log)
echo "settle_kv_mhz_per_v = $(awk -v k="$kv" 'BEGIN { print k / 1e6 }')"
echo "settle_icopy_ua = $(awk -v i="$icopy" 'BEGIN { print i * 1e6 }')"
settle_deck() {
  local name=$1 stop=$2 delay=$3 hold=${4:-}
  {
    echo "* Amelok settling run, behavioural oscillator and divider"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include sg13g2_stdcell.spice"
    echo ".options method=trap"
    echo ".param fring=$f_last kv=$kv vlock=$vctrl icopy=$icopy vctrl0=$vctrl delay=${delay}n"
    echo ".model divider d_cosim simulation=\"ivlng\" sim_args=[\"divider_model.vvp\"] delay=10p"
    echo ".include $root/benches/behav/settle.spice"
    tie icp 3 "$icp_code"
    pfd_ic xpfd
    [ -z "$hold" ] || echo "vhold vctrl 0 $vctrl"
    echo ".tran 10p ${stop}n 0 20p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "rusage all"
    echo "wrdata $name.txt v(ref) v(ckdiv) v(vctrl)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}
# Its reference against a divider edge after 15 ns of a short run with the reference off
settle_deck settle_first 30 1000 hold
"$meas" edges settle_first.txt --col 'v(ckdiv)' --level 0.6 --list > settle_first_edges.txt
delay=$(awk '$1 ~ /^edge_[0-9]+_s$/ && $3 > 15e-9 { d = $3 * 1e9 - 1.2; while (d > 12) d -= 10; while (d < 2) d += 10
                                                     printf "%.4f", d; exit }' settle_first_edges.txt)
[ -n "$delay" ] || { echo "the settling run's divider gave no edge after 15 ns" >&2; exit 1; }
echo "settle_ref_delay_ns = $delay"
settle_deck settle $stop_ns "$delay" > settle_run.log 2>&1 &
settle_pid=$!

# A background run's failure fails the bench, with its messages
finish() {
  local pid=$1 name=$2
  wait "$pid" || { echo "the $name run failed (see $SIGNOFF_DIR/${name}_run.log)" >&2; tail -5 "${name}_run.log" >&2; exit 1; }
}
finish "$settle_pid" settle
"$meas" lock settle.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
start_error lock_error.txt settle_ 15e-9
run_cost settle.log settle_

# Zero-node change from V0 to the step_cycles-th reference edge of an error table: zero_change TABLE V0 NAME
zero_change() {
  awk -v v0="$2" -v n=$step_cycles -v name="$3" '!/^#/ && ++row == n { printf "%s = %.6f\n", name, ($4 - v0) * 1e3; found = 1 }
       END { if (!found) { print "fewer than " n " reference edges in " FILENAME > "/dev/stderr"; exit 1 } }' "$1"
}

# Step run figures: divider periods against the MASH's word, the errors with the zero node at
# each reference edge, its change from the start to the 12th reference edge, and each cycle's
# pump charge against its error
step_figures() {
  local name=$1 tag=$2 v_start
  "$meas" count "$name.txt" --clk 'v(xdut.ckring)' --div 'v(ckdiv)' --level 0.6 --word 'v(p3),v(p2),v(p1),v(p0)' \
    --moduli "${name}_moduli.txt" | sed "s/^/${tag}/"
  "$meas" lock "$name.txt" --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last $step_cycles --mean 12 \
    --zero 'v(xdut.xlpf.zero)' --out "${name}_lock.txt" > /dev/null
  start_error "${name}_lock.txt" "$tag" 0
  v_start=$("$meas" mean "$name.txt" --col 'v(xdut.xlpf.zero)' --from 0 --to 1e-12 | awk '{ print $3 }')
  zero_change "${name}_lock.txt" "$v_start" "${tag}zero_change_mv"
  "$meas" charge "$name.txt" --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --i 'i(v.xdut.vpump)' --min-error-ps 100 \
    --out "${name}_charge.txt" | sed "s/^/${tag}/"
  run_cost "$name.log" "$tag"
}
finish "$step_pid" step
finish "$lag_pid" lag
step_figures step step_ | tee step_figures.txt
step_figures lag lag_ | tee lag_figures.txt
# the lead run's power is the power row's figure
"$meas" power step.txt --v "$SIGNOFF_VDD" --i 'i(vdd)' --from 100e-9 --to ${step_stop_ns}e-9
lead_change=$(value step_zero_change_mv step_figures.txt)
lag_change=$(value lag_zero_change_mv lag_figures.txt)
echo "correction_mv = $(awk -v a="$lead_change" -v b="$lag_change" 'BEGIN { printf "%.6f", a - b }')"
echo "charge_sign_misses = $(( $(value step_charge_sign_misses step_figures.txt) + $(value lag_charge_sign_misses lag_figures.txt) ))"

# The model from each run's start: its first divider edge (or the leading reference edge
# before it), the zero node's voltage there, the ring at the whole deck's pinned count moved
# by Kv, the reference's delay after that edge and the run's own moduli. Its divider runs
# ahead of its last reference edges, so it needs two periods more than it compares.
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
  zero_change "${name}_model.txt" "$zero" "${tag}model_zero_change_mv"
  "$meas" compare "${name}_lock.txt" --with "${name}_model.txt" --step-ps $step_ps --zero | sed "s/^compare_/${tag}compare_/"
}
# A model that cannot run leaves model_error_pct unprinted, so that row fails as not measured
# while the transistor figures above still stand
if model_step step step_ > step_model_figures.txt && model_step lag lag_ > lag_model_figures.txt; then
  cat step_model_figures.txt lag_model_figures.txt
  lead_model=$(value step_model_zero_change_mv step_model_figures.txt)
  lag_model=$(value lag_model_zero_change_mv lag_model_figures.txt)
  echo "model_correction_mv = $(awk -v a="$lead_model" -v b="$lag_model" 'BEGIN { printf "%.6f", a - b }')"
  cat step_model_figures.txt lag_model_figures.txt | awk '$1 ~ /_compare_(mean|zero)_pct$/ { if ($3 > worst) worst = $3; n++ }
    END { if (n != 4) { print "model scores missing" > "/dev/stderr"; exit 1 } printf "model_error_pct = %.4f\n", worst }'
fi
report_cpu bench_cpu_minutes
