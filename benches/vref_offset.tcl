#!/usr/bin/env tclsh
# usage: tclsh benches/vref_offset.tcl HEADER CELLS RUNDIR [SEEDS [JOBS]]
# HEADER must switch mismatch on. Seeds 1 to SEEDS (30) each take one operating point of the
# byte with the buffer, JOBS (2) at a time.
#        tclsh benches/vref_offset.tcl one HEADER CELLS RUNDIR VREF_MV   (one seed, run by the pool)

source [file join [file dirname [file normalize [info script]]] vref_deck.tcl]

# A seed whose slices leave their operating point is a failure, not a sample. The output
# difference is held to 10 sigma of the CTLE's own output offset, which mismatch alone does
# not reach but a false operating point does.
set cmLow 0.60
set cmHigh 0.75
set differenceLimit 50e-3
set lineBudget 10e-3

# ONE SEED
if {[lindex $argv 0] eq "one"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/vref_offset.tcl one HEADER CELLS RUNDIR VREF_MV"
        exit 2
    }
    lassign [lmap path [lrange $argv 1 3] {file normalize $path}] header cells rundir
    set millivolts [lindex $argv 4]
    if {[catch {
        if {![waves::number $millivolts]} {
            error "VREF '$millivolts' is not a number of mV"
        }
        set middle [expr {$millivolts / 1e3}]
        ctle::require_mismatch $header
        file mkdir $rundir
        set deck [file join $rundir op.spice]
        set data [file join $rundir op.dat]
        set out [open $deck w]
        puts $out "[vref_deck::byte "byte VREF testbench, mismatch" $header $cells $middle 1]
* DQ AT THE MID-LEVEL
vdq dq_source 0 dc $middle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
[vref_deck::op_lines $data 1].endc
.end"
        close $out
        set point [vref_deck::run_op $deck [file join $rundir op.log] $data]
        set shift [expr {[vref::point_value $point v(vref_line)] - $middle}]
        set misses [vref::slice_misses [vref::slices $point $vref_deck::slices] $cmLow $cmHigh $differenceLimit]
        foreach device [vref_deck::buffer_devices] {
            if {[vref::point_value $point buffer_$device] <= 0} {
                lappend misses "buffer $device out of saturation"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "vref_shift_mv = %.4f" [expr {$shift * 1e3}]]
    foreach miss $misses {
        puts "miss: $miss"
    }
    exit [expr {[llength $misses] > 0}]
}

# SEED POOL
if {[llength $argv] < 3 || [llength $argv] > 5} {
    puts stderr "usage: tclsh benches/vref_offset.tcl HEADER CELLS RUNDIR \[SEEDS \[JOBS\]\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
set seeds [expr {[llength $argv] > 3 ? [lindex $argv 3] : 30}]
set jobs [expr {[llength $argv] > 4 ? [lindex $argv 4] : 2}]
if {![string is integer -strict $seeds] || $seeds < 2 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "SEEDS must be a whole number of at least 2 and JOBS at least 1"
    exit 2
}
file mkdir $rundir

if {[catch {
    ctle::require_mismatch $header
    ctle_deck::require_cells $cells {ctle sampler lvstl_drv vref_buf}
    set channel [open $header r]
    set headerText [read $channel]
    close $channel
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver]] high low
} message]} {
    puts stderr "vref_offset failed: $message"
    exit 1
}
set middle [format %.3f [expr {($high + $low) / 2 * 1e3}]]

set queue {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lappend queue $seed
}
set running 0
set outputs [dict create]
set failures {}

proc start_next {} {
    global queue running cells rundir middle headerText failures
    if {[llength $queue] == 0 || [llength $failures] > 0} {
        return
    }
    set queue [lassign $queue seed]
    set seedHeader [file join $rundir header_$seed.spice]
    if {[catch {
        set channel [open $seedHeader w]
        puts -nonewline $channel [ctle::seeded_header $headerText $seed]
        close $channel
    } message]} {
        lappend failures "seed $seed: $message"
        return
    }
    set pipe [open [list | tclsh [info script] one $seedHeader $cells [file join $rundir seed$seed] $middle 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $seed]
    incr running
}

proc collect {pipe seed} {
    global running outputs failures finished
    dict append outputs $seed [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failures "seed $seed failed: [string trim [dict get $outputs $seed]]"
    }
    incr running -1
    start_next
    if {$running == 0} {
        set finished 1
    }
}

for {set k 0} {$k < $jobs} {incr k} {
    start_next
}
if {$running > 0} {
    vwait finished
}
if {[llength $failures] > 0} {
    puts stderr "vref_offset failed: [join $failures {; }]"
    exit 1
}

# STATISTICS
if {[catch {
    set shifts {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend shifts [ctle::figure [dict get $outputs $seed] vref_shift_mv]
    }
    lassign [ctle::spread $shifts] mean sigma
    set largest [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]
} message]} {
    puts stderr "vref_offset failed: $message"
    exit 1
}

# REPORT
# The 10 mV line holds the offset at 3 sigma and the mean, which is this corner's systematic shift.
puts "seeds = $seeds"
puts "vref_mv = $middle"
puts [format "vref_offset_mean_mv = %.3f" $mean]
puts [format "vref_offset_sigma_mv = %.3f" $sigma]
puts [format "vref_offset_3sigma_mv = %.2f" [expr {3 * $sigma}]]
puts [format "vref_offset_largest_mv = %.3f" $largest]
puts [format "vref_line_left_mv = %.2f" [expr {$lineBudget * 1e3 - 3 * $sigma - abs($mean)}]]
