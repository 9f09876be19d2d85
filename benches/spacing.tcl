#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] strobe_path.tcl]

# Both loops are searched on lone reads from the codes that the logic trains on the corner's model, and
# the spacings are read on every data cycle of three lone reads at the codes found.
if {[catch {
    set setup [strobe_path::setup $argv]
    lassign [strobe_path::start_codes [dict get $setup rundir]] start_dly start_duty step
    lassign [strobe_path::search_both $setup $start_dly $start_duty $step] code duty

    lassign [strobe_path::read_spacings $setup $code $duty] cycles reads wave
    set early [strobe_path::data_decisions $wave $reads lock]
    set late [strobe_path::data_decisions $wave $reads duty]
} message]} {
    puts stderr "spacing: $message"
    exit 1
}

set means {}
for {set i 0} {$i < 6} {incr i} {
    set values [lmap cycle $cycles {expr {[lindex $cycle $i] * 1e12}}]
    lappend means [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    lassign [edges::extremes $values] low high
    puts [format "spacing%d_ps = %.1f" $i [lindex $means end]]
    puts [format "spacing%d_range_ps = %.1f" $i [expr {$high - $low}]]
}
lassign [edges::extremes [concat {*}$cycles]] low high
puts [format "min_ps = %.1f" [expr {$low * 1e12}]]
puts [format "max_ps = %.1f" [expr {$high * 1e12}]]
lassign [edges::extremes $means] low high
puts [format "mean_min_ps = %.1f" $low]
puts [format "mean_max_ps = %.1f" $high]
puts "data_cycles = [llength $cycles]"
puts "lock_code = $code"
puts "duty_code = $duty"
puts "start_codes = $start_dly $start_duty"
puts [format "early_share = %.3f" [expr {double([tcl::mathop::+ {*}$early]) / [llength $early]}]]
puts [format "late_share = %.3f" [expr {double([tcl::mathop::+ {*}$late]) / [llength $late]}]]
puts [format "sim_cpu_s = %.1f" $strobe_path::cpu]
