* Beta multiplier bias with start-up and reference divider
.subckt bias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd vss

* enable
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMOFFP pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMOFFN ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* core
* M2 four times M1 over 5 kohm of rppd: 20 uA at tt and 27 C
XM1 ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1
XM2 pg ng sr vss sg13_lv_nmos w=16u l=1u ng=4
XR1 sr vss vss rppd w=1u l=19u
XM3 ng pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XM4 pg pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* start-up
* st stays high until ng rises, and MS3 pulls pg down into ng until then
XMS1 st enb vdd vdd sg13_lv_pmos w=0.3u l=10u
XMS2 st ng vss vss sg13_lv_nmos w=1u l=0.5u
XMS3 pg st ng vss sg13_lv_nmos w=0.5u l=0.5u

* outputs
* L=2u keeps the copies within 3 % from 1.14 to 1.26 V
XMO1 ib_vtoi pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMO2 ib_tail pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMO3 ib_pk pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMO4 ib_vc pg vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* reference divider
* 0.479 of vdd at about 20 uA, off with en
XRT vdd vpre vss rppd w=0.5u l=60u
XRB vpre rb vss rppd w=0.5u l=54.6u
XMD rb en vss vss sg13_lv_nmos w=2u l=0.13u
.ends bias
