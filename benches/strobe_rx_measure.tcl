# Edge measurements on ngspice wrdata tables, used by the strobe_rx benches.

namespace eval strobe_measure {
    namespace export *
}

source [file join [file dirname [file normalize [info script]]] .. measure waves.tcl]

# WAVEFORMS
interp alias {} strobe_measure::read_table {} waves::read_table
interp alias {} strobe_measure::column {} waves::column
interp alias {} strobe_measure::crossings {} waves::crossings
interp alias {} strobe_measure::average {} waves::average

proc strobe_measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors differ in length"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

proc strobe_measure::within {times start stop} {
    set result {}
    foreach t $times {
        if {$t >= $start && $t <= $stop} {
            lappend result $t
        }
    }
    return $result
}

# First element of sorted list that is later than t, or an empty string.
proc strobe_measure::next_after {sorted t} {
    foreach x $sorted {
        if {$x > $t} {
            return $x
        }
    }
    return ""
}

proc strobe_measure::mean {values what} {
    if {[llength $values] == 0} {
        error "no samples for $what"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation.
proc strobe_measure::sigma {values what} {
    if {[llength $values] < 2} {
        error "fewer than two samples for $what"
    }
    set m [mean $values $what]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# EDGE FIGURES

# Delay from each input edge in the window to the next output edge. An
# output edge later than limit means the output does not follow the input
# (for example a swapped polarity), which is an error.
proc strobe_measure::delays {inputs outputs start stop limit what} {
    set result {}
    foreach t [within $inputs $start $stop] {
        set next [next_after $outputs $t]
        if {$next eq "" || $next - $t > $limit} {
            error "$what: no output edge within $limit s of the input edge at $t s"
        }
        lappend result [expr {$next - $t}]
    }
    if {[llength $result] == 0} {
        error "$what: no input edge between $start and $stop s"
    }
    return $result
}

# High times of the pulses that rise inside the window.
proc strobe_measure::high_times {rises falls start stop what} {
    set result {}
    foreach t [within $rises $start $stop] {
        set next [next_after $falls $t]
        if {$next eq ""} {
            error "$what: pulse rising at $t s never falls"
        }
        lappend result [expr {$next - $t}]
    }
    if {[llength $result] == 0} {
        error "$what: no pulse rises between $start and $stop s"
    }
    return $result
}

# High times of the first count pulses that rise after start, each of which must fall.
proc strobe_measure::pulse_highs {rises falls start count what} {
    set chosen [lrange [within $rises $start Inf] 0 [expr {$count - 1}]]
    if {[llength $chosen] < $count} {
        error "$what: [llength $chosen] pulses rise after $start s, fewer than $count"
    }
    return [high_times $chosen $falls [lindex $chosen 0] [lindex $chosen end] $what]
}

# For each reference edge in the window, the signed time to the nearest
# edge of the other signal, which must lie within limit.
proc strobe_measure::skews {references others start stop limit what} {
    set result {}
    foreach t [within $references $start $stop] {
        set best ""
        foreach x $others {
            if {$best eq "" || abs($x - $t) < abs($best)} {
                set best [expr {$x - $t}]
            }
        }
        if {$best eq "" || abs($best) > $limit} {
            error "$what: no matching edge within $limit s of $t s"
        }
        lappend result $best
    }
    if {[llength $result] == 0} {
        error "$what: no reference edge between $start and $stop s"
    }
    return $result
}

# Pulses of either polarity narrower than width, plus runts. A runt leaves
# one rail by more than a tenth of the swing and returns without reaching
# the middle. Partial pulses at the ends of the record are not counted.
proc strobe_measure::runt_count {times values low high width} {
    set swing [expr {$high - $low}]
    set middle [expr {$low + 0.5 * $swing}]
    set near_low [expr {$low + 0.1 * $swing}]
    set near_high [expr {$high - 0.1 * $swing}]

    set count 0
    set edges [crossings $times $values $middle both]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b - $a < $width} {
            incr count
        }
    }

    # runts that never cross the middle
    set state none
    foreach v $values {
        switch $state {
            none {
                if {$v <= $near_low} {
                    set state low
                } elseif {$v >= $near_high} {
                    set state high
                }
            }
            low {
                if {$v >= $middle} {
                    set state rising
                } elseif {$v > $near_low} {
                    set state low_excursion
                }
            }
            low_excursion {
                if {$v >= $middle} {
                    set state rising
                } elseif {$v <= $near_low} {
                    incr count
                    set state low
                }
            }
            rising {
                if {$v >= $near_high} {
                    set state high
                } elseif {$v <= $near_low} {
                    set state low
                }
            }
            high {
                if {$v <= $middle} {
                    set state falling
                } elseif {$v < $near_high} {
                    set state high_excursion
                }
            }
            high_excursion {
                if {$v <= $middle} {
                    set state falling
                } elseif {$v >= $near_high} {
                    incr count
                    set state high
                }
            }
            falling {
                if {$v <= $near_low} {
                    set state low
                } elseif {$v >= $near_high} {
                    set state high
                }
            }
        }
    }
    return $count
}

# STROBE RECEIVER FIGURES

# Figures of one strobe_rx transient. The window from start to stop holds the
# steady toggling cycles, and closed lists the intervals in which the gate is
# closed. The duty errors of clk and clkb are the receiver's own, against the
# pads' high and low time, which pad_duty_err_ps gives.
proc strobe_measure::strobe_figures {table vdd half_period runt_width start stop closed} {
    set times [column $table time]
    set clk [column $table clk]
    set clkb [column $table clkb]
    set input [difference [column $table dqs_t] [column $table dqs_c]]
    set middle [expr {0.5 * $vdd}]
    set limit $half_period

    set input_rises [crossings $times $input 0.0 rise]
    set input_falls [crossings $times $input 0.0 fall]
    set clk_rises [crossings $times $clk $middle rise]
    set clk_falls [crossings $times $clk $middle fall]
    set clkb_rises [crossings $times $clkb $middle rise]
    set clkb_falls [crossings $times $clkb $middle fall]

    set figures [dict create]
    dict set figures delay_ps [expr {1e12 * [mean \
        [delays $input_rises $clk_rises $start $stop $limit "clk rise"] "clk rise delay"]}]
    dict set figures delay_fall_ps [expr {1e12 * [mean \
        [delays $input_falls $clk_falls $start $stop $limit "clk fall"] "clk fall delay"]}]
    set pad_error [expr {[mean [high_times $input_rises $input_falls $start $stop "pad"] "pad high time"] - $half_period}]
    dict set figures pad_duty_err_ps [expr {1e12 * $pad_error}]
    dict set figures duty_err_ps [expr {1e12 * ([mean \
        [high_times $clk_rises $clk_falls $start $stop clk] "clk high time"] - $half_period - $pad_error)}]
    dict set figures clkb_duty_err_ps [expr {1e12 * ([mean \
        [high_times $clkb_rises $clkb_falls $start $stop clkb] "clkb high time"] - $half_period + $pad_error)}]
    dict set figures clkb_skew_ps [expr {1e12 * [mean \
        [skews $clk_falls $clkb_rises $start $stop $limit "clkb rise"] "clkb skew"]}]
    dict set figures clkb_fall_skew_ps [expr {1e12 * [mean \
        [skews $clk_rises $clkb_falls $start $stop $limit "clkb fall"] "clkb fall skew"]}]

    set runts 0
    foreach wave [list $clk $clkb] {
        incr runts [runt_count $times $wave 0.0 $vdd $runt_width]
    }
    dict set figures runt_pulses $runts

    set peak ""
    foreach interval $closed {
        lassign $interval from to
        foreach t $times a $clk b $clkb {
            if {$t >= $from && $t <= $to} {
                set level [expr {max($a, $b)}]
                if {$peak eq "" || $level > $peak} {
                    set peak $level
                }
            }
        }
    }
    if {$peak eq ""} {
        error "no samples inside the closed-gate intervals"
    }
    dict set figures closed_peak_v $peak
    return $figures
}

# DUTY TRIM FIGURES

# Clk high time less half_period for each code segment of a trim run. The
# codes follow one another every segment seconds from time 0. Pulses that rise
# within settle of a segment start or fall after its end are left out, so each
# code is read settled. Returns a dict from code to seconds.
proc strobe_measure::segment_high_errors {rises falls codes segment settle half_period} {
    set result [dict create]
    set k 0
    foreach code $codes {
        if {[dict exists $result $code]} {
            error "code $code has two segments"
        }
        set start [expr {$k * $segment + $settle}]
        set stop [expr {($k + 1) * $segment}]
        set highs {}
        foreach t [within $rises $start $stop] {
            set next [next_after $falls $t]
            if {$next ne "" && $next <= $stop} {
                lappend highs [expr {$next - $t}]
            }
        }
        dict set result $code [expr {[mean $highs "code $code high time"] - $half_period}]
        incr k
    }
    return $result
}

# Trim figures in ps from the high-time errors of a trim run (a dict from code
# to seconds, with at least codes 0, 12, 16, 20 and 31). A positive step means
# that a higher code gives a shorter high time. The least and largest step
# per code are taken between neighbouring measured codes, so with every code
# measured a least step above zero means the trim is monotone.
proc strobe_measure::trim_figures {errors} {
    foreach code {0 12 16 20 31} {
        if {![dict exists $errors $code]} {
            error "no high time at code $code"
        }
    }
    set codes [lsort -integer [dict keys $errors]]
    foreach code $codes {
        if {$code < 0 || $code > 31} {
            error "code $code is outside 0 to 31"
        }
    }
    set ps [dict map {code error} $errors {expr {1e12 * $error}}]
    set figures [dict create \
        duty_step_ps [expr {([dict get $ps 12] - [dict get $ps 20]) / 8.0}] \
        duty_trim_code0_ps [expr {[dict get $ps 0] - [dict get $ps 16]}] \
        duty_trim_code31_ps [expr {[dict get $ps 31] - [dict get $ps 16]}]]
    set steps {}
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        lappend steps [expr {([dict get $ps $a] - [dict get $ps $b]) / ($b - $a)}]
    }
    dict set figures duty_step_min_ps [tcl::mathfunc::min {*}$steps]
    dict set figures duty_step_max_ps [tcl::mathfunc::max {*}$steps]
    return $figures
}

