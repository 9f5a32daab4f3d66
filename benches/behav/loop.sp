* Amelok behavioural loop around the transistor PFD, pump and filter, at tt
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.options method=trap

* oscillator gain, frequency and copy current at lock, from the ring bench at tt
.param fring=533.333e6 kv=324e6 vlock=0.551 icopy=21.6u vctrl0=0.551 delay=18.5n
.model divider d_cosim simulation="ivlng" sim_args=["@ROOT@/build/rtl/divider_model.vvp"@MASH@] delay=10p
.include @ROOT@/benches/behav/settle.spice
.ic v(vctrl)={vctrl0} v(xlpf.zero)={vctrl0}

* pump code 4, the typical corner's
xticp0 icp0 vddl 0 sg13g2_tielo
xticp1 icp1 vddl 0 sg13g2_tielo
xticp2 icp2 vddl 0 sg13g2_tiehi

.tran 10p 2u 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(ckdiv) v(vctrl)
.endc
.end
