# Calibration logic, functional mode

# REF from the system
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# ckdiv must follow the fastest ring that BAND can select, which is band 0 at
# vctrl = 0.575 V at the fast corner, -40 C (model bench characterisation,
# ring_band_f_hz = 1.0904 GHz). During BAND the divider runs at modulus 4.
#   four ring periods         4 x 0.9171 ns                 = 3.6683 ns
#   ring jitter               6 x 11.0 ps rms, bound        = 0.0660 ns
#   period                    3.6683 - 0.0660               = 3.6023 ns
# The 11.0 ps is the whole output's random jitter at tt (10 kHz to 40 MHz),
# far above the free ring's own wander over four periods, so six times it is a
# safe peak bound.
set ring_period 0.9171
set jitter 0.066
set ckdiv_period [expr {4.0 * $ring_period - $jitter}]
create_clock -name ckdiv -period $ckdiv_period [get_ports ckdiv]

# cktank is the tank over 16. The fastest tank is code 0 at the fast corner,
# -40 C, pulled to the top of its lock range: 1.7927 GHz x 1.0713 = 1.9205 GHz,
# so 16 / 1.9205 GHz = 8.3313 ns, less the same jitter bound.
set cktank_period [expr {16.0 / 1.9205 - $jitter}]
create_clock -name cktank -period $cktank_period [get_ports cktank]

set_clock_uncertainty -setup 0.1 [get_clocks ref_clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival ref_clk]

# register bus
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$at_ref -max 3.0 $bus_inputs
set_input_delay {*}$at_ref -min 0.1 $bus_inputs

# The analog flags go straight into two-flop synchronisers. vc_hi and vc_lo
# come from a comparator sampled on REF, and amp_ok is held for many cycles.
set flag_inputs [get_ports {amp_ok vc_hi vc_lo}]
set_input_delay {*}$at_ref -max 6.0 $flag_inputs
set_input_delay {*}$at_ref -min 0.1 $flag_inputs

# controls to the analog blocks and the read bus
set ref_outputs [get_ports {reg_rdata[*] band[*] tank[*] icp[*] thr[*] pre bias_en out_en locked error}]
set_output_delay {*}$at_ref -max 3.0 $ref_outputs
set_output_delay {*}$at_ref -min 0.0 $ref_outputs

# The divider's setup on p binds p alone, so it is an output delay and never
# comes off the ckdiv period, which would tighten every register path on ckdiv.
# No bench measures it. It was taken from a hand transient of analog/mmd.spice
# at fast with the ring at 1.0904 GHz and each bit driven by a kit buffer: p0
# must settle 0.12 ns and p1 1.006 ns ahead of the next ckdiv edge at modulus 4,
# and with p3 low the divider ignores p2. Moduli 8 to 15 give periods of eight
# ring periods or more, where p2's 2.75 ns still leaves more room. p counts
# from the ckdiv port itself because the divider makes that edge.
set divider_setup 1.006
set_output_delay -clock ckdiv -max $divider_setup [get_ports {p[*]}]
set_output_delay -clock ckdiv -min 0.0 [get_ports {p[*]}]

# Clock crossings, bounded without clock latency. A synchroniser or a held word
# gets its destination's period, because the word is taken at least two
# destination edges after its request or acknowledge has been captured. A Gray
# count gets the faster of its two periods so that no two bits are in flight.
# OpenSTA finds no common period for these clocks and leaves any other path
# between them untimed, so this list must name every crossing.
proc bound_crossing {bound from to} {
  set_max_delay $bound -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# REF to ckdiv: mode bits, the ratio's request and held word, the sum's request
set ckdiv_ends [get_pins {
  divider_modulus.hold_synchroniser.meta*/D
  divider_modulus.spread_synchroniser.meta*/D
  divider_modulus.dither_synchroniser.meta*/D
  divider_modulus.request_synchroniser.meta*/D
  ratio_cross.request_sync.meta*/D
  ratio_cross.word_dst*/D
}]
bound_crossing $ckdiv_period [get_clocks ref_clk] $ckdiv_ends

# ckdiv to REF: both acknowledges
set acknowledge_ends [get_pins {
  ratio_cross.acknowledge_sync.meta*/D
  counting_window.acknowledge_synchroniser.meta*/D
}]
bound_crossing 10.0 [get_clocks ckdiv] $acknowledge_ends

# ckdiv to REF: the sum of moduli, held until its acknowledge has crossed
bound_crossing 10.0 [get_cells {divider_modulus.sample_sum*}] [get_clocks ref_clk]

# Gray counts into REF
bound_crossing $ckdiv_period [get_clocks ckdiv] [get_pins {div_counter.gray_sync.meta*/D}]
bound_crossing $cktank_period [get_clocks cktank] [get_pins {tank_counter.gray_sync.meta*/D}]

# The reset is asserted at once and released through two flops in each domain,
# so it is bounded like a crossing into the fastest of them.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
bound_crossing $ckdiv_period [get_ports rst_n] [get_pins {ref_reset.*/RESET_B div_reset.*/RESET_B tank_reset.*/RESET_B}]