# PAD WAVE

# One strobe period of the true leg at the pad, sampled at a fixed step, becomes a Fourier series of
# harmonics harmonics that the deck builds from sine sources, because a PWL source sets a breakpoint
# at every sample and doubles the steps of the transient. The complement is the same wave half a
# period later, which is exact for a linear channel with equal legs, and both series start at the
# rising differential crossing. Returns a dict: period, mean, true and complement (lists of amplitude
# and phase in degrees from the first harmonic on), the level at the crossing, the leg's high, low and
# common in mV, the differential slope at the crossing in mV/ps and the largest error of the series.
proc strobe_measure::pad_wave {table harmonics} {
    set names [dict keys $table]
    if {[llength $names] != 2} {
        error "the pad wave needs exactly one column beside time, has [llength $names] in all"
    }
    set times [column $table time]
    set values [column $table [lindex $names 1]]
    set count [llength $times]
    if {$count < 4 * $harmonics} {
        error "the pad wave holds $count samples, fewer than four a harmonic"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs($b - $a - $step) > 1e-3 * $step} {
            error "the pad wave is not sampled at a fixed step"
        }
    }
    set period [expr {$count * $step}]
    set pi [expr {acos(-1)}]

    # cosine and sine terms
    set mean 0.0
    foreach v $values {
        set mean [expr {$mean + $v / $count}]
    }
    set terms {}
    for {set n 1} {$n <= $harmonics} {incr n} {
        set a 0.0
        set b 0.0
        set k 0
        foreach v $values {
            set angle [expr {2 * $pi * $n * $k / $count}]
            set a [expr {$a + 2.0 * $v * cos($angle) / $count}]
            set b [expr {$b + 2.0 * $v * sin($angle) / $count}]
            incr k
        }
        lappend terms [list $a $b]
    }

    # rising differential crossing, bracketed on a grid and then bisected
    set grid [expr {20 * $count}]
    set rising {}
    set swing 0.0
    set previous [series_difference $terms $period 0.0]
    for {set i 1} {$i <= $grid} {incr i} {
        set t [expr {$i * $period / $grid}]
        set next [series_difference $terms $period $t]
        if {$previous < 0 && $next >= 0} {
            lappend rising [expr {$t - $period / $grid}]
        }
        set swing [expr {max($swing, abs($next))}]
        set previous $next
    }
    if {$swing < 1e-3} {
        error "the legs of the pad wave differ by less than 1 mV"
    }
    if {[llength $rising] != 1} {
        error "the differential of the pad wave rises through zero [llength $rising] times in a period, not once"
    }
    set low [lindex $rising 0]
    set high [expr {$low + $period / $grid}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[series_difference $terms $period $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [expr {0.5 * ($low + $high)}]
    set h [expr {1e-3 * $period}]
    set slope [expr {([series_difference $terms $period [expr {$start + $h}]] \
        - [series_difference $terms $period [expr {$start - $h}]]) / (2 * $h)}]

    # amplitude and phase of each leg from the crossing on
    set true {}
    set complement {}
    set n 1
    foreach term $terms {
        lassign $term a b
        set phase [expr {atan2($a, $b) + 2 * $pi * $n * $start / $period}]
        lappend true [list [expr {hypot($a, $b)}] [expr {fmod($phase * 180 / $pi, 360.0)}]]
        lappend complement [list [expr {hypot($a, $b)}] [expr {fmod(($phase - $n * $pi) * 180 / $pi, 360.0)}]]
        incr n
    }
    set level [series_value $mean $true $period 0.0]

    set error 0.0
    set k 0
    foreach v $values {
        set t [expr {$k * $step}]
        set error [expr {max($error, abs($v - [series_value $mean $terms $period $t cosine]))}]
        incr k
    }
    return [dict create period $period mean $mean true $true complement $complement level $level \
        high_mv [expr {1e3 * [tcl::mathfunc::max {*}$values]}] low_mv [expr {1e3 * [tcl::mathfunc::min {*}$values]}] \
        common_mv [expr {1e3 * $mean}] slope_mv_ps [expr {$slope * 1e-9}] series_error_mv [expr {1e3 * $error}]]
}

# The series at time t, from amplitude and phase pairs, or from cosine and sine pairs with form cosine.
proc strobe_measure::series_value {mean terms period t {form phase}} {
    set pi [expr {acos(-1)}]
    set value $mean
    set n 1
    foreach term $terms {
        lassign $term x y
        set angle [expr {2 * $pi * $n * $t / $period}]
        if {$form eq "cosine"} {
            set value [expr {$value + $x * cos($angle) + $y * sin($angle)}]
        } else {
            set value [expr {$value + $x * sin($angle + $y * $pi / 180)}]
        }
        incr n
    }
    return $value
}

# True leg less complement at time t, from cosine and sine pairs: only odd harmonics remain, doubled.
proc strobe_measure::series_difference {terms period t} {
    set pi [expr {acos(-1)}]
    set value 0.0
    set n 1
    foreach term $terms {
        if {$n % 2} {
            lassign $term a b
            set angle [expr {2 * $pi * $n * $t / $period}]
            set value [expr {$value + 2 * ($a * cos($angle) + $b * sin($angle))}]
        }
        incr n
    }
    return $value
}

# Differential input at which clk passes vdd/2 in a DC sweep of the true leg (columns dqs_t, dqs_c and clk).
proc strobe_measure::sweep_offset {sweep vdd} {
    set input [difference [column $sweep dqs_t] [column $sweep dqs_c]]
    set trips [crossings $input [column $sweep clk] [expr {0.5 * $vdd}] rise]
    if {[llength $trips] != 1} {
        error "clk rises through vdd/2 [llength $trips] times in the sweep, not once"
    }
    return [lindex $trips 0]
}
