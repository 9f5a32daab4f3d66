#!/usr/bin/env bash
# Tuning range: every band at the window's ends on the ring, then the bands near 1.6 GHz counted at the tank
source benches/lib.sh
source "$root/benches/presets.sh"

ends=(0.35 0.80)

# Every band at both ends, the ring loaded by the combiner's switch gates
{
  deck_head "ring bands at the window's ends"
  ring_fixture
  echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
  for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
  echo ".control"
  for band in $(seq 0 31); do
    for vc in "${ends[@]}"; do
      tag="b${band}_v${vc/./}"
      echo "alterparam code=$band"
      echo "alterparam vc=$vc"
      echo "reset"
      echo "tran 20p 36n"
      echo "meas tran t1_$tag when v(ckring)=0.6 rise=3"
      echo "meas tran t2_$tag when v(ckring)=0.6 rise=9"
      echo "let f_$tag = 6 / (t2_$tag - t1_$tag)"
      echo "echo \"fring_$tag = \$&f_$tag\""
    done
  done
  echo ".endc"
  echo ".end"
} > bands.sp
spice bands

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

# Tank code for an output frequency, from the free-running bank at tt (1.78 GHz at
# code 0, 1.24 % of 1.6 GHz a step); find_tank steps on from there
code_for() {
  awk -v f="$1" 'BEGIN { c = int((1.779e9 - f) / (0.0124 * 1.6e9) + 0.5); print (c < 0) ? 0 : (c > 15) ? 15 : c }'
}

# Each end of each band, moved in by 0.075 V at a time (three times at most) where the tank
# cannot follow, since the output covers only what the tank follows
: > output_table.txt
while read -r band; do
  row="$band"
  ring_low=$(awk -v b="$band" '$1 == b { print $2 / 3 }' ring_table.txt)
  ring_high=$(awk -v b="$band" '$1 == b { print $3 / 3 }' ring_table.txt)
  for end in 0 1; do
    f_out=none
    for step in 0 1 2 3; do
      vc=$(awk -v e="$end" -v s="$step" 'BEGIN { printf "%.3f", e ? 0.80 - 0.075 * s : 0.35 + 0.075 * s }')
      f_guess=$(awk -v v="$vc" -v l="$ring_low" -v h="$ring_high" 'BEGIN { printf "%.6e", 3 * (l + (h - l) * (v - 0.35) / 0.45) }')
      result=$(find_tank "tank_b${band}_v${vc/./}" "$band" "$vc" "$(code_for "$f_guess")")
      read -r code f_tank <<< "$result"
      if [ "$f_tank" != none ]; then f_out=$f_tank; break; fi
    done
    echo "tank_b${band}_end${end}_vctrl = $vc"
    echo "tank_b${band}_end${end}_code = $code"
    row="$row $f_out"
  done
  echo "$row" >> output_table.txt
done < near_bands.txt

# A band that the tank cannot follow at either end, even moved in, stands out of the output's range
awk '$2 != "none" && $3 != "none"' output_table.txt > followed_table.txt
"$meas" range followed_table.txt --target 1.6e9 | grep -E "^(fmin_ghz|fmax_ghz|overlap_pct) "
