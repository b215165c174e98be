# yqs_logic on clk_logic

current_design yqs_logic

# clock
# clk_logic is the reference divided by 8, at the fastest reference of 550 MHz.
set period [expr {8.0 / 0.55}]
create_clock -name clk -period $period [get_ports clk]
# Setup uncertainty covers the reference's jitter and the divider's, hold only the divider's.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# each output drives one kit buffer beside the line's registers
set_load 0.01 [all_outputs]

# port delays
# The divider's retime flops set the timing of the decisions and of the line's code registers,
# and they switch on the reference edges that also raise clk at its port, so those budgets count
# from the clock port. The register host sits on the logic's own clock, and ref_ok from bias_ref
# is taken through a synchroniser, so theirs count from the mean clock arrival at the registers,
# as sign-off times them. Counted from the port, hold repair put the tree's insertion delay on
# every host input in delay cells.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The hold flops change decision and decision0 on the reference edge before the one that raises
# clk, so they come 7/8 of a period after the clk edge that launched the last pair and hold until
# 7/8 of a period after this one. The line's registers load the codes in the window, half a
# period after clk rises. The register host keeps 20% of the period on each side, for its inputs
# and ref_ok as for reg_rdata and locked, which it takes at its own next clock edge.
set reference [expr {$period / 8.0}]
set decisions [get_ports {decision decision0}]
set_input_delay -max [expr {$period - $reference}] -clock clk $decisions
set_input_delay -min [expr {$period - $reference}] -clock clk $decisions
set line_outputs [get_ports {coarse_therm[*] fine[*] offset[*] cal_en}]
set_output_delay -max [expr {$period / 2.0}] -clock clk $line_outputs
set_output_delay -min 0 -clock clk $line_outputs

set io_budget [expr {0.2 * $period}]
set host_inputs [get_ports {ref_ok reg_we reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay -max $io_budget {*}$outside $host_inputs
# the host's flops and the logic's switch on one clock edge, so data can come with the clock
set_input_delay -min 0 {*}$outside $host_inputs
set host_outputs [get_ports {reg_rdata[*] locked}]
set_output_delay -max $io_budget {*}$outside $host_outputs
set_output_delay -min 0 {*}$outside $host_outputs

# reset
# rst_n is released through the logic's own synchroniser, so its removal at the first stage is
# not a timing check; its recovery stays bound by the input delay above.
set_false_path -hold -from [get_ports rst_n]
