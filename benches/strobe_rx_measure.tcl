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
# closed.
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
    dict set figures duty_err_ps [expr {1e12 * ([mean \
        [high_times $clk_rises $clk_falls $start $stop clk] "clk high time"] - $half_period)}]
    dict set figures clkb_duty_err_ps [expr {1e12 * ([mean \
        [high_times $clkb_rises $clkb_falls $start $stop clkb] "clkb high time"] - $half_period)}]
    dict set figures clkb_skew_ps [expr {1e12 * [mean \
        [skews $clk_falls $clkb_rises $start $stop $limit "clkb rise"] "clkb skew"]}]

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
