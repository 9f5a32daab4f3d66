MASH 1-1 in Icarus through d_cosim, between kit buffers

.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
.param period=10n

* supply, clock and reset
vdd vdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
vrst rst_in 0 pwl(0 0 25n 0 25.05n {vdd})
xclk clk clk_in vdd 0 sg13g2_buf_1
xrst rst rst_in vdd 0 sg13g2_buf_1

* modulator
* The first node of each vector is the MSB of the Verilog port. The bridges
* default to 1 ns delays, so every delay is set here.
* signoff links $ROOT paths into the run folder. For a plain ngspice run,
* replace $ROOT with the project's path.
aadc [clk rst] [clk_d rst_d] adc
amash [clk_d rst_d] [d3 d2 d1 d0] mash
adac [d3 d2 d1 d0] [q3 q2 q1 q0] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model mash d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mash_cosim.vvp"] delay=10p
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* modulus outputs
xb3 p3 q3 vdd 0 sg13g2_buf_1
xb2 p2 q2 vdd 0 sg13g2_buf_1
xb1 p1 q1 vdd 0 sg13g2_buf_1
xb0 p0 q0 vdd 0 sg13g2_buf_1
c3 p3 0 5f
c2 p2 0 5f
c1 p1 0 5f
c0 p0 0 5f

* p1 rises after the sixth clock edge, the third one after reset
.meas tran clk_to_p trig v(clk) val={vdd/2} rise=6 targ v(p1) val={vdd/2} cross=1

.control
set num_threads=1
tran 10p 340n

* first 30 moduli after reset, each read at mid-cycle
let threshold = mean(v(vdd))/2
let period = 10n
let modulus = (v(p0) gt threshold) + 2*(v(p1) gt threshold) + 4*(v(p2) gt threshold) + 8*(v(p3) gt threshold)
let total = 0
let k = 0
while k < 30
  let sample = 37n + k*period
  let window = (time gt sample - 2n) * (time lt sample + 2n)
  let total = total + mean(modulus*window)/mean(window)
  let k = k + 1
end
let mash_mean = total/30
print mash_mean
.endc

.end
