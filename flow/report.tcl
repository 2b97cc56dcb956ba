# Final figures of the routed logic at one library corner

set corner $::env(FLOW_CORNER)
set sta_recovery_removal_checks_enabled 1

# Load the routed block, its constraints and its parasitics
define_corners $corner
read_liberty -corner $corner $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner $corner $::env(FLOW_SPEF)

# Check the constraints reach every register
puts "check_setup at $corner"
check_setup -verbose

# Report the worst paths and slacks with the derate
puts "paths at $corner"
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 3
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if { [info exists ::env(FLOW_COUNTS)] && $::env(FLOW_COUNTS) } {
  set block [ord::get_db_block]

  # Count the logic's cells, leaving out fill, taps, decaps and antenna diodes
  set cells 0
  set area 0.0
  set units [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [regexp {__(fill|tapvpwrvgnd|decap|diode)_} [$master getName]] } {
      continue
    }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
  }
  set die [$block getDieArea]
  puts "cells = $cells"
  puts [format "area_um2 = %.1f" $area]
  puts [format "die_width_um = %.2f" [expr { double([$die dx]) / $units }]]
  puts [format "die_height_um = %.2f" [expr { double([$die dy]) / $units }]]

  # Check antennas and design rules on the final layout
  check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
  drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
}
