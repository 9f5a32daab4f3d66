* Behavioural oscillator and divider around the transistor PFD, pump and filter.
* Parameters: fring and kv (oscillator at vlock), icopy (the V-to-I's copy at vlock),
* delay (first reference edge). The deck ties icp0 to icp2 and sets the start by .ic.

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through a source impedance and a kit buffer
vrefsrc refsrc 0 pulse(0 {vdd} {delay} 50p 50p 4.95n 10n)
rrefsrc refsrc refin 50
xrefbuf ref refin vddl 0 sg13g2_buf_4

* oscillator, linear in vctrl through vlock
aosc vctrl ckring_d osc
.model osc d_osc cntl_array=[{vlock - 1} {vlock + 1}] freq_array=[{fring - kv} {fring + kv}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* counter divider with the product MASH, buffered like the transistor divider's output;
* the ring and the modulus are brought out for the count
adiv [ckring_d] [ckdiv_d md3 md2 md1 md0] divider
adac [ckdiv_d] [ckdiv_a] dac
xdivbuf ckdiv ckdiv_a vddl 0 sg13g2_buf_4
adacm [md3 md2 md1 md0 ckring_d] [m3 m2 m1 m0 ckring] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* V-to-I copy for the pump, proportional to the oscillator's frequency
bcopy vdd iring_copy i={icopy * (1 + kv * (v(vctrl) - vlock) / fring)}

* transistor PFD, pump and filter with their bias
xen en vddl 0 sg13g2_tiehi
xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd 0 bias
xtpre pre vddl 0 sg13g2_tielo
xpfd ref ckdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iring_copy icp0 icp1 icp2 pre vpre vctrl vdd 0 cp
xlpf vctrl 0 lpf
xload_tail ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u
xload_pk ib_pk ib_pk 0 0 sg13_lv_nmos w=2u l=1u
xload_vc ib_vc ib_vc 0 0 sg13_lv_nmos w=2u l=1u
xload_vtoi ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u
