#!/usr/bin/env bash
# Closed loop from preset codes and vctrl with a reference phase step.
# "full": the whole transistor loop for 1.5 us (two to three CPU hours at tt).
# "lag": the whole transistor step run alone, with the reference 1 ns late.
# Otherwise the specification's two runs: the settling run with the behavioural
# oscillator and divider fitted at this corner around the transistor PFD, pump
# and filter, and the whole transistor loop started in lock with a 1 ns step.
mode=${1:-split}
source benches/lib.sh
source "$root/benches/presets.sh"

stop_ns=${AMELOK_STOP_NS:-1500}
pinned_ns=50
step_cycles_ns=240

# Loop deck: loop_deck NAME STOP_NS REF_DELAY_NS VCTRL BAND TANK [hold]
# "hold" pins vctrl with a bench source, so the pump cannot pull the ring while
# the reference is off and the divider's edges are those of the loop at its start
loop_deck() {
  local name=$1 stop=$2 delay=$3 vctrl=$4 band=$5 tank=$6 hold=${7:-}
  {
    deck_head "Amelok closed loop"
    # reltol 5e-3 moved the 12-cycle means by 2.7 ps at most, the counts and the correction
    # not at all, and cut the time points by 22 % (step run at tt against the default 1e-3)
    echo ".options reltol=5e-3"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"

    echo "* reference, 100 MHz, through a source impedance and a kit buffer"
    if [ "${clear_pfd:-0}" = 1 ]; then
      echo "* one pulse at 0.3 ns clears the PFD's down flip-flop, set at the operating point"
      echo "vrefsrc refsrc refclr pulse(0 {vdd} ${delay}n 50p 50p 4.95n 10n)"
      echo "vrefclr refclr 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0)"
    else
      echo "vrefsrc refsrc 0 pulse(0 {vdd} ${delay}n 50p 50p 4.95n 10n)"
    fi
    echo "rrefsrc refsrc refin 50"
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_4"

    echo "* MASH on ckdiv, its modulus to the divider through kit buffers"
    echo "vrstn rstn 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})"
    echo "aadc [ckdiv rstn] [ckdiv_d rstn_d] adc"
    echo "amash [ckdiv_d rstn_d] [d3 d2 d1 d0] mash"
    echo "adac [d3 d2 d1 d0] [q3 q2 q1 q0] dac"
    echo ".model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
    echo ".model mash d_cosim simulation=\"ivlng\" sim_args=[\"$root/build/rtl/mash_cosim.vvp\"] delay=10p"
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

    # Sparse from an operating point: KLU finds no operating point with these
    # initial conditions, and a start without one (uic) loses the charge on the filter
    if [ "$hold" = hold ]; then
      echo "vhold vctrl 0 $vctrl"
      echo ".ic v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
    elif [ "$hold" = release ]; then
      echo "* vctrl held by a bench source through the operating point, released 2 ps into the run"
      echo "vholdsrc holdsrc 0 $vctrl"
      echo "shold holdsrc vctrl release 0 holdsw"
      echo "vrelease release 0 pwl(0 1 1p 1 2p 0)"
      echo ".model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e15"
      echo ".ic v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
    elif [ "$hold" = conductance ]; then
      echo "* vctrl held by a 1 S behavioural conductance through the operating point, open after 1 ps"
      echo "bhold vctrl 0 i = time < 1e-12 ? v(vctrl) - $vctrl : 0"
      echo ".ic v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
    else
      echo ".ic v(vctrl)=$vctrl v(xdut.xlpf.zero)=$vctrl v(xdut.a)=0 v(xdut.an)={vdd}"
    fi
    pfd_ic xdut.xpfd
    echo ".tran 5p ${stop}n 0 10p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "rusage all"
    echo "wrdata $name.txt v(ref) v(ckdiv) v(vctrl) v(xdut.xlpf.zero) i(vdd) v(clkout) v(xdut.ckring) v(p3) v(p2) v(p1) v(p0)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# A closed-loop deck starts with vctrl set by .ic. Where ngspice finds no operating point
# that way (the step deck at the fast corner), vctrl is held through the operating point
# as in the pinned runs, which find one at every corner, and released 2 ps into the run;
# and the other way round (the tt step deck has no operating point with the hold). With the
# drawn combiner the tt step deck found none either way, and a behavioural conductance
# that holds vctrl only at the operating point found one. Which start succeeds follows no
# rule that we found: a source of 0 V added in series with the reference flips it.
# closed_deck NAME STOP_NS REF_DELAY_NS VCTRL BAND TANK
closed_deck() {
  local name=$1 start
  for start in ic release conductance; do
    if (loop_deck "$@" "$start"); then
      echo "${name}_start_$start = 1"
      return 0
    fi
    grep -q "operating point could not be simulated" "$name.log" || exit 1
    echo "no operating point for $name with the $start start" >&2
  done
  exit 1
}

# Divider edges of a pinned run with the reference held off: the first edge after
# 15 ns less LEAD_NS, folded into the first reference period, is the reference's
# delay. A negative lead puts the reference behind the divider.
reference_delay() {
  local file=$1 lead=$2 delay
  "$meas" edges "$file" --col 'v(ckdiv)' --level 0.6 --list > "${file%.txt}_edges.txt"
  delay=$(awk -v lead="$lead" '$1 ~ /^edge_[0-9]+_s$/ && $3 > 15e-9 { printf "%.4f", $3 * 1e9 - lead; exit }' "${file%.txt}_edges.txt")
  [ -n "$delay" ] || { echo "the divider gave no edge after 15 ns in $file" >&2; exit 1; }
  awk -v d="$delay" 'BEGIN { while (d > 12) d -= 10; while (d < 2) d += 10; printf "%.4f", d }'
}

# Phase error at the first reference edge after 15 ns, from the lock measurement's table,
# and the worst whole 12-cycle mean of the first 200 ns (the table's first 11 means are shorter)
start_error() {
  awk -v tag="$2" '!/^#/ { row++ }
       !/^#/ && $1 > 15e-9 && !found { print tag "start_error_ps = " $2; found = 1 }
       !/^#/ && row >= 12 && $1 <= 215e-9 { m = $3 < 0 ? -$3 : $3; if (m > worst) worst = m }
       END { if (!found) { print "no reference edge after 15 ns in " FILENAME > "/dev/stderr"; exit 1 }
             print tag "early_worst_mean_ps = " worst }' "$1"
}

# Run cost of one deck
run_cost() {
  awk -v tag="$2" '/Total analysis time/ { printf "%scpu_minutes = %.2f\n", tag, $NF / 60 }
       /Transient timepoints/ { print tag "time_steps = " $NF }' "$1"
}

# Ring frequency of the whole deck with vctrl pinned, counted after 20 ns
pinned_count() {
  local name=$1 vc=$2
  loop_deck "$name" $pinned_ns 1000 "$vc" "$band" "$tank_code" hold
  "$meas" freq "$name.txt" --col 'v(xdut.ckring)' --from 20e-9 --to ${pinned_ns}e-9 --level 0.6 | awk '{ print $3 }'
}

# The band search needs only the side of the target, so its runs are the short ones that the
# swing bench uses (15 periods from 12 ns, within 0.05 % of the long runs there). In the CI run
# of the long runs every band tried lay 0.7 % or more from the target, and the two nearest
# bands' distances differed by 0.3 % or more.
band=$(ring_run_from=12; ring_run_to=40; find_band)
icp_code=$(vvp -n "$root/build/rtl/icp_for_band.vvp" +band="$band")
vctrl=$(find_vctrl "$band")
result=$(choose_tank tank "$band" "$vctrl")
read -r tank_code tank_swing tank_left tank_right <<< "$result"
echo "preset_band = $band"
echo "preset_icp = $icp_code"
echo "preset_tank = $tank_code"
echo "tank_swing_mv = $tank_swing"
echo "tank_codes_below = $tank_left"
echo "tank_codes_above = $tank_right"
echo "ring_preset_vctrl = $vctrl"

# Preset from the whole deck's own pinned count. The ring runs' slope gives the
# first correction; later ones are secant steps. Three counts at most.
kv=$(awk -v f1="$(cat vc_a.fring)" -v f2="$(cat vc_b.fring)" 'BEGIN { printf "%.6e", (f2 - f1) / 0.25 }')
echo "ring_kv_mhz_per_v = $(awk -v k="$kv" 'BEGIN { print k / 1e6 }')"
v_last=$vctrl
f_last=$(pinned_count pinned_1 "$v_last")
pinned=pinned_1
for count in 2 3; do
  awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { e = f / t - 1; exit !(e > 1e-3 || e < -1e-3) }' || break
  v_next=$(awk -v v="$v_last" -v f="$f_last" -v k="$kv" -v t="$ring_target_hz" 'BEGIN { printf "%.5f", v + (t - f) / k }')
  f_next=$(pinned_count "pinned_$count" "$v_next")
  kv=$(awk -v v1="$v_last" -v v2="$v_next" -v f1="$f_last" -v f2="$f_next" -v k="$kv" \
    'BEGIN { d = v2 - v1; s = (d != 0) ? (f2 - f1) / d : k; printf "%.6e", (s > 0) ? s : k }')
  v_last=$v_next; f_last=$f_next; pinned=pinned_$count
done
vctrl=$v_last
# the pinned run starts from the same operating point as the closed-loop decks
clear_pfd=$("$meas" mean "$pinned.txt" --col 'v(ckdiv)' --from 0 --to 2e-12 | awk -v v="$SIGNOFF_VDD" '{ print ($3 > v / 2) ? 1 : 0 }')
echo "pfd_cleared = $clear_pfd"
echo "preset_vctrl = $vctrl"
echo "preset_counts = ${pinned#pinned_}"
echo "preset_fring_hz = $f_last"
echo "preset_residual_pct = $(awk -v f="$f_last" -v t="$ring_target_hz" 'BEGIN { printf "%.4f", (f / t - 1) * 100 }')"
run_cost "$pinned.log" pinned_

if [ "$mode" = full ]; then
  delay=$(reference_delay "$pinned.txt" 1.2)
  echo "ref_delay_ns = $delay"
  closed_deck loop $stop_ns "$delay" "$vctrl" "$band" "$tank_code"
  "$meas" lock loop.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
  start_error lock_error.txt ""
  window="--from $(( stop_ns - 500 ))e-9 --to ${stop_ns}e-9"
  "$meas" power loop.txt --v "$SIGNOFF_VDD" --i 'i(vdd)' $window
  "$meas" freq loop.txt --col 'v(clkout)' $window --level 0.6 | sed 's/^freq_hz/clkout_hz/'
  run_cost loop.log ""
  exit 0
fi

# Whole transistor run started in lock with a reference step of LEAD_NS (negative: a lag),
# at least 20 reference cycles after it: the divider's counts against the MASH's word,
# the correction on the filter's zero node, and the supply power
step_run() {
  local name=$1 lead=$2 tag=$3 delay start v_start v_end
  delay=$(reference_delay "$pinned.txt" "$lead")
  echo "${tag}ref_delay_ns = $delay"
  closed_deck "$name" $step_cycles_ns "$delay" "$vctrl" "$band" "$tank_code"
  "$meas" count "$name.txt" --clk 'v(xdut.ckring)' --div 'v(ckdiv)' --level 0.6 --word 'v(p3),v(p2),v(p1),v(p0)' \
    --moduli "${name}_moduli.txt" | sed "s/^/${tag}/"
  "$meas" lock "$name.txt" --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 20 --mean 12 --out "${name}_lock.txt" > /dev/null
  start_error "${name}_lock.txt" "$tag"
  start=$(awk -v d="$delay" 'BEGIN { while (d < 15) d += 10; printf "%.4e", d * 1e-9 }')
  v_start=$("$meas" mean "$name.txt" --col 'v(xdut.xlpf.zero)' --from "$start" --to "$(awk -v s="$start" 'BEGIN { print s + 1e-9 }')" | awk '{ print $3 }')
  v_end=$("$meas" mean "$name.txt" --col 'v(xdut.xlpf.zero)' --from $(( step_cycles_ns - 1 ))e-9 --to ${step_cycles_ns}e-9 | awk '{ print $3 }')
  echo "${tag}correction_mv = $(awk -v a="$v_start" -v b="$v_end" 'BEGIN { print (b - a) * 1e3 }')"
  # the step run's power is the power row's figure
  "$meas" power "$name.txt" --v "$SIGNOFF_VDD" --i 'i(vdd)' --from 100e-9 --to ${step_cycles_ns}e-9 |
    sed "s/^/${tag#step_}/"
  run_cost "$name.log" "$tag"
}

if [ "$mode" = lag ]; then
  step_run lag -1.0 lag_
  exit 0
fi

# The model's parameters at this corner, characterised in a folder of their own while
# the settling and step runs go on
mkdir -p characterise
(cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/characterise" AMELOK_PARAMS_ONLY=1 bash benches/model.sh) \
  > characterise.log 2>&1 &
characterise_pid=$!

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
    echo ".model divider d_cosim simulation=\"ivlng\" sim_args=[\"$root/build/rtl/divider_model.vvp\"] delay=10p"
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
settle_deck settle_first 30 1000 hold
delay=$(reference_delay settle_first.txt 1.2)
echo "settle_ref_delay_ns = $delay"
settle_deck settle $stop_ns "$delay" > settle_run.log 2>&1 &
settle_pid=$!

step_run step 1.0 step_

wait "$settle_pid" || { echo "the settling run failed (see $SIGNOFF_DIR/settle_run.log)" >&2; tail -5 settle_run.log >&2; exit 1; }
"$meas" lock settle.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
start_error lock_error.txt settle_
run_cost settle.log settle_

# The model from the same start: the step run's moduli from its first divider edge, the
# reference's delay after that edge, and the ring at the whole deck's pinned count.
# model_error_pct is the largest difference of the two 12-cycle means as a share of the 1 ns step.
wait "$characterise_pid" || { echo "the characterisation failed (see $SIGNOFF_DIR/characterise.log)" >&2; tail -5 characterise.log >&2; exit 1; }
# Edges after 1.5 ns leave out the pulse that clears the PFD.
first_edge() { "$meas" edges step.txt --col "$1" --level 0.6 --from 1.5e-9 | awk '$1 == "edges_first_s" { print $3 }'; }
model_delay=$(awk -v r="$(first_edge 'v(ref)')" -v d="$(first_edge 'v(ckdiv)')" 'BEGIN { printf "%.6e", r - d }')
# the model's divider runs ahead of its last reference edges, so it needs two periods more
# than it compares
cycles=$(( $(awk '!/^#/ && $1 > 1.5e-9' step_lock.txt | wc -l) - 2 ))
# A model that cannot run leaves model_error_pct unprinted, so that row fails as not
# measured while the transistor figures above still stand
# The model starts at that divider edge from the filter's zero-node voltage there (the
# pulse that clears the PFD has moved it), its ring moved from the pinned count by Kv.
first_div=$(first_edge 'v(ckdiv)')
model_vctrl=$("$meas" mean step.txt --col 'v(xdut.xlpf.zero)' --from "$first_div" --to "$(awk -v t="$first_div" 'BEGIN { print t + 1e-11 }')" | awk '{ printf "%.6f", $3 }')
model_fring=$(awk -v f="$f_last" -v k="$kv" -v v="$model_vctrl" -v v0="$vctrl" 'BEGIN { printf "%.6e", f + k * (v - v0) }')
echo "model_start_vctrl = $model_vctrl"
if "$root/build/bin/amelok-model" step characterise/params.txt --band "$band" --icp "$icp_code" --vctrl "$model_vctrl" \
     --fring "$model_fring" --delay-s "$model_delay" --moduli step_moduli.txt --cycles "$cycles" \
     --out model_lock.txt > model_step.log 2>&1; then
  "$meas" compare step_lock.txt --from 1.5e-9 --with model_lock.txt --step-ps 1000 |
    sed 's/^compare_error_pct/model_error_pct/; s/^compare_/model_compare_/'
else
  echo "the model's step run failed (see $SIGNOFF_DIR/model_step.log): model_error_pct is not measured" >&2
  tail -3 model_step.log >&2
fi
