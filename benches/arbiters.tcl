#!/usr/bin/env tclsh
# usage: tclsh benches/arbiters.tcl HEADER CELLS RUNDIR DLY_CODE SEGMENT_PS [PU_CODE]
# SEGMENT_PS is the delay line's segment at DLY_CODE, against which the arbiters' offsets are given.
set here [file dirname [file normalize [info script]]]
source [file join $here strobe_path.tcl]

# One lone read from Hi-Z. The model's strobe terms come from its eight data cycles at duty code 16, and
# the burst then runs on as a longer read whose duty code alternates between 20 and 12 every two cycles,
# so that the step can be told apart from the drift of the high time. A code changes 1.7 ns after the
# mux sends the first cycle of its block, which at the receiver lies between the fall of the cycle
# ahead and the block's first rise; that first cycle is left out, since the trim takes up to a cycle to
# settle. Data cycle 8 stays at code 16, because the low time and the duty decision of cycle 7 end on it.
set figure_cycles 8
set blocks {{9 20} {11 12} {13 20} {15 12} {17 20} {19 12}}
set data_cycles 21

if {[catch {
    if {[llength $argv] < 5 || [llength $argv] > 6} {
        error "usage: tclsh benches/arbiters.tcl HEADER CELLS RUNDIR DLY_CODE SEGMENT_PS \[PU_CODE\]"
    }
    lassign $argv header cells rundir code segment pu
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "delay code '$code' is not 0 to 127"
    }
    if {![waves::number $segment] || $segment <= 0} {
        error "segment '$segment' is not a positive number of ps"
    }
    set setup [strobe_path::setup [concat [list $header $cells $rundir] $pu]]

    set framing [strobe_path::framing 1 $data_cycles 2]
    set schedule [list {0 16}]
    foreach block $blocks {
        lassign $block cycle duty
        lappend schedule [list [expr {[strobe_path::data_time $framing 0 $cycle] + 1.7}] $duty]
    }
    set wave [strobe_path::simulate $setup arbiters $framing $code $schedule]
    set cycles [lindex [strobe_path::data_cycles $wave $framing] 0]

    set data [lrange $cycles 0 $figure_cycles-1]
    set numbers [lmap block $blocks {expr {[lindex $block 0] + 1}}]
    set codes [lmap block $blocks {lindex $block 1}]
    set highs [lmap number $numbers {dict get [lindex $cycles $number] high}]
    set step [arbiters::duty_step $numbers $highs $codes]
    set figures [arbiters::figures $data [expr {$segment * 1e-12}] $step [expr {$strobe_path::period / 2}]]

    # decisions of both arbiters on the same data cycles
    foreach {name kind} {early_share lock late_share duty} {
        set decisions [strobe_path::data_decisions $wave [list $data] $kind]
        dict set figures $name [expr {double([tcl::mathop::+ {*}$decisions]) / [llength $decisions]}]
    }
    set highs [lmap cycle $data {dict get $cycle high}]
    dict set figures high_drift_ps [expr {[strobe_burst::spread $highs] * 1e12}]
    dict set figures cycles [llength $data]
    dict set figures first_data_ns [expr {[dict get [lindex $data 0] rise] * 1e9}]
    dict set figures sim_cpu_s $strobe_path::cpu
} message]} {
    puts stderr "arbiters: $message"
    exit 1
}

puts "dly_code = $code"
puts "pu_code = [dict get $setup pu]"
dict for {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
