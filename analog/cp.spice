* Current-steering charge pump, self-biased from the ring current
* Icp is about 0.42 iring_copy x 1.2^(code - 4), code = icp[2:0]. Each trim bit switches one
* mirror ratio (x1.2, x1.44, x2.07), so the steps are geometric.
* Diodes sit at 0.5 to 0.65 V (long, narrow fingers), so each mirror output stays near its
* diode's voltage. With wide L = 1u diodes at 0.37 V, a 0.4 V drain difference moved a mirror by 16 %.
.subckt cp up upb dn dnb iring_copy icp0 icp1 icp2 pre vpre vctrl vdd vss
xinv1 icp1b icp1 vdd vss sg13g2_inv_1
xinvp preb pre vdd vss sg13g2_inv_1

* input diode, 20 uA at lock, 0.5 V
XN0 iring_copy iring_copy vss vss sg13_lv_nmos w=3u l=2u ng=10

* x0.5, x1.2 with icp0
XNA1 ia iring_copy vss vss sg13_lv_nmos w=1.5u l=2u ng=5
XNA2 iax iring_copy vss vss sg13_lv_nmos w=0.3u l=2u ng=1
XSA ia icp0 iax vss sg13_lv_nmos w=1u l=0.13u

* x1, x1.44 with icp1, PMOS diode 0.66 V
XPB ia ia vdd vdd sg13_lv_pmos w=3.75u l=2u ng=25
XPB1 ib ia vdd vdd sg13_lv_pmos w=3.75u l=2u ng=25
XPB2 ibx ia vdd vdd sg13_lv_pmos w=1.65u l=2u ng=11
XSB ib icp1b ibx vdd sg13_lv_pmos w=1u l=0.13u

* x0.5, x2.07 with icp2
XNC ib ib vss vss sg13_lv_nmos w=4.2u l=2u ng=28
XNC1 ic ib vss vss sg13_lv_nmos w=2.1u l=2u ng=14
XNC2 icx ib vss vss sg13_lv_nmos w=2.25u l=2u ng=15
XSC ic icp2 icx vss sg13_lv_nmos w=1u l=0.13u

* up source, x7/9 of ic
* 7/9 sets 9 uA at code 4 from the ring's 21.6 uA copy, for Kv = 324 MHz/V at the ring (ring bench):
* Icp R Kv / N = 2 pi x 1.5 MHz with the filter's 17.7 kohm
XPD ic ic vdd vdd sg13_lv_pmos w=4.5u l=2u ng=9
XPUP sup ic vdd vdd sg13_lv_pmos w=3.5u l=2u ng=7

* replica of the output path, drain held at vctrl
* XPR and its always-on switch copy the up source and XSU1. The amplifier sets ngate so that
* XNR sinks exactly that current with its drain at vctrl, and XNDN copies XNR at the same drain
* voltage, so the down current follows the up current through dropout and channel-length
* modulation at both window ends.
XPR prep ic vdd vdd sg13_lv_pmos w=3.5u l=2u ng=7
XSUR nrep vss prep vdd sg13_lv_pmos w=1u l=0.13u
XSDR nrep vdd drep vss sg13_lv_nmos w=1u l=0.13u
XNR drep ngate vss vss sg13_lv_nmos w=8u l=1u ng=8

* down source
* W/L 8 keeps its saturation voltage near 0.1 V at code 7, inside the 0.34 V left at vctrl 0.35 V.
* L = 1u is enough because the replica, not the output resistance, sets the match.
XNDN sdn ngate vss vss sg13_lv_nmos w=8u l=1u ng=8

