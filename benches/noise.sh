#!/usr/bin/env bash
# Noise entries for the model at the corner: bash benches/noise.sh PARAMS
set -euo pipefail
shopt -s inherit_errexit

noise_params=$(realpath "${1:?usage: noise.sh PARAMS}")
: "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
if grep -q "^noise_" "$noise_params"; then
  echo "noise: $noise_params has noise entries already" >&2
  exit 1
fi
if ! declare -F deck_head > /dev/null; then
  cd "$(dirname "${BASH_SOURCE[0]}")/.."
  source benches/lib.sh
fi
noise_py="python3 $root/benches/noise/ring.py"

# One entry of the parameter file, its values on one line
noise_param() {
  awk -v k="$1" '{ sub(/#.*/, "") } $1 == k && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; found = 1 }
                 END { exit !found }' "$noise_params" || { echo "noise: no $1 in $noise_params" >&2; exit 1; }
}

# Ring, buffers, V-to-I and bias, one copy a suffix, with the top level's ring-node loads
noise_ring_copy() {
  local s=$1 band=$2 vc=$3 bit node
  echo "vdd$s vdd$s 0 {vdd}"
  echo "vctrl$s vctrl$s 0 $vc"
  for bit in 0 1 2 3 4; do
    echo "vband$bit$s bandsrc$bit$s 0 {vdd*$(( (band >> bit) & 1 ))}"
    echo "rband$bit$s bandsrc$bit$s band$bit$s 1k"
  done
  echo "xen$s en$s vdd$s 0 sg13g2_tiehi"
  echo "xbias$s en$s vpre$s ib_vtoi$s ib_tail$s ib_pk$s ib_vc$s vdd$s 0 bias"
  echo "xvtoi$s vctrl$s ib_vtoi$s vring$s copy$s vdd$s 0 vtoi"
  echo "xring$s vring$s band0$s band1$s band2$s band3$s band4$s a$s b$s c$s an$s bn$s cn$s 0 ring"
  echo "xringbuf$s a$s b$s c$s an$s bn$s cn$s ph0$s ph1$s ph2$s ph3$s ph4$s ph5$s ckring$s vdd$s 0 ringbuf"
  echo "xmcopy$s copy$s copy$s 0 0 sg13_lv_nmos w=4u l=1u"
  echo "xmtail$s ib_tail$s ib_tail$s 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmpk$s ib_pk$s ib_pk$s 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmvc$s ib_vc$s ib_vc$s 0 0 sg13_lv_nmos w=2u l=1u"
  for node in 0 1 2 3 4 5; do echo "cph$node$s ph$node$s 0 70f"; done
  for node in a b c an bn cn; do echo "cw$node$s $node$s 0 3f"; done
  echo "cwvring$s vring$s 0 10f"
  echo "cck$s ckring$s 0 20f"
  echo ".ic v(a$s)=0 v(an$s)={vdd}"
}

# A PWL of triangular charge kicks: noise_kick_pwl KICKS_FILE KIND CHARGE
# The kicks are 20 ps wide, short against the ring's 1.9 ns period.
noise_kick_pwl() {
  awk -v kind="$2" -v q="$3" 'BEGIN { print "pwl(0 0" }
    $1 == kind { t = $2; peak = q / 10e-12; printf "+ %.9e 0 %.9e %.6e %.9e 0\n", t - 10e-12, t, peak, t + 10e-12 }
    END { print "+ )" }' "$1"
}

# .noise of the current through a meter at a held node, written as PREFIX.txt:
# noise_meter_spectrum PREFIX SOURCE STOP_HZ
noise_meter_spectrum() {
  echo ".options sparse"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set sqrnoise"
  echo "noise v(sense) $2 dec 10 1k $3"
  echo "setplot noise1"
  echo "wrdata $1.txt onoise_spectrum"
  echo ".endc"
  echo ".end"
}

# Bias and the V-to-I at vctrl 0.575 V, its output on node RAIL: noise_vtoi_fixture RAIL
noise_vtoi_fixture() {
  echo "vdd vdd 0 {vdd}"
  echo "vddl vddl 0 {vdd}"
  echo "vctrlin vctrlin 0 0.575"
  echo "xen en vddl 0 sg13g2_tiehi"
  echo "xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias"
  echo "xvtoi vctrlin ib_vtoi $1 iring_copy vdd 0 vtoi"
  echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"
}

