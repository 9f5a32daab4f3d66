* Edge combiner into the 1.6 GHz tank, after Low Power LO Generation Based on Frequency Multiplication Technique, section 3.3.1
.subckt combiner ph0 ph1 ph2 ph3 ph4 ph5 tank0 tank1 tank2 tank3 ib n1 n2 vdd vss

* tail mirror, 1.2 mA from 20 uA
* 8 uA/um lies between nmos L0.26 gmid12 (9.2 uA/um) and gmid15 (4.7 uA/um) of the sizing tables,
* so the tail runs near gm/ID 13 with VGS about 0.44 V
* 1:75 rather than 1:60 because the tail drain sits near 0.18 V and loses about 20 % of its current there (tt)
XMbias ib ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XMtail tail ib vss vss sg13_lv_nmos w=150u l=0.26u ng=75

* arms into n1: (ph0,ph2) (ph2,ph4) (ph4,ph0)
* each arm is two stacks with the gates swapped, so both phases see the same load and the same on-resistance
* 8u switches load each phase with four gates, about 50 fF with an inv_4 driver's own drain (tt)
XMa1 n1 ph0 a1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa2 a1 ph2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa3 n1 ph2 a2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa4 a2 ph0 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb1 n1 ph2 b1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb2 b1 ph4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb3 n1 ph4 b2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb4 b2 ph2 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMc1 n1 ph4 c1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMc2 c1 ph0 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMc3 n1 ph0 c2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMc4 c2 ph4 tail vss sg13_lv_nmos w=8u l=0.13u ng=2

* arms into n2: (ph1,ph3) (ph3,ph5) (ph5,ph1)
XMd1 n2 ph1 d1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd2 d1 ph3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd3 n2 ph3 d2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd4 d2 ph1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMe1 n2 ph3 e1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMe2 e1 ph5 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMe3 n2 ph5 e2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMe4 e2 ph3 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMf1 n2 ph5 f1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMf2 f1 ph1 tail vss sg13_lv_nmos w=8u l=0.13u ng=2
XMf3 n2 ph1 f2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMf4 f2 ph5 tail vss sg13_lv_nmos w=8u l=0.13u ng=2

* cross-coupled pair
* wide so that Vsg stays near Vth at 1.2 mA and the tank common mode stays high
XMp1 n1 n2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12

* fixed tank capacitance
* two antiparallel halves keep the plates symmetric
XCfix1 n1 n2 cap_cmim w=19.9u l=19.9u
XCfix2 n2 n1 cap_cmim w=19.9u l=19.9u

* tank bank, 4 bits binary
* each bit is a cap on either side with a series switch between them
* off: the small PMOS lifts both plates to vdd, which cuts the switch junction capacitance
XC0p n1 x0 cap_cmim w=7.3u l=7.3u
XC0n n2 y0 cap_cmim w=7.3u l=7.3u
XMs0 x0 tank0 y0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd0x x0 tank0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd0y y0 tank0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMu0x x0 tank0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMu0y y0 tank0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

XC1p n1 x1 cap_cmim w=10.3u l=10.3u
XC1n n2 y1 cap_cmim w=10.3u l=10.3u
XMs1 x1 tank1 y1 vss sg13_lv_nmos w=16u l=0.13u ng=4
XMd1x x1 tank1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd1y y1 tank1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMu1x x1 tank1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMu1y y1 tank1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

XC2p n1 x2 cap_cmim w=14.6u l=14.6u
XC2n n2 y2 cap_cmim w=14.6u l=14.6u
XMs2 x2 tank2 y2 vss sg13_lv_nmos w=32u l=0.13u ng=8
XMd2x x2 tank2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd2y y2 tank2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMu2x x2 tank2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMu2y y2 tank2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

XC3p n1 x3 cap_cmim w=20.6u l=20.6u
XC3n n2 y3 cap_cmim w=20.6u l=20.6u
XMs3 x3 tank3 y3 vss sg13_lv_nmos w=64u l=0.13u ng=16
XMd3x x3 tank3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd3y y3 tank3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMu3x x3 tank3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMu3y y3 tank3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends combiner
