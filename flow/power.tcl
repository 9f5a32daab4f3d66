# Routed block at typical with the activity of the gate-level run in LOCKED

set results $::env(AMELOK_RESULTS)
set platform $::env(PLATFORM_DIR)
set out $::env(AMELOK_OUT)

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $out/typ.spef

set ::clock_tree_built 1
source $::env(AMELOK_SDC)

# every clock at its locked rate
create_clock -name ckdiv -period 10.0 [get_ports ckdiv]
create_clock -name cktank -period 10.0 [get_ports cktank]
set_propagated_clock [all_clocks]

read_vcd -scope locked_tb/dut $out/locked.vcd

# A pin that the dump misses falls back to a guessed activity, so each one is counted. The
# netlist leaves the antenna diodes out, so the dump has none of their pins.
set pins 0
set missed 0
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin is_hierarchical]} continue
  if {[get_property $pin direction] eq "internal"} continue
  if {[get_property [get_cells -of_objects $pin] ref_name] eq "sg13g2_antennanp"} continue
  incr pins
  set origin [lindex [get_property $pin activity] 2]
  if {$origin ni {vcd clock}} {
    incr missed
    if {$missed <= 10} { puts "no activity from the dump: [get_full_name $pin] $origin" }
  }
}

puts "corner typ"
puts "activity_pins $pins"
puts "activity_pins_missed $missed"
report_power
