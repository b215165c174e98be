# Repair limits and antenna margin for global routing

source [file join [file dirname [info script]] repair_effort.tcl]

# Every diode added after detailed routing costs another full pin access and routing pass. We
# repair antennas at global routing against ratios ANTENNA_RATIO_MARGIN percent below the rule's,
# since the detailed router's wires run longer than the global route's. It cuts those late diodes
# but does not end them.
if {[info commands ::stock_repair_antennas] eq ""} {
  rename ::repair_antennas ::stock_repair_antennas

  proc ::repair_antennas {args} {
    if {"-ratio_margin" ni $args} {
      lappend args -ratio_margin $::env(ANTENNA_RATIO_MARGIN)
    }
    uplevel 1 [list ::stock_repair_antennas {*}$args]
  }
}
