# yqs_logic on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
SKY130_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = yqs_logic
export DESIGN_NICKNAME = yqs_logic
export PLATFORM        = sky130hd

# design
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export CONSTRAINT_FILE    = $(SDC_FILE)
# The kit's adder map builds every adder as a ripple of full-adder cells, which left the
# sequencer's fine-code path twice the period at the slow corner; Yosys' own adders are faster.
export ADDER_MAP_FILE :=

# corners
# Setup is timed at both of the kit's 1.60 V slow views, ss at -40 C and at 100 C, and hold at the
# fast view. The kit has no view at the specification's lowest supply of 1.71 V, and its 1.76 V
# views lie above it, so 1.60 V is the nearest view below. The hottest slow view is 100 C, not the
# specification's 125 C.
export CORNERS             = slow_cold slow_hot fast
export SLOW_COLD_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES      = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
# We spread the cells over the whole core rather than packing them at the kit's 0.60, which eases
# met1 for the detailed router at no cost in core area.
export PLACE_DENSITY    = 0.50

# repair
# Hold is repaired 0.1 ns past zero, for sign-off's own extraction at each corner where the flow
# times every corner on one.
export HOLD_SLACK_MARGIN = 0.1

# repair effort
# repair_timing leaves an endpoint only after 50 passes without a gain and checks its overall
# progress only after 1000 passes, so a slow, steady gain can hold it for thousands of passes. We
# cap it at 200 passes an endpoint and 1500 a call, on the worst half of the failing endpoints,
# since sign-off reads the worst slack alone. Repaired from one placement without caps, the logic
# took at most 84 passes on one endpoint and 1,141 in one call (87 s, after global routing), and
# these caps left the worst slack no worse. A cap of 50 stopped the first endpoint while it was
# still gaining and cost 1 ns. repair_effort.tcl hands the counts to every call.
export TNS_END_PERCENT          = 50
export REPAIR_TIMING_MAX_PASSES = 200
export MAX_REPAIR_TIMING_ITER   = 1500
export PRE_FLOORPLAN_TCL                = $(FLOW_DESIGN_DIR)/repair_effort.tcl
export PRE_CTS_TCL                      = $(FLOW_DESIGN_DIR)/repair_effort.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DESIGN_DIR)/before_global_route.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DESIGN_DIR)/repair_effort.tcl

# routing
export OR_SEED = 1
# The kit sets the layer capacities in its own FASTROUTE_TCL, which makes ROUTING_LAYER_ADJUSTMENT
# a silent no-op, so fastroute.tcl replaces that script.
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
# Antenna ratio margin in percent for the repair after global routing, applied by
# before_global_route.tcl
export ANTENNA_RATIO_MARGIN = 50

# clock tree
# The port delays count from the mean clock arrival at the registers, which is known only once the
# tree is built. The stage's own repair is skipped, and after_clock_tree.tcl reads the constraints
# again and repairs against them.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/after_clock_tree.tcl
# The clock is at most 68.75 MHz, so small clock buffers and larger sink clusters keep the tree's
# switched capacitance down without costing skew that matters at this period.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE     = 30
export CTS_CLUSTER_DIAMETER = 100
