# Edge timing from ngspice wrdata tables: crossings, delays, code and flip searches.

namespace eval delay_timing {}

# READ A WRDATA TABLE
# Expects `set wr_singlescale` and `set wr_vecnames`: one header line, then time and one column a vector.
proc delay_timing::load {path} {
    if {![file exists $path]} {
        error "delay timing: no table $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[llength $lines] < 3} {
        error "delay timing: table $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    foreach name $names { set columns($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "delay timing: $path line [expr {$row + 1}] has [llength $fields] fields, expected $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "delay timing: $path line [expr {$row + 1}] has '$field' in $name"
            }
            lappend columns($name) $field
        }
        incr row
    }
    set table [dict create]
    foreach name $names {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} key
        dict set table $key $columns($name)
    }
    return $table
}

proc delay_timing::trace {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "delay timing: no trace $name (have [dict keys $table])"
    }
    return [dict get $table $key]
}

# CROSSINGS
# Linear interpolation between samples; direction is rise or fall.
proc delay_timing::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "delay timing: direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "delay timing: time and value lists differ or are too short"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# First crossing at or after a time; a missing edge is an error, never a stale value.
proc delay_timing::first_after {table name level direction after} {
    set times [delay_timing::trace $table time]
    set values [delay_timing::trace $table $name]
    foreach t [delay_timing::crossings $times $values $level $direction] {
        if {$t >= $after} {
            return $t
        }
    }
    error "delay timing: $name has no $direction crossing of $level after $after"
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

# Value of a trace at a time, interpolated; a time outside the trace is an error.
proc delay_timing::value_at {table name time} {
    set times [delay_timing::trace $table time]
    set values [delay_timing::trace $table $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "delay timing: $time is outside the trace $name"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
