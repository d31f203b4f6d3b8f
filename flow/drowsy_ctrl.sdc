# Drowsy controller constraints

current_design drowsy_ctrl

# Clock from the SoC, 100 MHz
# The clock-to-output counts from CLK at the pin, where the array's timing
# chain starts too, so the pin gets the benches' 0.1 ns edge and no driver delay.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# Request inputs
# The macro's setup time at the pins is 4.0 ns. The SoC launches the requests
# from its own flops on the same edge, so they hold for at least 0.5 ns after
# it. A min of 0 would add hold buffers that eat into the setup window at the
# slow corner.
set request_setup 4.0
set request_inputs [get_ports {ce we addr[*] din[*] sleep drowsy_en ret_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $request_inputs
set_input_delay -clock clk -max [expr {$period - $request_setup}] $request_inputs
set_input_delay -clock clk -min 0.5 $request_inputs

# Reset into the synchroniser
# RST_N clears both synchroniser flops at once and its release is resynchronised
# there, so its removal check is cut. The recovery check keeps a bound of half a
# period from the pin to keep the reset net short.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Output budget from the controller-to-array contract
# The array's wordline delay holds until 1.64 ns at the slow Liberty corners
# (fs_hot), 1.02 ns at ff_hot and 1.29 ns at tt, and every output must settle
# by that over 1.25. The flow repairs both corners against the slow budget, and
# the final timing of each corner alone applies its own (CTRL_CORNER).
set budget_ns [dict create slow 1.31 fast 0.82 typical 1.03]
set budget_corner slow
if {[info exists ::env(CTRL_CORNER)]} {
    set budget_corner $::env(CTRL_CORNER)
}
if {![dict exists $budget_ns $budget_corner]} {
    error "no output budget for corner $budget_corner"
}
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$period - [dict get $budget_ns $budget_corner]}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Output loads
# Each load is the array's gates on the net at about 1.5 fF per um of width,
# and the wire from the controller at about 0.2 fF/um.

# A rail switch's gates (2.1 um) or a wordline NAND input (1.7 um), and up to
# 60 um along the array's 16 rows
set_load 0.015 [get_ports {awake[*] rowsel[*]}]

# A write driver's inputs (4.1 um), and up to 60 um across the 8 slices
set_load 0.018 [get_ports {d[*]}]

# The gates in the timing block (3.4 um) and about 30 um of wire
set_load 0.011 [get_ports {rden wren}]

# The column select gates in the timing block (1.3 um) and about 30 um of wire
set_load 0.008 [get_ports colsel]

# The macro's pin, an SoC flop input and about 40 um of wire
set_load 0.010 [get_ports stall]

# The generator's enable gates (4.1 um at L 0.25) and about 60 um of wire
set_load 0.022 [get_ports gen_on]

# The header switch's gates (6.7 um at L 0.25) and about 60 um of wire
set_load 0.028 [get_ports vddp_en]

# Every isolation clamp, with no buffer on the way
# ISO reaches the clamps in the 16 row drivers, the 8 slices and the timing
# block directly, about 14 um of gate at L 0.15 and 14 um at L 0.25 (about
# 2.4 fF/um), and about 80 um of wire. It falls at the edge that performs the
# first request after a wake, so it must meet the same budget as ROWSEL.
set_load 0.070 [get_ports iso]
