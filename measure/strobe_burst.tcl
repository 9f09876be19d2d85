# Per-cycle arithmetic of the strobe inside a read burst (benches/strobe_burst.tcl).
#
# A read is a static preamble (dqs_t low, dqs_c high), toggling preamble cycles, data cycles and a
# toggling postamble. The pads' differential (dqs_t - dqs_c) gives each cycle's rise at the pads and the
# high time that the channel delivers; arbiters::cycles gives the receiver's edges (clk, clkb, the
# arbiter inputs) of every clk cycle, and each data cycle is matched to its pad edge. Times in seconds.

namespace eval strobe_burst {}

source [file join [file dirname [file normalize [info script]]] arbiters.tcl]

# PAD EDGES
# The first count rising crossings of diff through zero at or after from. Every rise must follow the
# one ahead of it by a period within a quarter, so a missing or extra edge fails rather than shifting
# the cycle count.
proc strobe_burst::pad_rises {times diff from count period} {
    if {$count < 1} {
        error "pad rises: count must be at least 1"
    }
    set rises [waves::crossings $times $diff 0.0 rise $from]
    if {[llength $rises] < $count} {
        error "pad rises: [llength $rises] rising pad crossings after [format %.6g $from] s, need $count"
    }
    set rises [lrange $rises 0 $count-1]
    set previous ""
    foreach t $rises {
        if {$previous ne "" && abs($t - $previous - $period) > 0.25 * $period} {
            error "pad rises: [format %.4g [expr {$t - $previous}]] s from the pad rise at [format %.6g $previous] s to the next, not a period"
        }
        set previous $t
    }
    return $rises
}

# High time of the pads' differential: each rise to the next fall, which must come within a period.
proc strobe_burst::pad_highs {times diff rises period} {
    set falls [waves::crossings $times $diff 0.0 fall [lindex $rises 0]]
    set highs {}
    foreach rise $rises {
        set fall [arbiters::first_after $falls $rise $period "pad fall"]
        lappend highs [expr {$fall - $rise}]
    }
    return $highs
}

# DATA CYCLES OF ONE READ
# table holds time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb (see arbiters::cycles). from is
# a time inside the read's static preamble at the pads, toggling the number of toggling preamble cycles
# and count the number of data cycles, which must be followed by at least one more toggling cycle.
# Returns one dict a data cycle: the keys of arbiters::cycles plus
#   index      data cycle from 0
#   pad_rise   rising pad crossing of the cycle
#   pad_high   high time of the pads' differential
#   rx_high    clk high time less pad_high, the receiver's own part of the high time
proc strobe_burst::read_cycles {table vdd period from toggling count} {
    foreach name {time dqs_t dqs_c} {
        if {![dict exists $table $name]} {
            error "the waveform has no $name"
        }
    }
    if {$toggling < 0 || $count < 1} {
        error "a read needs toggling cycles (0 or more) and at least one data cycle"
    }
    set times [dict get $table time]
    set diff {}
    foreach t [dict get $table dqs_t] c [dict get $table dqs_c] {
        lappend diff [expr {$t - $c}]
    }
    set rises [pad_rises $times $diff $from [expr {$toggling + $count + 1}] $period]
    set data [lrange $rises $toggling [expr {$toggling + $count - 1}]]
    set highs [pad_highs $times $diff $data $period]
    foreach high $highs {
        if {$high < 0.25 * $period || $high > 0.75 * $period} {
            error "pad high time [format %.4g $high] s is not near half a period"
        }
    }

    # every clk cycle that can start from a data cycle's pad edge, up to the first postamble edge
    set clock [arbiters::cycles $table $vdd $period [lindex $data 0] [lindex $rises end]]
    set result {}
    set index 0
    foreach rise $data high $highs {
        set found ""
        foreach cycle $clock {
            if {abs([dict get $cycle rise] - [dict get $cycle delay] - $rise) < 1e-13} {
                set found $cycle
                break
            }
        }
        if {$found eq ""} {
            error "no clk cycle starts from the pad rise at [format %.6g $rise] s (data cycle $index)"
        }
        dict set found index $index
        dict set found pad_rise $rise
        dict set found pad_high $high
        dict set found rx_high [expr {[dict get $found high] - $high}]
        lappend result $found
        incr index
    }
    if {[llength $clock] != $count} {
        error "[llength $clock] clk cycles rise between the first data pad edge and the postamble, not $count"
    }
    return $result
}

