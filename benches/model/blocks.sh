# Pump, filter, output buffer input, PFD, window comparator and preset voltage

# Pump sweeps, filter impedance and output buffer admittance
blocks_deck() {
  local name=$1 temp=$2 code state states bit level
  {
    deck_head "pump, filter and output buffer input at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    echo "xtie_lo lo vddl 0 sg13g2_tielo"

    echo "* bias, V-to-I and ring at band 16, the pump on the copy"
    place xbias bias en=hi
    echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"
    place xvtoi vtoi ib=ib_vtoi iring_copy=copy
    place xring ring band0=lo band1=lo band2=lo band3=lo band4=hi
    echo "vcopy copy iring_copy 0"
    place xcp cp pre=lo
    echo "vctrl vctrl 0 0.575"

    echo "* switch states and trim code through kit buffers"
    for node in up upb dn dnb icp0 icp1 icp2; do
      echo "vs_$node s_$node 0 0"
      echo "xb_$node $node s_$node vddl 0 sg13g2_buf_1"
    done

    echo "* filter, driven by a test current"
    echo "iac 0 lpf dc 0 ac 1"
    place xlpf lpf vctrl=lpf

    echo "* output buffer, disabled, its inputs driven in antiphase"
    echo "vob1 ob1 0 dc 0.7 ac 1"
    echo "vob2 ob2 0 dc 0.7 ac 1 180"
    place xob outbuf n1=ob1 n2=ob2 en=lo clkout=obout ckfree?=obfree
    echo "cob obout 0 300f"

    echo ".control"
    echo "set wr_singlescale"
    for code in 0 1 2 3 4 5 6 7; do
      for bit in 0 1 2; do echo "alter vs_icp$bit dc = $(( (code >> bit) & 1 ))*1.2"; done
      # Code 7's down sweep must stay last. The disabled output buffer's latch has two
      # states, and the AC analysis starts from that sweep's solution.
      states=up
      (( code == 4 || code == 7 )) && states="up dn"
      for state in $states; do
        for node in up upb dn dnb; do
          level=0
          [[ $state == up && ( $node == up || $node == dnb ) ]] && level=1.2
          [[ $state == dn && ( $node == upb || $node == dn ) ]] && level=1.2
          echo "alter vs_$node dc = $level"
        done
        echo "dc vctrl ${vgrid[0]} $(awk -v v="${vgrid[-1]}" 'BEGIN { print v + 1e-4 }') $vstep"
        echo "let pump = i(vctrl)"
        echo "let copy = i(vcopy)"
        echo "wrdata pump_${temp}_${code}_$state.txt pump copy"
      done
    done
    echo "ac dec 20 10 100meg"
    for f in 10 1e5 1e6 1e7 3.16227766e7; do
      echo "meas ac zr find vr(lpf) at=$f"
      echo "meas ac zi find vi(lpf) at=$f"
      echo "echo \"lpf_z $f \$&zr \$&zi\""
    done
    echo "ac lin 1 1.6g 1.6g"
    echo "let yob = -i(vob1)"
    echo "let gob = real(yob)"
    echo "let bob = imag(yob)"
    echo "echo \"outbuf_y \$&gob \$&bob\""
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Filter fit: prints "R C1 C2 worst_error_pct"
lpf_fit() {
  awk -v ffit=1e7 '
    function branch(c2) {
      # series branch 1 / (Y - j w C2) = R + 1 / (j w C1)
      br = yr; bi = yi - w * c2; mb = br ^ 2 + bi ^ 2
      r = br / mb; x = -bi / mb
      return (x < 0 ? -1 / (w * x) : 1e99) - (ctot - c2)
    }
    $1 == "lpf_z" { f[++n] = $2; zr[n] = $3; zi[n] = $4 }
    END {
      pi = 3.141592653589793
      if (n < 3) { print "lpf_fit: too few frequencies" > "/dev/stderr"; exit 1 }
      w = 2 * pi * f[1]; m = zr[1] ^ 2 + zi[1] ^ 2
      ctot = -zi[1] / m / w
      for (k = 1; k <= n; k++) if (f[k] + 0 == ffit + 0) j = k
      if (!j) { print "lpf_fit: no impedance at the fit frequency" > "/dev/stderr"; exit 1 }
      w = 2 * pi * f[j]; m = zr[j] ^ 2 + zi[j] ^ 2
      yr = zr[j] / m; yi = -zi[j] / m
      lo = 0; hi = ctot / 2
      if (branch(lo) * branch(hi) > 0) { print "lpf_fit: C2 is not bracketed" > "/dev/stderr"; exit 1 }
      for (it = 0; it < 100; it++) {
        mid = (lo + hi) / 2
        if (branch(lo) * branch(mid) <= 0) hi = mid; else lo = mid
      }
      c2 = (lo + hi) / 2; branch(c2); c1 = ctot - c2
      worst = 0
      for (k = 2; k <= n; k++) {
        if (k == j) continue
        w = 2 * pi * f[k]
        sr = r; si = -1 / (w * c1); ms = sr ^ 2 + si ^ 2
        yr2 = sr / ms; yi2 = -si / ms + w * c2; my = yr2 ^ 2 + yi2 ^ 2
        e = sqrt((yr2 / my - zr[k]) ^ 2 + (-yi2 / my - zi[k]) ^ 2) / sqrt(zr[k] ^ 2 + zi[k] ^ 2) * 100
        if (e > worst) worst = e
      }
      if (!(r > 0 && c1 > 0 && c2 > 0)) { print "lpf_fit: no positive R, C1, C2" > "/dev/stderr"; exit 1 }
      printf "%.6g %.6g %.6g %.3f\n", r, c1, c2, worst
    }' "$1"
}

# PFD at zero error, then with a 2 ns lead
pfd_deck() {
  local name=$1 temp=$2 clock k node
  {
    deck_head "PFD at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    echo "xtie_lo lo vddl 0 sg13g2_tielo"

    echo "* the pump takes a bias output in place of the ring's copy, since the PFD's load is its switches"
    place xbias bias en=hi ib_tail=iring_copy
    echo "xmvtoi ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmvc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u"

    echo "* reference and divider edges together through 50 ohm and kit buffers, then three"
    echo "* cycles with the divider 2 ns late"
    for clock in ref div; do
      echo -n "v${clock}src ${clock}src 0 pwl(0 0"
      for k in 0 1 2 3 4 5; do
        lag=0
        [[ $clock == div && $k -ge 3 ]] && lag=2
        echo -n " $((2 + lag + 10 * k))n 0 $((2 + lag + 10 * k)).05n {vdd} $((7 + lag + 10 * k))n {vdd} $((7 + lag + 10 * k)).05n 0"
      done
      echo ")"
      echo "r${clock}src ${clock}src ${clock}in 50"
    done
    echo "xrefbuf ref refin vddl 0 sg13g2_buf_4"
    echo "xdivbuf ckdiv divin vddl 0 sg13g2_buf_4"
    place xpfd pfd
    place xcp cp icp0=lo icp1=lo icp2=hi pre=lo
    echo "vctrl vctrl 0 0.575"
    for node in up upb dn dnb; do echo "cw_$node $node 0 3f"; done
    echo "cw_ref ref 0 10f"
    echo "cw_ckdiv ckdiv 0 5f"

    echo ".control"
    # A stop at 85 or 90 ns ended in a time step too small at slow, -40 C.
    echo "tran 20p 64n"
    echo "meas tran up_rise when v(up)=0.6 rise=1 td=21n"
    echo "meas tran dn_rise when v(dn)=0.6 rise=1 td=21n"
    echo "meas tran up_fall when v(up)=0.6 fall=1 td=21n"
    echo "meas tran dn_fall when v(dn)=0.6 fall=1 td=21n"
    echo "let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)"
    echo "echo \"pfd_overlap_s = \$&overlap\""
    # Lead charge
    echo "meas tran q_zero integ i(vctrl) from=12n to=32n"
    echo "meas tran q_lead integ i(vctrl) from=42n to=62n"
    echo "let lead_charge = (q_lead - q_zero) / 2 * 1e15"
    echo "echo \"pfd_lead_charge_fc = \$&lead_charge\""
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}

# Window comparator on slow vctrl ramps, and the preset voltage
vcmon_deck() {
  local name=$1 temp=$2
  {
    deck_head "window comparator and preset voltage at $temp C"
    deck_temperature "$temp"
    echo "vdd vdd 0 {vdd}"
    echo "vddl vddl 0 {vdd}"
    echo "xtie_hi hi vddl 0 sg13g2_tiehi"
    place xbias bias en=hi
    echo "xmvtoi ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmtail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u"
    echo "xmpk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u"
    echo "vclksrc clksrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)"
    echo "rclksrc clksrc clkin 50"
    echo "xclkbuf clk clkin vddl 0 sg13g2_buf_4"
    place xvcmon vcmon clk=clk ib=ib_vc
    echo "vctrl vctrl 0 pwl(0 0.66 50n 0.66 450n 0.82 460n 0.44 500n 0.44 750n 0.34)"
    echo "cw_vctrl vctrl 0 15f"
    echo "cl_hi vc_hi 0 5f"
    echo "cl_lo vc_lo 0 5f"
    echo "cl_pre vpre 0 2f"
    echo ".control"
    echo "tran 1n 750n"
    echo "meas tran t_hi when v(vc_hi)=0.6 rise=1 td=50n"
    echo "meas tran t_lo when v(vc_lo)=0.6 rise=1 td=500n"
    echo "meas tran vcmon_hi_v find v(vctrl) at=t_hi"
    echo "meas tran vcmon_lo_v find v(vctrl) at=t_lo"
    echo "meas tran vpre_v avg v(vpre) from=50n to=700n"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name"
}
