#!/usr/bin/env bash
# Checks of the characterisation's own arithmetic on inputs with known answers (no ngspice)
set -euo pipefail
shopt -s inherit_errexit
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
for part in place blocks tank peakdet; do source "$root/benches/model/$part.sh"; done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
failures=0

check() {
  local what=$1 got=$2 want=$3 tolerance=$4
  if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g != "" && d <= t) }'; then
    echo "pass: $what ($got)"
  else
    echo "FAIL: $what: got '$got', want $want +- $tolerance"
    failures=$((failures + 1))
  fi
}
must_fail() {
  local what=$1
  shift
  if ("$@") > /dev/null 2>&1; then echo "FAIL: $what did not fail"; failures=$((failures + 1)); else echo "pass: $what fails"; fi
}

# filter: impedance of R 17.7 kohm, C1 50 pF, C2 1.27 pF at the deck's frequencies
filter_log() {
  awk -v r="$1" -v c1="$2" -v c2="$3" 'BEGIN {
    split("10 1e5 1e6 1e7 3.16227766e7", f, " ")
    for (k = 1; k <= 5; k++) {
      w = 2 * 3.141592653589793 * f[k]
      sr = r; si = -1 / (w * c1); ms = sr ^ 2 + si ^ 2
      yr = sr / ms; yi = -si / ms + w * c2; my = yr ^ 2 + yi ^ 2
      printf "lpf_z %s %.9g %.9g\n", f[k], yr / my, -yi / my
    } }'
}
filter_log 17.7e3 50e-12 1.27e-12 > filter.log
read -r r c1 c2 error < <(lpf_fit filter.log)
check "filter R" "$r" 17.7e3 1
check "filter C1" "$c1" 50e-12 0.01e-12
check "filter C2" "$c2" 1.27e-12 0.001e-12
check "filter fit error" "$error" 0 0.01
# C1 and C2 swapped in size must not come back in the same order
filter_log 17.7e3 1.27e-12 50e-12 > swapped.log
must_fail "filter with C2 larger than C1" lpf_fit swapped.log
head -2 filter.log > short.log
must_fail "filter with two frequencies" lpf_fit short.log
sed 's/^lpf_z 1e7 /lpf_z 2e7 /' filter.log > nofit.log
must_fail "filter without the fit frequency" lpf_fit nofit.log

# tank cycles: a 1.6 GHz sine of 0.4 V peak, rectifier at 0.7 V
awk 'BEGIN { print "time vd rect"; for (i = 0; i <= 20000; i++) { t = i * 1e-12; printf "%.6e %.6e 0.7\n", t, 0.4 * sin(2 * 3.141592653589793 * 1.6e9 * t) } }' > sine.txt
tank_cycles sine.txt > sine.cycles
read -r f a r < <(cycles_mean sine.cycles 1e-9 19e-9)
check "tank cycle frequency" "$f" 1.6e9 1e6
check "tank cycle amplitude" "$a" 0.4 0.002
check "tank cycle rectifier mean" "$r" 0.7 1e-6
sed '1s/vd/v(n1)/' sine.txt > nocolumn.txt
must_fail "tank cycles without a vd column" tank_cycles nocolumn.txt
must_fail "cycle mean over an empty window" cycles_mean sine.cycles 30e-9 40e-9

# chirp: a tank that follows three times the ring from 1.50 to 1.70 GHz and sits at 1.50 or
# 1.70 GHz outside; the ring sweeps 1.36 to 1.84 GHz of output in 100 ns after 10 ns
awk 'BEGIN {
  f1 = 1.36e9 / 3; alpha = (1.84e9 - 1.36e9) / 3 / 100e-9; pi = 3.141592653589793
  print "time vd rect"; phase = 0; dt = 2e-12
  for (i = 0; i <= 55000; i++) {
    t = i * dt; fo = 3 * (f1 + alpha * (t > 10e-9 ? t - 10e-9 : 0))
    ft = fo < 1.5e9 ? 1.5e9 : fo > 1.7e9 ? 1.7e9 : fo
    printf "%.6e %.6e 0.7\n", t, 0.5 * sin(phase); phase += 2 * pi * ft * dt
  } }' > chirp.txt
tank_cycles chirp.txt > chirp.cycles
read -r low high whole < <(chirp_lock chirp.cycles "$(awk 'BEGIN { print 1.36e9 / 3 }')" "$(awk 'BEGIN { print (1.84e9 - 1.36e9) / 3 / 100e-9 }')" 10e-9 swing.txt)
check "chirp lock-in" "$low" 1.5e9 0.02e9
check "chirp pull-out" "$high" 1.7e9 0.02e9
check "chirp not followed throughout" "$whole" 0 0
# a tank that never follows
awk 'BEGIN { print "time vd rect"; for (i = 0; i <= 55000; i++) { t = i * 2e-12; printf "%.6e %.6e 0.7\n", t, 0.5 * sin(2 * 3.141592653589793 * 1.2e9 * t) } }' > deaf.txt
tank_cycles deaf.txt > deaf.cycles
must_fail "chirp that the tank never follows" chirp_lock deaf.cycles "$(awk 'BEGIN { print 1.36e9 / 3 }')" "$(awk 'BEGIN { print (1.84e9 - 1.36e9) / 3 / 100e-9 }')" 10e-9 swing.txt

