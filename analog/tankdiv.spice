* Tank divider: ungated output clock divided by 16 for the logic's tank count
.subckt tankdiv ckfree cktank vdd vss

* Four TSPC toggle flops in a ripple chain. Each is the divider cell's flop A with its own
* output ab fed back to its input: x is a latch open while the clock is low, y precharges
* and evaluates on the rising edge, and ab holds while the clock is low. q is the static
* copy of ab that clocks the next stage. A stage toggles from any state, so no reset is needed.
* The first stage must reach 1.9 GHz at the slow corner, and the later ones keep its sizes
* for a regular layout.

* stage 1
XM1a x1p ab1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM1b x1 ckfree x1p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM1c x1 ab1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1d y1 ckfree vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1e y1 x1 y1n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1f y1n ckfree vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1g ab1 y1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM1h ab1 ckfree ab1n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1i ab1n y1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1j q1 ab1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XM1k q1 ab1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* stage 2
XM2a x2p ab2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM2b x2 q1 x2p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM2c x2 ab2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2d y2 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2e y2 x2 y2n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2f y2n q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2g ab2 y2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM2h ab2 q1 ab2n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2i ab2n y2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2j q2 ab2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XM2k q2 ab2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* stage 3
XM3a x3p ab3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM3b x3 q2 x3p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM3c x3 ab3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3d y3 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3e y3 x3 y3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3f y3n q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3g ab3 y3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM3h ab3 q2 ab3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3i ab3n y3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3j q3 ab3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XM3k q3 ab3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* stage 4
XM4a x4p ab4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM4b x4 q3 x4p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM4c x4 ab4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4d y4 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4e y4 x4 y4n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4f y4n q3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4g ab4 y4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM4h ab4 q3 ab4n vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4i ab4n y4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4j q4 ab4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XM4k q4 ab4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* driver for the route to the logic
XMo1 cktank q4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMo2 cktank q4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends tankdiv