# SUMMARY OVER READS
# reads is a list of reads, each the list of read_cycles. ui is the nominal high time. Returns a dict of
# figures in ps:
#   high_error, pad_error, rx_high, skew_rise, skew_fall, lock_margin, duty_margin
#                   per data cycle, mean over the reads (lists)
#   drift           max less min of high_error over the data cycles (channel included)
#   pad_drift       the same of pad_error, the channel's own share
#   rx_drift        the same of rx_high, the receiver's own share
#   drift_less_pad  drift less pad_drift
#   read_drift_max  largest drift of any one read
#   high_error_mean, pad_error_mean, skew_rise_mean, skew_fall_mean, lock_margin_mean, duty_margin_mean
#                   means over all data cycles of all reads
#   skew_worst      largest |skew| of either edge over the per-cycle means
proc strobe_burst::summary {reads ui} {
    if {[llength $reads] == 0} {
        error "no reads to summarise"
    }
    set count [llength [lindex $reads 0]]
    if {$count == 0} {
        error "a read holds no data cycles"
    }
    foreach read $reads {
        if {[llength $read] != $count} {
            error "reads hold [llength $read] and $count data cycles"
        }
    }
    set keys {high_error high pad_error pad_high rx_high rx_high skew_rise clkb_rise_skew skew_fall clkb_fall_skew
              lock_margin lock_margin duty_margin duty_margin}
    set figures [dict create]
    foreach {name key} $keys {
        set means {}
        for {set k 0} {$k < $count} {incr k} {
            set sum 0.0
            foreach read $reads {
                set value [dict get [lindex $read $k] $key]
                if {$name in {high_error pad_error}} {
                    set value [expr {$value - $ui}]
                }
                set sum [expr {$sum + $value}]
            }
            lappend means [expr {$sum / [llength $reads] * 1e12}]
        }
        dict set figures $name $means
        dict set figures ${name}_mean [expr {[tcl::mathop::+ {*}$means] / $count}]
    }
    dict set figures drift [spread [dict get $figures high_error]]
    dict set figures pad_drift [spread [dict get $figures pad_error]]
    dict set figures rx_drift [spread [dict get $figures rx_high]]
    dict set figures drift_less_pad [expr {[dict get $figures drift] - [dict get $figures pad_drift]}]
    set worst 0.0
    foreach read $reads {
        set worst [expr {max($worst, [spread [lmap cycle $read {expr {[dict get $cycle high] * 1e12}}]])}]
    }
    dict set figures read_drift_max $worst
    set skew 0.0
    foreach value [concat [dict get $figures skew_rise] [dict get $figures skew_fall]] {
        set skew [expr {max($skew, abs($value))}]
    }
    dict set figures skew_worst $skew
    return $figures
}

proc strobe_burst::spread {values} {
    if {[llength $values] == 0} {
        error "no values to spread"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# SLOW NODES
# Running trapezoid integral of a node, so that its mean over any window costs two look-ups.
proc strobe_burst::integral {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "integral: time and value lists must be equal and hold at least two samples"
    }
    set area 0.0
    set result [list 0.0]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set area [expr {$area + ($t - $t0) * ($v + $v0) / 2.0}]
        lappend result $area
        set t0 $t
        set v0 $v
    }
    return $result
}

# Integral at time t, interpolated inside its sample interval.
proc strobe_burst::area_at {times values area t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time [format %.6g $t] s is outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    set v [waves::value_at $times $values $t]
    return [expr {[lindex $area $low] + ($t - $t0) * ($v + $v0) / 2.0}]
}

