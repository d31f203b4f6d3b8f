# Clock tree and output flop loads after CTS

# Fold the tree that TritonCTS built back onto the clock net
proc ctrl_fold_clock_tree {clock_net} {
    set block [ord::get_db_block]
    set removed 0

    # Drop the dummy loads
    foreach inst [$block getInsts] {
        set name [$inst getName]
        if {[string match clkload* $name]} {
            odb::dbInst_destroy $inst
            incr removed
        }
    }

    # Hand each buffer's loads to the clock net, one buffer at a time
    set folded 1
    while {$folded} {
        set folded 0
        foreach iterm [$clock_net getITerms] {
            set inst [$iterm getInst]
            if {![string match clkbuf_* [$inst getName]] || ![$iterm isInputSignal]} {
                continue
            }
            set out_net [[$inst findITerm X] getNet]
            foreach load [$out_net getITerms] {
                if {[$load getInst] != $inst} {
                    $load disconnect
                    $load connect $clock_net
                }
            }
            odb::dbInst_destroy $inst
            odb::dbNet_destroy $out_net
            incr removed
            set folded 1
            break
        }
    }
    return $removed
}

# Find the flop behind each named output
# An output may leave its flop through one inverter, since AWAKE and ISO are
# held inverted in reset flops. Anything else between flop and pin is an error.
proc ctrl_output_flops {clock_net patterns} {
    set block [ord::get_db_block]
    set flops {}
    foreach pattern $patterns {
        set matched 0
        foreach bterm [$block getBTerms] {
            if {[$bterm getIoType] != "OUTPUT" || ![string match $pattern [$bterm getName]]} {
                continue
            }
            incr matched
            set flop [ctrl_driving_flop [$bterm getNet] $clock_net]
            if {$flop == ""} {
                error "output [$bterm getName] is not driven by a flop, directly or through an inverter"
            }
            lappend flops $flop
        }
        if {$matched == 0} {
            error "no output port matches $pattern"
        }
    }
    return $flops
}

proc ctrl_driving_flop {net clock_net {inverters 0}} {
    foreach iterm [$net getITerms] {
        if {![$iterm isOutputSignal]} {
            continue
        }
        set inst [$iterm getInst]
        foreach pin [$inst getITerms] {
            if {[[$pin getMTerm] getName] == "CLK" && [$pin getNet] == $clock_net} {
                return [$inst getName]
            }
        }
        if {$inverters == 0 && [string match *inv_* [[$inst getMaster] getName]]} {
            foreach pin [$inst getITerms] {
                if {[$pin isInputSignal]} {
                    return [ctrl_driving_flop [$pin getNet] $clock_net 1]
                }
            }
        }
    }
    return ""
}

# Root every sink on one of a few buffers beside the sinks
# The sinks are split into bands across the core by their x position, and each
# band's buffer sits at the band's centre, so every flop is one buffer from CLK.
# The flops named in direct stay on CLK itself.
proc ctrl_build_clock_tree {clock_net buffer_cell bands {direct {}}} {

    # Collect the flops' clock pins by x position
    set sinks {}
    foreach iterm [$clock_net getITerms] {
        if {[$iterm isInputSignal]} {
            if {[[$iterm getMTerm] getName] != "CLK"} {
                error "clock net still drives [[$iterm getInst] getName], not a flop"
            }
            if {[lsearch -exact $direct [[$iterm getInst] getName]] >= 0} {
                continue
            }
            set location [$iterm getAvgXY]
            lappend sinks [list [lindex $location 1] [lindex $location 2] $iterm]
        }
    }
    set sinks [lsort -real -index 0 $sinks]
    set count [llength $sinks]
    set units [[ord::get_db_block] getDbUnitsPerMicron]

    # Buffer each band at its centre
    for {set band 0} {$band < $bands} {incr band} {
        set first [expr {$band * $count / $bands}]
        set last [expr {($band + 1) * $count / $bands - 1}]
        set pins {}
        set x_sum 0.0
        set y_sum 0.0
        foreach sink [lrange $sinks $first $last] {
            lassign $sink x y iterm
            lappend pins [get_pins [[$iterm getInst] getName]/[[$iterm getMTerm] getName]]
            set x_sum [expr {$x_sum + $x}]
            set y_sum [expr {$y_sum + $y}]
        }
        set size [llength $pins]
        set location [list [expr {$x_sum / $size / $units}] [expr {$y_sum / $size / $units}]]
        insert_buffer -buffer_cell $buffer_cell -net [get_nets [$clock_net getName]] \
            -load_pins $pins -location $location \
            -buffer_name clkbuf_ctrl_$band -net_name clknet_ctrl_$band
        puts [format "drowsy_ctrl clock tree: band %d, %d sinks, buffer at %.1f %.1f um" \
            $band $size {*}$location]
    }
}

# Move the logic loads of every output flop behind a buffer
# An output flop then drives its pin alone, and the buffer's delay lands on
# the internal paths, which have most of the period to spare.
proc ctrl_isolate_output_loads {buffer_cell} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set count 0

    # Split each output net into its pin and the logic behind a buffer
    foreach bterm [$block getBTerms] {
        if {[$bterm getIoType] != "OUTPUT"} {
            continue
        }
        set net [$bterm getNet]
        set loads {}
        set driver ""
        foreach iterm [$net getITerms] {
            set name [[$iterm getInst] getName]/[[$iterm getMTerm] getName]
            if {[$iterm isOutputSignal]} {
                set driver $iterm
            } else {
                lappend loads [get_pins $name]
            }
        }
        if {$driver == "" || [llength $loads] == 0} {
            continue
        }
        lassign [[$driver getInst] getLocation] x y
        insert_buffer -buffer_cell $buffer_cell -net [get_nets [$net getName]] -load_pins $loads \
            -location [list [expr {double($x) / $units}] [expr {double($y) / $units}]] \
            -buffer_name loadbuf_[incr count]
    }
    puts "drowsy_ctrl output loads: $count flops drive their pins alone"
}
