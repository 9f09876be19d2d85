package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure delay_timing.tcl]
set scratch [makeDirectory delay_timing_scratch]

# SYNTHETIC TABLES
# Trapezoid clocks with 40 ps edges and a 2 ns period, low until the first rise centred on `first` (seconds).
proc level_at {t first} {
    set period 2e-9
    set edge 40e-12
    if {$t < $first - $edge / 2} { return 0.0 }
    set phase [expr {fmod($t - $first + $edge / 2 + 10 * $period, $period)}]
    if {$phase < $edge} { return [expr {1.8 * $phase / $edge}] }
    if {$phase < $period / 2} { return 1.8 }
    if {$phase < $period / 2 + $edge} { return [expr {1.8 * (1 - ($phase - $period / 2) / $edge)}] }
    return 0.0
}

proc write_table {name columns firsts} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts $chan "time [join [lmap c $columns {format v(%s) $c}]]"
    for {set i 0} {$i <= 7000} {incr i} {
        set t [expr {$i * 1e-12}]
        puts $chan [join [concat [format %.6e $t] [lmap first $firsts {format %.6f [level_at $t $first]}]]]
    }
    close $chan
    return $path
}

set forty [write_table forty.txt {a b} {1.0e-9 1.04e-9}]
set slow [write_table slow.txt {in out} {0.5e-9 2.9e-9}]

# EDGES AND SKEW
test skew-known {b 40 ps after a} -body {
    set table [delay_timing::load $forty]
    format %.2f [expr {[delay_timing::skew $table a b 0.9 rise 0] * 1e12}]
} -result 40.00

test skew-swapped {swapped traces give the opposite sign} -body {
    set table [delay_timing::load $forty]
    format %.2f [expr {[delay_timing::skew $table b a 0.9 rise 0] * 1e12}]
} -result -40.00

test skew-falling {falling edges keep the skew} -body {
    set table [delay_timing::load $forty]
    format %.2f [expr {[delay_timing::skew $table a b 0.9 fall 0] * 1e12}]
} -result 40.00

test delay-known {delay from a to b} -body {
    set table [delay_timing::load $forty]
    format %.2f [expr {[delay_timing::delay $table a b 0.9 rise 0] * 1e12}]
} -result 40.00

test nth-longer-than-period {edges matched by count when the delay exceeds a period} -body {
    set table [delay_timing::load $slow]
    set in [delay_timing::nth $table in 0.9 rise 2]
    set out [delay_timing::nth $table out 0.9 rise 2]
    format %.2f [expr {($out - $in) * 1e12}]
} -result 2400.00

test nth-missing {too few edges is an error} -body {
    delay_timing::nth [delay_timing::load $forty] a 0.9 rise 9
} -returnCodes error -match glob -result {*rise crossings of 0.9, not 9}

test value-at {interpolated level mid-edge} -body {
    format %.3f [delay_timing::value_at [delay_timing::load $forty] a 1.0e-9]
} -result 0.900

# RANGE MARGIN
test range-margin-low-side {the low end sets the margin} -body {
    format %.3f [delay_timing::range_margin 320 350 [expr {1000 / 3.0}]]
} -result 13.333

test range-margin-high-side {the high end sets the margin} -body {
    format %.3f [delay_timing::range_margin 300 340 [expr {1000 / 3.0}]]
} -result 6.667

test range-margin-short {a range that stops short of the target is negative} -body {
    format %.3f [delay_timing::range_margin 340 420 [expr {1000 / 3.0}]]
} -result -6.667

test range-margin-swapped {low and high given the wrong way round read negative} -body {
    format %.3f [delay_timing::range_margin 400 300 [expr {1000 / 3.0}]]
} -result -66.667

test range-margin-garbled {a value that is no number is an error} -body {
    delay_timing::range_margin nan 400 333.3
} -returnCodes error -result {delay timing: 'nan' is not a number}

test range-margin-missing {an empty value is an error} -body {
    delay_timing::range_margin 300 {} 333.3
} -returnCodes error -result {delay timing: '' is not a number}

# CODE SEARCH
test nearest-code-orders {nearest code whatever the order of the table} -body {
    list [delay_timing::nearest_code {0 10 20} {300 330 340} 333] \
        [delay_timing::nearest_code {20 10 0} {340 330 300} 333] \
        [delay_timing::nearest_code {10 20 0} {336 331 300} 333]
} -result {10 10 20}

test interpolate-code {target between two sampled codes} -body {
    format %.2f [delay_timing::interpolate_code {127 0 64} {650 260 460} 333]
} -result 23.36

test interpolate-outside {target beyond the range fails} -body {
    delay_timing::interpolate_code {0 127} {260 320} 333
} -returnCodes error -match glob -result {*outside*}

# FLIP SEARCH
test bisect-known {flip at 3.3} -body {
    format %.1f [delay_timing::bisect {apply {x {expr {$x > 3.3}}}} -20 20 0.1]
} -result 3.3

test bisect-reversed {decision falling with skew} -body {
    format %.1f [delay_timing::bisect {apply {x {expr {$x < -2.0}}}} -20 20 0.1]
} -result -2.0

test bisect-same {no change between the ends fails} -body {
    delay_timing::bisect {apply {x {expr {1}}}} -20 20 0.1
} -returnCodes error -match glob -result {*both*}

test bracket-unsorted {bracket from an unsorted sweep} -body {
    delay_timing::bracket {{4 1} {-2 0} {2 1} {0 0}}
} -result {0 2}

test bracket-twice {two changes in a sweep fail} -body {
    delay_timing::bracket {{-2 0} {0 1} {2 0}}
} -returnCodes error -match glob -result {*2 times*}

test bracket-never {no change fails} -body {
    delay_timing::bracket {{-2 1} {0 1}}
} -returnCodes error -match glob -result {*never*}

# BAD INPUT
test load-missing {a missing table fails} -body {
    delay_timing::load [file join $scratch none.txt]
} -returnCodes error -match glob -result {missing data file*}

test trace-missing {a missing trace fails} -body {
    delay_timing::skew [delay_timing::load $forty] a c 0.9 rise 0
} -returnCodes error -match glob -result {*no column 'c'*}

test load-garbled {a non-number fails} -body {
    set path [file join $scratch garbled.txt]
    set chan [open $path w]
    puts $chan "time v(a)\n0 0\n1e-12 nan-ish\n2e-12 1.8"
    close $chan
    delay_timing::load $path
} -returnCodes error -match glob -result {*nan-ish*}

test load-short-row {a row with a field missing fails} -body {
    set path [file join $scratch short.txt]
    set chan [open $path w]
    puts $chan "time v(a) v(b)\n0 0 0\n1e-12 1.8\n2e-12 1.8 1.8"
    close $chan
    delay_timing::load $path
} -returnCodes error -match glob -result {*fields*}

cleanupTests
