package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]
set scratch [makeDirectory ctle_scratch]

# SYNTHETIC RESPONSES
# One zero and two poles, written on a 50-point-a-decade grid as ngspice would.
proc response {zero pole1 pole2 gain frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set ni [expr {$w / $zero}]
    set re [expr {1.0 - $w * $w / ($pole1 * $pole2)}]
    set im [expr {$w / $pole1 + $w / $pole2}]
    set denominator [expr {$re * $re + $im * $im}]
    return [list [expr {$gain * ($re + $ni * $im) / $denominator}] \
        [expr {$gain * ($ni * $re - $im) / $denominator}]]
}

proc sweep {zero pole1 pole2 gain} {
    set frequencies {}
    set pairs {}
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 50.0)}]
        lappend frequencies $f
        lappend pairs [response $zero $pole1 $pole2 $gain $f]
    }
    return [list $frequencies $pairs]
}

proc exact_db {zero pole1 pole2 gain frequency} {
    lassign [response $zero $pole1 $pole2 $gain $frequency] re im
    return [expr {20 * log10(hypot($re, $im))}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set pi2 [expr {2 * acos(-1)}]
set zero [expr {$pi2 * 100e6}]
set pole1 [expr {$pi2 * 700e6}]
set pole2 [expr {$pi2 * 2e9}]

# GAIN AND PEAKING
test gain-at-probe {gain at 500 MHz between grid points matches the exact response} -body {
    lassign [sweep $zero $pole1 $pole2 1.2] frequencies pairs
    set gains [ctle::decibels $pairs]
    set measured [ctle::gain_at $frequencies $gains 500e6]
    expr {abs($measured - [exact_db $zero $pole1 $pole2 1.2 500e6]) < 0.05}
} -result 1

test gain-dc {gain at 1 MHz is the DC gain of 1.2, not 2.4 or 0.6} -body {
    lassign [sweep $zero $pole1 $pole2 1.2] frequencies pairs
    set measured [ctle::gain_at $frequencies [ctle::decibels $pairs] 1e6]
    expr {abs($measured - 20 * log10(1.2)) < 0.05}
} -result 1

test peaking-known {peaking of a 100 MHz zero against a 700 MHz pole} -body {
    lassign [sweep $zero $pole1 $pole2 1.0] frequencies pairs
    set gains [ctle::decibels $pairs]
    set peaking [expr {[ctle::gain_at $frequencies $gains 500e6] - [ctle::gain_at $frequencies $gains 1e6]}]
    set exact [expr {[exact_db $zero $pole1 $pole2 1.0 500e6] - [exact_db $zero $pole1 $pole2 1.0 1e6]}]
    expr {abs($peaking - $exact) < 0.05 && $exact > 10}
} -result 1

test peak-frequency {peak frequency within 2 % of a dense search} -body {
    lassign [sweep $zero $pole1 $pole2 1.0] frequencies pairs
    lassign [ctle::peak $frequencies [ctle::decibels $pairs]] frequency gain
    set best 0
    set bestGain -1e9
    for {set f 100e6} {$f < 5e9} {set f [expr {$f * 1.0005}]} {
        set g [exact_db $zero $pole1 $pole2 1.0 $f]
        if {$g > $bestGain} {
            set bestGain $g
            set best $f
        }
    }
    expr {abs($frequency / $best - 1) < 0.02 && abs($gain - $bestGain) < 0.02}
} -result 1

test peak-either-order {the larger of two bumps wins whichever comes first} -body {
    set frequencies {1e6 2e6 3e6 4e6 5e6 6e6 7e6}
    set first [lindex [ctle::peak $frequencies {0 3 1 0 1 2 0}] 0]
    set second [lindex [ctle::peak $frequencies {0 2 1 0 1 3 0}] 0]
    expr {abs($first - 2e6) < 0.3e6 && abs($second - 6e6) < 0.6e6}
} -result 1

test peak-at-edge {a response falling from DC has no peak} -body {
    lassign [sweep [expr {$pi2 * 1e12}] $pole1 $pole2 1.0] frequencies pairs
    ctle::peak $frequencies [ctle::decibels $pairs]
} -returnCodes error -match glob -result {no gain peak*}

test sign-inverted {a stage with swapped outputs reads negative} -body {
    lassign [sweep $zero $pole1 $pole2 -1.2] frequencies pairs
    list [ctle::low_frequency_sign $pairs] [ctle::low_frequency_sign [lindex [sweep $zero $pole1 $pole2 1.2] 1]]
} -result {-1 1}

test gain-outside {a probe beyond the sweep is an error} -body {
    ctle::gain_at {1e6 1e7 1e8} {0 0 0} 5e8
} -returnCodes error -match glob -result {*outside the sweep}

test sweep-order {falling frequencies are an error} -body {
    ctle::gain_at {1e6 1e8 1e7} {0 0 0} 5e6
} -returnCodes error -match glob -result {*rise strictly}

# DATA FILES
test read-complex {a complex column pair becomes one vector of pairs} -body {
    set path [file join $scratch good.dat]
    write_file $path " frequency        gain             gain            \n 1.0e+06  1.2e+00 -1.0e-02 \n 1.0e+07  1.1e+00 -2.0e-01 \n"
    set columns [ctle::read_wrdata $path]
    list [dict get $columns frequency] [dict get $columns gain]
} -result {{1.0e+06 1.0e+07} {{1.2e+00 -1.0e-02} {1.1e+00 -2.0e-01}}}

test read-missing {a missing data file is an error} -body {
    ctle::read_wrdata [file join $scratch none.dat]
} -returnCodes error -match glob -result {missing data file*}

test read-garbled {a short line is an error} -body {
    set path [file join $scratch short.dat]
    write_file $path " frequency gain gain\n 1e6 1.2 0.0\n 1e7 1.1\n"
    ctle::read_wrdata $path
} -returnCodes error -match glob -result {garbled line*}

test read-text {a non-numeric field is an error} -body {
    set path [file join $scratch text.dat]
    write_file $path " frequency gain gain\n 1e6 1.2 nan\n"
    ctle::read_wrdata $path
} -returnCodes error -match glob -result {non-numeric*}

test simulate-no-data {a deck that writes no data fails} -body {
    set deck [file join $scratch empty.spice]
    write_file $deck "* writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    ctle::simulate $deck [file join $scratch empty.log] [list [file join $scratch empty.dat]]
} -returnCodes error -match glob -result {ngspice wrote no*}

cleanupTests
