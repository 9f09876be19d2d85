#!/usr/bin/env tclsh
# usage: tclsh benches/vref_standin.tcl HEADER CELLS RUNDIR [VOH_MV VOL_MV]
# Compares the byte of eight CTLEs on the buffered VREF with one CTLE and a cell at copies=7, the
# load that the lane carries, at the operating point and through the DQ steps of the vref bench.

source [file join [file dirname [file normalize [info script]]] vref_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh benches/vref_standin.tcl HEADER CELLS RUNDIR \[VOH_MV VOL_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir

if {[catch {
    ctle_deck::require_cells $cells {ctle sampler lvstl_drv vref_buf}
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver] [lrange $argv 3 4]] high low
    set middle [expr {($high + $low) / 2}]
} message]} {
    puts stderr "vref standin bench failed: $message"
    exit 1
}

# STEPS OF EVERY DQ, AS IN THE VREF BENCH
set edge 100e-12
set steps [list 20e-9 $high 50e-9 $low]
for {set bit 0} {$bit < 20} {incr bit} {
    lappend steps [expr {80e-9 + $bit * 1e-9}] [expr {$bit % 2 == 0 ? $high : $low}]
}
set stop 130e-9
set windows [list rise 20e-9 50e-9 fall 50e-9 80e-9 pattern 80e-9 $stop]
set dqPoints [list 0 $low]
foreach {time level} $steps {
    lappend dqPoints $time [lindex $dqPoints end] [expr {$time + $edge}] $level
}

# DECKS
# full is the vref bench's byte, standin the lane's load with every DQ stepping, and quiet the
# lane's load with the seven other DQ held at the mid-level, as the lane runs it.
set variants {full 0 standin 1 quiet 1}
dict for {name standin} $variants {
    set text [vref_deck::byte "byte VREF testbench, $name" $header $cells $middle 1 $standin]
    if {$name eq "quiet"} {
        set text [string map {"xrdqothers dq_source " "xrdqothers dq_others "} $text]
        append text "vdqothers dq_others 0 dc $middle\n"
    }
    set out [open [file join $rundir $name.spice] w]
    puts $out "$text
* DQ OF THE BYTE
vdq dq_source 0 pwl ([join $dqPoints { }])

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata [file join $rundir ${name}_op.dat] v(vref_line) v(vref0)
* As in the vref bench, Gear avoids a stall at the fast DQ edges.
option method=gear
tran 10p $stop 0 20p
wrdata [file join $rundir $name.dat] v(vref_line) v(vref0)
.endc
.end"
    close $out
}

# RUNS
if {[catch {
    set figures [dict create]
    dict for {name standin} $variants {
        set start [clock milliseconds]
        ctle::simulate [file join $rundir $name.spice] [file join $rundir $name.log] \
            [list [file join $rundir ${name}_op.dat] [file join $rundir $name.dat]]
        set point [ctle::read_wrdata [file join $rundir ${name}_op.dat]]
        dict set figures $name line [expr {[vref::point_value $point v(vref_line)] - $middle}]
        dict set figures $name slice0 [expr {[vref::point_value $point v(vref0)] - $middle}]
        set waves [ctle::read_wrdata [file join $rundir $name.dat]]
        set times [dict get $waves time]
        foreach column {v(vref_line) v(vref0)} {
            set values [dict get $waves $column]
            set reference [waves::average $times $values 18e-9 20e-9]
            foreach {window from to} $windows {
                dict set figures $name $column $window [vref::excursion $times $values $reference $from $to]
            }
        }
        dict set figures $name wall [expr {([clock milliseconds] - $start) / 1000.0}]
    }
} message]} {
    puts stderr "vref standin bench failed: $message"
    exit 1
}

# REPORT
puts [format "vref_set_mv = %.1f" [expr {$middle * 1e3}]]
dict for {name standin} $variants {
    puts [format "%s_line_shift_mv = %.3f" $name [expr {[dict get $figures $name line] * 1e3}]]
    puts [format "%s_slice0_shift_mv = %.3f" $name [expr {[dict get $figures $name slice0] * 1e3}]]
    foreach {column label} {v(vref_line) line v(vref0) slice0} {
        foreach {window from to} $windows {
            puts [format "%s_%s_%s_excursion_mv = %.2f" $name $label $window \
                [expr {[dict get $figures $name $column $window] * 1e3}]]
        }
    }
    puts [format "%s_wall_s = %.1f" $name [dict get $figures $name wall]]
}
