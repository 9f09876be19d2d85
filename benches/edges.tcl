namespace eval edges {}

# READ WRDATA
# Expects the table that ngspice writes with wr_singlescale and wr_vecnames set.
proc edges::read_wrdata {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} {
        error "$path: too few lines for a waveform"
    }

    set names {}
    foreach word [lindex $lines 0] {
        regsub {^v\((.*)\)$} $word {\1} word
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: header is not 'time name ...'"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a column name appears twice"
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path:$number: expected $width columns, found [llength $line]"
        }
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        if {[lindex $line 0] <= $previous} {
            error "$path:$number: time does not increase"
        }
        set previous [lindex $line 0]
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $line $i]
        }
    }

    set wave {}
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

proc edges::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "waveform has no column '$name' (has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# CROSSINGS
# Linear interpolation between the simulator's own time points.
proc edges::crossings {wave name level direction {after -Inf}} {
    set times [edges::column $wave time]
    set values [edges::column $wave $name]
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t > $after} {
                lappend result $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc edges::value_at {wave name t} {
    set times [edges::column $wave time]
    set values [edges::column $wave $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# LOGIC DECISIONS
# Reads a held logic output at each rising edge of a clock. A level between 20 % and 80 % of
# the supply is an error, because it means the output was caught while switching or is stuck midway.
proc edges::decisions {wave clock signal supply {after -Inf}} {
    set result {}
    foreach t [edges::crossings $wave $clock [expr {$supply / 2.0}] rise $after] {
        set v [edges::value_at $wave $signal $t]
        if {$v > 0.8 * $supply} {
            lappend result 1
        } elseif {$v < 0.2 * $supply} {
            lappend result 0
        } else {
            error "$signal is [format %.3f $v] V at [format %.4g $t] s, not a logic level"
        }
    }
    return $result
}

# SPACINGS
# clocks lists the pins in sampling order. Each cycle starts on a rising edge of the first pin
# and ends on its next one, and every other pin must rise exactly once between them.
# Returns the mean spacing from each pin to the next, in seconds, over count cycles.
proc edges::spacings {wave clocks level after count} {
    if {$count < 1} {
        error "count must be at least 1"
    }
    set first [lindex $clocks 0]
    foreach clock $clocks {
        dict set rises $clock [edges::crossings $wave $clock $level rise $after]
    }
    set starts [dict get $rises $first]
    if {[llength $starts] < $count + 1} {
        error "$first has [llength $starts] rising edges after [format %.4g $after] s, need [expr {$count + 1}]"
    }

    set sums [lrepeat [llength $clocks] 0.0]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set start [lindex $starts $cycle]
        set end [lindex $starts $cycle+1]
        set times [list $start]
        foreach clock [lrange $clocks 1 end] {
            set inside {}
            foreach t [dict get $rises $clock] {
                if {$t > $start && $t < $end} {
                    lappend inside $t
                }
            }
            if {[llength $inside] != 1} {
                error "$clock rises [llength $inside] times in the cycle from [format %.4g $start] s"
            }
            set t [lindex $inside 0]
            if {$t <= [lindex $times end]} {
                error "$clock rises at [format %.4g $t] s, before the pin ahead of it in the cycle from [format %.4g $start] s"
            }
            lappend times $t
        }
        lappend times $end
        for {set i 0} {$i < [llength $clocks]} {incr i} {
            lset sums $i [expr {[lindex $sums $i] + [lindex $times $i+1] - [lindex $times $i]}]
        }
    }

    set result {}
    foreach sum $sums {
        lappend result [expr {$sum / $count}]
    }
    return $result
}

proc edges::extremes {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}