* replica amplifier, + at nrep, - at vctrl, out at ngate
* NMOS and PMOS pairs in parallel for the 0.35 to 0.80 V window, about 1 uA tail each. Both
* are symmetrical OTAs, because ngate sits at 0.24 to 0.35 V, below the tail of the NMOS pair
* at vctrl 0.80 V, where a five-transistor OTA cannot pull it.
* L = 2u mirrors hold the systematic offset to 3 to 5 mV (13 mV at 0.5u), under 0.5 % of
* mismatch at the 0.35 V end.
XATN tna iring_copy vss vss sg13_lv_nmos w=0.3u l=2u ng=1
XAN1 an1 nrep tna vss sg13_lv_nmos w=2u l=0.5u
XAN2 an2 vctrl tna vss sg13_lv_nmos w=2u l=0.5u
XAN3 an1 an1 vdd vdd sg13_lv_pmos w=8u l=2u
XAN4 an2 an2 vdd vdd sg13_lv_pmos w=8u l=2u
XAN5 ngate an1 vdd vdd sg13_lv_pmos w=8u l=2u
XAN6 an3 an2 vdd vdd sg13_lv_pmos w=8u l=2u
XAN7 an3 an3 vss vss sg13_lv_nmos w=4u l=2u
XAN8 ngate an3 vss vss sg13_lv_nmos w=4u l=2u
XATP tpa ia vdd vdd sg13_lv_pmos w=0.3u l=2u ng=2
XAP1 ap1 nrep tpa vdd sg13_lv_pmos w=4u l=0.5u
XAP2 ap2 vctrl tpa vdd sg13_lv_pmos w=4u l=0.5u
XAP3 ap1 ap1 vss vss sg13_lv_nmos w=4u l=2u
XAP4 ap2 ap2 vss vss sg13_lv_nmos w=4u l=2u
XAP5 ngate ap1 vss vss sg13_lv_nmos w=4u l=2u
XAP6 ap3 ap2 vss vss sg13_lv_nmos w=4u l=2u
XAP7 ap3 ap3 vdd vdd sg13_lv_pmos w=8u l=2u
XAP8 ngate ap3 vdd vdd sg13_lv_pmos w=8u l=2u

* Miller compensation across XNR, 1 pF
* With 1 uA tails this puts the crossover near 6 MHz, below the right-half-plane zero gm/Cc
* (13 MHz at code 0, slow). 4 uA tails and 400 fF rang for 100 ns after a 20 mV step of vctrl.
XCC ngate nrep cap_cmim w=25.8u l=25.8u

* steering switches, make before break (upb leads up by 40 ps)
XSU1 vctrl upb sup vdd sg13_lv_pmos w=1u l=0.13u
XSU2 dump up sup vdd sg13_lv_pmos w=1u l=0.13u
XSD1 vctrl dn sdn vss sg13_lv_nmos w=1u l=0.13u
XSD2 dump dnb sdn vss sg13_lv_nmos w=1u l=0.13u

* replica buffer: NMOS and PMOS input OTAs in parallel, so the input range covers 0.35 to 0.80 V.
* About 10 uA tail each, which also sets the preset slew onto the loop filter.
* The dump node's error charges the switch nodes once a pulse and sets most of the static
* offset. L = 1u pairs and 2u mirrors cut it from 8 and -11 mV to 5 and -8 mV at the window ends.
XTN tn iring_copy vss vss sg13_lv_nmos w=1.5u l=2u ng=5
XN1 n1 bufin tn vss sg13_lv_nmos w=4u l=1u
XN2 dump dump tn vss sg13_lv_nmos w=4u l=1u
XN3 n1 n1 vdd vdd sg13_lv_pmos w=8u l=2u
XN4 dump n1 vdd vdd sg13_lv_pmos w=8u l=2u
XTP tp ia vdd vdd sg13_lv_pmos w=3.75u l=2u ng=25
XP1 p1 bufin tp vdd sg13_lv_pmos w=8u l=1u
XP2 dump dump tp vdd sg13_lv_pmos w=8u l=1u
XP3 p1 p1 vss vss sg13_lv_nmos w=4u l=2u
XP4 dump p1 vss vss sg13_lv_nmos w=4u l=2u

* buffer input: vctrl, or vpre when preset
XG1N vctrl preb bufin vss sg13_lv_nmos w=0.5u l=0.13u
XG1P vctrl pre bufin vdd sg13_lv_pmos w=0.5u l=0.13u
XG2N vpre pre bufin vss sg13_lv_nmos w=0.5u l=0.13u
XG2P vpre preb bufin vdd sg13_lv_pmos w=0.5u l=0.13u

* preset drive onto vctrl
XG3N dump pre vctrl vss sg13_lv_nmos w=2u l=0.13u
XG3P dump preb vctrl vdd sg13_lv_pmos w=2u l=0.13u
.ends cp
