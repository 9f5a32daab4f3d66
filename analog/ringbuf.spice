* Level-restoring ring buffers
.subckt ringbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vdd vss

* one chain a phase
* three inversions, so ph0 comes from an
Xchain0 an ph0 s0 t0 vdd vss ringbufchain
Xchain1 b ph1 s1 t1 vdd vss ringbufchain
Xchain2 cn ph2 s2 t2 vdd vss ringbufchain
Xchain3 a ph3 s3 t3 vdd vss ringbufchain
Xchain4 bn ph4 s4 t4 vdd vss ringbufchain
Xchain5 c ph5 s5 t5 vdd vss ringbufchain

* duty latches
* weak inverters tie each first stage to its complement, so the two cross at mid-rail
XL03P s3 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL03N s3 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL30P s0 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL30N s0 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL14P s4 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL14N s4 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL41P s1 s4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL41N s1 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL25P s5 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL25N s5 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL52P s2 s5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL52N s2 s5 vss vss sg13_lv_nmos w=0.5u l=0.13u

* divider clock
* every chain carries the same tap load, and only chain 0 drives ckring (ph3 polarity)
XCKP ckring t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCKN ckring t0 vss vss sg13_lv_nmos w=1u l=0.13u
XD1P d1 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD1N d1 t1 vss vss sg13_lv_nmos w=1u l=0.13u
XD2P d2 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD2N d2 t2 vss vss sg13_lv_nmos w=1u l=0.13u
XD3P d3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD3N d3 t3 vss vss sg13_lv_nmos w=1u l=0.13u
XD4P d4 t4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD4N d4 t4 vss vss sg13_lv_nmos w=1u l=0.13u
XD5P d5 t5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD5N d5 t5 vss vss sg13_lv_nmos w=1u l=0.13u
.ends ringbuf

.subckt ringbufchain in out s t vdd vss
* NMOS-heavy first stage, because the ring swings only up to vring (0.87 V).
* 3u/1u brings the duty cycle to 50.5 %
XP1 s in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 s in vss vss sg13_lv_nmos w=3u l=0.13u
XP2 m s vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 m s vss vss sg13_lv_nmos w=1u l=0.13u

* output into 60 fF of switch gates
* 3u/6u sits between inv Wn2 C50f (59 ps) and inv Wn4 C50f (38 ps) of the sizing tables
XP3 out m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XN3 out m vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* tap for the divider clock
XPT t m vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT t m vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ringbufchain
