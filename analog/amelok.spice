* Amelok top level: every analog block, with estimated wire loads on the routing between them
* The divider chain is a level of its own (mmd.spice); decks include both files.
.subckt amelok ref ckdiv p0 p1 p2 p3 band0 band1 band2 band3 band4 tank0 tank1 tank2 tank3
+ icp0 icp1 icp2 thr0 thr1 thr2 thr3 pre en oen amp_ok vc_hi vc_lo clkout cktank vctrl vdd vss

* bias and control voltage
xbias en vpre ib_vtoi ib_tail ib_pk ib_vc vdd vss bias
xpfd ref ckdiv up upb dn dnb vdd vss pfd
xcp up upb dn dnb iring_copy icp0 icp1 icp2 pre vpre vctrl vdd vss cp
xlpf vctrl vss lpf
xvcmon vctrl ref ib_vc vc_hi vc_lo vdd vss vcmon

* ring oscillator
xvtoi vctrl ib_vtoi vring iring_copy vdd vss vtoi
xring vring band0 band1 band2 band3 band4 a b c an bn cn vss ring
xringbuf a b c an bn cn ph0 ph1 ph2 ph3 ph4 ph5 ckring vdd vss ringbuf
xmmd ckring p0 p1 p2 p3 ckdiv vdd vss mmd

* 1.6 GHz side
xcombiner ph0 ph1 ph2 ph3 ph4 ph5 tank0 tank1 tank2 tank3 ib_tail n1 n2 vdd vss combiner
xcoil n1 n2 vss coil
xpeakdet n1 n2 thr0 thr1 thr2 thr3 ref ib_pk amp_ok vdd vss peakdet
xoutbuf n1 n2 oen clkout ckfree vdd vss outbuf
xtankdiv ckfree cktank vdd vss tankdiv

* Estimated wire loads, about 0.2 fF/um of routing on the upper metals.
* They model wiring, not devices, so they are plain capacitors.
* The combiner's extraction holds its own wiring (each phase's trunk and gate stubs, the tank
* nodes up to the cell's top edge), so ph0-ph5 keep only the run from the ring buffers to the
* cell's edge and n1, n2 only the run on to the coil, peak detector and output buffer.
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_ph3 ph3 vss 5f
cw_ph4 ph4 vss 5f
cw_ph5 ph5 vss 5f
cw_ckring ckring vss 8f
cw_ckdiv ckdiv vss 5f
cw_ref ref vss 10f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 15f
cw_vring vring vss 10f
cw_copy iring_copy vss 5f
cw_n1 n1 vss 8f
cw_n2 n2 vss 8f
cw_ckfree ckfree vss 10f
cw_cktank cktank vss 20f
cw_a a vss 3f
cw_b b vss 3f
cw_c c vss 3f
cw_an an vss 3f
cw_bn bn vss 3f
cw_cn cn vss 3f
.ends amelok
