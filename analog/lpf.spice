* Loop filter: R in series with C1, C2 in shunt
* Values for Kv 190 MHz/V, N 16/3, Icp 15 uA: zero 180 kHz, C2 pole 7.3 MHz, C1/C2 = 39.
.subckt lpf vctrl vss

* R 17.7 kohm: 260 ohm/sq x 68 squares plus the heads (17.70 kohm in the lpf bench)
XR vctrl zero vss rppd w=1u l=68.7u

* C1 50 pF: four 12.5 pF plates, 91.25 um square at 1.5 fF/um2
XC1a zero vss cap_cmim w=91.25u l=91.25u
XC1b zero vss cap_cmim w=91.25u l=91.25u
XC1c zero vss cap_cmim w=91.25u l=91.25u
XC1d zero vss cap_cmim w=91.25u l=91.25u

* C2 1.27 pF = C1/39, 29 um square
XC2 vctrl vss cap_cmim w=29.0u l=29.0u
.ends lpf
