#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] strobe_path.tcl]

# Spacings are averaged over six strobe cycles once the strobe has settled after the preamble.
if {[catch {
    set setup [strobe_path::setup $argv]
    set code [strobe_path::search $setup [strobe_path::start_code [dict get $setup rundir]]]
    set wave [strobe_path::wave_at $setup $code 28]
    set level [expr {[strobe_path::supply $wave] / 2.0}]
    set after [expr {$strobe_path::first_edge + 20 * $strobe_path::period}]
    set spacings [edges::spacings $wave $strobe_path::taps $level $after 6]
} message]} {
    puts stderr "spacing: $message"
    exit 1
}

set spacings [lmap s $spacings {expr {$s * 1e12}}]
foreach s $spacings i {0 1 2 3 4 5} {
    puts [format "spacing%d_ps = %.1f" $i $s]
}
lassign [edges::extremes $spacings] low high
puts [format "min_ps = %.1f" $low]
puts [format "max_ps = %.1f" $high]
puts "lock_code = $code"
