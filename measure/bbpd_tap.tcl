# Figures of the bbpd and tap-buffer mismatch bench: arbiter flip points from swept tests, and the
# skew between a tap buffer's true and complement outputs.

source [file join [file dirname [file normalize [info script]]] delay_timing.tcl]

namespace eval bbpd_tap {}

proc bbpd_tap::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# FLIP POINT
# tests is a list of {skew decision}, skew being b after a at the arbiter pins. The decision must be 0
# below the flip and 1 above it, so every 0 must lie below every 1. Returns {low high}, the largest
# skew that gave 0 and the smallest that gave 1.
proc bbpd_tap::bracket {tests} {
    set low ""
    set high ""
    foreach test $tests {
        if {[llength $test] != 2} {
            error "bbpd_tap: test '$test' is not a skew and a decision"
        }
        lassign $test skew decision
        if {![number $skew] || $decision ni {0 1}} {
            error "bbpd_tap: test '$test' is not a skew and a decision of 0 or 1"
        }
        if {$decision} {
            if {$high eq "" || $skew < $high} { set high $skew }
        } elseif {$low eq "" || $skew > $low} {
            set low $skew
        }
    }
    if {$low eq "" || $high eq ""} {
        error "bbpd_tap: the decision never changes over skews [lsort -real [lmap t $tests {lindex $t 0}]]"
    }
    if {$low >= $high} {
        error "bbpd_tap: the decision is 0 at $low ps but 1 at $high ps, so it changes more than once"
    }
    return [list $low $high]
}

proc bbpd_tap::flip {tests} {
    lassign [bracket $tests] low high
    return [expr {($low + $high) / 2.0}]
}

# Skews that split a bracket into count + 1 equal steps, lowest first.
proc bbpd_tap::fine_skews {bracket count} {
    lassign $bracket low high
    set step [expr {($high - $low) / double($count + 1)}]
    set skews {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend skews [expr {$low + $k * $step}]
    }
    return $skews
}

# Pin skew less source skew over the tests of one arbiter. It must hold within spread ps from test to
# test, since the drivers see the same edges each time.
proc bbpd_tap::offset {pins sources {spread 0.5}} {
    if {[llength $pins] != [llength $sources] || [llength $pins] == 0} {
        error "bbpd_tap: pin and source skews differ in number or are empty"
    }
    set values [lmap pin $pins source $sources { expr {$pin - $source} }]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    foreach value $values {
        if {abs($value - $mean) > $spread} {
            error "bbpd_tap: the driver offset wanders from [format %.2f $mean] ps to [format %.2f $value] ps"
        }
    }
    return $mean
}

# STATISTICS
# Mean and sample sigma. Returns {mean sigma}.
proc bbpd_tap::stats {values} {
    if {[llength $values] < 2} {
        error "bbpd_tap: a sigma needs two values or more, got [llength $values]"
    }
    foreach value $values {
        if {![number $value]} {
            error "bbpd_tap: '$value' is not a number"
        }
    }
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# WAVEFORMS
# One arbiter test: pin skew (b's rise less a's, in ps) of the first rises after edge, and the decision
# read at read, which must be a logic level. Times in seconds, level half the supply.
proc bbpd_tap::test {table a b decision level edge read} {
    set ta [delay_timing::first_after $table $a $level rise $edge]
    set tb [delay_timing::first_after $table $b $level rise $edge]
    if {max($ta, $tb) >= $read} {
        error "bbpd_tap: $a or $b rises after the decision is read at $read s"
    }
    set value [delay_timing::value_at $table $decision $read]
    set bit [waves::logic_level $value [expr {2 * $level}] "$decision at $read s"]
    return [list [expr {($tb - $ta) * 1e12}] $bit]
}

# True/complement skew of a buffer on the first input edges after after, in ps: {rise fall}, rise the
# complement's fall less the true output's rise and fall the complement's rise less the true output's fall.
proc bbpd_tap::edge_skews {table out outb level after} {
    set rise [delay_timing::first_after $table $out $level rise $after]
    set fall [delay_timing::first_after $table $out $level fall $after]
    set complement_fall [delay_timing::first_after $table $outb $level fall $after]
    set complement_rise [delay_timing::first_after $table $outb $level rise $after]
    foreach {name start stop} [list rise $rise $complement_fall fall $fall $complement_rise] {
        if {abs($stop - $start) > 100e-12} {
            error "bbpd_tap: $outb is [format %.0f [expr {($stop - $start) * 1e12}]] ps from $out on the $name, not the same edge"
        }
    }
    return [list [expr {($complement_fall - $rise) * 1e12}] [expr {($complement_rise - $fall) * 1e12}]]
}
