# Tank: resonance, ring-downs and chirp

# Shared tank fixture
tank_common() {
  local temp=$1 outbuf=$2 k bit
  deck_temperature "$temp"
  echo ".param hold=1 code=8 fring=533.333e6 alpha=0 tsweep=1"
  echo ".param b0={code%2} b1={floor(code/2)%2} b2={floor(code/4)%2} b3={floor(code/8)%2}"
  echo "vdd vdd 0 {vdd}"
  echo "vddl vddl 0 {vdd}"
  echo "xtie_hi hi vddl 0 sg13g2_tiehi"
  echo "xtie_lo lo vddl 0 sg13g2_tielo"
  place xbias bias en=hi
  echo "xmvtoi ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u"
  echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"

  echo "* ring phases"
  for k in 0 1 2 3 4 5; do
    echo "bs$k s$k 0 v = {vdd}*(1-hold)*0.5*(1+tanh(6*sin(2*pi*(fring*time + 0.5*alpha*(time > tsweep ? (time-tsweep)^2 : 0) - $k/6))))"
    echo "xi$k ph$k s$k vdd 0 sg13g2_inv_4"
    echo "cw_ph$k ph$k 0 10f"
  done

  echo "* bank code through kit buffers"
  for bit in 0 1 2 3; do
    echo "vt$bit t${bit}s 0 {vdd*b$bit}"
    echo "xt$bit tank$bit t${bit}s vddl 0 sg13g2_buf_1"
  done

  echo "* tank and its loads: peak detector at threshold 8, output buffer, wires"
  place xcombiner combiner ib=ib_tail
  place xcoil coil
  echo "cw_n1 n1 0 15f"
  echo "cw_n2 n2 0 15f"
  echo "vclksrc clksrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)"
  echo "rclksrc clksrc clkin 50"
  echo "xclkbuf ref clkin vddl 0 sg13g2_buf_4"
  place xpd peakdet thr0=lo thr1=lo thr2=lo thr3=hi clk=ref ib=ib_pk
  echo "$outbuf"
}

