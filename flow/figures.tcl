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
# The flow chose the host ports' reference pin once the tree was built, and the final SDC names
# it, so this run times every corner against the same register. The decisions and the line's
# codes count from the clock port and name none.
set sdc [open $results/6_final.sdc]
set host_delays 0
set wrong {}
foreach line [split [read $sdc] \n] {
  if {![regexp {^set_(input|output)_delay } $line]} continue
  set referenced [string match {* -reference_pin *} $line]
  if {[regexp {reg_|ref_ok|rst_n|locked} $line]} {
    incr host_delays
    if {!$referenced} { lappend wrong $line }
  } elseif {$referenced} {
    lappend wrong $line
  }
}
close $sdc
if {$host_delays == 0 || [llength $wrong]} {
  error "$results/6_final.sdc: $host_delays host port delays, [llength $wrong] with the wrong reference: [lindex $wrong 0]"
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
