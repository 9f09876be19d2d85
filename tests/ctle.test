package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches ctle_deck.tcl]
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

# PRINTED FIGURES AND COMMON MODE
test figure-read {a figure is read from a bench's output by its exact name} -body {
    ctle::figure "peaking_db = 9.71\nout_cm_mv = 669.0\ncode0_out_cm_mv = 1.0\n" out_cm_mv
} -result 669.0

test figure-missing {a missing figure is an error} -body {
    ctle::figure "peaking_db = 9.71\n" out_cm_mv
} -returnCodes error -match glob -result {expected one out_cm_mv figure, found 0}

test figure-repeated {a figure printed twice is an error} -body {
    ctle::figure "out_cm_mv = 650\nout_cm_mv = 651\n" out_cm_mv
} -returnCodes error -match glob -result {expected one out_cm_mv figure, found 2}

test figure-nan {a figure that is not a number is an error} -body {
    ctle::figure "out_cm_mv = nan\n" out_cm_mv
} -returnCodes error -match glob -result {non-numeric*}

test common-given {a level given in mV comes back in volts} -body {
    ctle::common_mode none none none 1.8 650
} -result 0.65

test common-outside {a level above the supply is an error} -body {
    ctle::common_mode none none none 1.8 1850
} -returnCodes error -match glob -result {*outside the supply}

test common-garbled {a level that is not a number is an error} -body {
    ctle::common_mode none none none 1.8 0.65V
} -returnCodes error -match glob -result {*not a number of mV}

test common-bench-fails {without a level, a ctle bench that can't run is an error} -body {
    ctle::common_mode [file join $scratch none.spice] [file join $scratch none.spice] [file join $scratch cm] 1.8
} -returnCodes error -match glob -result {ctle bench failed*}

# LARGE-SIGNAL FIGURES
set inputs {vol 0.0 vref 0.3 voh 0.6}
set outputs {vol -0.24 vref 0.0 voh 0.36}

test large-gain-levels {gain up to the high level and down to the low level differ as given} -body {
    list [ctle::large_gain $inputs $outputs vref voh] [ctle::large_gain $inputs $outputs vref vol]
} -result {1.2 0.8}

test large-gain-sign {swapped outputs give a negative gain} -body {
    ctle::large_gain $inputs {vol 0.24 vref 0.0 voh -0.36} vref voh
} -result -1.2

test large-gain-missing {a missing level is an error} -body {
    ctle::large_gain $inputs {vol -0.24 vref 0.0} vref voh
} -returnCodes error -match glob -result {no outputs value at level voh}

test large-gain-flat {levels less than 1 mV apart are an error} -body {
    ctle::large_gain {a 0.3 b 0.3005} {a 0 b 0.1} a b
} -returnCodes error -match glob -result {*less than 1 mV apart}

test least-either-order {the least value wins whichever level holds it} -body {
    list [ctle::least {a {x 0.1 y 0.5} b {x -0.02 y 0.3}} {x y}] \
        [ctle::least {b {x -0.02 y 0.3} a {x 0.1 y 0.5}} {x y}] \
        [ctle::least {a {x 0.1 y -0.05} b {x 0.2 y 0.3}} {x y}]
} -result {-0.02 -0.02 -0.05}

test least-missing {a level without a column is an error} -body {
    ctle::least {a {x 0.1 y 0.5} b {x 0.2}} {x y}
} -returnCodes error -match glob -result {no y at level b}

# STEP RESPONSE
# Level 0 until 10 ns, then a jump that decays towards final with time constant tau, with or
# without ringing at a given angular frequency.
proc step_wave {jump final tau omega} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        if {$t < 10e-9} {
            lappend values 0.0
        } else {
            set age [expr {$t - 10e-9}]
            lappend values [expr {$final + ($jump - $final) * exp(-$age / $tau) * cos($omega * $age)}]
        }
    }
    return [list $times $values]
}