# AC resonance at codes 0, 8 and 15
tank_ac_codes=(0 8 15)
tank_ac_deck() {
  local name=$1 temp=$2 code bit outbuf
  outbuf=$(place xob outbuf en=lo clkout=obout ckfree?=obfree)
  {
    deck_head "tank resonance at $temp C"
    tank_common "$temp" "$outbuf
cob obout 0 300f"
    echo "iac n1 n2 dc 0 ac 1"
    echo ".control"
    for code in "${tank_ac_codes[@]}"; do
      for bit in 0 1 2 3; do echo "alter vt$bit dc = $(( (code >> bit) & 1 ))*1.2"; done
      echo "ac lin 181 1.1g 2.3g"
      echo "let zim = imag(v(n1) - v(n2))"
      echo "meas ac fres when zim=0 cross=1"
      echo "echo \"tank_ac_hz_$code = \$&fres\""
    done
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Bank table: tank_bank_table F0 F15
tank_bank_table() {
  awk -v a="$1" -v b="$2" 'BEGIN {
    if (!(a > 1e9 && b > 1e9 && a > b)) { print "tank_bank_table: no resonance, or the bank does not tune: " a ", " b > "/dev/stderr"; exit 1 }
    for (code = 0; code < 16; code++) printf "%d %.6e\n", code, 1 / sqrt(1 / a ^ 2 + (1 / b ^ 2 - 1 / a ^ 2) * code / 15) }'
}

# Bank table check: tank_bank_error TABLE F8 LIMIT
tank_bank_error() {
  awk -v f="$2" -v limit="$3" '$1 == 8 { t = $2 }
    END {
      if (!(t > 1e9) || f !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || !(f > 1e9)) { print "tank_bank_error: no code 8 in the table or no resonance to check it" > "/dev/stderr"; exit 1 }
      e = (t / f - 1) * 100
      printf "%.4f\n", e
      if (e > limit || -e > limit) { printf "tank_bank_error: code 8 is %.3f %% off its resonance, beyond %s %%\n", e, limit > "/dev/stderr"; exit 1 }
    }' "$1"
}

# Output buffer load as series R and C
outbuf_load() {
  awk '$1 == "outbuf_y" { g = $2; b = $3 }
       END {
         if (!(g > 0 && b > 0)) { print "outbuf_load: no admittance" > "/dev/stderr"; exit 1 }
         w = 2 * 3.141592653589793 * 1.6e9; m = g * g + b * b
         printf "rob1 n1 ob1 %.6g\ncob1 ob1 0 %.6g\nrob2 n2 ob2 %.6g\ncob2 ob2 0 %.6g\n", g / m, m / (w * b), g / m, m / (w * b)
       }' "$1"
}

# Transient runs: "label code hold fring_hz alpha tsweep stop_ns"
tank_tran_deck() {
  local name=$1 temp=$2 load=$3 runs=$4 label code hold fring alpha tsweep stop
  {
    deck_head "tank transients at $temp C"
    tank_common "$temp" "$load"
    echo ".ic v(n1)={vdd} v(n2)={vdd-0.3}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    while read -r label code hold fring alpha tsweep stop; do
      echo "alterparam code=$code"
      echo "alterparam hold=$hold"
      echo "alterparam fring=$fring"
      echo "alterparam alpha=$alpha"
      echo "alterparam tsweep=$tsweep"
      echo "reset"
      echo "tran 12.5p ${stop}n 0 12.5p"
      echo "let vd = v(n1) - v(n2)"
      echo "let rect = v(xpd.rect)"
      echo "wrdata ${name}_$label.txt vd rect"
    done < "$runs"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Tank cycles: "t_start t_end amplitude mean_rect"
tank_cycles() {
  awk 'NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; if (!("vd" in col) || !("rect" in col)) { print "tank_cycles: no vd or rect column" > "/dev/stderr"; bad = 1; exit 1 }; next }
       {
         t = $1; v = $col["vd"]; r = $col["rect"]
         if (started && pv < 0 && v >= 0) {
           tc = pt + (t - pt) * (0 - pv) / (v - pv)
           if (have) printf "%.6e %.6e %.6e %.6e\n", t0, tc, (vmax - vmin) / 2, area / (tc - t0)
           have = 1; t0 = tc; vmax = -1e9; vmin = 1e9; area = 0
         }
         if (have && started) area += (r + pr) / 2 * (t - pt)
         if (v > vmax) vmax = v
         if (v < vmin) vmin = v
         started = 1; pt = t; pv = v; pr = r
       }
       END { if (bad) exit 1 }' "$1"
}

# Cycle means in a window
cycles_mean() {
  awk -v from="$2" -v to="$3" '$1 >= from && $2 <= to { n++; if (n == 1) first = $1; last = $2; a += $3; r += $4 }
       END { if (n < 8) { print "cycles_mean: fewer than 8 tank cycles in the window" > "/dev/stderr"; exit 1 }
             printf "%.8e %.6e %.6e\n", n / (last - first), a / n, r / n }' "$1"
}

# Lock range from a chirp: prints "f_low f_high whole"
chirp_lock() {
  awk -v f1="$2" -v alpha="$3" -v ts="$4" -v out="$5" -v width=32 '
    function theta(t) { return f1 * t + 0.5 * alpha * (t > ts ? (t - ts) ^ 2 : 0) }
    function fout(t) { return 3 * (f1 + alpha * (t > ts ? t - ts : 0)) }
    $1 >= 5e-9 { n++; t[n] = $1; a[n] = $3; e[n] = 3 * theta($1) - n }
    END {
      best = 0
      for (i = 1; i + width <= n; i++) {
        d = e[i + width] - e[i]
        if (d < 0) d = -d
        if (d < 0.4) { if (!run) start = i; run++; if (run > best) { best = run; first = start; last = i } }
        else run = 0
      }
      if (best < width) { print "chirp_lock: the tank never followed the injection" > "/dev/stderr"; exit 1 }
      low = first + width / 2; high = last + width / 2
      for (i = 1; i < n; i++) printf "%.6e %.6e %d\n", fout((t[i] + t[i + 1]) / 2), a[i], (i >= low && i <= high) > out
      printf "%.6e %.6e %d\n", fout(t[low]), fout(t[high]), (first == 1 && last + width == n)
    }' "$1"
}
