# Timing repair after the clock tree

# Replace the tree with one level of buffers
# TritonCTS builds a root buffer over its sink buffers, and at the slow
# corner the second level costs about 0.3 ns of the outputs' budget.
source $::env(CTRL_CLOCK_TREE_TCL)
set clock_net [[ord::get_db_block] findNet clk]
puts "drowsy_ctrl clock tree: removed [ctrl_fold_clock_tree $clock_net] cells of the TritonCTS tree"
estimate_parasitics -placement

# Keep the slowest outputs' flops on CLK itself
# A band buffer costs about 0.29 ns at the slow corner, which those outputs
# cannot spare. Their flops then launch before the rest, which only the input
# paths into them feel.
set direct_flops [ctrl_output_flops $clock_net $::env(CTRL_DIRECT_CLOCK_OUTPUTS)]
puts "drowsy_ctrl clock tree: [llength $direct_flops] output flops on CLK itself"
ctrl_build_clock_tree $clock_net sky130_fd_sc_hd__clkbuf_16 $::env(CTRL_CLOCK_BANDS) $direct_flops

# Let every output flop drive its pin alone
ctrl_isolate_output_loads sky130_fd_sc_hd__buf_2

# Read the constraints again with the tree in place
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
report_clock_skew

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
