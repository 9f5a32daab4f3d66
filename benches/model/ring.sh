# Ring, V-to-I and the pump's copy: one staircase transient a temperature

# Settling after a step
# A band change waits longer, because the bank's switched-off plates drift for nanoseconds.
settle_ns() { if [ "$1" = "$2" ]; then echo "$ring_settle_ns"; else echo "$band_settle_ns"; fi; }

# Segment holds: "band vctrl hold_ns"
ring_schedule() {
  local band v f previous=""
  while read -r band v f; do
    awk -v b="$band" -v v="$v" -v f="$f" -v s="$(settle_ns "${previous:-$band}" "$band")" -v n="$ring_edges" \
      'BEGIN { printf "%d %s %.1f\n", b, v, s + (n + 0.5) / f * 1e9 }'
    previous=$band
  done
}

# Staircase of band and vctrl
ring_deck() {
  local name=$1 temp=$2 segments=$3 t=$ring_start_ns band v hold bit first=1 vlast="" blast=""
  local vpwl="" node k
  local -a bpwl=("" "" "" "" "")
  : > "$name.windows"
  while read -r band v hold; do
    if (( first )); then
      vpwl="0 $v"
      for bit in 0 1 2 3 4; do bpwl[bit]="0 $(( (band >> bit) & 1 ))"; done
      first=0
    else
      vpwl+=" ${t}n $vlast"
      for bit in 0 1 2 3 4; do bpwl[bit]+=" ${t}n $(( (blast >> bit) & 1 ))"; done
      t=$(awk -v t="$t" 'BEGIN { printf "%.1f", t + 0.3 }')
      vpwl+=" ${t}n $v"
      for bit in 0 1 2 3 4; do bpwl[bit]+=" ${t}n $(( (band >> bit) & 1 ))"; done
    fi
    awk -v b="$band" -v v="$v" -v t="$t" -v s="$(settle_ns "${blast:-$band}" "$band")" -v h="$hold" \
      'BEGIN { printf "%d %s %.4e %.4e\n", b, v, (t + s) * 1e-9, (t + h) * 1e-9 }' >> "$name.windows"
    t=$(awk -v t="$t" -v h="$hold" 'BEGIN { printf "%.1f", t + h }')
    vlast=$v
    blast=$band
  done < "$segments"
  {
    deck_head "ring, V-to-I and pump copy at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"

    echo "xen en vddl 0 sg13g2_tiehi"
    place xbias bias
    echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"

    echo "* ring with the top level's wire loads and the combiner's gates on the phases"
    place xvtoi vtoi ib=ib_vtoi iring_copy=copy
    place xring ring
    place xringbuf ringbuf
    for node in a b c an bn cn; do echo "cw_$node $node 0 3f"; done
    echo "cw_vring vring 0 10f"
    for k in 0 1 2 3 4 5; do echo "cph$k ph$k 0 70f"; done
    echo "cck ckring 0 20f"

    echo "* the pump's input on the copy, both sources steered to the dump node"
    echo "vcopy copy iring_copy 0"
    echo "cw_copy iring_copy 0 5f"
    place xcp cp up=lo upb=hi dn=lo dnb=hi pre=lo
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    echo "xtie_lo lo vddl 0 sg13g2_tielo"
    tie icp 3 4

    echo "vctrl vctrl 0 pwl($vpwl)"
    for bit in 0 1 2 3 4; do
      echo "vband$bit bandsrc$bit 0 pwl($(echo "${bpwl[bit]}" | awk '{ for (i = 1; i <= NF; i += 2) printf " %s {vdd*%s}", $i, $(i + 1) }'))"
      echo "rband$bit bandsrc$bit band$bit 1k"
    done
    echo ".ic v(a)=0 v(an)={vdd}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 37p ${t}n 0 37p"
    echo "wrdata $name.txt v(ckring) i(vcopy)"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Bias start, read on the V-to-I's copy
start_deck() {
  local name=$1 temp=$2
  {
    deck_head "bias start at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "xtie_lo lo vddl 0 sg13g2_tielo"
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    echo "vensrc ensrc 0 pwl(0 0 2n 0 2.05n {vdd})"
    echo "xen en ensrc vddl 0 sg13g2_buf_1"
    place xbias bias
    echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"
    place xvtoi vtoi ib=ib_vtoi iring_copy=copy
    echo "cw_vring vring 0 10f"
    echo "vcopy copy iring_copy 0"
    place xcp cp up=lo upb=hi dn=lo dnb=hi pre=lo icp0=lo icp1=lo icp2=hi
    echo "vctrl vctrl 0 0.575"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1n 600n"
    echo "meas tran t_en when v(en)=0.6 rise=1"
    echo "echo \"t_en_s = \$&t_en\""
    echo "wrdata $name.txt i(vcopy)"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Start time to within 1 %
bias_start() {
  local name=$1 t_en
  t_en=$(number t_en_s "$name.log")
  awk -v t_en="$t_en" 'NR == 1 { next }
       { n++; t[n] = $1; i[n] = $2 }
       END {
         stop = t[n]
         for (k = 1; k <= n; k++) if (t[k] >= stop - 50e-9) { s += i[k]; m++ }
         final = s / m
         if (!(final > 0)) { print "bias_start: no copy current" > "/dev/stderr"; exit 1 }
         last = 0
         for (k = 1; k <= n; k++) { d = i[k] / final - 1; if (d > 0.01 || d < -0.01) last = t[k] }
         if (last >= stop - 100e-9) { print "bias_start: the copy current has not settled" > "/dev/stderr"; exit 1 }
         printf "%.4e\n", last - t_en
       }' "$name.txt"
}
