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
proc strobe_table {clk_rise clk_fall clkb_rise clkb_fall {cycles 6}} {
    set ns 1e-9
    set input_toggles {}
    set clk_toggles {}
    set clkb_toggles {}
    for {set k 0} {$k < 2 * $cycles} {incr k} {
        set t [expr {(2 + $k) * $ns}]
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

cleanupTests
