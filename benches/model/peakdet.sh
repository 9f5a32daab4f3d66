# Peak detector thresholds at steady state

peakdet_codes=(0 8 15)
# Trial swings, as multiples of a first estimate
peakdet_trials=(0.4 0.7 1.1 1.7)
peakdet_windows=("5n 10n" "20n 25n" "35n 40n")

peakdet_estimate() { awk -v c="$1" 'BEGIN { printf "%.4f", 0.3 + 0.03 * c }'; }

peakdet_deck() {
  local name=$1 temp=$2 k j n=0 code swing bits unit
  : > "$name.trials"
  {
    deck_head "peak detector thresholds at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    echo "xtie_lo lo vddl 0 sg13g2_tielo"
    echo "vclksrc clksrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)"
    echo "rclksrc clksrc clkin 50"
    echo "xclkbuf ref clkin vddl 0 sg13g2_buf_4"
    for k in 0 1 2; do
      code=${peakdet_codes[k]}
      echo "* code $code: one bias block for its four detectors"
      place "xbias$k" bias en=hi vpre="vpre$k" ib_vtoi="ib${k}_0" ib_tail="ib${k}_1" ib_pk="ib${k}_2" ib_vc="ib${k}_3"
      bits=""
      for unit in 0 1 2 3; do bits+=" thr$unit=$( (( (code >> unit) & 1 )) && echo hi || echo lo)"; done
      for j in "${!peakdet_trials[@]}"; do
        swing=$(awk -v e="$(peakdet_estimate "$code")" -v m="${peakdet_trials[j]}" 'BEGIN { printf "%.4f", e * m }')
        echo "* tank stand-in, $swing V differential peak about 0.7 V, through 100 ohm"
        echo "bp$n p$n 0 v = 0.7 + 0.5*$swing*sin(2*pi*1.6e9*time)"
        echo "bm$n m$n 0 v = 0.7 - 0.5*$swing*sin(2*pi*1.6e9*time)"
        echo "rp$n p$n a$n 100"
        echo "rm$n m$n b$n 100"
        place "xpd$n" peakdet n1="a$n" n2="b$n" $bits clk=ref ib="ib${k}_$j" amp_ok="ok$n"
        echo "cl$n ok$n 0 5f"
        echo "$code $swing" >> "$name.trials"
        n=$((n + 1))
      done
    done
    swing=$(awk -v e="$(peakdet_estimate 8)" 'BEGIN { printf "%.4f", 1.3 * e }')
    echo "* a tank that does not follow: two equal tones 200 MHz apart, $swing V peak together, at code 8"
    echo "bp$n p$n 0 v = 0.7 + 0.25*$swing*(sin(2*pi*1.6e9*time) + sin(2*pi*1.4e9*time))"
    echo "bm$n m$n 0 v = 0.7 - 0.25*$swing*(sin(2*pi*1.6e9*time) + sin(2*pi*1.4e9*time))"
    echo "rp$n p$n a$n 100"
    echo "rm$n m$n b$n 100"
    place xbias3 bias en=hi vpre=vpre3 ib_vtoi=ib3_0 ib_tail=ib3_1 ib_pk=ib3_2 ib_vc=ib3_3
    for j in 1 2 3; do echo "xmd3_$j ib3_$j ib3_$j 0 0 sg13_lv_nmos w=2u l=1u"; done
    place "xpd$n" peakdet n1="a$n" n2="b$n" thr0=lo thr1=lo thr2=lo thr3=hi clk=ref ib=ib3_0 amp_ok="ok$n"
    echo "cl$n ok$n 0 5f"
    echo "$swing" > "$name.beat"
    n=$((n + 1))
    echo ".control"
    echo "tran 31p 40n 0 31p"
    for ((j = 0; j < n; j++)); do
      echo "let d$j = v(xpd$j.rectf) - v(xpd$j.repf)"
      for k in 0 1 2; do
        read -r from to <<< "${peakdet_windows[k]}"
        echo "meas tran w${j}_$k avg d$j from=$from to=$to"
      done
      echo "echo \"peakdet_decision $j \$&w${j}_0 \$&w${j}_1 \$&w${j}_2\""
    done
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Threshold of each code: prints "code mV"
peakdet_thresholds() {
  local name=$1
  awk 'function lagrange(p, q, r, x,   y) {
         y = final[p] * (x - swing[q]) * (x - swing[r]) / ((swing[p] - swing[q]) * (swing[p] - swing[r]))
         y += final[q] * (x - swing[p]) * (x - swing[r]) / ((swing[q] - swing[p]) * (swing[q] - swing[r]))
         return y + final[r] * (x - swing[p]) * (x - swing[q]) / ((swing[r] - swing[p]) * (swing[r] - swing[q]))
       }
       NR == FNR { code[FNR - 1] = $1; swing[FNR - 1] = $2; n = FNR; next }
       $1 == "peakdet_decision" {
         j = $2; a = $3; b = $4; c = $5
         den = (c - b) - (b - a)
         if (den == 0) { print "peakdet: no settling in detector " j > "/dev/stderr"; bad = 1; exit 1 }
         final[j] = c - (c - b) ^ 2 / den; seen++
       }
       END {
         if (bad) exit 1
         if (seen != n + 1) { print "peakdet: " seen " decisions for " n " detectors and the beating one" > "/dev/stderr"; exit 1 }
         for (j = 0; j < n; j = k) {
           found = 0
           for (k = j + 1; k < n && code[k] == code[j]; k++)
             if (!found && final[k - 1] <= 0 && final[k] > 0) { lo = k - 1; found = 1 }
           if (found) {
             # quadratic through the bracket and its nearer neighbour, root by bisection
             third = (lo + 2 < k) ? lo + 2 : (lo > j ? lo - 1 : -1)
             x0 = swing[lo]; x1 = swing[lo + 1]
             for (it = 0; it < 60; it++) {
               xm = (x0 + x1) / 2
               if (third < 0) ym = final[lo] + (final[lo + 1] - final[lo]) * (xm - swing[lo]) / (swing[lo + 1] - swing[lo])
               else ym = lagrange(lo, lo + 1, third, xm)
               if (ym <= 0) x0 = xm; else x1 = xm
             }
             printf "%d %.5g\n", code[j], 1000 * (x0 + x1) / 2
           }
           if (!found) {
             printf "peakdet: the trials of code %d do not bracket its threshold:", code[j] > "/dev/stderr"
             for (i = j; i < k; i++) printf " %g", final[i] > "/dev/stderr"
             printf "\n" > "/dev/stderr"; exit 1
           }
         }
       }' "$name.trials" "$name.log"
}

# Beating detector as a share of its peak swing
peakdet_beat() {
  local name=$1
  awk 'FILENAME ~ /trials$/ { code[FNR - 1] = $1; swing[FNR - 1] = $2; n = FNR; next }
       FILENAME ~ /beat$/ { peak = $1; next }
       $1 == "peakdet_decision" {
         a = $3; b = $4; c = $5; den = (c - b) - (b - a)
         if (den == 0) { print "peakdet: no settling in detector " $2 > "/dev/stderr"; bad = 1; exit 1 }
         final[$2] = c - (c - b) ^ 2 / den
       }
       END {
         if (bad) exit 1
         if (!(n in final) || !(peak > 0)) { print "peakdet: no beating detector" > "/dev/stderr"; exit 1 }
         d = final[n]; k = 0
         for (j = 0; j < n; j++) if (code[j] == 8) idx[k++] = j
         if (k < 2) { print "peakdet: too few code 8 trials" > "/dev/stderr"; exit 1 }
         i = 0
         while (i < k - 2 && d > final[idx[i + 1]]) i++
         lo = idx[i]; hi = idx[i + 1]
         a = swing[lo] + (swing[hi] - swing[lo]) * (d - final[lo]) / (final[hi] - final[lo])
         printf "%.4g\n", a / peak
       }' "$name.trials" "$name.beat" "$name.log"
}
