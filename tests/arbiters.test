package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure arbiters.tcl]

# SYNTHETIC WAVES
# A wave between low and high with linear ramps of width ramp centred on its toggle times, the first
# toggle rising, sampled every step seconds.
proc wave {times toggles low high} {
    set values {}
    foreach t $times {
        set level 0.0
        foreach toggle $toggles {
            if {$t >= $toggle + 20e-12} {
                set level [expr {1.0 - $level}]
            } elseif {$t > $toggle - 20e-12} {
                set x [expr {($t - $toggle + 20e-12) / 40e-12}]
                set level [expr {$level + (1.0 - 2 * $level) * $x}]
                break
            } else {
                break
            }
        }
        lappend values [expr {$low + ($high - $low) * $level}]
    }
    return $values
}

# Six strobe cycles from 2 ns with a 1 ns UI. Every edge follows the pad crossing by the given delays
# in ps: delay (clk rise), high, clkb rise after clk fall, clkb fall after the clk rise, tap3 after clk
# rise, reference after clkb rise, tap3b after clk fall and referenceb after clkb fall. The arbiter
# inputs fall 1 ns after they rise.
proc table {delay high clkb_rise clkb_fall tap3 reference tap3b referenceb {cycles 6}} {
    set times {}
    for {set i 0} {$i <= 3200} {incr i} { lappend times [expr {$i * 5e-12}] }
    foreach name {input clk clkb tap3 reference tap3b referenceb} { set edges($name) {} }
    for {set k 0} {$k < $cycles} {incr k} {
        set pad [expr {(2 + 2 * $k) * 1e-9}]
        set rise [expr {$pad + $delay * 1e-12}]
        set fall [expr {$rise + $high * 1e-12}]
        set clkb_down [expr {$rise + $clkb_fall * 1e-12}]
        set clkb_up [expr {$fall + $clkb_rise * 1e-12}]
        lappend edges(input) $pad [expr {$pad + 1e-9}]
        lappend edges(clk) $rise $fall
        lappend edges(clkb) $clkb_down $clkb_up
        foreach {name start} [list tap3 [expr {$rise + $tap3 * 1e-12}] reference [expr {$clkb_up + $reference * 1e-12}] \
                                  tap3b [expr {$fall + $tap3b * 1e-12}] referenceb [expr {$clkb_down + $referenceb * 1e-12}]] {
            lappend edges($name) $start [expr {$start + 1e-9}]
        }
    }
    set result [dict create time $times]
    dict set result dqs_t [wave $times $edges(input) 0.175 0.425]
    dict set result dqs_c [wave $times $edges(input) 0.425 0.175]
    dict set result clk [wave $times $edges(clk) 0.0 1.8]
    # clkb starts high, so its first edge falls
    dict set result clkb [wave $times $edges(clkb) 1.8 0.0]
    foreach name {tap3 reference tap3b referenceb} {
        dict set result $name [wave $times $edges($name) 0.0 1.8]
    }
    return $result
}

proc key_ps {cycles key} {
    format %.1f [expr {[arbiters::mean $cycles $key] * 1e12}]
}

proc standard {} {
    table 500 990 3 -2 1290 292 1284 299
}

# KNOWN ANSWERS
test cycles-known {every per-cycle time of a synthetic strobe path} -body {
    set cycles [arbiters::cycles [standard] 1.8 2e-9 1e-9 12e-9]
    lmap key {high low delay clkb_rise_skew clkb_fall_skew tap3 reference tap3b referenceb lock_margin duty_margin} {
        key_ps $cycles $key
    }
} -result {990.0 1010.0 500.0 3.0 -2.0 1290.0 292.0 1284.0 299.0 -5.0 -23.0}

test cycles-count {one dict a clk rise inside the window} -body {
    llength [arbiters::cycles [standard] 1.8 2e-9 1e-9 12e-9]
} -result 5

test figures-known {model terms from the settled cycles} -body {
    set settled [arbiters::cycles [standard] 1.8 2e-9 1e-9 12e-9]
    set figures [arbiters::figures $settled 333e-12 4e-12 1e-9]
    lmap key {strobe_duty_error_ps duty_step_ps delay_ps clkb_skew_ps clkb_fall_skew_ps lock_offset_ps
              duty_offset_ps lock_margin_ps duty_margin_ps high_low_ps} {format %.2f [dict get $figures $key]}
} -result {-10.00 4.00 500.00 3.00 -2.00 -1.00 -14.00 -5.00 -23.00 -20.00}

# High times of alternating codes 20 and 12 on a drift of a + b c + q c^2, in seconds.
proc drifting {step q} {
    set numbers {7 9 11 13 15 17 19 21}
    set codes {20 12 20 12 20 12 20 12}
    set highs [lmap n $numbers code $codes {expr {(960.0 + 2.0 * $n + $q * $n * $n - $step * ($code - 16)) * 1e-12}}]
    list $numbers $highs $codes
}

test step-known {the step under a curved drift} -body {
    format %.3f [expr {[arbiters::duty_step {*}[drifting 4.2 -0.17]] * 1e12}]
} -result 4.200

