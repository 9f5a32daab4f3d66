* Blocks of the device count's known answer
.subckt inv y a vdd vss
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
.ends inv

* a second definition, which ngspice ignores
.subckt inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt chain a y vdd vss
x1 m a vdd vss inv
x2 y m vdd vss inv
r1 m 0 1k
.ends

.subckt top a b vdd vss
xchain a b vdd vss chain
xbias b vss rppd w=1u l=2u
x3 b a vdd vss inv
cpar a 0 1f
.ends
