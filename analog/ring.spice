* Coupled differential three-stage ring with a 5-bit band bank
.subckt ring vring band0 band1 band2 band3 band4 a b c an bn cn vss

* main rings, a-b-c and an-bn-cn
* L=0.26u against flicker. 12u/24u runs band 16 at 542 MHz from 1.45 mA with vring
* at 0.87 V, and the width keeps vring low enough for the V-to-I mirror at ss, 1.14 V
XMP1 b a vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN1 b a vss vss sg13_lv_nmos w=12u l=0.26u ng=2
XMP2 c b vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN2 c b vss vss sg13_lv_nmos w=12u l=0.26u ng=2
XMP3 a c vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN3 a c vss vss sg13_lv_nmos w=12u l=0.26u ng=2
XMP4 bn an vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN4 bn an vss vss sg13_lv_nmos w=12u l=0.26u ng=2
XMP5 cn bn vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN5 cn bn vss vss sg13_lv_nmos w=12u l=0.26u ng=2
XMP6 an cn vring vring sg13_lv_pmos w=24u l=0.26u ng=4
XMN6 an cn vss vss sg13_lv_nmos w=12u l=0.26u ng=2

* coupling latches
* half the main inverter, enough to hold a and an in antiphase from a cold start
XMP7 an a vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN7 an a vss vss sg13_lv_nmos w=6u l=0.26u ng=1
XMP8 a an vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN8 a an vss vss sg13_lv_nmos w=6u l=0.26u ng=1
XMP9 bn b vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN9 bn b vss vss sg13_lv_nmos w=6u l=0.26u ng=1
XMP10 b bn vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN10 b bn vss vss sg13_lv_nmos w=6u l=0.26u ng=1
XMP11 cn c vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN11 cn c vss vss sg13_lv_nmos w=6u l=0.26u ng=1
XMP12 c cn vring vring sg13_lv_pmos w=12u l=0.26u ng=2
XMN12 c cn vss vss sg13_lv_nmos w=6u l=0.26u ng=1

* band banks
Xbanka a band0 band1 band2 band3 band4 vss ringbank
Xbankb b band0 band1 band2 band3 band4 vss ringbank
Xbankc c band0 band1 band2 band3 band4 vss ringbank
Xbankan an band0 band1 band2 band3 band4 vss ringbank
Xbankbn bn band0 band1 band2 band3 band4 vss ringbank
Xbankcn cn band0 band1 band2 band3 band4 vss ringbank
.ends ring

.subckt ringbank node band0 band1 band2 band3 band4 vss
* LSB 12 fF, a 4.8 % step from code 0 to code 1 where the node is smallest
XC0 node s0 cap_cmim w=2.5u l=3.2u
XC1 node s1 cap_cmim w=2.5u l=6.4u
XC2 node s2 cap_cmim w=2.5u l=12.8u
XC3 node s3 cap_cmim w=2.5u l=25.6u
XC4 node s4 cap_cmim w=2.5u l=51.2u

* switches scale with their capacitor, so every bit has the same RC
XS0 s0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1 s1 band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XS2 s2 band2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XS3 s3 band3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
XS4 s4 band4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16
.ends ringbank
