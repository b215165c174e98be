# Port budgets against the built tree, then the stage's timing repair

# The stage erases SDC_FILE, so config.mk passes the constraints as CONSTRAINT_FILE. Read again,
# they move every port delay's reference from the clock port to the register nearest the mean
# clock arrival, which hold repair would otherwise make up for in delay cells on every input.
set ::clock_tree_built 1
log_cmd source $::env(CONSTRAINT_FILE)
estimate_parasitics -placement

# repair
repair_timing_helper
if {[catch {detailed_placement} message]} {
  save_progress 4_1_error
  error "Detailed placement failed after repair: $message"
}
check_placement -verbose