# Mean of a node over each window {from to}.
proc strobe_burst::window_means {times values area windows} {
    set means {}
    foreach window $windows {
        lassign $window from to
        if {$to <= $from} {
            error "empty window from [format %.6g $from] s"
        }
        lappend means [expr {([area_at $times $values $area $to] - [area_at $times $values $area $from]) / ($to - $from)}]
    }
    return $means
}

# ARBITER DECISIONS
# An arbiter decides when the later of its two inputs rises and holds until its next pair of inputs, a
# period on. Each data cycle's decision is read half a period after its later input, where it has
# resolved and the next one has not started. kind is lock (tap3 against reference, early) or duty
# (referenceb against tap3b, late). Returns the read times in seconds.
proc strobe_burst::decision_times {cycles kind period} {
    set times {}
    foreach cycle $cycles {
        set rise [dict get $cycle rise]
        set fall [expr {$rise + [dict get $cycle high]}]
        set next [expr {$fall + [dict get $cycle low]}]
        switch -- $kind {
            lock {
                set inputs [list [expr {$rise + [dict get $cycle tap3]}] \
                    [expr {$fall + [dict get $cycle clkb_rise_skew] + [dict get $cycle reference]}]]
            }
            duty {
                set inputs [list [expr {$fall + [dict get $cycle tap3b]}] \
                    [expr {$next + [dict get $cycle clkb_fall_skew] + [dict get $cycle referenceb]}]]
            }
            default { error "decision times: kind '$kind' is neither lock nor duty" }
        }
        lappend times [expr {[tcl::mathfunc::max {*}$inputs] + $period / 2.0}]
    }
    return $times
}

# The arbiter output read at decision_times as a logic level.
# An arbiter whose inputs arrive within a fraction of a ps is still resolving when it is read. One such
# cycle in a read counts as half a decision; a second means the output is stuck midway, and fails.
proc strobe_burst::decisions {times values supply cycles kind period} {
    set result {}
    set unresolved {}
    foreach t [decision_times $cycles $kind $period] {
        if {$t > [lindex $times end]} {
            error "decision at [format %.6g $t] s lies beyond the waveform"
        }
        set what "the arbiter output at [format %.6g $t] s"
        set value [waves::value_at $times $values $t]
        if {[catch {waves::logic_level $value $supply $what} level]} {
            lappend unresolved $level
            if {[llength $unresolved] > 1} {
                error "[join $unresolved {, and }] in one read"
            }
            set level 0.5
        }
        lappend result $level
    }
    return $result
}

# MISMATCH SEEDS
# Reads the lines "seed N: ... clk duty error X ps" of a strobe_rx mismatch run and returns a dict:
# mean and sigma of the duty error (ps), and chosen, a list {target seed} with the seed whose error lies
# nearest mean + target * sigma for each target. A seed given twice or an unreadable error fails.
proc strobe_burst::seeds_near {text targets {least 10}} {
    set errors [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*seed\s+(\d+):(.*)$} $line -> seed rest]} continue
        if {![regexp {clk duty error\s+(\S+)\s+ps} $rest -> value] || ![string is double -strict $value]} {
            error "seed $seed: no duty error in '[string trim $line]'"
        }
        if {[dict exists $errors $seed]} {
            error "seed $seed is given twice"
        }
        dict set errors $seed $value
    }
    if {[dict size $errors] < $least} {
        error "[dict size $errors] seeds with a duty error, need $least"
    }
    set values [dict values $errors]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap v $values {expr {($v - $mean) ** 2}}]] / ([llength $values] - 1))}]
    set chosen {}
    foreach target $targets {
        set goal [expr {$mean + $target * $sigma}]
        set best ""
        dict for {seed value} $errors {
            if {$best eq "" || abs($value - $goal) < abs([dict get $errors $best] - $goal)} {
                set best $seed
            }
        }
        lappend chosen $target $best
    }
    return [dict create mean $mean sigma $sigma errors $errors chosen $chosen]
}
