* V-to-I converter feeding the ring rail
.subckt vtoi vctrl ib vring iring_copy vdd vss

* bias input
* 20 uA from bias, rising with temperature
XMD ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
XMF pd ib vss vss sg13_lv_nmos w=3.1u l=1u ng=2

* transconductor
* 6.2 kohm of rppd against a wide MG: 114 uA/V into pd at 27 C, within 8 % from -40 to 125 C
XMG pd vctrl sg vss sg13_lv_nmos w=26u l=0.5u ng=4
XRG sg vss vss rppd w=1u l=24u

* vgs over r
* M1 sets its own vgs across RC, a current that falls with temperature. The three
* parts of pd (ib copy, vctrl over RG, vgs over RC) are weighted for the flattest
* ring frequency from -40 to 125 C at vctrl 0.575 V.
XM1 y x vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XM2 pd y x vss sg13_lv_nmos w=4u l=0.5u ng=1
XRC x vss vss rppd w=1u l=23.4u
XMPY y pd vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
* loop compensation
XCY y vss cap_cmim w=4u l=4u

* pmos mirror
* unit 6u/0.5u: 6 in the diode, 71 to the ring, 1 to the pump. The copy sits at a
* lower drain voltage than vring and runs at ring / 67 at lock. Wide units keep the
* ring's mirror out of triode at ss, 1.14 V, where vring comes within 0.2 V of vdd.
XMPD pd pd vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6
XMPR vring pd vdd vdd sg13_lv_pmos w=426u l=0.5u ng=71
XMPC iring_copy pd vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
.ends vtoi