# bank table: 1/f^2 of 0.25e-18 at code 0 rising by 0.01e-18 a code, so code 8 resonates at
# 1/sqrt(0.33e-18) = 1.740777 GHz; a code 8 resonance 0.2 % higher reads -0.1996 %
tank_bank_table 2e9 1.58113883e9 > bank.txt
check "bank table code 0" "$(awk '$1 == 0 { print $2 }' bank.txt)" 2e9 1e3
check "bank table code 8" "$(awk '$1 == 8 { print $2 }' bank.txt)" 1.740777e9 2e3
check "bank table code 15" "$(awk '$1 == 15 { print $2 }' bank.txt)" 1.581139e9 2e3
check "bank table codes" "$(wc -l < bank.txt)" 16 0
check "bank code 8 error" "$(tank_bank_error bank.txt 1.744259e9 0.3)" -0.1996 0.0005
must_fail "bank code 8 beyond its limit" tank_bank_error bank.txt 1.744259e9 0.1
must_fail "bank check without a code 8 resonance" tank_bank_error bank.txt "" 0.3
must_fail "bank check on a garbled figure" tank_bank_error bank.txt "1.74e9x" 0.3
sed '/^8 /d' bank.txt > nocode8.txt
must_fail "bank check without code 8 in the table" tank_bank_error nocode8.txt 1.744259e9 0.3
must_fail "bank that does not tune" tank_bank_table 1.5e9 1.6e9
must_fail "bank without a code 15 resonance" tank_bank_table 2e9 ""

# peak detector: decisions settle as d_final + (d0 - d_final) exp(-t / 50 ns), d_final
# rising by 0.5 a volt of swing through zero at 0.3, 0.5 and 0.7 V for codes 0, 8 and 15
printf '0 0.2\n0 0.35\n0 0.5\n8 0.4\n8 0.55\n8 0.7\n15 0.6\n15 0.75\n15 0.9\n' > detector.trials
echo 0.6 > detector.beat
awk 'BEGIN {
  split("0.2 0.35 0.5 0.4 0.55 0.7 0.6 0.75 0.9", s, " "); split("0.3 0.3 0.3 0.5 0.5 0.5 0.7 0.7 0.7", z, " ")
  for (j = 1; j <= 10; j++) {
    final = j <= 9 ? 0.5 * (s[j] - z[j]) : 0.5 * (0.42 - 0.5)
    printf "peakdet_decision %d", j - 1
    split("7.5e-9 22.5e-9 37.5e-9", t, " ")
    for (k = 1; k <= 3; k++) printf " %.9g", final + (-0.1 - final) * exp(-t[k] / 50e-9)
    printf "\n"
  } }' > detector.log
peakdet_thresholds detector > detector.thr
check "threshold code 0" "$(awk '$1 == 0 { print $2 }' detector.thr)" 300 0.5
check "threshold code 8" "$(awk '$1 == 8 { print $2 }' detector.thr)" 500 0.5
check "threshold code 15" "$(awk '$1 == 15 { print $2 }' detector.thr)" 700 0.5
check "beat factor" "$(peakdet_beat detector)" 0.7 0.005
sed '$d' detector.log > missing.log && cp detector.trials missing.trials && cp detector.beat missing.beat
must_fail "detector log without the beating detector" peakdet_thresholds missing
awk '$1 == "peakdet_decision" && $2 < 3 { $3 = -1; $4 = -0.5; $5 = -0.3 } { print }' detector.log > high.log
cp detector.trials high.trials && cp detector.beat high.beat
must_fail "trials that do not bracket a threshold" peakdet_thresholds high

# instances follow the netlist's ports
export SIGNOFF_NETLIST=$work/cells.spice
printf '.subckt cell a b\n+ c vss\n.ends cell\n' > cells.spice
check "placed ports" "$(place x1 cell b=node | awk '{ print ($2 == "a" && $3 == "node" && $4 == "c" && $5 == "0") }')" 1 0
must_fail "a port the cell does not have" place x1 cell d=node
check "an optional port the cell does not have" "$(place x1 cell d?=node | wc -w)" 6 0
must_fail "a cell the netlist does not have" place x1 other

echo "$failures failures"
(( failures == 0 ))