test step-damped {a single pole settles to 10 % after tau ln 10, with no overshoot} -body {
    lassign [step_wave 0.08 0.02 2e-9 0.0] times values
    set result [ctle::step_settling $times $values 10e-9 40e-9]
    list [format %.3f [dict get $result jump]] [format %.3f [dict get $result final]] \
        [format %.1f [dict get $result overshoot]] [expr {abs([dict get $result settle] - 2e-9 * log(10)) < 20e-12}]
} -result {0.080 0.020 0.0 1}

test step-ringing {a ringing response reports its swing past final} -body {
    set omega [expr {2 * acos(-1) * 200e6}]
    lassign [step_wave 0.08 0.02 2e-9 $omega] times values
    set largest 0.0
    for {set k 0} {$k < 30000} {incr k} {
        set age [expr {$k * 1e-12}]
        set largest [expr {max($largest, -exp(-$age / 2e-9) * cos($omega * $age))}]
    }
    set result [ctle::step_settling $times $values 10e-9 40e-9]
    expr {abs([dict get $result overshoot] - 100 * $largest) < 0.5 && $largest > 0.2}
} -result 1

test step-falling {a falling step gives the same overshoot and settling with a negative jump} -body {
    set omega [expr {2 * acos(-1) * 200e6}]
    lassign [step_wave 0.08 0.02 2e-9 $omega] times up
    lassign [step_wave -0.08 -0.02 2e-9 $omega] times down
    set rising [ctle::step_settling $times $up 10e-9 40e-9]
    set falling [ctle::step_settling $times $down 10e-9 40e-9]
    list [format %.3f [dict get $falling jump]] \
        [expr {abs([dict get $rising overshoot] - [dict get $falling overshoot]) < 1e-6}] \
        [expr {abs([dict get $rising settle] - [dict get $falling settle]) < 1e-15}]
} -result {-0.080 1 1}

test step-flat {a step that moves nothing is an error} -body {
    lassign [step_wave 0.0 0.0 2e-9 0.0] times values
    ctle::step_settling $times $values 10e-9 40e-9
} -returnCodes error -match glob -result {*less than 1 uV}

test step-outside {a window beyond the waveform is an error} -body {
    lassign [step_wave 0.08 0.02 2e-9 0.0] times values
    ctle::step_settling $times $values 10e-9 60e-9
} -returnCodes error -match glob -result {step window*}

test excursion-either-order {the larger swing wins whether it comes first or last} -body {
    set times {0 1 2 3 4 5}
    list [ctle::largest_excursion $times {0.5 0.5 0.5 0.6 0.3 0.5} 0 2 2 5] \
        [ctle::largest_excursion $times {0.5 0.5 0.5 0.3 0.6 0.5} 0 2 2 5]
} -result {0.2 0.2}

test excursion-empty {a window with no samples is an error} -body {
    ctle::largest_excursion {0 1 2 3} {0.5 0.5 0.5 0.5} 0 2 2.2 2.8
} -returnCodes error -match glob -result {no samples*}

# DECK PIECES
test code-lines {code 5 drives bits 0 and 2 high through their inverters and bit 1 low} -body {
    ctle_deck::code_lines 5 1.8
} -result "alter vcode0 dc = 0\nalter vcode1 dc = 1.8\nalter vcode2 dc = 0\n"

test code-lines-range {code 8 is an error} -body {
    ctle_deck::code_lines 8 1.8
} -returnCodes error -match glob -result {code '8'*}

test dq-levels-given {levels given in mV come back in volts, VOH first} -body {
    ctle_deck::dq_levels none none none {601.1 0.0}
} -result {0.6011 0.0}

test dq-levels-close {levels closer than 0.3 V are an error} -body {
    ctle_deck::dq_levels none none none {400 200}
} -returnCodes error -match glob -result {*too close}

test dq-levels-garbled {a level that is not a number is an error} -body {
    ctle_deck::dq_levels none none none {600mV 0}
} -returnCodes error -match glob -result {non-numeric*}

