# Timing and cell figures of the routed logic, one report per check and corner

set results $::env(RESULTS_DIR)
set out $::env(FIGURES_DIR)

# libraries and design
set corners $::env(CORNERS)
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb

# port references
# The flow chose each port delay's reference pin once the tree was built, and the final SDC names
# it, so this run times every corner against the same register. A port delay without one would be
# timed from the clock port, as before the tree.
set sdc [open $results/6_final.sdc]
set port_delays 0
set referenced 0
foreach line [split [read $sdc] \n] {
  if {[regexp {^set_(input|output)_delay } $line]} {
    incr port_delays
    if {[string match {* -reference_pin *} $line]} { incr referenced }
  }
}
close $sdc
if {$port_delays == 0 || $referenced != $port_delays} {
  error "$results/6_final.sdc: [expr {$port_delays - $referenced}] of $port_delays port delays have no reference pin"
}
read_sdc $results/6_final.sdc
# The flow extracts one parasitic set and times every corner with it, and so does this report.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack
foreach corner $corners {
  report_checks -path_delay max -corner $corner -group_path_count 1 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -group_path_count 1 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# cells and area
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set physical 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} {
    incr physical
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($micron * $micron)}]
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / ($micron * $micron)}]

set report [open $out/cells.rpt w]
puts $report "cells $cells"
puts $report "fill_tap_decap_cells $physical"
puts $report [format "cell_area_um2 %.3f" $cell_area]
puts $report [format "core_area_um2 %.3f" $core_area]
close $report
