#!/usr/bin/env tclsh
# usage: tclsh benches/arbiters.tcl HEADER CELLS RUNDIR DLY_CODE SEGMENT_PS [PU_CODE]
# SEGMENT_PS is the delay line's segment at DLY_CODE, against which the arbiters' offsets are given.
set here [file dirname [file normalize [info script]]]
source [file join $here strobe_path.tcl]
source [file join $here .. measure arbiters.tcl]

# The duty code alternates between 20 and 12 every two cycles while the strobe still settles after the
# preamble, so that the step can be told apart from the drift of the high time. The code then returns to
# 16, and the arbiters' offsets and the high time are read on the cycles after that, as late as the run
# allows, because the high time keeps rising through the lane's whole check window.
# Cycles count clk rises after the gate opens. A code changes 1.7 ns after the bench clock edge that
# sends its first cycle, which at the receiver lies between the fall of the cycle ahead and the first
# cycle's rise. That first cycle is left out, since the trim takes up to a cycle to settle.
set blocks {{6 20} {8 12} {10 20} {12 12} {14 20} {16 12} {18 20} {20 12} {22 16}}
set settled {23 32}
set cycles 34

proc pick {all numbers} {
    set kept {}
    foreach number $numbers {
        if {$number >= [llength $all]} { error "the run holds [llength $all] cycles, not [expr {$number + 1}]" }
        lappend kept [lindex $all $number]
    }
    return $kept
}

proc range {from to} {
    set numbers {}
    for {set k $from} {$k <= $to} {incr k} { lappend numbers $k }
    return $numbers
}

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

    set period $strobe_path::period
    set first $strobe_path::first_edge
    set schedule [list {0 16}]
    foreach block $blocks {
        lassign $block cycle duty
        lappend schedule [list [expr {$first + $cycle * $period + 1.7e-9}] $duty]
    }
    set wave [strobe_path::simulate $setup arbiters $code $cycles $schedule]
    set supply [strobe_path::supply $wave]
    set table [dict create]
    foreach name {time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb} {
        dict set table $name [edges::column $wave $name]
    }

    set open [expr {$strobe_path::open_at + $strobe_path::open_width}]
    set end [expr {$first + ($cycles + 2) * $period - 1.5 * $period}]
    set all [arbiters::cycles $table $supply $period $open $end]
    set steady [pick $all [range {*}$settled]]
    set numbers {}
    set codes {}
    foreach block [lrange $blocks 0 end-1] {
        lappend numbers [expr {[lindex $block 0] + 1}]
        lappend codes [lindex $block 1]
    }
    set highs [lmap cycle [pick $all $numbers] {dict get $cycle high}]
    set step [arbiters::duty_step $numbers $highs $codes]
    set figures [arbiters::figures $steady [expr {$segment * 1e-12}] $step [expr {$period / 2}]]

    # decisions of the two arbiters on the same cycles, as the lane reads them
    set from [dict get [lindex $steady 0] rise]
    set to [dict get [lindex $steady end] rise]
    foreach {name net} {early_share early late_share late} {
        set decisions {}
        foreach value [edges::decisions $wave clk $net $supply [expr {$from - 1e-12}]] \
                t [edges::crossings $wave clk [expr {$supply / 2}] rise [expr {$from - 1e-12}]] {
            if {$t <= $to} { lappend decisions $value }
        }
        dict set figures $name [expr {double([tcl::mathop::+ {*}$decisions]) / [llength $decisions]}]
    }
    dict set figures cycles [llength $steady]
    dict set figures settled_from_ns [expr {$from * 1e9}]
} message]} {
    puts stderr "arbiters: $message"
    exit 1
}

puts "dly_code = $code"
puts "pu_code = [dict get $setup pu]"
dict for {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
