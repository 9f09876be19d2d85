package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches strobe_rx_measure.tcl]

# SYNTHETIC WAVES

# Samples every step seconds of a wave that sits at low or high and moves
# between them in linear ramps of width ramp, centred on the given toggle
# times. The first toggle rises.
proc synthetic {stop step ramp low high toggles} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set level 0.0
        set target 1.0
        foreach toggle $toggles {
            set x [expr {min(1.0, max(0.0, ($t - $toggle) / $ramp + 0.5))}]
            set level [expr {$level + ($target - $level) * $x}]
            set target [expr {1.0 - $target}]
        }
        lappend times $t
        lappend values [expr {$low + ($high - $low) * $level}]
    }
    return [list $times $values]
}

# Strobe legs toggling every nanosecond from 2 ns, and clk and clkb that
# follow with the given delays.
proc strobe_table {clk_rise clk_fall clkb_rise clkb_fall {cycles 6} {late_fall 0.0}} {
    set ns 1e-9
    set input_toggles {}
    set clk_toggles {}
    set clkb_toggles {}
    for {set k 0} {$k < 2 * $cycles} {incr k} {
        set t [expr {(2 + $k) * $ns + ($k % 2 ? $late_fall : 0.0)}]
        lappend input_toggles $t
        if {$k % 2 == 0} {
            lappend clk_toggles [expr {$t + $clk_rise}]
            if {$k > 0} {
                lappend clkb_toggles [expr {$t + $clkb_fall}]
            }
        } else {
            lappend clk_toggles [expr {$t + $clk_fall}]
            lappend clkb_toggles [expr {$t + $clkb_rise}]
        }
    }
    set stop [expr {(4 + 2 * $cycles) * $ns}]
    lassign [synthetic $stop 5e-12 150e-12 0.175 0.425 $input_toggles] times true
    lassign [synthetic $stop 5e-12 150e-12 0.425 0.175 $input_toggles] times complement
    lassign [synthetic $stop 5e-12 40e-12 0.0 1.8 $clk_toggles] times clk
    lassign [synthetic $stop 5e-12 40e-12 0.0 1.8 $clkb_toggles] times clkb
    return [dict create time $times dqs_t $true dqs_c $complement clk $clk clkb $clkb]
}

