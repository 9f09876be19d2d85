#!/usr/bin/env tclsh
# usage: tclsh benches/ctle_offset_seeds.tcl HEADER CELLS RUNDIR [SEEDS [JOBS]]
# HEADER is the corner's own header. Seeds 1 to SEEDS (30) run the offset bench with mismatch on,
# JOBS (2) at a time.

source [file join [file dirname [file normalize [info script]]] ctle_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]
set bench [file join [file dirname [file normalize [info script]]] ctle_offset.tcl]

if {[llength $argv] < 3 || [llength $argv] > 5} {
    puts stderr "usage: tclsh benches/ctle_offset_seeds.tcl HEADER CELLS RUNDIR \[SEEDS \[JOBS\]\]"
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

# DRIVER LEVELS, ONCE FOR EVERY SEED
if {[catch {
    set channel [open $header r]
    set headerText [read $channel]
    close $channel
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver]] high low
} message]} {
    puts stderr "ctle_offset seeds failed: $message"
    exit 1
}
set levels [list [format %.1f [expr {$high * 1e3}]] [format %.1f [expr {$low * 1e3}]]]

# SEED POOL
set queue {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lappend queue $seed
}
set running 0
set outputs [dict create]
set failures {}

proc start_next {} {
    global queue running bench cells rundir levels headerText failures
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
    set pipe [open [list | tclsh $bench $seedHeader $cells [file join $rundir seed$seed] {*}$levels 2>@1] r]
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
    puts stderr "ctle_offset seeds failed: [join $failures {; }]"
    exit 1
}

# STATISTICS
# The sigma of every code is printed, and the largest is the block's figure.
if {[catch {
    set sigmas {}
    foreach code {0 1 2 3 4 5 6 7} {
        set output {}
        set input {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend output [ctle::figure [dict get $outputs $seed] code${code}_out_offset_mv]
            lappend input [ctle::figure [dict get $outputs $seed] code${code}_in_offset_mv]
        }
        dict set sigmas $code output [ctle::spread $output]
        dict set sigmas $code input [ctle::spread $input]
    }
    set worst [ctle::largest_sigma [dict map {code entry} $sigmas {dict get $entry output}]]
} message]} {
    puts stderr "ctle_offset seeds failed: $message"
    exit 1
}

# REPORT
puts "seeds = $seeds"
puts [format "vref_mv = %.1f" [expr {($high + $low) / 2 * 1e3}]]
dict for {code entry} $sigmas {
    lassign [dict get $entry output] mean sigma
    puts [format "code%d_offset_mean_mv = %.3f" $code $mean]
    puts [format "code%d_offset_sigma_mv = %.3f" $code $sigma]
    puts [format "code%d_in_offset_sigma_mv = %.3f" $code [lindex [dict get $entry input] 1]]
}
lassign $worst code mean sigma
puts "ctle_offset_code = $code"
puts [format "ctle_offset_mean_mv = %.3f" $mean]
puts [format "ctle_offset_sigma_mv = %.3f" $sigma]
puts [format "ctle_offset_3sigma_mv = %.2f" [expr {3 * $sigma}]]
