#!/usr/bin/env tclsh
# usage: tclsh benches/order.tcl [--bits N] [--delays "PS ..."] [--model DIR] [--seeds N] [--jobs N] [--ctle-code C] [--dly-code D]
#            [--pu-code P] [--vref-mv V] [--corner NAME] [--header H --cells C --dir D]
# Under signoff, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER stand in for the last four.

set root [file normalize [file join [file dirname [info script]] ..]]

array set opt {
    bits 80 delays "0 333 667" model "" seeds 0 jobs 2 ctle-code "" dly-code "" pu-code "" vref-mv "" corner "" header "" cells "" dir ""
}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)]} { puts stderr "unknown option --$key"; exit 2 }
    set opt($key) $value
}
foreach {key var} {header SIGNOFF_HEADER cells SIGNOFF_NETLIST dir SIGNOFF_DIR corner SIGNOFF_CORNER} {
    if {$opt($key) eq "" && [info exists ::env($var)]} { set opt($key) $::env($var) }
    if {$opt($key) eq "" && $key ne "corner"} { puts stderr "no $key: give --$key or set $var"; exit 2 }
}
# The lane's pad levels need PRBS7 bits 56 to 66 (a run of four ones, then of four zeros) in its window.
if {![string is integer -strict $opt(bits)] || $opt(bits) < 72} {
    puts stderr "--bits $opt(bits) is too short for the lane's measurements, give 72 or more"
    exit 2
}
set dir [file normalize $opt(dir)]
foreach key {header cells model} {
    if {$opt($key) ne ""} { set opt($key) [file normalize $opt($key)] }
}
file mkdir $dir

# The DQ is delayed by a third of a UI at a time, so the picker moves to another sample at each delay.
set delays $opt(delays)
set parallel 2
set least_bits 24

proc fail {message} { puts stderr "order: $message"; exit 1 }

# CODES
# The three lanes share one model run, which the lane bench would otherwise repeat for each of them.
set codes {}
foreach key {ctle-code dly-code pu-code vref-mv} {
    if {$opt($key) ne ""} { lappend codes --$key $opt($key) }
}
if {$opt(model) eq "" && [llength $codes] < 8} {
    if {$opt(corner) eq ""} { fail "the model needs a corner: give --corner or set SIGNOFF_CORNER" }
    set opt(model) [file join $dir model]
    file mkdir $opt(model)
    set command [list python3 [file join $root benches model.py] --header $opt(header) --cells $opt(cells) \
        --dir $opt(model) --corner $opt(corner) --seeds $opt(seeds) --jobs $opt(jobs) --lane-strobe]
    if {[catch {exec {*}$command > [file join $opt(model) figures.txt] 2>@1} message]} {
        fail "model bench failed ($message), see $opt(model)/figures.txt"
    }
}
if {$opt(model) ne ""} { lappend codes --model $opt(model) }

# LANE RUNS, TWO AT A TIME
proc start {delay} {
    global opt dir root running output
    set args [list --bits $opt(bits) --extra-delay-ps $delay --header $opt(header) --cells $opt(cells) \
        --dir [file join $dir delay_$delay] {*}$::codes]
    if {$opt(corner) ne ""} { lappend args --corner $opt(corner) }
    set pipe [open |[list tclsh [file join $root benches lane.tcl] {*}$args 2>@1] r]
    fconfigure $pipe -blocking 0
    set output($delay) ""
    dict set running $pipe $delay
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running output status finished
    set delay [dict get $running $pipe]
    append output($delay) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status($delay) [catch {close $pipe}]
    dict unset running $pipe
    incr finished
}

set running [dict create]
set finished 0
set queue $delays
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $parallel} {
        set queue [lassign $queue delay]
        start $delay
    }
    vwait finished
}

# FIGURES OF EACH RUN
foreach delay $delays {
    set fd [open [file join $dir lane_$delay.out] w]
    puts -nonewline $fd $output($delay)
    close $fd
}
set total 0
set selections {}
set failures {}
foreach delay $delays {
    set figures {}
    foreach line [split $output($delay) \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$status($delay)} { lappend failures "lane with $delay ps more DQ delay failed, see $dir/lane_$delay.out" }
    foreach name {errors bits selection half_cycle_difference} {
        if {![dict exists $figures $name]} { fail "lane with $delay ps more DQ delay printed no $name, see $dir/lane_$delay.out" }
    }
    set errors [dict get $figures errors]
    set bits [dict get $figures bits]
    set selection [dict get $figures selection]
    set halves [dict get $figures half_cycle_difference]
    puts "errors_$delay = $errors"
    puts "bits_$delay = $bits"
    puts "selection_$delay = $selection"
    puts "half_cycle_difference_$delay = $halves"
    incr total $errors
    lappend selections $selection
    if {$bits < $least_bits} { lappend failures "only $bits bits compared with $delay ps more DQ delay" }
    if {$halves != -1} { lappend failures "word halves $halves strobe cycles apart with $delay ps more DQ delay, not -1" }
}
set distinct [llength [lsort -unique $selections]]
puts "errors = $total"
puts "selections = $distinct"

if {$total > 0} { lappend failures "$total bit errors" }
if {$distinct != [llength $delays]} { lappend failures "the picker took samples $selections, not one each" }
foreach failure $failures { puts stderr "order: $failure" }
exit [expr {[llength $failures] > 0}]
