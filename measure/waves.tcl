namespace eval waves {}

# NUMBERS
# Plain decimal only. string is double would also pass nan, inf and hex, which ngspice
# never means as a sample.
proc waves::number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# WRDATA ROWS
# Without names the first line must be the wr_vecnames header. With names the file has no
# header and the columns take those names in order.
proc waves::rows {path {names {}}} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set number 1
    if {[llength $names] == 0} {
        set names [regexp -all -inline {\S+} [lindex $lines 0]]
        set lines [lrange $lines 1 end]
        set number 2
    }
    set width [llength $names]
    if {$width < 2 || [llength $lines] == 0} {
        error "no waveform data in $path"
    }

    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "garbled line $number in $path: expected $width fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![number $field]} {
                error "non-numeric field '$field' in line $number of $path"
            }
        }
        lappend rows $fields
        incr number
    }
    return [list $names $rows]
}

# TABLE
# Returns a dict from column name to values. Names are lower case with any v() removed.
# The first column is the scale and is keyed time whatever its header says, because the
# mismatch bench also reads a DC sweep (v-sweep) this way.
proc waves::read_table {path {names {}}} {
    set number [expr {[llength $names] == 0 ? 2 : 1}]
    lassign [rows $path $names] names rows
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    if {[number [lindex $names 0]]} {
        error "$path has no header line"
    }

    set keys [list time]
    foreach name [lrange $names 1 end] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} key
        lappend keys $key
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        error "$path: a column name appears twice"
    }

    set previous -Inf
    set columns [lrepeat [llength $keys] {}]
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "$path line $number: time does not increase"
        }
        set previous [lindex $row 0]
        set index 0
        foreach field $row {
            lset columns $index end+1 $field
            incr index
        }
        incr number
    }

    set wave [dict create]
    foreach key $keys column $columns {
        dict set wave $key $column
    }
    return $wave
}

proc waves::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "waveform has no column '$name' (has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# CROSSINGS
# Every pass through level as {time sense}, sense 1 rising and -1 falling, interpolated
# linearly between samples. A sample exactly on the level counts on the step that reaches it.
proc waves::transitions {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "time and value lists must be equal and hold at least two samples"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] 1]
        } elseif {$v0 > $level && $v1 <= $level} {
            lappend result [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] -1]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Crossing times in one direction (rise, fall or both) at or after start.
proc waves::crossings {times values level direction {start -Inf}} {
    switch -- $direction {
        rise { set wanted 1 }
        fall { set wanted -1 }
        both { set wanted 0 }
        default { error "direction must be rise, fall or both, not '$direction'" }
    }
    set result {}
    foreach pair [transitions $times $values $level] {
        lassign $pair t sense
        if {($wanted == 0 || $sense == $wanted) && $t >= $start} {
            lappend result $t
        }
    }
    return $result
}

# First crossing at or after start. A missing edge is an error, never a stale time.
proc waves::crossing {times values level direction {start -Inf}} {
    set all [crossings $times $values $level $direction $start]
    if {[llength $all] == 0} {
        error "no $direction crossing of $level after $start"
    }
    return [lindex $all 0]
}

# A logic output read as 1 above 80 % of the supply and 0 below 20 %. A level between is an error,
# because the output was caught while switching or is stuck midway; what names the output there.
proc waves::logic_level {value supply what} {
    if {$value > 0.8 * $supply} {
        return 1
    } elseif {$value < 0.2 * $supply} {
        return 0
    }
    error "$what is [format %.3f $value] V, not a logic level"
}

# VALUES
proc waves::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Trapezoidal time average between from and to, with the ends interpolated.
proc waves::average {times values from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "averaging window is outside the waveform"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $to]
    set area [expr {$area + ($to - $previous_time) * ($last + $previous_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}