proc figures {table} {
    return [strobe_measure::strobe_figures $table 1.8 1e-9 500e-12 4e-9 12e-9 {{0 1.5e-9}}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Adds a triangle of the given peak between from and to (seconds) to a wave.
proc bump {table name from to peak} {
    set result {}
    set middle [expr {0.5 * ($from + $to)}]
    foreach t [dict get $table time] v [dict get $table $name] {
        if {$t > $from && $t < $to} {
            set share [expr {1.0 - abs($t - $middle) / ($middle - $from)}]
            set v [expr {$v + $peak * $share}]
        }
        lappend result $v
    }
    dict set table $name $result
    return $table
}

# KNOWN ANSWERS

test delay-and-duty {clk 300 ps late on rising, 330 ps on falling: 30 ps of duty error} -body {
    set f [figures [strobe_table 300e-12 330e-12 335e-12 300e-12]]
    list [near [dict get $f delay_ps] 300 0.5] [near [dict get $f delay_fall_ps] 330 0.5] \
        [near [dict get $f duty_err_ps] 30 0.5] [near [dict get $f clkb_skew_ps] 5 0.5] \
        [near [dict get $f clkb_duty_err_ps] -35 0.5] [dict get $f runt_pulses]
} -result {1 1 1 1 1 0}

test duty-sign {clk falling early gives a negative duty error} -body {
    set f [figures [strobe_table 330e-12 300e-12 300e-12 330e-12]]
    list [near [dict get $f duty_err_ps] -30 0.5] [near [dict get $f clkb_skew_ps] 0 0.5]
} -result {1 1}

test clkb-fall-skew {clkb falling 10 ps after clk rises, then 10 ps before} -body {
    set late [figures [strobe_table 300e-12 330e-12 335e-12 310e-12]]
    set early [figures [strobe_table 300e-12 330e-12 320e-12 290e-12]]
    list [near [dict get $late clkb_fall_skew_ps] 10 0.5] [near [dict get $late clkb_skew_ps] 5 0.5] \
        [near [dict get $early clkb_fall_skew_ps] -10 0.5] [near [dict get $early clkb_skew_ps] -10 0.5]
} -result {1 1 1 1}

test pad-duty {pads falling 20 ps late are the pads' duty error, not the receiver's} -body {
    set f [figures [strobe_table 300e-12 330e-12 335e-12 300e-12 6 20e-12]]
    list [near [dict get $f pad_duty_err_ps] 20 0.5] [near [dict get $f duty_err_ps] 30 0.5] \
        [near [dict get $f clkb_duty_err_ps] -35 0.5]
} -result {1 1 1}

test swapped-polarity {clk that follows the other strobe edge is refused} -body {
    figures [strobe_table 1300e-12 1330e-12 1335e-12 1300e-12]
} -returnCodes error -match glob -result {*no output edge within*}

test narrow-pulse {a 200 ps pulse on clkb while the gate is closed is one runt} -body {
    set table [strobe_table 300e-12 330e-12 335e-12 300e-12]
    set table [bump $table clkb 0.5e-9 0.75e-9 3.6]
    dict get [figures $table] runt_pulses
} -result 1

test low-runt {an excursion to 0.6 V that never reaches vdd/2 is one runt} -body {
    set table [strobe_table 300e-12 330e-12 335e-12 300e-12]
    set table [bump $table clk 0.5e-9 1.0e-9 0.6]
    dict get [figures $table] runt_pulses
} -result 1

test closed-peak-clk {the larger leak is reported when it is on clk} -body {
    set table [strobe_table 300e-12 330e-12 335e-12 300e-12]
    set table [bump $table clk 0.5e-9 1.0e-9 0.2]
    set table [bump $table clkb 0.5e-9 1.0e-9 0.1]
    near [dict get [figures $table] closed_peak_v] 0.2 0.005
} -result 1

test closed-peak-clkb {the larger leak is reported when it is on clkb} -body {
    set table [strobe_table 300e-12 330e-12 335e-12 300e-12]
    set table [bump $table clk 0.5e-9 1.0e-9 0.1]
    set table [bump $table clkb 0.5e-9 1.0e-9 0.2]
    near [dict get [figures $table] closed_peak_v] 0.2 0.005
} -result 1

test stuck-clk {a clk that never toggles is a failed measure} -body {
    set table [strobe_table 300e-12 330e-12 335e-12 300e-12]
    dict set table clk [lrepeat [llength [dict get $table time]] 0.0]
    figures $table
} -returnCodes error -match glob -result {*no output edge*}

test average-ramp {the mean of a ramp from 0 to 2 over its second half is 1.5} -body {
    near [strobe_measure::average {0 1 2} {0 1 2} 1 2] 1.5 1e-12
} -result 1

test sigma-known {sample sigma of 1, 2, 3, 4 is sqrt(5/3)} -body {
    near [strobe_measure::sigma {1 2 3 4} test] [expr {sqrt(5.0 / 3.0)}] 1e-12
} -result 1

# FILE INPUT

test read-good {a wrdata table reads back by vector name} -body {
    set path [makeFile " time v(clk) i(vdd_rx)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n" good.dat]
    set table [strobe_measure::read_table $path]
    list [dict get $table clk] [dict get $table i(vdd_rx)]
} -result {{0.1 0.2 0.3} {-1e-3 -2e-3 -3e-3}}

test read-missing {a missing file fails} -body {
    strobe_measure::read_table [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a non-numeric field fails} -body {
    set path [makeFile " time v(clk)\n 0 0.1\n 1e-12 nan?\n 2e-12 0.3\n" garbled.dat]
    strobe_measure::read_table $path
} -returnCodes error -match glob -result {*non-numeric*}

test read-short-row {a row with a missing field fails} -body {
    set path [makeFile " time v(clk)\n 0 0.1\n 1e-12\n 2e-12 0.3\n" short.dat]
    strobe_measure::read_table $path
} -returnCodes error -match glob -result {*fields*}

test read-backwards {a time axis that runs backwards fails} -body {
    set path [makeFile " time v(clk)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n" backwards.dat]
    strobe_measure::read_table $path
} -returnCodes error -match glob -result {*time does not increase}

test missing-vector {asking for an absent vector fails} -body {
    strobe_measure::column [dict create time {0 1}] clk
} -returnCodes error -match glob -result {*no column 'clk'*}

# DUTY TRIM

# Clk pulses every 2 ns from 0.5 ns in 6 ns segments, with the given high
# time in each segment. The first pulse of each segment is 300 ps wider, as
# an unsettled code would give.
proc trim_edges {widths} {
    set rises {}
    set falls {}
    set k 0
    foreach width $widths {
        foreach offset {0.5e-9 2.5e-9 4.5e-9} {
            set t [expr {$k * 6e-9 + $offset}]
            set extra [expr {$offset == 0.5e-9 ? 300e-12 : 0.0}]
            lappend rises $t
            lappend falls [expr {$t + $width + $extra}]
        }
        incr k
    }
    return [list $rises $falls]
}

proc rounded {errors} {
    dict map {code error} $errors {expr {round($error * 1e13) / 10.0}}
}

# High-time errors in s of a linear trim: step ps a code, offset ps at code 16.
proc linear_trim {step offset {codes {0 12 16 20 31}}} {
    set errors [dict create]
    foreach code $codes {
        dict set errors $code [expr {1e-12 * ($offset + (16 - $code) * $step)}]
    }
    return $errors
}

proc trim_rounded {errors} {
    dict map {name value} [strobe_measure::trim_figures $errors] {expr {round($value * 100) / 100.0}}
}

test segment-known {each code reads its own settled high time} -body {
    lassign [trim_edges {1.004e-9 0.984e-9 1.02e-9}] rises falls
    rounded [strobe_measure::segment_high_errors $rises $falls {16 12 20} 6e-9 2e-9 1e-9]
} -result {16 4.0 12 -16.0 20 20.0}

test segment-settle {the first pulse after a code change is left out} -body {
    lassign [trim_edges {1.0e-9}] rises falls
    rounded [strobe_measure::segment_high_errors $rises $falls {16} 6e-9 0.1e-9 1e-9]
} -result {16 100.0}

test segment-cut {a pulse that falls after its segment ends is left out} -body {
    lassign [trim_edges {1.0e-9}] rises falls
    lset falls end [expr {[lindex $falls end] + 2e-9}]
    rounded [strobe_measure::segment_high_errors $rises $falls {16} 6e-9 2e-9 1e-9]
} -result {16 0.0}

test segment-empty {a segment without a whole pulse fails} -body {
    strobe_measure::segment_high_errors {1.5e-9 5.5e-9} {2.5e-9 8.5e-9} {16 12} 4e-9 1e-9 1e-9
} -returnCodes error -match glob -result {*code 12*}

test segment-twice {a code with two segments fails} -body {
    lassign [trim_edges {1e-9 1e-9}] rises falls
    strobe_measure::segment_high_errors $rises $falls {16 16} 6e-9 2e-9 1e-9
} -returnCodes error -match glob -result {*two segments*}

test trim-known {a 4 ps trim from 1 ps at code 16} -body {
    trim_rounded [linear_trim 4.0 1.0]
} -result {duty_step_ps 4.0 duty_trim_code0_ps 64.0 duty_trim_code31_ps -60.0 duty_step_min_ps 4.0 duty_step_max_ps 4.0}

test trim-half {a trim of half the step reads half} -body {
    dict get [strobe_measure::trim_figures [linear_trim 2.0 1.0]] duty_step_ps
} -result 2.0

test trim-sign {a trim that lengthens the high time with the code reads a negative step} -body {
    dict get [strobe_measure::trim_figures [linear_trim -4.0 0.0]] duty_step_ps
} -result -4.0

proc full_trim {changes} {
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set errors [linear_trim 4.0 0.0 $codes]
    dict for {code value} $changes {
        dict set errors $code [expr {1e-12 * $value}]
    }
    return $errors
}

test trim-flat-low {a flat step low in the codes is the least step} -body {
    set figures [strobe_measure::trim_figures [full_trim {3 48.0}]]
    list [format %.1f [dict get $figures duty_step_min_ps]] [format %.1f [dict get $figures duty_step_max_ps]]
} -result {0.0 8.0}

test trim-flat-high {a flat step high in the codes is the least step} -body {
    set figures [strobe_measure::trim_figures [full_trim {28 -44.0}]]
    list [format %.1f [dict get $figures duty_step_min_ps]] [format %.1f [dict get $figures duty_step_max_ps]]
} -result {0.0 8.0}

test trim-reversed {a code out of order reads a negative least step} -body {
    set figures [strobe_measure::trim_figures [full_trim {15 -2.0}]]
    expr {[dict get $figures duty_step_min_ps] < 0}
} -result 1

test trim-missing {a missing code 12 fails} -body {
    set errors [linear_trim 4.0 0.0]
    dict unset errors 12
    strobe_measure::trim_figures $errors
} -returnCodes error -match glob -result {*code 12*}

test trim-outside {a code above 31 fails} -body {
    set errors [linear_trim 4.0 0.0]
    dict set errors 32 0.0
    strobe_measure::trim_figures $errors
} -returnCodes error -match glob -result {*outside*}

test trim-garbled {a non-numeric high time fails} -body {
    set errors [linear_trim 4.0 0.0]
    dict set errors 20 nan?
    strobe_measure::trim_figures $errors
} -returnCodes error -match glob -result {*non-numeric*}

# PAD WAVE

# One period of 2 ns in count samples: mean plus harmonic n of amplitude a and phase p (degrees)
# for each {n a p}, starting at time start.
proc periodic_table {count mean terms {start 0.0}} {
    set period 2e-9
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $period / $count}]
        set v $mean
        foreach term $terms {
            lassign $term n a p
            set v [expr {$v + $a * sin(2 * $pi * $n * ($t + $start) / $period + $p * $pi / 180)}]
        }
        lappend times $t
        lappend values $v
    }
    return [dict create time $times dqs_t $values]
}

