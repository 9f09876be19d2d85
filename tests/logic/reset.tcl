#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set build [file join $root build logic]
if {[llength $argv] == 1} {
    set rtl [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0} {
    set rtl [file join $root rtl]
} else {
    puts stderr "usage: reset.tcl ?RTL_DIR?"
    exit 2
}
file mkdir $build

proc stop {message} {
    puts stderr "reset: $message"
    exit 1
}

# BUILD
# Sorted, so the constants package comes before its users.
set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
if {![llength $sources]} {
    stop "no RTL in $rtl"
}
set image [file join $build tb_reset.vvp]
file delete -force $image
set bench [file join $here tb_reset.sv]
if {[catch {exec iverilog -g2012 -o $image -s tb_reset {*}$sources $bench 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}

# RUN
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    stop "the simulation failed"
}
puts $output

# FIGURES
set unknowns [regexp -all -line {^reset_unknowns = [0-9]+$} $output]
if {$unknowns != 1} {
    stop "expected one reset_unknowns line, found $unknowns"
}
if {![regexp -line {^reset_checks = [1-9][0-9]*$} $output]} {
    stop "the testbench made no checks"
}
