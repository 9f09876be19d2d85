package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches driver.tcl]

# Piecewise-linear waveform sampled every step, from {time value} corners.
proc sampled {corners step} {
    set times {}
    set values {}
    set end [lindex $corners end-1]
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        foreach {t0 v0} [lrange $corners 0 1] break
        foreach {t1 v1} [lrange $corners 2 end] {
            if {$time <= $t1} break
            set t0 $t1
            set v0 $v1
        }
        set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# NRZ waveform of bits with linear edges, lagging the bit grid by delay.
proc nrz {bits ui edge delay low high step} {
    set corners [list 0.0 [expr {[lindex $bits 0] ? $high : $low}]]
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            set at [expr {$index * $ui + $delay}]
            lappend corners [expr {$at - $edge / 2.0}] [expr {$previous ? $high : $low}]
            lappend corners [expr {$at + $edge / 2.0}] [expr {$bit ? $high : $low}]
        }
        set previous $bit
        incr index
    }
    lappend corners [expr {[llength $bits] * $ui + $delay}] [expr {$previous ? $high : $low}]
    return [sampled $corners $step]
}

# CODE CHOICE

test pick-closest {closest of eight levels} -body {
    pick_code {536 560 582 601 620 636 651 665} 600 15
} -result 3

test pick-order {the closer level wins, below or above the target} -body {
    list [pick_code {500 590 612 700 710 720 730 740} 600 15] \
         [pick_code {500 588 609 700 710 720 730 740} 600 15]
} -result {1 2}

test pick-order-reversed {same levels in falling order} -body {
    list [pick_code {740 730 720 710 700 612 590 500} 600 15] \
         [pick_code {740 730 720 710 700 609 588 500} 600 15]
} -result {6 5}

test pick-none {no code inside the tolerance fails} -body {
    pick_code {500 520 540 560 580 620 640 660} 600 15
} -returnCodes error -match glob -result {no code within*}

test pick-short {seven levels fail} -body {
    pick_code {536 560 582 601 620 636 651} 600 15
} -returnCodes error -match glob -result {*expected 8*}

test pick-garbled {a non-number fails} -body {
    pick_code {536 560 582 nan? 620 636 651 665} 600 15
} -returnCodes error -match glob -result {*not a number*}

# CROSSINGS AND EDGES

test crossing-ramp {crossing of a ramp is interpolated} -body {
    lassign [sampled {0 0 100 0 200 1000 400 1000 500 0 600 0} 3.0] times values
    set result {}
    foreach crossing [crossings $times $values 250] {
        lappend result [format %.1f [lindex $crossing 0]] [lindex $crossing 1]
    }
    set result
} -result {125.0 1 475.0 -1}

test crossing-short {a single sample fails} -body {
    crossings {0} {1} 0.5
} -returnCodes error -match glob -result {*at least two*}

test edges-unequal {a 100 ps rise and a 50 ps fall are kept apart} -body {
    # 0 to 100 % in 1000/600 of the 20-80 time
    lassign [sampled {0 0 100 0 266.667 600 1000 600 1083.333 0 2000 0} 1.0] times values
    lassign [edge_times $times $values 0 600] rises falls
    list [format %.0f [lindex $rises 0]] [format %.0f [lindex $falls 0]]
} -result {100 50}

test edges-runt {a pulse that never reaches 80 % gives no edge} -body {
    lassign [sampled {0 0 100 0 150 400 200 0 400 0} 1.0] times values
    edge_times $times $values 0 600
} -result {{} {}}

# DUTY

test duty-forty {40 % high} -body {
    set corners {0 0}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set base [expr {$cycle * 2000.0 + 100}]
        lappend corners [expr {$base}] 0 [expr {$base + 10}] 1 [expr {$base + 800}] 1 [expr {$base + 810}] 0
    }
    lappend corners 8200 0
    lassign [sampled $corners 2.0] times values
    format %.1f [duty_percent [crossings $times $values 0.5]]
} -result 40.0

test duty-one-cycle {one rising edge fails} -body {
    duty_percent {{100 1} {900 -1}}
} -returnCodes error -match glob -result {*two whole cycles*}

# EYE

test eye-known {levels, lag and no errors for a clean NRZ} -body {
    set bits {1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0}
    lassign [nrz $bits 1000 100 250 0 600 5.0] times values
    set eye [eye_figures $times $values 300 1000 0 $bits]
    list [dict get $eye errors] [format %.0f [dict get $eye height]] [format %.0f [dict get $eye phase]] \
        [format %.0f [dict get $eye jitter]]
} -result {0 600 250 0}

test eye-late {a lag over one UI still lines up} -body {
    set bits {1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0}
    lassign [nrz $bits 1000 100 1200 0 600 5.0] times values
    set eye [eye_figures $times $values 300 1000 0 $bits]
    list [dict get $eye errors] [format %.0f [dict get $eye height]]
} -result {0 600}

test eye-wrong-bits {an inverted pattern counts errors} -body {
    set bits {1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0}
    lassign [nrz $bits 1000 100 250 0 600 5.0] times values
    set inverted [lmap bit $bits {expr {1 - $bit}}]
    expr {[dict get [eye_figures $times $values 300 1000 0 $inverted] errors] > 0}
} -result 1

test eye-jitter {one edge moved 30 ps late gives 30 ps of spread} -body {
    set corners {0 0 240 0 260 600 1240 600 1260 0 2270 0 2290 600 3240 600 3260 0 5000 0}
    lassign [sampled $corners 1.0] times values
    format %.0f [dict get [eye_figures $times $values 300 1000 0 {1 0 1 0 0}] jitter]
} -result 30

test eye-flat {a waveform without crossings fails} -body {
    lassign [sampled {0 0 5000 0} 5.0] times values
    eye_figures $times $values 300 1000 0 {0 0 0 0}
} -returnCodes error -match glob -result {*fewer than two crossings*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