proc first_term {pad leg} {
    lassign [lindex [dict get $pad $leg] 0] amplitude phase
    return [format "%.4f %.2f" $amplitude [expr {fmod($phase + 720.0, 360.0)}]]
}

test pad-sine {a sine starting a quarter period late is moved to its rising crossing} -body {
    set pad [strobe_measure::pad_wave [periodic_table 400 0.3 {{1 0.125 90}}] 7]
    list [format %.3g [dict get $pad period]] [first_term $pad true] [first_term $pad complement] \
        [format %.4f [dict get $pad level]] [format %.4f [dict get $pad slope_mv_ps]] \
        [format %.1f [dict get $pad high_mv]] [format %.1f [dict get $pad low_mv]] \
        [expr {[dict get $pad series_error_mv] < 1e-6}]
} -result {2e-09 {0.1250 0.00} {0.1250 180.00} 0.3000 0.7854 425.0 175.0 1}

test pad-inverted {an inverted sine is read from its rising crossing too} -body {
    set pad [strobe_measure::pad_wave [periodic_table 400 0.3 {{1 -0.125 0}}] 7]
    first_term $pad true
} -result {0.1250 0.00}

test pad-harmonics {even harmonics keep their phase in the complement and odd ones turn half a cycle} -body {
    set pad [strobe_measure::pad_wave [periodic_table 400 0.29 {{1 0.12 30} {2 0.01 0} {3 0.01 50}}] 7]
    set true [dict get $pad true]
    set complement [dict get $pad complement]
    set result {}
    foreach n {1 2 3} {
        lassign [lindex $true [expr {$n - 1}]] a p
        lassign [lindex $complement [expr {$n - 1}]] b q
        lappend result [format "%.3f %.3f %.1f" $a $b [expr {fmod($q - $p + 720.0, 360.0)}]]
    }
    set t [strobe_measure::series_value [dict get $pad mean] $true 2e-9 0.0]
    set c [strobe_measure::series_value [dict get $pad mean] $complement 2e-9 0.0]
    set later [expr {[strobe_measure::series_value [dict get $pad mean] $true 2e-9 10e-12] \
        - [strobe_measure::series_value [dict get $pad mean] $complement 2e-9 10e-12]}]
    lappend result [expr {abs($t - $c) < 1e-9}] [expr {$later > 0}]
} -result {{0.120 0.120 180.0} {0.010 0.010 0.0} {0.010 0.010 180.0} 1 1}

