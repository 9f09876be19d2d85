#!/usr/bin/env tclsh
# usage: tclsh tests/sampling_measure.test.tcl

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# CROSSINGS
# A 0 to 1 V ramp over 100 ps from 200 ps, back down from 500 ps
set times {0 200e-12 300e-12 500e-12 600e-12 1e-9}
set values {0 0 1 1 0 0}

test crossing-rise {rising crossing at 0.5 V} -body {
    near [sampling::crossing $times $values 0.5 rise] 250e-12 1e-15
} -result 1
test crossing-fall {falling crossing is not the rising one} -body {
    near [sampling::crossing $times $values 0.5 fall] 550e-12 1e-15
} -result 1
test crossing-level {a quarter level moves the crossing by a quarter of the edge} -body {
    near [sampling::crossing $times $values 0.25 rise] 225e-12 1e-15
} -result 1
test crossing-start {crossings before start are skipped} -body {
    sampling::crossings $times $values 0.5 both 300e-12
} -result 5.5e-10
test crossing-missing {no crossing is an error} -body {
    sampling::crossing $times $values 0.5 rise 400e-12
} -returnCodes error -match glob -result "no rise crossing*"
test crossing-unequal {unequal lists are an error} -body {
    sampling::crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result "*equal*"
test crossing-direction {unknown direction is an error} -body {
    sampling::crossing $times $values 0.5 up
} -returnCodes error -match glob -result "direction*"

test value-at {interpolated value} -body {
    near [sampling::value_at $times $values 275e-12] 0.75 1e-12
} -result 1
test value-outside {a time outside the waveform is an error} -body {
    sampling::value_at $times $values 2e-9
} -returnCodes error -match glob -result "*outside*"

# AVERAGE
test average-window {average of the pulse over its whole length} -body {
    near [sampling::average $times $values 0 1e-9] 0.3 1e-12
} -result 1
test average-half {average over the flat top only} -body {
    near [sampling::average $times $values 300e-12 500e-12] 1.0 1e-12
} -result 1
test average-empty {an empty window is an error} -body {
    sampling::average $times $values 5e-10 5e-10
} -returnCodes error -match glob -result "empty*"

# FLIP SEARCH
# A decision that flips between +3 mV and +4 mV, and one that flips the other way
test flip-up {flip point of a rising sweep} -body {
    sampling::flip_point {0.001 0.002 0.003 0.004 0.005} {0 0 0 1 1}
} -result 0.0035
test flip-down {flip point of a falling sweep} -body {
    sampling::flip_point {0.005 0.004 0.003 0.002 0.001} {1 1 0 0 0}
} -result 0.0035
test flip-sign {a negative offset keeps its sign} -body {
    sampling::flip_point {-0.006 -0.005 -0.004} {0 1 1}
} -result -0.0055
test flip-none {a sweep with no flip is an error} -body {
    sampling::flip_point {0.001 0.002 0.003} {0 0 0}
} -returnCodes error -match glob -result "*found 0"
test flip-noisy {a sweep that flips twice is an error} -body {
    sampling::flip_point {0.001 0.002 0.003 0.004} {0 1 0 1}
} -returnCodes error -match glob -result "*found 3"
test flip-garbled {a decision other than 0 or 1 is an error} -body {
    sampling::flip_point {0.001 0.002 0.003} {0 x 1}
} -returnCodes error -match glob -result "decisions*"
test ramp-offset {lag of the two ramps cancels} -body {
    set up [sampling::flip_point {0.000 0.001 0.002 0.003 0.004 0.005} {0 0 0 0 0 1}]
    set offset [sampling::ramp_offset {0.000 0.001 0.002 0.003 0.004 0.005} {0 0 0 0 0 1} \
        {0.005 0.004 0.003 0.002 0.001 0.000} {1 1 1 1 0 0}]
    list [near $up 0.0045 1e-12] [near $offset 0.003 1e-12]
} -result {1 1}
test ramp-mismatch {ramps that disagree at the low end are an error} -body {
    sampling::ramp_offset {0 1 2} {0 0 1} {2 1 0} {0 1 1}
} -returnCodes error -match glob -result "*disagree*"

# PASS BOUNDARY AND WORST
test boundary-sorted {setup boundary in ascending order} -body {
    sampling::pass_boundary {-50 -25 0 25 50 75} {0 0 0 1 1 1}
} -result 25
test boundary-reversed {the same sweep in descending order} -body {
    sampling::pass_boundary {75 50 25 0 -25 -50} {1 1 1 0 0 0}
} -result 25
test boundary-island {a pass below a failure does not count} -body {
    sampling::pass_boundary {-50 -25 0 25 50} {0 1 0 1 1}
} -result 25
test boundary-open {a sweep that passes everywhere is an error} -body {
    sampling::pass_boundary {0 25 50} {1 1 1}
} -returnCodes error -match glob -result "*not bracketed"
test boundary-failing {a sweep whose largest offset fails is an error} -body {
    sampling::pass_boundary {0 25 50} {0 1 0}
} -returnCodes error -match glob -result "*largest*"
test worst-max {largest in either order} -body {
    list [sampling::worst {61.3 57.5}] [sampling::worst {57.5 61.3}]
} -result {61.3 61.3}
test worst-min {smallest in either order} -body {
    list [sampling::worst {-7 -11} min] [sampling::worst {-11 -7} min]
} -result {-11 -11}
test worst-garbled {a non-numeric value is an error} -body {
    sampling::worst {1.0 nan?}
} -returnCodes error -match glob -result "non-numeric*"

# WRDATA
set directory [makeDirectory sampling_data]
set good [file join $directory good.dat]
set channel [open $good w]
puts $channel " time v(q)\n 0.0e+00 0.0\n 1.0e-10 0.9\n 2.0e-10 1.8"
close $channel
set bad [file join $directory bad.dat]
set channel [open $bad w]
puts $channel " time v(q)\n 0.0e+00 0.0\n 1.0e-10\n 2.0e-10 1.8"
close $channel
set empty [file join $directory empty.dat]
close [open $empty w]

test wrdata-good {columns by name} -body {
    dict get [sampling::read_wrdata $good] q
} -result {0.0 0.9 1.8}
test wrdata-short {a short line is an error} -body {
    sampling::read_wrdata $bad
} -returnCodes error -match glob -result "garbled*"
test wrdata-empty {an empty file is an error} -body {
    sampling::read_wrdata $empty
} -returnCodes error -match glob -result "no waveform*"
test wrdata-missing {a missing file is an error} -body {
    sampling::read_wrdata [file join $directory absent.dat]
} -returnCodes error -match glob -result "missing data file*"

removeDirectory sampling_data
set failed $tcltest::numTests(Failed)
# SUPPLY FROM THE MODEL HEADER
test header-vdd-known {the corner supply is read from the header} -body {
    set chan [file tempfile path]
    puts $chan "* ss_cold\n.param MC_MM_SWITCH=0\n.param vdd=1.71\n.temp 0"
    close $chan
    set vdd [sampling::header_vdd $path]
    file delete $path
    set vdd
} -result 1.71

test header-vdd-missing {a header without the supply fails} -body {
    set chan [file tempfile path]
    puts $chan "* tt\n.param vdd_io=3.3\n.temp 27"
    close $chan
    set refused [catch {sampling::header_vdd $path} message]
    file delete $path
    list $refused $message
} -match glob -result {1 {no .param vdd in *}}

cleanupTests
exit [expr {$failed > 0}]
