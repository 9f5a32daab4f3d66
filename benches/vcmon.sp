* vcmon: trip points on a slow vctrl ramp
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
xclk clk clks vdd 0 sg13g2_buf_1
ibias vdd ib 20u
vramp vcs 0 pwl(0 0.3 0.1u 0.3 2.3u 0.85 2.4u 0.85 4.6u 0.3)
rsrc vcs vctrl 10k

vddm vddm 0 {vdd}
xdut vctrl clk ib vc_hi vc_lo vddm 0 vcmon
cl1 vc_hi 0 5f
cl2 vc_lo 0 5f

.control
set wr_singlescale
tran 0.1n 4.6u
meas tran t1 when v(vc_lo)=0.6 fall=1
meas tran t2 when v(vc_hi)=0.6 rise=1
meas tran t3 when v(vc_hi)=0.6 fall=1 td=2.4u
meas tran t4 when v(vc_lo)=0.6 rise=1 td=2.4u
meas tran lo_rising_v find v(vctrl) at=$&t1
meas tran hi_rising_v find v(vctrl) at=$&t2
meas tran hi_falling_v find v(vctrl) at=$&t3
meas tran lo_falling_v find v(vctrl) at=$&t4
meas tran ivdd avg i(vddm) from=0.5u to=1u
let power_uw = -ivdd*1.2e6
echo "vc_lo_release_up_v = $&lo_rising_v"
echo "vc_hi_trip_up_v = $&hi_rising_v"
echo "vc_hi_release_down_v = $&hi_falling_v"
echo "vc_lo_trip_down_v = $&lo_falling_v"
echo "power_uw = $&power_uw"
.endc
.end