test pad-slope {twice the amplitude gives twice the slope at the crossing} -body {
    set small [strobe_measure::pad_wave [periodic_table 200 0.3 {{1 0.1 0}}] 7]
    set large [strobe_measure::pad_wave [periodic_table 200 0.3 {{1 0.2 0}}] 7]
    format %.3f [expr {[dict get $large slope_mv_ps] / [dict get $small slope_mv_ps]}]
} -result 2.000

test pad-series-error {a square wave departs from its first harmonics} -body {
    set table [periodic_table 400 0.3 {}]
    dict set table dqs_t [lmap t [dict get $table time] {expr {$t < 1e-9 ? 0.6 : 0.0}}]
    expr {[dict get [strobe_measure::pad_wave $table 7] series_error_mv] > 50}
} -result 1

test pad-two-crossings {a wave whose differential rises twice a period fails} -body {
    strobe_measure::pad_wave [periodic_table 400 0.3 {{1 0.01 10} {3 0.1 10}}] 7
} -returnCodes error -match glob -result {*rises through zero 3 times*}

test pad-flat {a flat wave fails} -body {
    strobe_measure::pad_wave [periodic_table 400 0.3 {}] 7
} -returnCodes error -match glob -result {*less than 1 mV*}

test pad-columns {a table with a second leg fails} -body {
    set table [periodic_table 400 0.3 {{1 0.125 0}}]
    dict set table dqs_c [dict get $table dqs_t]
    strobe_measure::pad_wave $table 7
} -returnCodes error -match glob -result {*exactly one column*}

