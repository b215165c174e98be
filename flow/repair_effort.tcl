# Pass limits on every repair_timing call of the stage

# The stock scripts call repair_timing with no pass limit, some through repair_timing_helper and
# some directly, so we wrap the command itself. Power recovery takes no pass limit.
if {[info commands ::stock_repair_timing] eq ""} {
  rename ::repair_timing ::stock_repair_timing

  proc ::repair_timing {args} {
    if {"-recover_power" ni $args && "-max_passes" ni $args} {
      lappend args -max_passes $::env(REPAIR_TIMING_MAX_PASSES) \
        -max_iterations $::env(MAX_REPAIR_TIMING_ITER)
      puts "repair_timing limited to $::env(REPAIR_TIMING_MAX_PASSES) passes an endpoint,\
        $::env(MAX_REPAIR_TIMING_ITER) in all"
    }
    uplevel 1 [list ::stock_repair_timing {*}$args]
  }
}
