# Final timing of the routed controller at one corner

# Load the routed block with one corner's Liberty and its extraction
read_db $::env(CTRL_RESULTS)/6_final.odb
read_liberty $::env(CTRL_LIB)
read_sdc $::env(CTRL_SDC_FILE)
source $::env(CTRL_DERATE_TCL)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_RESULTS)/6_final.spef

# Report worst slacks, every check group
puts "corner $::env(CTRL_CORNER)"
puts [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns %.4f" [sta::worst_slack -min]]

# Report the worst slack of the pin paths apart
# One path comes back for each path group, so take the least slack
proc group_slack {min_max args} {
    set paths [find_timing_paths -path_delay $min_max {*}$args]
    if {[llength $paths] == 0} {
        error "no $min_max path for $args"
    }
    set slack [get_property [lindex $paths 0] slack]
    foreach path $paths {
        set slack [expr {min($slack, [get_property $path slack])}]
    }
    return $slack
}

foreach {group selection} [list inputs [list -from [all_inputs -no_clocks]] \
                               outputs [list -to [all_outputs]]] {
    puts [format "group %s setup %.4f hold %.4f" $group \
        [group_slack max {*}$selection] [group_slack min {*}$selection]]
}

# Report the load on the CLK pin, wire included
sta::redirect_string_begin
report_net -digits 4 clk
set clock_net_report [sta::redirect_string_end]
if {![regexp {Total capacitance: *(?:[0-9.]+-)?([0-9.]+)} $clock_net_report -> clock_load]} {
    error "no capacitance in the report of net clk"
}
puts [format "clock_load_ff %.1f" [expr {$clock_load * 1000.0}]]

# Report clock to output of every output port
proc port_arrival {port min_max} {
    set path [find_timing_paths -to $port -path_delay $min_max]
    if {[llength $path] != 1} {
        error "no $min_max path to [get_full_name $port]"
    }
    return [get_property [lindex [get_property $path points] end] arrival]
}

set output_names {}
foreach object [all_outputs] {
    lappend output_names [get_full_name $object]
}
set output_names [lsort -dictionary $output_names]

foreach port $output_names {
    set object [get_ports $port]
    puts [format "output %s max %.4f min %.4f" $port \
        [port_arrival $object max] [port_arrival $object min]]
}

# Measure the applied derate on the first output's paths
set port [get_ports [lindex $output_names 0]]
set late [port_arrival $port max]
set early [port_arrival $port min]
unset_timing_derate
set late_ratio [expr {$late / [port_arrival $port max]}]
set early_ratio [expr {$early / [port_arrival $port min]}]
puts [format "derate late %.4f early %.4f" $late_ratio $early_ratio]
puts "sta done"