test dq-levels-one {a single level is an error} -body {
    ctle_deck::dq_levels none none none {600}
} -returnCodes error -match glob -result {*two values*}

# MISMATCH RUNS
set cornerHeader "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n"

test seeded-header {mismatch is switched on and the one seed is the given one} -body {
    set text [ctle::seeded_header $cornerHeader 17]
    list [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -all -line {^\.option seed=} $text] \
        [regexp -line {^\.option seed=17$} $text] [regexp -line {^\.param MC_PR_SWITCH=0$} $text]
} -result {1 1 1 1}

test seeded-header-no-switch {a header without the mismatch switch is an error} -body {
    ctle::seeded_header "* tt\n.param vdd=1.8\n" 3
} -returnCodes error -match glob -result {*no MC_MM_SWITCH*}

test seeded-header-bad-seed {a seed that is not a positive whole number is an error} -body {
    ctle::seeded_header $cornerHeader 2.5
} -returnCodes error -match glob -result {seed*}

test mismatch-required {a header with mismatch off is refused} -body {
    set path [file join $scratch nominal.spice]
    write_file $path $cornerHeader
    ctle::require_mismatch $path
} -returnCodes error -match glob -result {*does not switch mismatch on}

test mismatch-accepted {a seeded header passes} -body {
    set path [file join $scratch seeded.spice]
    write_file $path [ctle::seeded_header $cornerHeader 4]
    ctle::require_mismatch $path
} -result {}

test mismatch-two-seeds {a header with two seed lines is refused} -body {
    set path [file join $scratch twice.spice]
    write_file $path "[ctle::seeded_header $cornerHeader 4].option seed=5\n"
    ctle::require_mismatch $path
} -returnCodes error -match glob -result {*exactly one seed}

test offset-point {output offset and DC gain of a known operating point} -body {
    lassign [ctle::offset_point {v(outp) 0.6712 v(outn) 0.6812 v(inp) 0.3} {frequency 1e4 gain {{1.2 -0.0009}}}] \
        offset gain
    list [format %.4f $offset] [format %.4f $gain]
} -result {-0.0100 1.2000}

test offset-point-sign {swapped outputs, read as a negative gain, are an error} -body {
    ctle::offset_point {v(outp) 0.68 v(outn) 0.67} {frequency 1e4 gain {{-1.2 0.0}}}
} -returnCodes error -match glob -result {outp - outn falls*}

test offset-point-missing {an operating point without outn is an error} -body {
    ctle::offset_point {v(outp) 0.68} {frequency 1e4 gain {{1.2 0.0}}}
} -returnCodes error -match glob -result {no single v(outn)*}

test offset-point-real {a gain column that is not complex is an error} -body {
    ctle::offset_point {v(outp) 0.68 v(outn) 0.67} {frequency 1e4 gain 1.2}
} -returnCodes error -match glob -result {*not complex}

test spread-known {mean and sample sigma of a known set} -body {
    lassign [ctle::spread {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.4f $sigma]
} -result {5.0 2.1381}

test spread-short {one value has no spread} -body {
    ctle::spread {3.0}
} -returnCodes error -match glob -result {*two values*}

test spread-garbled {a non-numeric value is an error} -body {
    ctle::spread {1.0 nan 2.0}
} -returnCodes error -match glob -result {non-numeric*}

test largest-sigma-either-order {the largest sigma wins whichever code holds it} -body {
    list [ctle::largest_sigma {0 {-1.0 4.0} 7 {-2.0 6.0}}] [ctle::largest_sigma {7 {-2.0 6.0} 0 {-1.0 4.0}}] \
        [ctle::largest_sigma {0 {-1.0 6.0} 7 {-2.0 4.0}}]
} -result {{7 -2.0 6.0} {7 -2.0 6.0} {0 -1.0 6.0}}

test largest-sigma-garbled {a code without a numeric sigma is an error} -body {
    ctle::largest_sigma {0 {-1.0 4.0} 7 {-2.0}}
} -returnCodes error -match glob -result {code 7*}

cleanupTests
