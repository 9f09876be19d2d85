set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set sdc     $::env(SDC)
set report  $::env(REPORT)

read_liberty $liberty
read_verilog $netlist
link_design vp_byte

# COUNTS BEFORE THE RESET TREES
set cell_count [llength [get_cells *]]
set flop_count [llength [all_registers]]

# RESET TREES
# Synthesis leaves each reset net on one driver with up to 2,600 loads, which no placed design has,
# and set_ideal_network leaves the driver's delay as it is in OpenSTA. Each such net is therefore split
# here into a tree of buf_8 cells with 16 loads each, as the flow's buffering would, so that recovery
# and the resets into rclk read like a placed design's rather than like a 78 ns edge.
set tree_fanout 16
set tree_buffers 0

proc reset_nets {} {
    set nets {}
    foreach pin [get_pins -of_objects [all_registers] -filter "direction == input"] {
        if {[regexp {/(RESET_B|SET_B)$} [get_full_name $pin]]} {
            dict set nets [get_full_name [get_nets -of_objects $pin]] 1
        }
    }
    return [dict keys $nets]
}

proc split_net {net_name} {
    global tree_fanout tree_buffers
    set loads [get_pins -of_objects [get_nets $net_name] -filter "direction == input"]
    while {[llength $loads] > $tree_fanout} {
        set next {}
        for {set first 0} {$first < [llength $loads]} {incr first $tree_fanout} {
            set buffer reset_tree_$tree_buffers
            set branch reset_tree_net_$tree_buffers
            incr tree_buffers
            make_instance $buffer sky130_fd_sc_hd__buf_8
            make_net $branch
            connect_pin $branch $buffer/X
            foreach load [lrange $loads $first [expr {$first + $tree_fanout - 1}]] {
                disconnect_pin $net_name $load
                connect_pin $branch $load
            }
            connect_pin $net_name $buffer/A
            lappend next [get_pins $buffer/A]
        }
        set loads $next
    }
}

foreach net [reset_nets] { split_net $net }

read_sdc $sdc

# REPORTS
set out [open $report w]
puts $out "=== counts"
puts $out "cells $cell_count"
puts $out "flops $flop_count"
puts $out "reset_tree_buffers $tree_buffers"
close $out

proc section {title args} {
    global report
    set out [open $report a]
    puts $out "=== $title"
    close $out
    report_checks {*}$args -group_path_count 1 -digits 3 -fields {fanout cap slew} -format full_clock_expanded >> $report
}

section "setup ctl_clk" -path_delay max -path_group ctl_clk
section "hold ctl_clk" -path_delay min -path_group ctl_clk
section "setup rclk" -path_delay max -path_group rclk
section "hold rclk" -path_delay min -path_group rclk
section "crossings" -path_delay max -path_group {{path delay}}
section "recovery" -path_delay max -path_group asynchronous
section "removal" -path_delay min -path_group asynchronous

set out [open $report a]
puts $out "=== end"
close $out
