package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure strobe_burst.tcl]

# SYNTHETIC BURSTS
# A wave between low and high with 40 ps linear ramps centred on its toggle times, the first toggle
# rising, sampled at times.
proc wave {times toggles low high} {
    set values {}
    set index 0
    set count [llength $toggles]
    set level 0.0
    foreach t $times {
        while {$index < $count && $t >= [lindex $toggles $index] + 20e-12} {
            set level [expr {1.0 - $level}]
            incr index
        }
        set value $level
        if {$index < $count && $t > [lindex $toggles $index] - 20e-12} {
            set x [expr {($t - [lindex $toggles $index] + 20e-12) / 40e-12}]
            set value [expr {$level + (1.0 - 2 * $level) * $x}]
        }
        lappend values [expr {$low + ($high - $low) * $value}]
    }
    return $values
}

# Reads that start at the given times (ns), each 2 ns static and then one toggling cycle a pad high
# time (ps) in pad_highs, with the receiver's high time less the pad's in rx (ps). clk rises 500 ps
# after its pad rise; clkb falls clkb_fall after the clk rise and rises clkb_rise after the clk fall;
# tap3 follows the clk rise by 1290 ps, reference the clkb rise by 292, tap3b the clk fall by 1284 and
# referenceb the clkb fall by 299. Arbiter inputs fall 1 ns after they rise.
proc burst {starts pad_highs rx {clkb_rise 3} {clkb_fall -2} {stop 40}} {
    set times {}
    for {set i 0} {$i <= $stop * 200} {incr i} { lappend times [expr {$i * 5e-12}] }
    foreach name {pad clk clkb tap3 reference tap3b referenceb} { set edges($name) {} }
    foreach start $starts {
        set k 0
        foreach high $pad_highs extra $rx {
            set pad [expr {($start + 2 + 2 * $k) * 1e-9}]
            set rise [expr {$pad + 500e-12}]
            set fall [expr {$rise + ($high + $extra) * 1e-12}]
            set clkb_down [expr {$rise + $clkb_fall * 1e-12}]
            set clkb_up [expr {$fall + $clkb_rise * 1e-12}]
            lappend edges(pad) $pad [expr {$pad + $high * 1e-12}]
            lappend edges(clk) $rise $fall
            lappend edges(clkb) $clkb_down $clkb_up
            foreach {name edge} [list tap3 [expr {$rise + 1290e-12}] reference [expr {$clkb_up + 292e-12}] \
                                     tap3b [expr {$fall + 1284e-12}] referenceb [expr {$clkb_down + 299e-12}]] {
                lappend edges($name) $edge [expr {$edge + 1e-9}]
            }
            incr k
        }
    }
    set result [dict create time $times]
    dict set result dqs_t [wave $times $edges(pad) 0.1 0.5]
    dict set result dqs_c [wave $times $edges(pad) 0.5 0.1]
    dict set result clk [wave $times $edges(clk) 0.0 1.8]
    dict set result clkb [wave $times $edges(clkb) 1.8 0.0]
    foreach name {tap3 reference tap3b referenceb} {
        dict set result $name [wave $times $edges($name) 0.0 1.8]
    }
    return $result
}

# Two toggling cycles, three data cycles and one postamble cycle.
set pads {900 950 980 990 995 1000}
set rx {-20 -10 -6 -4 -3 -2}

proc ps {cycles key} {
    lmap cycle $cycles {format %.1f [expr {[dict get $cycle $key] * 1e12}]}
}

proc one_read {table} {
    strobe_burst::read_cycles $table 1.8 2e-9 1e-9 2 3
}

# KNOWN ANSWERS
# lock margin = clk high - 995 ps (reference 3 + 292 ps after the clk fall, tap3 1290 ps after the rise), duty
# margin = clk high - 1013 ps (tap3b 1284 ps after the fall, referenceb 299 - 2 ps after the next rise)
test read-known {each data cycle's pad and clk high time, the receiver's part, skews and margins} -body {
    set cycles [one_read [burst {0} $::pads $::rx]]
    list [ps $cycles pad_high] [ps $cycles high] [ps $cycles rx_high] [ps $cycles pad_rise] \
        [ps $cycles clkb_rise_skew] [ps $cycles clkb_fall_skew] [ps $cycles lock_margin] [ps $cycles duty_margin] \
        [lmap c $cycles {dict get $c index}]
} -result {{980.0 990.0 995.0} {974.0 986.0 992.0} {-6.0 -4.0 -3.0} {6000.0 8000.0 10000.0} {3.0 3.0 3.0} {-2.0 -2.0 -2.0} {-21.0 -9.0 -3.0} {-39.0 -27.0 -21.0} {0 1 2}}

