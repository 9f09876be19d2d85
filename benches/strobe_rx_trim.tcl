#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here strobe_rx_deck.tcl]
source [file join $here strobe_rx_measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/strobe_rx_trim.tcl HEADER CELLS RUNDIR"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] header cells rundir

set cells_text [strobe_deck::slurp $cells]
if {![strobe_deck::defines $cells_text strobe_rx]} {
    strobe_deck::fail "$cells holds no strobe_rx subcircuit"
}
lassign [strobe_deck::loads $cells_text] loads clk_load clkb_load

# EVERY CODE
# Codes run upwards from 16 and then from 0, so every step of one code is taken settled.
set codes {}
for {set code 16} {$code < 32} {incr code} { lappend codes $code }
for {set code 0} {$code < 16} {incr code} { lappend codes $code }

file mkdir $rundir
if {[catch {
    set errors [strobe_deck::trim_run $header $cells $rundir $loads $codes]
    set figures [strobe_measure::trim_figures $errors]
} message]} {
    strobe_deck::fail "duty trim run failed: $message"
}

puts "clk load: $clk_load, clkb load: $clkb_load"
foreach code [lsort -integer [dict keys $errors]] {
    puts [format "code %2d: clk high time %+7.2f ps from half a period" $code [expr {1e12 * [dict get $errors $code]}]]
}
dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
