* Multi-modulus divider, 4 to 15, on the ring clock
.subckt mmd ckring p0 p1 p2 p3 ckdiv vdd vss

* Vaucher chain, modulus = p[3:0]
* Each cell samples its p bit late in the output cycle (at least 3 ring periods after
* ckdiv rises), so a word that changes after ckdiv rising edge k sets the period from
* edge k+1 to edge k+2.
xcell0 ckring p0 mo1 ck1 mo0 vdd vss div23
xcell1 ck1 p1 mi1 ck2 mo1 vdd vss div23
xcell2 ck2 p2 mi2 ck3 mo2 vdd vss div23

* range extension: mi1 = mo2 or not p3
* With p3 low the second cell ends the chain, the third runs freely and p2 is ignored.
* A word that crosses between 4-7 and 8-15 therefore gives one period of wrong length.
xext mi1 mo2 p3 vdd vss sg13g2_nand2b_1
xtie mi2 vdd vss sg13g2_tiehi

* ckdiv is the first cell's mod out, one ring period wide
xout ckdiv mo0 vdd vss sg13g2_buf_2

* wire loads
xw1 ck1 vss cap_cmim w=1.2u l=1.2u
xw2 ck2 vss cap_cmim w=1.2u l=1.2u
xw3 mo1 vss cap_cmim w=1.2u l=1.2u
xw4 mi1 vss cap_cmim w=1.2u l=1.2u
xw5 mo0 vss cap_cmim w=1.2u l=1.2u
.ends mmd