test whole-burst {with no toggling cycles the first toggling cycle is data cycle 0} -body {
    ps [strobe_burst::read_cycles [burst {0} $::pads $::rx] 1.8 2e-9 1e-9 0 5] high
} -result {880.0 940.0 974.0 986.0 992.0}

test summary-known {means over two reads, drifts and the receiver's share} -body {
    set table [burst {0 20} $::pads $::rx]
    set reads [list [strobe_burst::read_cycles $table 1.8 2e-9 1e-9 2 3] [strobe_burst::read_cycles $table 1.8 2e-9 21e-9 2 3]]
    set s [strobe_burst::summary $reads 1e-9]
    concat [lmap v [dict get $s high_error] {format %.1f $v}] [lmap v [dict get $s pad_error] {format %.1f $v}] \
        [lmap key {drift pad_drift rx_drift drift_less_pad read_drift_max skew_rise_mean skew_fall_mean skew_worst lock_margin_mean duty_margin_mean} {
            format %.1f [dict get $s $key]
        }]
} -result {-26.0 -14.0 -8.0 -20.0 -10.0 -5.0 18.0 15.0 3.0 3.0 18.0 3.0 -2.0 3.0 -11.0 -29.0}

test summary-reads-differ {a second read with a flatter receiver share moves the means and keeps the worst read} -body {
    set first [one_read [burst {0} $::pads $::rx]]
    set second [one_read [burst {0} $::pads {-20 -10 -4 -4 -4 -2}]]
    set s [strobe_burst::summary [list $first $second] 1e-9]
    list [lmap v [dict get $s rx_high] {format %.1f $v}] [format %.1f [dict get $s rx_drift]] [format %.1f [dict get $s read_drift_max]]
} -result {{-5.0 -4.0 -3.5} 1.5 18.0}

test skew-worst {the larger clkb skew of either edge is the worst} -body {
    set s [strobe_burst::summary [list [one_read [burst {0} $::pads $::rx -4 7]]] 1e-9]
    list [format %.1f [dict get $s skew_rise_mean]] [format %.1f [dict get $s skew_fall_mean]] [format %.1f [dict get $s skew_worst]]
} -result {-4.0 7.0 7.0}

test skew-worst-negative {a negative skew larger than the positive one is the worst, on either edge} -body {
    set rise [strobe_burst::summary [list [one_read [burst {0} $::pads $::rx -9 4]]] 1e-9]
    set fall [strobe_burst::summary [list [one_read [burst {0} $::pads $::rx 4 -9]]] 1e-9]
    list [format %.1f [dict get $rise skew_worst]] [format %.1f [dict get $fall skew_worst]]
} -result {9.0 9.0}

test window-means {a node's mean over windows from its running integral} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 3 4}
    set area [strobe_burst::integral $times $values]
    lmap v [strobe_burst::window_means $times $values $area {{0 4} {1 2} {0.5 3.5} {2.25 2.75}}] {format %.3f $v}
} -result {2.000 1.500 2.000 2.500}

# SWAPPED EDGES
test swapped-pads {dqs_t and dqs_c exchanged fail rather than read the low time} -body {
    set table [burst {0} $::pads $::rx]
    set t [dict get $table dqs_t]
    dict set table dqs_t [dict get $table dqs_c]
    dict set table dqs_c $t
    one_read $table
} -returnCodes error -match glob -result {*}

test swapped-clocks {clk and clkb exchanged fail} -body {
    set table [burst {0} $::pads $::rx]
    set clk [dict get $table clk]
    dict set table clk [dict get $table clkb]
    dict set table clkb $clk
    one_read $table
} -returnCodes error -match glob -result {*}

