* CML-to-CMOS clock buffer with a glitch-free enable
.subckt outbuf n1 n2 en clkout ckfree vdd vss

* ac coupling, 30 fF each side
* about 6 fF and 19 kohm on each tank node (ac at tt)
XCc1 n1 g1 cap_cmim w=4.5u l=4.5u
XCc2 n2 g2 cap_cmim w=4.5u l=4.5u

* self-biased input inverters
* the 40k feedback resistor holds each input at its own trip point
XMn1 o1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 o1 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRf1 o1 g1 vss rppd w=0.5u l=76u
XMn2 o2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp2 o2 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRf2 o2 g2 vss rppd w=0.5u l=76u

* second stage with a weak cross-coupled pair
* the pair forces the two rails complementary, which sets the duty cycle from the zero crossings
XMn3 ck o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp3 ck o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn4 ckb o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp4 ckb o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn5 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp5 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn6 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp6 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* enable retiming
* two flops on the output clock take en out of the reference domain, and the gating latch only opens while ck is low
* en low also clears both flops at once, which keeps clkout low from power-up and is still glitch-free because the latch holds while ck is high
Xsync1 en1 ck en en vdd vss sg13g2_dfrbpq_1
Xsync2 en2 ck en1 en vdd vss sg13g2_dfrbpq_1
Xgate gck ck en2 vdd vss sg13g2_lgcp_1

* taper into 300 fF
Xt1 t1 gck vdd vss sg13g2_inv_2
Xt2 t2 t1 vdd vss sg13g2_inv_8
Xt3 clkout t2 vdd vss sg13g2_buf_16

* ungated clock for the tank divider
* a buffer of its own keeps the divider's load off ck, and a twin on ckb keeps the pair symmetric
Xfree ckfree ck vdd vss sg13g2_buf_2
Xdum2 dum2 ckb vdd vss sg13g2_buf_2

* dummy load on ckb to match ck
Xdum1 dum1 ckb vss vdd vdd vss sg13g2_dfrbpq_1
.ends outbuf
