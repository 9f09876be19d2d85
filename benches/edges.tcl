source [file join [file dirname [file normalize [info script]]] .. measure waves.tcl]

namespace eval edges {}

# WAVEFORMS
interp alias {} edges::read_wrdata {} waves::read_table
interp alias {} edges::column {} waves::column

proc edges::crossings {wave name level direction {after -Inf}} {
    waves::crossings [column $wave time] [column $wave $name] $level $direction $after
}

proc edges::value_at {wave name t} {
    waves::value_at [column $wave time] [column $wave $name] $t
}

# LOGIC DECISIONS
# Reads a held logic output at each rising edge of a clock. A level between 20 % and 80 % of
# the supply is an error, because it means the output was caught while switching or is stuck midway.
proc edges::decisions {wave clock signal supply {after -Inf}} {
    set result {}
    foreach t [edges::crossings $wave $clock [expr {$supply / 2.0}] rise $after] {
        lappend result [waves::logic_level [edges::value_at $wave $signal $t] $supply $signal]
    }
    return $result
}

# SPACINGS
# clocks lists the pins in sampling order. Each cycle starts on a rising edge of the first pin
# and ends on its next one, and every other pin must rise exactly once between them.
# Returns the spacings from each pin to the next, in seconds, one list a cycle for count cycles.
proc edges::cycle_spacings {wave clocks level after count} {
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

    set result {}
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
        set spacings {}
        for {set i 0} {$i < [llength $clocks]} {incr i} {
            lappend spacings [expr {[lindex $times $i+1] - [lindex $times $i]}]
        }
        lappend result $spacings
    }
    return $result
}

# Mean spacing from each pin to the next over count cycles, in seconds.
proc edges::spacings {wave clocks level after count} {
    set cycles [edges::cycle_spacings $wave $clocks $level $after $count]
    set result {}
    for {set i 0} {$i < [llength $clocks]} {incr i} {
        lappend result [expr {[tcl::mathop::+ {*}[lmap cycle $cycles {lindex $cycle $i}]] / $count}]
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
