namespace eval slice {}

# BIT AND SELECTION FILES
proc slice::read_column {path allowed} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "$path is empty"
    }
    set values {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$line ni $allowed} {
            error "$path line $number: '$line' is not one of $allowed"
        }
        lappend values $line
    }
    return $values
}

proc slice::read_bits {path} {
    return [slice::read_column $path {0 1}]
}

proc slice::read_selects {path} {
    return [slice::read_column $path {0 1 2}]
}

# BEST ALIGNMENT
# Received bit i is compared with sent bit i+lag over the overlap, for every lag in -span..span, and
# the lag with the fewest errors is kept (the smallest lag on a tie).
proc slice::align {received sent span} {
    set best {}
    for {set lag [expr {-$span}]} {$lag <= $span} {incr lag} {
        set errors 0
        set compared 0
        set i [expr {max(0, -$lag)}]
        set stop [expr {min([llength $received], [llength $sent] - $lag)}]
        for {} {$i < $stop} {incr i} {
            if {[lindex $received $i] != [lindex $sent [expr {$i + $lag}]]} {
                incr errors
            }
            incr compared
        }
        if {$compared == 0} {
            continue
        }
        if {$best eq "" || $errors < [dict get $best errors]} {
            set best [dict create lag $lag errors $errors bits $compared]
        }
    }
    if {$best eq ""} {
        error "no lag within $span overlaps the sent bits"
    }
    return $best
}

# A long stream is aligned on its first head bits, and all of it is then compared at that lag.
proc slice::align_long {received sent span head} {
    set best [slice::align [lrange $received 0 [expr {$head - 1}]] $sent $span]
    set lag [dict get $best lag]
    set errors 0
    set compared 0
    set i [expr {max(0, -$lag)}]
    set stop [expr {min([llength $received], [llength $sent] - $lag)}]
    for {} {$i < $stop} {incr i} {
        if {[lindex $received $i] != [lindex $sent [expr {$i + $lag}]]} {
            incr errors
        }
        incr compared
    }
    return [dict create lag $lag errors $errors bits $compared]
}

# SELECTION FIGURES
# First word from which the selection no longer changes.
proc slice::settle {selects} {
    set last [lindex $selects end]
    set index [llength $selects]
    while {$index > 0 && [lindex $selects $index-1] == $last} {
        incr index -1
    }
    return $index
}

proc slice::changes {selects} {
    set count 0
    foreach previous [lrange $selects 0 end-1] current [lrange $selects 1 end] {
        if {$previous != $current} {
            incr count
        }
    }
    return $count
}

# Distance in ps from the sample at position select to the nearest data edge, for samples taken at
# k*UI/3 + phase.
proc slice::edge_distance {phase select {ui 1000.0}} {
    set offset [expr {fmod($phase + $select * $ui / 3.0, $ui)}]
    return [expr {min($offset, $ui - $offset)}]
}

proc slice::best_distance {phase {ui 1000.0}} {
    set best 0.0
    foreach select {0 1 2} {
        set best [expr {max($best, [slice::edge_distance $phase $select $ui])}]
    }
    return $best
}