test clk-late {a clk that follows its pad edge by more than half a period fails} -body {
    set table [burst {0} $::pads $::rx]
    set times [dict get $table time]
    # clk delayed by 700 ps more: its rise is then 1.2 ns after the pad's
    dict set table clk [lmap t $times {waves::value_at $times [dict get $table clk] [expr {max(0.0, $t - 700e-12)}]}]
    one_read $table
} -returnCodes error -match glob -result {*pad crossing*}

# MISSING INPUT
test missing-dqs-c {a waveform without dqs_c fails} -body {
    one_read [dict remove [burst {0} $::pads $::rx] dqs_c]
} -returnCodes error -result {the waveform has no dqs_c}

test missing-clkb {a waveform without clkb fails} -body {
    one_read [dict remove [burst {0} $::pads $::rx] clkb]
} -returnCodes error -result {the waveform has no clkb}

test short-read {a read with no toggling cycle after the data fails} -body {
    strobe_burst::read_cycles [burst {0} $::pads $::rx] 1.8 2e-9 1e-9 3 3
} -returnCodes error -match glob -result {pad rises: 6 rising pad crossings*need 7}

test dropped-cycle {a pad cycle missing inside the burst fails instead of shifting the count} -body {
    set table [burst {0} $::pads $::rx]
    set times [dict get $table time]
    # hold the pads low through the third toggling cycle (6 to 8 ns)
    foreach name {dqs_t dqs_c} level {0.1 0.5} {
        dict set table $name [lmap t $times v [dict get $table $name] {expr {$t > 5.9e-9 && $t < 7.9e-9 ? $level : $v}}]
    }
    strobe_burst::read_cycles $table 1.8 2e-9 1e-9 1 3
} -returnCodes error -match glob -result {pad rises: * not a period}

test extra-edge {a glitch that adds a pad rise inside a cycle fails} -body {
    set table [burst {0} $::pads $::rx]
    set times [dict get $table time]
    # the pads cross for 100 ps in the low half of the cycle that rises at 6 ns
    foreach name {dqs_t dqs_c} level {0.5 0.1} {
        dict set table $name [lmap t $times v [dict get $table $name] {expr {$t > 7.2e-9 && $t < 7.3e-9 ? $level : $v}}]
    }
    one_read $table
} -returnCodes error -match glob -result {pad rises: * not a period}

test gate-shut {a data cycle with no clk edge (gate closed) fails} -body {
    set table [burst {0} $::pads $::rx]
    set times [dict get $table time]
    dict set table clk [lmap t $times v [dict get $table clk] {expr {$t > 7.9e-9 && $t < 9.9e-9 ? 0.0 : $v}}]
    one_read $table
} -returnCodes error -match glob -result {*}

test summary-unequal {reads of unequal length fail} -body {
    set read [one_read [burst {0} $::pads $::rx]]
    strobe_burst::summary [list $read [lrange $read 0 1]] 1e-9
} -returnCodes error -result {reads hold 2 and 3 data cycles}

test summary-empty {no reads fail} -body {
    strobe_burst::summary {} 1e-9
} -returnCodes error -result {no reads to summarise}

test window-empty {an empty window fails} -body {
    set times {0 1 2}
    set values {0 1 2}
    strobe_burst::window_means $times $values [strobe_burst::integral $times $values] {{1 1}}
} -returnCodes error -match glob -result {empty window*}

# ARBITER DECISIONS
# One cycle rising at 10 ns with 1 ns high and low; the lock arbiter's inputs are tap3 at 11.29 ns and
# reference at 11.295 ns, the duty arbiter's tap3b at 12.284 ns and referenceb at 12.297 ns.
proc decision_cycle {{tap3 1.29e-9} {reference 0.292e-9}} {
    dict create rise 10e-9 high 1e-9 low 1e-9 tap3 $tap3 clkb_rise_skew 3e-12 reference $reference \
        tap3b 1.284e-9 clkb_fall_skew -2e-12 referenceb 0.299e-9
}

test decision-times-known {half a period after the later input of each arbiter} -body {
    set cycles [list [decision_cycle]]
    lmap kind {lock duty} {format %.1f [expr {[strobe_burst::decision_times $cycles $kind 2e-9] * 1e12}]}
} -result {12295.0 13297.0}

