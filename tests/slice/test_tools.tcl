#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]
source [file join $here make_samples.tcl]

set failures 0

proc expect {name actual wanted} {
    global failures
    if {$actual ne $wanted} {
        puts "FAIL $name = $actual, expected $wanted"
        incr failures
    }
}

proc expect_near {name actual wanted tolerance} {
    global failures
    if {abs($actual - $wanted) > $tolerance} {
        puts "FAIL $name = $actual, expected $wanted"
        incr failures
    }
}

proc expect_error {name script} {
    global failures
    if {![catch {uplevel 1 $script}]} {
        puts "FAIL $name was accepted"
        incr failures
    }
}

set scratch [file join $here .. .. build rtl tools]
file mkdir $scratch

# PRBS7
expect prbs7_start [join [samples::prbs7 14] ""] 00000010000011
set sequence [samples::prbs7 300]
expect prbs7_ones [tcl::mathop::+ {*}[lrange $sequence 0 126]] 64
expect prbs7_period [lrange $sequence 0 99] [lrange $sequence 127 226]

# SAMPLING
set bits {0 1 1 0 1}
expect phase_150 [join [samples::sample $bits [samples::instants 12 150 0] 0 120 1] ""] 000111111000
expect phase_500 [join [samples::sample $bits [samples::instants 12 500 0] 0 120 1] ""] 001111110001
expect_near drift_end [lindex [samples::instants 6 0 600] end] 2166.67 0.01
# A quarter period of a 1000 ps sine at 10 UI is sample 7.5, so sample 6 sits at 0.951 of its crest.
expect_near sine_sample [lindex [samples::instants 7 0 0 1000 10] 6] [expr {2000 + 1000 * sin(0.4 * acos(-1))}] 0.01
expect_error sine_turns_back {samples::make [list -samples $scratch/s -sent $scratch/b -phase 1000 -sine 1000 \
    -period 6]}
set clean [samples::sample $sequence [samples::instants 300 0 0] 0 120 7]
set flipped [samples::sample $sequence [samples::instants 300 0 0] 5 120 7]
set changed {}
foreach a $clean b $flipped k [lsearch -all $clean *] {
    if {$a != $b} {
        lappend changed $k
    }
}
expect flip_count [llength $changed] 5
expect flips_on_edge_samples [lsearch -all -not [lmap k $changed {expr {$k % 3}}] 0] {}
expect_error too_many_flips {samples::sample {0 1 1 0} [samples::instants 9 0 0] 5 120 1}
expect_error garbled_phase {samples::make [list -samples $scratch/s -sent $scratch/b -phase abc]}
expect_error missing_sent {samples::make [list -samples $scratch/s]}
expect_error unknown_option {samples::make [list -samples $scratch/s -sent $scratch/b -phaze 0]}

# LONG RUNS
proc run_lengths {bits} {
    set lengths {}
    set count 0
    set last {}
    foreach bit $bits {
        if {$bit eq $last} {
            incr count
        } else {
            if {$count} {
                lappend lengths $count
            }
            set count 1
            set last $bit
        }
    }
    return [lappend lengths $count]
}
set runs [samples::with_runs {0 1 0 1 0 1 0 1} 4 110]
expect runs_length [llength $runs] 110
expect runs_start [lrange $runs 0 4] {0 1 0 1 0}
expect runs_lengths [lrange [run_lengths $runs] 0 12] {1 1 1 1 15 1 1 1 1 1 31 1 1}
expect_error garbled_runs {samples::make [list -samples $scratch/s -sent $scratch/b -runs many]}

# ALIGNMENT
set received [lrange $sequence 5 204]
foreach k {17 90 150} {
    lset received $k [expr {1 - [lindex $received $k]}]
}
set result [slice::align $received $sequence 64]
expect late_lag [dict get $result lag] 5
expect late_errors [dict get $result errors] 3
expect late_bits [dict get $result bits] 200
set received [concat {1 0 1} [lrange $sequence 0 196]]
set result [slice::align $received $sequence 64]
expect early_lag [dict get $result lag] -3
expect early_errors [dict get $result errors] 0
set received [lrange $sequence 5 204]
lset received 150 [expr {1 - [lindex $received 150]}]
set result [slice::align_long $received $sequence 64 100]
expect long_lag [dict get $result lag] 5
expect long_errors [dict get $result errors] 1
expect long_bits [dict get $result bits] 200

# FILES
set path [file join $scratch bits.txt]
set channel [open $path w]
puts $channel "0\n1\n1"
close $channel
expect read_bits [slice::read_bits $path] {0 1 1}
set channel [open $path w]
puts $channel "# generated\n1\n0"
close $channel
expect read_commented_bits [slice::read_bits $path] {1 0}
set channel [open $path w]
puts $channel "0\n2\n1"
close $channel
expect_error garbled_bits {slice::read_bits $path}
expect_error garbled_selects {slice::read_selects $path.none}
set channel [open $path w]
close $channel
expect_error empty_bits {slice::read_bits $path}
expect_error missing_bits {slice::read_bits [file join $scratch no_such_file]}

# SELECTION FIGURES
expect settle_late [slice::settle {1 1 2 2 2}] 2
expect settle_none [slice::settle {0 0 0}] 0
expect changes [slice::changes {1 0 1 1}] 2
expect_near distance_0_1 [slice::edge_distance 0 1] 333.33 0.01
expect_near distance_150_1 [slice::edge_distance 150 1] 483.33 0.01
expect_near distance_900_1 [slice::edge_distance 900 1] 233.33 0.01
expect_near best_150 [slice::best_distance 150] 483.33 0.01
expect_near best_667 [slice::best_distance 667] 333.67 0.01

puts "tool_failures = $failures"
exit [expr {$failures != 0}]
