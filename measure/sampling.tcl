source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval sampling {}

# WAVEFORMS
interp alias {} sampling::read_wrdata {} waves::read_table
interp alias {} sampling::crossings {} waves::crossings
interp alias {} sampling::crossing {} waves::crossing
interp alias {} sampling::value_at {} waves::value_at
interp alias {} sampling::average {} waves::average

# FLIP SEARCH
# levels and decisions (0 or 1) from a monotonic sweep of the input. Returns the level
# midway between the last decision of one kind and the first of the other. The sweep must
# hold exactly one change, so a noisy or unbracketed sweep is an error.
proc sampling::flip_point {levels decisions} {
    if {[llength $levels] != [llength $decisions] || [llength $levels] < 2} {
        error "level and decision lists must be equal and hold two points or more"
    }
    set changes {}
    for {set i 1} {$i < [llength $decisions]} {incr i} {
        set before [lindex $decisions [expr {$i - 1}]]
        set after [lindex $decisions $i]
        if {$before ni {0 1} || $after ni {0 1}} {
            error "decisions must be 0 or 1"
        }
        if {$before != $after} {
            lappend changes $i
        }
    }
    if {[llength $changes] != 1} {
        error "expected one decision change in the sweep, found [llength $changes]"
    }
    set i [lindex $changes 0]
    return [expr {([lindex $levels [expr {$i - 1}]] + [lindex $levels $i]) / 2.0}]
}

# Offset from one rising and one falling input ramp. Averaging the two flip points cancels
# the lag of the input behind the ramp.
proc sampling::ramp_offset {upLevels upDecisions downLevels downDecisions} {
    set up [flip_point $upLevels $upDecisions]
    set down [flip_point $downLevels $downDecisions]
    if {[lindex $upDecisions 0] != [lindex $downDecisions end]} {
        error "the two ramps disagree on the decision at the low end"
    }
    return [expr {($up + $down) / 2.0}]
}

# PASS BOUNDARY
# offsets sorted in either order with a pass flag each. Returns the smallest offset from which
# every larger offset passes. The largest offset must pass and the smallest must fail, so the
# boundary is bracketed.
proc sampling::pass_boundary {offsets passes} {
    if {[llength $offsets] != [llength $passes] || [llength $offsets] < 2} {
        error "offset and pass lists must be equal and hold two points or more"
    }
    set pairs {}
    foreach offset $offsets pass $passes {
        if {$pass ni {0 1}} {
            error "pass flags must be 0 or 1"
        }
        lappend pairs [list $offset $pass]
    }
    set pairs [lsort -real -index 0 $pairs]
    if {[lindex $pairs end 1] != 1} {
        error "the largest offset fails"
    }
    if {[lindex $pairs 0 1] != 0} {
        error "the smallest offset passes, so the boundary is not bracketed"
    }
    for {set i [expr {[llength $pairs] - 1}]} {$i > 0} {incr i -1} {
        if {[lindex $pairs [expr {$i - 1}] 1] == 0} {
            return [lindex $pairs $i 0]
        }
    }
}

# Largest and smallest of a list, with an error on an empty or non-numeric list.
proc sampling::worst {values {which max}} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "non-numeric value '$value'"
        }
    }
    return [tcl::mathfunc::$which {*}$values]
}

# SIMULATOR
# Runs one deck in batch mode and returns its log. A non-zero exit or a missing data file
# is an error, because ngspice can stop early and still leave an old file behind.
proc sampling::simulate {deck data} {
    file delete -force $data
    set log "[file rootname $deck].log"
    # Run in the deck's folder, where ngspice leaves its model check files.
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    if {![file exists $data]} {
        error "ngspice wrote no data for $deck, see $log"
    }
    return $log
}

# Supply value from a corner header.
proc sampling::header_vdd {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        error "no .param vdd in $header"
    }
    return $vdd
}
