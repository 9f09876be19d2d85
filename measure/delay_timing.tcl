# Edge timing from ngspice wrdata tables: crossings, delays, code and flip searches.

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval delay_timing {}

# WAVEFORMS
interp alias {} delay_timing::load {} waves::read_table
interp alias {} delay_timing::trace {} waves::column
interp alias {} delay_timing::crossings {} waves::crossings

proc delay_timing::first_after {table name level direction after} {
    if {[catch {waves::crossing [trace $table time] [trace $table $name] $level $direction $after} t]} {
        error "delay timing: $name: $t"
    }
    return $t
}

# Time from a reference edge to the next edge of another trace (positive when the second is later).
proc delay_timing::delay {table from to level direction after {to_direction ""}} {
    if {$to_direction eq ""} {
        set to_direction $direction
    }
    set start [delay_timing::first_after $table $from $level $direction $after]
    set stop [delay_timing::first_after $table $to $level $to_direction $start]
    return [expr {$stop - $start}]
}

# Skew between two edges: time of b minus time of a, each the first one after `after`.
proc delay_timing::skew {table a b level direction after} {
    set ta [delay_timing::first_after $table $a $level $direction $after]
    set tb [delay_timing::first_after $table $b $level $direction $after]
    return [expr {$tb - $ta}]
}

# LOCK CODE
# Code whose delay is nearest the target; delays need not be sorted or monotonic.
proc delay_timing::nearest_code {codes delays target} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $delays]} {
        error "delay timing: codes and delays differ or are empty"
    }
    set best ""
    foreach code $codes delay $delays {
        set error [expr {abs($delay - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# Code at which a rising delay curve crosses the target, by linear interpolation of the sampled codes.
proc delay_timing::interpolate_code {codes delays target} {
    set pairs {}
    foreach code $codes delay $delays { lappend pairs [list $code $delay] }
    set pairs [lsort -integer -index 0 $pairs]
    set previous ""
    foreach pair $pairs {
        lassign $pair code delay
        if {$previous ne ""} {
            lassign $previous c0 d0
            if {$d0 <= $target && $delay >= $target && $delay > $d0} {
                return [expr {$c0 + ($target - $d0) * ($code - $c0) / double($delay - $d0)}]
            }
        }
        set previous $pair
    }
    error "delay timing: target $target is outside the sampled delays"
}

# RANGE
# Margin of a delay range around its target: the smaller of target less the low end and the high end
# less target. A range that misses the target on either side gives a negative margin.
proc delay_timing::range_margin {low high target} {
    foreach value [list $low $high $target] {
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "delay timing: '$value' is not a number"
        }
    }
    return [expr {min($target - $low, $high - $target)}]
}

# FLIP SEARCH
# decide is a command prefix taking a skew and returning 0 or 1; low and high must give different answers.
proc delay_timing::bisect {decide low high resolution {limit 40}} {
    set at_low [{*}$decide $low]
    set at_high [{*}$decide $high]
    if {$at_low == $at_high} {
        error "delay timing: decision is $at_low at both $low and $high"
    }
    set count 0
    while {$high - $low > $resolution} {
        if {[incr count] > $limit} {
            error "delay timing: no convergence in $limit steps"
        }
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decide $middle] == $at_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Last pair of neighbours in a sweep whose decisions differ; sweep is a list of {skew decision}.
proc delay_timing::bracket {sweep} {
    set sweep [lsort -real -index 0 $sweep]
    set found {}
    foreach left [lrange $sweep 0 end-1] right [lrange $sweep 1 end] {
        if {[lindex $left 1] != [lindex $right 1]} {
            lappend found [list [lindex $left 0] [lindex $right 0]]
        }
    }
    if {[llength $found] == 0} {
        error "delay timing: the decision never changes over the sweep"
    }
    if {[llength $found] > 1} {
        error "delay timing: the decision changes [llength $found] times over the sweep: $found"
    }
    return [lindex $found 0]
}

# Time of the n-th crossing (counting from 1); used where a delay can exceed the clock period.
proc delay_timing::nth {table name level direction n} {
    set list [delay_timing::crossings [delay_timing::trace $table time] [delay_timing::trace $table $name] $level $direction]
    if {$n < 1 || [llength $list] < $n} {
        error "delay timing: $name has [llength $list] $direction crossings of $level, not $n"
    }
    return [lindex $list [expr {$n - 1}]]
}

proc delay_timing::value_at {table name time} {
    waves::value_at [trace $table time] [trace $table $name] $time
}

# BENCH ARGUMENTS
# Sets header, cells, rundir, vdd, half and cell_text in the caller, and stops the bench on a bad call.
proc delay_timing::bench_setup {bench arguments required} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh $bench.tcl HEADER CELLS RUNDIR"
        exit 2
    }
    upvar 1 header header cells cells rundir rundir vdd vdd half half cell_text cell_text
    lassign [lmap path $arguments {file normalize $path}] header cells rundir
    file mkdir $rundir
    if {![regexp -line {^\.param vdd=(\S+)} [slurp $header] -> vdd]} {
        puts stderr "$bench: $header sets no vdd"
        exit 1
    }
    set half [expr {$vdd / 2.0}]
    set cell_text [slurp $cells]
    foreach name $required {
        if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $cell_text]} {
            puts stderr "$bench: $cells defines no $name"
            exit 1
        }
    }
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}
