* Tank amplitude detector: averaging rectifier against a replica, 4-bit threshold, clocked comparator
.subckt peakdet n1 n2 thr0 thr1 thr2 thr3 clk ib amp_ok vdd vss

* ac coupling into the rectifier, 15 fF each side
* the 20k bias resistor is short enough that its own capacitance leaves 0.8 of the swing at the gates
XCc1 n1 g1 cap_cmim w=3.2u l=3.2u
XCc2 n2 g2 cap_cmim w=3.2u l=3.2u
XRb1 vdd g1 vss rppd w=0.5u l=38u
XRb2 vdd g2 vss rppd w=0.5u l=38u

* rectifier and replica followers
* the common source follows the larger gate, so its average rises with the swing
XMr1 vdd g1 rect vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr2 vdd g2 rect vss sg13_lv_nmos w=1u l=0.13u ng=1
XMq1 vdd vdd rep vss sg13_lv_nmos w=1u l=0.13u ng=1
XMq2 vdd vdd rep vss sg13_lv_nmos w=1u l=0.13u ng=1

* threshold offset
* the threshold current flows through Roff on the rectifier side only, and the replica sinks an equal current
XRoff rect recto vss rppd w=1u l=16.2u

* averaging on both sides, 56 ns from a step at tt
XRf1 recto rectf vss rppd w=0.5u l=192u
XCf1 rectf vss cap_cmim w=18.3u l=18.3u
XRf2 rep repf vss rppd w=0.5u l=192u
XCf2 repf vss cap_cmim w=18.3u l=18.3u

* threshold current, 1.25 uA units from ib
* 4 base units plus thr[3:0] units on each side, about 30 mV of swing a unit
XMdio ib ib vss vss sg13_lv_nmos w=16u l=2u ng=16
XMbr recto ib vss vss sg13_lv_nmos w=4u l=2u ng=4
XMbq rep ib vss vss sg13_lv_nmos w=4u l=2u ng=4
XMur0 r0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
XMsr0 recto thr0 r0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMur1 r1 ib vss vss sg13_lv_nmos w=2u l=2u ng=2
XMsr1 recto thr1 r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMur2 r2 ib vss vss sg13_lv_nmos w=4u l=2u ng=4
XMsr2 recto thr2 r2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMur3 r3 ib vss vss sg13_lv_nmos w=8u l=2u ng=8
XMsr3 recto thr3 r3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMuq0 q0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
XMsq0 rep thr0 q0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMuq1 q1 ib vss vss sg13_lv_nmos w=2u l=2u ng=2
XMsq1 rep thr1 q1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMuq2 q2 ib vss vss sg13_lv_nmos w=4u l=2u ng=4
XMsq2 rep thr2 q2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMuq3 q3 ib vss vss sg13_lv_nmos w=8u l=2u ng=8
XMsq3 rep thr3 q3 vss sg13_lv_nmos w=2u l=0.13u ng=1

* strongarm comparator, evaluates while clk is high
* 4u/0.5u inputs, because one threshold step is only about 5 mV here
XMt tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMip xp rectf tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XMin xn repf tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XMnp outp outn xp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnn outn outp xn vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcp outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMcn outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMcxp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMcxn xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* result latch
Xsr1 hit outp miss vdd vss sg13g2_nand2_1
Xsr2 miss outn hit vdd vss sg13g2_nand2_1
Xout amp_ok hit vdd vss sg13g2_buf_1
.ends peakdet
