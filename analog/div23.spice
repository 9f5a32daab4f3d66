* TSPC 2/3 cell for a Vaucher chain
.subckt div23 ck p mi o mo vdd vss

* On rising ck: A+ = nor(A, B), B+ = A mi p, M+ = A mi. The cell divides by 2, or by 3
* once when mi and p are high while A is high. Each flop's first stage is the NAND, so the
* flops hold Ab, Bb and Mb. mi is sampled about one input period after it changes.

* Minimum length, 0.5 to 0.8u: a chain of these divides by 4 and 15 at 2.5 GHz at tt
* and presents 9.7 fF to the ring clock.

* flop A: Ab+ = nand(Ab, Bb)
* The clocked PMOS sits next to xa, not at vdd. With it at vdd, ab falling on the clock's
* rising edge shared xa1's charge onto the held-low xa (0.3 V at ff and 125 C), and ya bled
* away through XMA7 within 2 ns, so the third cell (3.75 ns high) divided by 1.
XMA1 xa ck xa1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMA2 xa1 ab vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMA3 xa1 bb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMA4 xa ab xa2 vss sg13_lv_nmos w=0.6u l=0.13u
XMA5 xa2 bb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMA6 ya ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMA7 ya xa ya1 vss sg13_lv_nmos w=0.6u l=0.13u
XMA8 ya1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
XMA9 ab ya vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMA10 ab ck ab1 vss sg13_lv_nmos w=0.6u l=0.13u
XMA11 ab1 ya vss vss sg13_lv_nmos w=0.6u l=0.13u

* output A, drives the next cell's clock
XMO1 o ab vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMO2 o ab vss vss sg13_lv_nmos w=0.8u l=0.13u

* flop B: Bb+ = nand(A, mi, p)
XMB1 xb1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB2 xb o xb1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMB3 xb mi xb1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMB4 xb p xb1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMB5 xb o xb2 vss sg13_lv_nmos w=0.6u l=0.13u
XMB6 xb2 mi xb3 vss sg13_lv_nmos w=0.6u l=0.13u
XMB7 xb3 p vss vss sg13_lv_nmos w=0.6u l=0.13u
XMB8 yb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMB9 yb xb yb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMB10 yb1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XMB11 bb yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB12 bb ck bb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMB13 bb1 yb vss vss sg13_lv_nmos w=0.5u l=0.13u

* flop M: Mb+ = nand(A, mi), clocked PMOS next to xm as in flop A
XMM1 xm ck xm1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMM2 xm1 o vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMM3 xm1 mi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMM4 xm o xm2 vss sg13_lv_nmos w=0.5u l=0.13u
XMM5 xm2 mi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMM6 ym ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMM7 ym xm ym1 vss sg13_lv_nmos w=0.5u l=0.13u
XMM8 ym1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XMM9 mb ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMM10 mb ck mb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMM11 mb1 ym vss vss sg13_lv_nmos w=0.5u l=0.13u

* mod out, drives the previous cell's mi
XMN1 mo mb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMN2 mo mb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends div23
