# Drowsy controller on the stock ORFS flow

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = drowsy_ctrl
export DESIGN_NICKNAME = drowsy_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/drowsy_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/drowsy_ctrl.sdc

# The post-CTS step sources the SDC again, and ORFS has dropped SDC_FILE by then
export CTRL_SDC_FILE = $(SDC_FILE)

# Apply the derate at every step that times
# write_sdc drops set_timing_derate, so the SDC that each step reads carries none.
export CTRL_DERATE_TCL = $(FLOW_SOURCE)/derate.tcl
export PRE_FLOORPLAN_TCL                = $(CTRL_DERATE_TCL)
export PRE_GLOBAL_PLACE_TCL             = $(CTRL_DERATE_TCL)
export PRE_RESIZE_TCL                   = $(CTRL_DERATE_TCL)
export PRE_DETAIL_PLACE_TCL             = $(CTRL_DERATE_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_DERATE_TCL)
export PRE_CTS_TCL                      = $(CTRL_DERATE_TCL)
export PRE_GLOBAL_ROUTE_TCL             = $(CTRL_DERATE_TCL)
export PRE_DETAIL_ROUTE_TCL             = $(CTRL_DERATE_TCL)
export PRE_FINAL_REPORT_TCL             = $(CTRL_DERATE_TCL)

# Time both Liberty corners in every repair
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Map for delay, because the request inputs settle only 4.0 ns before CLK
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Floorplan and placement
# With 19 flops on CLK itself, 35 % and 0.55 left one detailed-route clip that
# took 10 to 12 minutes alone; 30 % and 0.50 route in about 3.5 minutes.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Buffer the inputs only
# Output flops drive their pins, because a port buffer costs a fifth of the
# output budget. The input buffer is named, because the default pick was a
# delay cell that repair could not swap.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# One-level clock tree, in six bands of sinks
export CTRL_CLOCK_TREE_TCL = $(FLOW_SOURCE)/clock_tree.tcl
export CTRL_CLOCK_BANDS    = 6
export CTRL_DIRECT_CLOCK_OUTPUTS = awake* iso vddp_en gen_on

# Routing
export OR_SEED = 7
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
