# Routed block at one corner, as sign-off reads it: one Liberty, our own SDC, fresh extraction

set corner $::env(AMELOK_CORNER)
set results $::env(AMELOK_RESULTS)
set platform $::env(PLATFORM_DIR)

# corner data
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}
# Sign-off's slow and fast extraction run about 11 % either side of nominal
set rc_factors {slow 1.11 fast 0.89 typ 1.0}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set factor [dict get $rc_factors $corner]
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(AMELOK_OUT)/$corner.spef
read_spef $::env(AMELOK_OUT)/$corner.spef

set ::clock_tree_built 1
source $::env(AMELOK_SDC)
set_propagated_clock [all_clocks]

puts "corner $corner"

if {$corner eq "typ"} {
  # Vectorless power at lock: every clock at 100 MHz, inputs at 10 % of REF
  create_clock -name ckdiv -period 10.0 [get_ports ckdiv]
  create_clock -name cktank -period 10.0 [get_ports cktank]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  report_power

  # cells and area, fillers left out
  set cells 0
  set cell_area 0.0
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  set core [$block getCoreArea]
  set die [$block getDieArea]
  puts [format "cells %d" $cells]
  puts [format "flip_flops %d" [llength [all_registers -edge_triggered]]]
  puts [format "cell_area_um2 %.1f" $cell_area]
  puts [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
  puts [format "die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
} else {
  check_setup -verbose
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3 -group_path_count 3
  report_checks -path_delay min -format full_clock_expanded -digits 3 -group_path_count 3
}