test step-half {a step half as large reads half} -body {
    format %.3f [expr {[arbiters::duty_step {*}[drifting 2.1 -0.17]] * 1e12}]
} -result 2.100

test step-curvature {the drift's curvature is taken out, where the means of the two codes would keep it} -body {
    lassign [drifting 4.2 -0.5] numbers highs codes
    set means {}
    foreach wanted {12 20} {
        set picked {}
        foreach high $highs code $codes { if {$code == $wanted} { lappend picked $high } }
        lappend means [expr {[tcl::mathop::+ {*}$picked] / [llength $picked]}]
    }
    list [format %.3f [expr {[arbiters::duty_step $numbers $highs $codes] * 1e12}]] \
        [expr {abs(([lindex $means 0] - [lindex $means 1]) / 8 * 1e12 - 4.2) > 0.2}]
} -result {4.200 1}

test step-codes-swapped {a higher code that lengthens the high time gives a negative step} -body {
    lassign [drifting 4.2 -0.17] numbers highs codes
    set swapped [lmap code $codes {expr {32 - $code}}]
    format %.3f [expr {[arbiters::duty_step $numbers $highs $swapped] * 1e12}]
} -result -4.200

test step-one-code {cycles at one code fail} -body {
    arbiters::duty_step {7 9 11 13 15 17} {1e-9 1e-9 1e-9 1e-9 1e-9 1e-9} {20 20 20 20 20 20}
} -returnCodes error -match glob -result {duty step: needs six cycles*}

test step-unequal {lists of unequal length fail} -body {
    arbiters::duty_step {7 9 11 13 15 17} {1e-9 1e-9} {20 12 20 12 20 12}
} -returnCodes error -result {duty step: the lists differ in length}

# SWAPPED EDGES AND SIGNS
test swapped-arbiter-inputs {tap3b and referenceb exchanged turn the duty margin's sign} -body {
    set swapped [standard]
    set tap3b [dict get $swapped tap3b]
    dict set swapped tap3b [dict get $swapped referenceb]
    dict set swapped referenceb $tap3b
    key_ps [arbiters::cycles $swapped 1.8 2e-9 1e-9 12e-9] duty_margin
} -result 23.0

test long-and-short-high {a high time 24 ps longer shortens the low time and raises the duty margin by 24 ps} -body {
    set long [arbiters::cycles [table 500 1012 3 -2 1290 292 1284 299] 1.8 2e-9 1e-9 12e-9]
    set short [arbiters::cycles [table 500 988 3 -2 1290 292 1284 299] 1.8 2e-9 1e-9 12e-9]
    list [key_ps $long high] [key_ps $short high] [key_ps $long duty_margin] [key_ps $short duty_margin]
} -result {1012.0 988.0 -1.0 -25.0}

test clkb-skews-apart {clkb's rise and fall skews are read from their own edges} -body {
    set cycles [arbiters::cycles [table 500 990 -4 6 1290 292 1284 299] 1.8 2e-9 1e-9 12e-9]
    list [key_ps $cycles clkb_rise_skew] [key_ps $cycles clkb_fall_skew]
} -result {-4.0 6.0}

test segment-scales-offsets {a segment twice as long moves both offsets by three segments} -body {
    set cycles [arbiters::cycles [standard] 1.8 2e-9 1e-9 12e-9]
    set figures [arbiters::figures $cycles 666e-12 4e-12 1e-9]
    list [format %.2f [dict get $figures lock_offset_ps]] [format %.2f [dict get $figures duty_offset_ps]]
} -result {-1000.00 -1013.00}

# MISSING OR BROKEN INPUT
test missing-column {a waveform without referenceb fails} -body {
    arbiters::cycles [dict remove [standard] referenceb] 1.8 2e-9 1e-9 12e-9
} -returnCodes error -result {the waveform has no referenceb}

test empty-window {a window with no clk rise fails} -body {
    arbiters::cycles [standard] 1.8 2e-9 20e-9 30e-9
} -returnCodes error -match glob -result {no whole strobe cycle rises*}

test stuck-tap3b {a tap3b that never rises fails} -body {
    set broken [standard]
    dict set broken tap3b [lrepeat [llength [dict get $broken time]] 0.0]
    arbiters::cycles $broken 1.8 2e-9 1e-9 12e-9
} -returnCodes error -match glob -result {tap3b rise: no edge*}

test late-tap3 {a tap3 edge more than a period late fails} -body {
    arbiters::cycles [table 500 990 3 -2 2100 292 1284 299] 1.8 2e-9 1e-9 12e-9
} -returnCodes error -match glob -result {tap3 rise: no edge within*}

test too-few-cycles {figures refuse a window of one cycle} -body {
    set cycles [arbiters::cycles [standard] 1.8 2e-9 1e-9 12e-9]
    arbiters::figures [lrange $cycles 0 0] 333e-12 4e-12 1e-9
} -returnCodes error -result {fewer than two settled cycles}

cleanupTests