test pad-step {an uneven time step fails} -body {
    set table [periodic_table 400 0.3 {{1 0.125 0}}]
    dict set table time [lreplace [dict get $table time] 5 5 [expr {[lindex [dict get $table time] 5] + 1e-12}]]
    strobe_measure::pad_wave $table 7
} -returnCodes error -match glob -result {*fixed step*}

test pad-short {fewer than four samples a harmonic fails} -body {
    strobe_measure::pad_wave [periodic_table 20 0.3 {{1 0.125 0}}] 7
} -returnCodes error -match glob -result {*fewer than four*}

# OFFSET SWEEP

# A DC sweep of the true leg about 0.3 V with the complement there and clk switching over 1 mV
# at trip volts of differential input, rising or falling with the input.
proc sweep_table {trip {sense 1}} {
    set inputs {}
    set complement {}
    set clk {}
    for {set k -120} {$k <= 120} {incr k} {
        set difference [expr {$k * 250e-6}]
        set x [expr {min(1.0, max(0.0, ($difference - $trip) / 1e-3 + 0.5))}]
        lappend inputs [expr {0.3 + $difference}]
        lappend complement 0.3
        lappend clk [expr {1.8 * ($sense > 0 ? $x : 1.0 - $x)}]
    }
    return [dict create time $inputs dqs_t $inputs dqs_c $complement clk $clk]
}

test sweep-offset {the trip of clk is the offset, either sign} -body {
    list [format %.3f [expr {1e3 * [strobe_measure::sweep_offset [sweep_table 4.6e-3] 1.8]}]] \
        [format %.3f [expr {1e3 * [strobe_measure::sweep_offset [sweep_table -9.1e-3] 1.8]}]]
} -result {4.600 -9.100}

test sweep-inverted {clk that falls as the input rises fails} -body {
    strobe_measure::sweep_offset [sweep_table 1e-3 -1] 1.8
} -returnCodes error -match glob -result {*0 times*}

test sweep-outside {a trip outside the sweep fails} -body {
    strobe_measure::sweep_offset [sweep_table 50e-3] 1.8
} -returnCodes error -match glob -result {*0 times*}

# SETTLED PULSES

test pulse-highs {pulses are taken by order after the start} -body {
    set rises {0.1 2.3 4.3 6.3}
    set falls {1.2 3.4 5.2 7.4}
    lmap high [strobe_measure::pulse_highs $rises $falls 2.0 2 clk] {format %.2f $high}
} -result {1.10 0.90}

test pulse-highs-late {a receiver that starts high skips no settled pulse} -body {
    set rises {2.6 4.6 6.6}
    set falls {0.5 3.6 5.7 7.6}
    lmap high [strobe_measure::pulse_highs $rises $falls 2.0 2 clk] {format %.2f $high}
} -result {1.00 1.10}

test pulse-highs-short {too few pulses after the start fail} -body {
    strobe_measure::pulse_highs {0.1 2.3} {1.2 3.4} 2.0 2 clk
} -returnCodes error -match glob -result {*1 pulses rise*}

test pulse-highs-open {a last pulse that never falls fails} -body {
    strobe_measure::pulse_highs {0.1 2.3 4.3} {1.2 3.4} 2.0 2 clk
} -returnCodes error -match glob -result {*never falls*}

cleanupTests
