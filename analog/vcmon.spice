* Clocked window comparator on vctrl, trips at 0.40 and 0.75 V
.subckt vcmon vctrl clk ib vc_hi vc_lo vdd vss

* ladder: 24 equal units of about 4.9 kohm, 8 below 0.40 V and 15 below 0.75 V (10 uA at 1.2 V)
* The taps follow vdd, so the thresholds move by 5 % with the supply.
XR1 t1 vss vss rppd w=0.5u l=9.1u
XR2 t2 t1 vss rppd w=0.5u l=9.1u
XR3 t3 t2 vss rppd w=0.5u l=9.1u
XR4 t4 t3 vss rppd w=0.5u l=9.1u
XR5 t5 t4 vss rppd w=0.5u l=9.1u
XR6 t6 t5 vss rppd w=0.5u l=9.1u
XR7 t7 t6 vss rppd w=0.5u l=9.1u
XR8 v040 t7 vss rppd w=0.5u l=9.1u
XR9 t9 v040 vss rppd w=0.5u l=9.1u
XR10 t10 t9 vss rppd w=0.5u l=9.1u
XR11 t11 t10 vss rppd w=0.5u l=9.1u
XR12 t12 t11 vss rppd w=0.5u l=9.1u
XR13 t13 t12 vss rppd w=0.5u l=9.1u
XR14 t14 t13 vss rppd w=0.5u l=9.1u
XR15 v075 t14 vss rppd w=0.5u l=9.1u
XR16 t16 v075 vss rppd w=0.5u l=9.1u
XR17 t17 t16 vss rppd w=0.5u l=9.1u
XR18 t18 t17 vss rppd w=0.5u l=9.1u
XR19 t19 t18 vss rppd w=0.5u l=9.1u
XR20 t20 t19 vss rppd w=0.5u l=9.1u
XR21 t21 t20 vss rppd w=0.5u l=9.1u
XR22 t22 t21 vss rppd w=0.5u l=9.1u
XR23 t23 t22 vss rppd w=0.5u l=9.1u
XR24 vdd t23 vss rppd w=0.5u l=9.1u

* bias, 20 uA in, 5 uA to each comparator
XNB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=4
XNT1 tn ib vss vss sg13_lv_nmos w=1u l=1u
XNT2 pb ib vss vss sg13_lv_nmos w=1u l=1u
XPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4
XPT tp pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4

* high comparator, NMOS pair: hi_out high when vctrl > 0.75 V
XH1 hd vctrl tn vss sg13_lv_nmos w=4u l=0.5u ng=2
XH2 hi_out v075 tn vss sg13_lv_nmos w=4u l=0.5u ng=2
XH3 hd hd vdd vdd sg13_lv_pmos w=2u l=0.5u
XH4 hi_out hd vdd vdd sg13_lv_pmos w=2u l=0.5u

* low comparator, PMOS pair because 0.40 V is below an NMOS pair's input range: lo_out high when vctrl < 0.40 V
XL1 ld v040 tp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XL2 lo_out vctrl tp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XL3 ld ld vss vss sg13_lv_nmos w=1u l=0.5u
XL4 lo_out ld vss vss sg13_lv_nmos w=1u l=0.5u

* gain to CMOS levels, then sampled on the reference clock
xih1 hi_b hi_out vdd vss sg13g2_inv_1
xih2 hi_d hi_b vdd vss sg13g2_inv_1
xil1 lo_b lo_out vdd vss sg13g2_inv_1
xil2 lo_d lo_b vdd vss sg13g2_inv_1
xtie one vdd vss sg13g2_tiehi
xfh vc_hi vc_hib clk hi_d one vdd vss sg13g2_dfrbp_1
xfl vc_lo vc_lob clk lo_d one vdd vss sg13g2_dfrbp_1
.ends vcmon