# Edge noise at a clock output, referred to its input
# noise_edge NAME INPUT EDGE CIRCUIT: EDGE (rise or fall) is the input edge that makes out
# rise, and CIRCUIT runs from node INPUT to node out with its load
noise_edge() {
  local name=$1 input=$2 edge=$3 circuit=$4
  {
    deck_head "$name: output edge into its load"
    echo "vdd vdd 0 {vdd}"
    echo "vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 1n 10n)"
    echo "rsrc src $input 50"
    echo "$circuit"
    echo ".tran 5p 3n"
    echo ".control"
    echo "run"
    echo "meas tran t50 when v(out)={0.5*vdd} rise=1"
    echo "meas tran u20 when v($input)={0.2*vdd} $edge=1"
    echo "meas tran u40 when v($input)={0.4*vdd} $edge=1"
    echo "meas tran u60 when v($input)={0.6*vdd} $edge=1"
    echo "meas tran u80 when v($input)={0.8*vdd} $edge=1"
    echo "let slope = abs(0.2*$SIGNOFF_VDD/(u60 - u40))"
    echo "let edge = abs(u80 - u20)"
    echo "echo \"slope = \$&slope\""
    echo "echo \"edge = \$&edge\""
    echo "echo \"out_rise = \$&t50\""
    echo ".endc"
    echo ".end"
  } > "${name}_edge.sp"
  spice "${name}_edge"
  {
    deck_head "$name: output noise with the input at the switching point"
    echo "vdd vdd 0 {vdd}"
    echo "vin $input 0 dc 0 ac 1"
    echo "$circuit"
    echo ".options sparse"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set sqrnoise"
    echo "dc vin 0 $SIGNOFF_VDD 2m"
    echo "meas dc vcoarse when v(out)={0.5*vdd} cross=1"
    echo "let low = vcoarse - 2m"
    echo "let high = vcoarse + 2m"
    echo "dc vin \$&low \$&high 5u"
    echo "meas dc vth when v(out)={0.5*vdd} cross=1"
    echo "echo \"vth = \$&vth\""
    echo "alter vin dc = \$&vth"
    echo "op"
    echo "let vout = v(out)"
    echo "echo \"vout = \$&vout\""
    echo "destroy all"
    echo "noise v(out) vin dec 10 1k 100g"
    echo "setplot noise1"
    echo "wrdata ${name}_spectrum.txt inoise_spectrum onoise_spectrum"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
  # the held input must leave the output near mid-rail, or the gain is that of a rail
  awk -v v="$(value vout "$name.log")" -v d="$SIGNOFF_VDD" 'BEGIN { exit !(v > 0.3 * d && v < 0.7 * d) }' ||
    { echo "noise: $name output at $(value vout "$name.log") V, not at its switching point" >&2; exit 1; }
}

noise_main() {
  local temp lock band f_band vc period start stop step level vring_dc step_at n bit node
  temp=${SIGNOFF_TEMP%.*}
  vc=0.575

  # lock band: the band nearest the ring target at the window centre
  lock=$(noise_param "ring_band_f_hz@$temp" |
    awk 'NF != 32 { exit 1 }
         { for (i = 1; i <= NF; i++) { e = $i / 533.333e6 - 1; if (e < 0) e = -e
                                       if (i == 1 || e < best) { best = e; b = i - 1; f = $i } } }
         END { print b, f }') || { echo "noise: ring_band_f_hz@$temp needs 32 values" >&2; exit 1; }
  read -r band f_band <<< "$lock"
  period=$(awk -v f="$f_band" 'BEGIN { printf "%.6e", 1 / f }')
  step=$(awk -v T="$period" 'BEGIN { printf "%.4e", T / 200 }')

  # Ring kicks, then a rail step
  # Each kick is offset within its period by a van der Corput sequence, so that the phases
  # spread over the cycle even when the ring runs off the table's frequency. Kicks 2.5
  # periods apart moved the sensitivity's mean by a third, so they stay three apart.
  start=12e-9
  awk -v t0="$start" -v T="$period" 'BEGIN {
      for (k = 0; k < 16; k++) {
        x = 0; w = 0.5
        for (m = k; m > 0; m = int(m / 2)) { x += (m % 2) * w; w /= 2 }
        printf "node %.9e 1e-15\n", t0 + (3 * k + x) * T } }' > noise_kicks.txt
  step_at=$(awk -v t0="$start" -v T="$period" 'BEGIN { printf "%.9e", t0 + 49 * T }')
  stop=$(awk -v t="$step_at" -v T="$period" 'BEGIN { printf "%.4e", t + 13 * T }')
  {
    deck_head "ring impulse sensitivity: kicked ring against an unkicked copy, band $band"
    noise_ring_copy _k "$band" "$vc"
    noise_ring_copy _r "$band" "$vc"
    echo "ikick_a 0 a_k $(noise_kick_pwl noise_kicks.txt node 1e-15)"
    echo "irail 0 vring_k pwl(0 0 $step_at 0 $(awk -v t="$step_at" 'BEGIN { printf "%.9e", t + 20e-12 }') 2e-6)"
    echo ".tran $step $stop 0 $step"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "meas tran vring_avg avg v(vring_r) from=$start to=$stop"
    echo "meas tran a_avg avg v(a_r) from=$start to=$stop"
    echo "echo \"vring_avg = \$&vring_avg\""
    echo "echo \"a_avg = \$&a_avg\""
    echo "wrdata noise_isf.txt v(a_k) v(a_r) v(b_r) v(c_r) v(an_r) v(bn_r) v(cn_r) v(vring_r)"
    echo ".endc"
    echo ".end"
  } > noise_isf.sp
  spice noise_isf
  vring_dc=$(value vring_avg noise_isf.log)
  level=$(value a_avg noise_isf.log)
  $noise_py biaspoints noise_isf.txt --level "$level" --before "$start" --points 24 --out noise_bias.txt

  # Ring devices' noise into node a, the ring frozen at 24 points of its cycle
  {
    deck_head "ring noise into node a at its bias points over the cycle, band $band"
    for bit in 0 1 2 3 4; do echo "vband$bit band$bit 0 {vdd*$(( (band >> bit) & 1 ))}"; done
    echo "xring vring band0 band1 band2 band3 band4 a b c an bn cn 0 ring"
    echo "vfa fa 0 dc 0 ac 1"
    for node in b c an bn cn vring; do echo "vf$node f$node 0 0"; done
    echo "vmeter fa a 0"
    for node in b c an bn cn vring; do echo "vm$node f$node $node 0"; done
    echo "* bench probe: the meter's current as a voltage, for .noise"
    echo "hsense sense 0 vmeter 1"
    echo ".options sparse"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set sqrnoise"
    n=0
    while read -r _ va vb vcc van vbn vcn vr; do
      echo "alter vfa dc = $va"
      echo "alter vfb dc = $vb"
      echo "alter vfc dc = $vcc"
      echo "alter vfan dc = $van"
      echo "alter vfbn dc = $vbn"
      echo "alter vfcn dc = $vcn"
      echo "alter vfvring dc = $vr"
      echo "noise v(sense) vfa dec 10 1k 1g"
      echo "setplot noise1"
      echo "wrdata noise_ring_$n.txt onoise_spectrum"
      echo "destroy all"
      n=$((n + 1))
    done < noise_bias.txt
    echo ".endc"
    echo ".end"
  } > noise_ring.sp
  spice noise_ring
  $noise_py ring noise_isf.txt --kicks noise_kicks.txt --level "$level" --points noise_bias.txt \
    --spectra noise_ring --isf-out noise_isf_samples.txt --rail-step "$step_at" --rail-current 2e-6 \
    > noise_ring_figures.txt

  # V-to-I and bias: current noise into the held rail
  {
    deck_head "V-to-I output current noise into the ring rail"
    noise_vtoi_fixture rail
    echo "xmcopy iring_copy iring_copy 0 0 sg13_lv_nmos w=4u l=1u"
    echo "vf fv 0 dc $vring_dc ac 1"
    echo "vmeter fv rail 0"
    echo "* bench probe: the meter's current as a voltage, for .noise"
    echo "hsense sense 0 vmeter 1"
    noise_meter_spectrum noise_vtoi_spectrum vf 1g
  } > noise_vtoi.sp
  spice noise_vtoi
  $noise_py current noise_vtoi_spectrum.txt > noise_vtoi_figures.txt

  # Pump at code 4 with up and dn both on, as in the PFD's overlap at lock, fed by the V-to-I's copy
  local overlap share
  overlap=$(noise_param "pfd_overlap_s@$temp")
  share=$(awk -v t="$overlap" 'BEGIN { printf "%.6e", t / 10e-9 }')
  {
    deck_head "pump output current noise at lock: code 4, up and dn on, vctrl 0.575 V"
    noise_vtoi_fixture vring
    echo "vrail vring 0 $vring_dc"
    tie icp 3 4
    echo "xtie_pre pre vddl 0 sg13g2_tielo"
    echo "xtie_up up vddl 0 sg13g2_tiehi"
    echo "xtie_upb upb vddl 0 sg13g2_tielo"
    echo "xtie_dn dn vddl 0 sg13g2_tiehi"
    echo "xtie_dnb dnb vddl 0 sg13g2_tielo"
    echo "xcp up upb dn dnb iring_copy icp0 icp1 icp2 pre vpre vcp vdd 0 cp"
    echo "vf fv 0 dc 0.575 ac 1"
    echo "vmeter fv vcp 0"
    echo "* bench probe: the meter's current as a voltage, for .noise"
    echo "hsense sense 0 vmeter 1"
    noise_meter_spectrum noise_cp_spectrum vf 1g
  } > noise_cp.sp
  spice noise_cp
  $noise_py current noise_cp_spectrum.txt --share "$share" > noise_cp_figures.txt

  # Filter: short-circuit current at vctrl, turned into the resistor's series voltage
  {
    deck_head "loop filter noise current into a held vctrl"
    echo "xlpf vl 0 lpf"
    echo "vf fv 0 dc 0.575 ac 1"
    echo "vmeter fv vl 0"
    echo "* bench probe: the meter's current as a voltage, for .noise"
    echo "hsense sense 0 vmeter 1"
    noise_meter_spectrum noise_lpf_spectrum vf 100meg
  } > noise_lpf.sp
  spice noise_lpf
  $noise_py resistor noise_lpf_spectrum.txt --r "$(noise_param "lpf_r_ohm@$temp")" \
    --c1 "$(noise_param "lpf_c1_f@$temp")" > noise_lpf_figures.txt

  # Reference buffer into the PFD
  noise_edge noise_ref in rise "$(printf '%s\n' "xbuf out in vdd 0 sg13g2_buf_4" "vck ckdiv 0 0" \
    "xpfd out ckdiv up upb dn dnb vdd 0 pfd" "cw out 0 10f")"
  $noise_py edge noise_ref_spectrum.txt --slope "$(value slope noise_ref_edge.log)" \
    --edge-s "$(value edge noise_ref_edge.log)" --rate 100e6 > noise_ref_figures.txt

  # Divider: the first cell's mod output stage and the output buffer into the PFD. With its
  # clock low the cell's mb node floats, so the bench can drive it.
  noise_edge noise_div xd.mb fall "$(printf '%s\n' "vckd ckd 0 0" "xtie mi vdd 0 sg13g2_tiehi" \
    "xd ckd 0 mi o mo vdd 0 div23" "xbuf out mo vdd 0 sg13g2_buf_2" "vref ref 0 0" \
    "xpfd ref out up upb dn dnb vdd 0 pfd" "cw out 0 5f" "cwmo mo 0 1.5f")"
  $noise_py edge noise_div_spectrum.txt --slope "$(value slope noise_div_edge.log)" \
    --edge-s "$(value edge noise_div_edge.log)" --rate 100e6 > noise_div_figures.txt

  # Entries for the model
  {
    echo "# noise bench at $SIGNOFF_CORNER, $temp C: band $band, vctrl $vc V"
    echo "noise_temp_c = $temp"
    echo "noise_band = $band"
    echo "noise_ring_f_hz = $(value ring_f_hz noise_ring_figures.txt)"
    echo "noise_ring_fm_white = $(value ring_fm_white noise_ring_figures.txt)"
    echo "noise_ring_fm_flicker = $(value ring_fm_flicker noise_ring_figures.txt)"
    echo "noise_ring_fm_flicker_signed = $(value ring_fm_flicker_signed noise_ring_figures.txt)"
    echo "noise_ring_isf_rms_s_per_c = $(value ring_isf_rms_s_per_c noise_ring_figures.txt)"
    echo "noise_ring_isf_dc_s_per_c = $(value ring_isf_dc_s_per_c noise_ring_figures.txt)"
    echo "noise_rail_sens_per_a = $(value rail_sens_per_a noise_ring_figures.txt)"
    echo "noise_vtoi_a2 = $(value white noise_vtoi_figures.txt) $(value flicker noise_vtoi_figures.txt)"
    echo "noise_cp_on_share = $share"
    echo "noise_cp_a2 = $(value white noise_cp_figures.txt) $(value flicker noise_cp_figures.txt)"
    echo "noise_lpf_v2 = $(value white noise_lpf_figures.txt) $(value flicker noise_lpf_figures.txt)"
    echo "noise_ref_s2 = $(value white noise_ref_figures.txt) $(value flicker noise_ref_figures.txt)"
    echo "noise_ref_sigma_s = $(value sigma_s noise_ref_figures.txt)"
    echo "noise_div_s2 = $(value white noise_div_figures.txt) $(value flicker noise_div_figures.txt)"
    echo "noise_div_sigma_s = $(value sigma_s noise_div_figures.txt)"
  } > noise_entries.txt

  # a value that failed above leaves its entry short, since echo hides the failure
  awk '/^#/ { next } NF < 3 || ($1 ~ /_(a2|v2|s2)$/ && NF != 4) { bad = 1 }
       { for (i = 3; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = 1 }
       END { exit bad }' noise_entries.txt ||
    { echo "noise: an entry in $PWD/noise_entries.txt is missing or not a number" >&2; exit 1; }
  cat noise_entries.txt >> "$noise_params"
}

noise_main
