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
# The kit's adder map builds every adder as a ripple of full-adder cells, which left the
# sequencer's fine-code path twice the period at the slow corner; Yosys' own adders are faster.
export ADDER_MAP_FILE :=

# corners
# Of the two slow views the flow can read, ss at -40 C is the slower: at 1.60 V the kit's cells
# are slower cold than hot, and the synthesised logic's longest path is 13% longer there than at
# ss 100 C. The kit has no view at the specification's 1.71 V, so 1.60 V is the nearest below it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair
# Hold is repaired 0.1 ns past zero, for sign-off's own extraction at each corner where the flow
# times both corners on one.
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# routing
export OR_SEED = 1

# clock tree
# The clock is at most 68.75 MHz, so small clock buffers and larger sink clusters keep the tree's
# switched capacitance down without costing skew that matters at this period.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE     = 30
export CTS_CLUSTER_DIAMETER = 100