test decision-times-later-input {the later input sets the time, whichever of the two it is} -body {
    list [format %.1f [expr {[strobe_burst::decision_times [list [decision_cycle 1.4e-9]] lock 2e-9] * 1e12}]] \
        [format %.1f [expr {[strobe_burst::decision_times [list [decision_cycle 1.2e-9 0.4e-9]] lock 2e-9] * 1e12}]]
} -result {12400.0 12403.0}

test decision-times-kind {a kind other than lock or duty fails} -body {
    strobe_burst::decision_times [list [decision_cycle]] early 2e-9
} -returnCodes error -match glob -result {*neither lock nor duty*}

# An output high until 12.8 ns and low after it, read at 12.295 ns (lock) and 13.297 ns (duty).
proc decision_wave {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend values [expr {$t < 12.79e-9 ? 1.8 : ($t > 12.81e-9 ? 0.0 : 0.9)}]
    }
    list $times $values
}

test decisions-known {each kind reads its own level} -body {
    lassign [decision_wave] times values
    set cycles [list [decision_cycle]]
    list [strobe_burst::decisions $times $values 1.8 $cycles lock 2e-9] [strobe_burst::decisions $times $values 1.8 $cycles duty 2e-9]
} -result {1 0}

test decisions-one-unresolved {one output caught between levels counts half} -body {
    lassign [decision_wave] times values
    set late [decision_cycle 1.4e-9]
    set values [lmap t $times v $values {expr {$t > 12.35e-9 && $t < 12.45e-9 ? 0.9 : $v}}]
    strobe_burst::decisions $times $values 1.8 [list [decision_cycle] $late [decision_cycle]] lock 2e-9
} -result {1 0.5 1}

test decisions-midlevel {an output stuck between levels on two cycles of a read fails} -body {
    lassign [decision_wave] times values
    set values [lmap v $values {expr {0.9}}]
    strobe_burst::decisions $times $values 1.8 [list [decision_cycle] [decision_cycle 1.4e-9]] lock 2e-9
} -returnCodes error -match glob -result {*not a logic level*in one read}

test decisions-beyond {a decision after the end of the waveform fails} -body {
    lassign [decision_wave] times values
    strobe_burst::decisions [lrange $times 0 1200] [lrange $values 0 1200] 1.8 [list [decision_cycle]] duty 2e-9
} -returnCodes error -match glob -result {*beyond the waveform*}

# MISMATCH SEEDS
# Ten seeds whose errors are 0 to 9 ps in one order or the other: mean 4.5, sigma 3.028 ps, so -1 and +1
# sigma lie at 1.47 and 7.53 ps.
proc seed_lines {values} {
    set lines {"pad wave from x"}
    set seed 0
    foreach value $values {
        incr seed
        lappend lines [format "seed %2d: offset %7.3f mV, clk duty error %7.2f ps, clkb duty error %7.2f ps" $seed 0.5 $value 0.1]
    }
    join $lines \n
}

test seeds-near-known {mean, sigma and the seeds nearest -1 and +1 sigma} -body {
    set found [strobe_burst::seeds_near [seed_lines {0 1 2 3 4 5 6 7 8 9}] {-1 1}]
    list [format %.2f [dict get $found mean]] [format %.3f [dict get $found sigma]] [dict get $found chosen]
} -result {4.50 3.028 {-1 2 1 9}}

test seeds-near-reversed {the same errors in the other order pick the mirrored seeds} -body {
    dict get [strobe_burst::seeds_near [seed_lines {9 8 7 6 5 4 3 2 1 0}] {-1 1}] chosen
} -result {-1 9 1 2}

test seeds-near-few {fewer seeds than asked for fail} -body {
    strobe_burst::seeds_near [seed_lines {0 1 2}] {-3 3}
} -returnCodes error -match glob -result {*3 seeds*need 10*}

test seeds-near-garbled {a seed line without a readable duty error fails} -body {
    strobe_burst::seeds_near "[seed_lines {0 1 2 3 4 5 6 7 8 9}]\nseed 11: offset 1 mV, clk duty error n/a ps" {-3 3}
} -returnCodes error -match glob -result {seed 11: no duty error*}

test seeds-near-twice {a seed given twice fails} -body {
    strobe_burst::seeds_near "[seed_lines {0 1 2 3 4 5 6 7 8 9}]\n[lindex [split [seed_lines {4}] \n] 1]" {-3 3}
} -returnCodes error -match glob -result {seed 1 is given twice}

cleanupTests
