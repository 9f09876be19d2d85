namespace eval burst {}

# WORDS AT RCLK
# One word of 12 sample bits a rising rclk edge, read settle after the edge (0 for the value that flops
# on that edge take). A sample within a fifth of the swing of the threshold is counted as unsettled and
# still read by its side.
proc burst::words {times columns edges level settle} {
    if {[llength $columns] != 12} {
        error "a word needs 12 sample columns, not [llength $columns]"
    }
    set words {}
    set unsettled 0
    foreach edge $edges {
        set word ""
        foreach values $columns {
            set value [waves::value_at $times $values [expr {$edge + $settle}]]
            if {abs($value - $level) < 0.4 * $level} { incr unsettled }
            append word [expr {$value > $level ? 1 : 0}]
        }
        lappend words $word
    }
    return [list $words $unsettled]
}

# BITS OF ONE SAMPLE PHASE
# A word holds r0 r1 r2 f0 f1 f2 of the earlier strobe cycle, then of the later one, so phase p
# gives bits p, 3+p, 6+p and 9+p in time order.
proc burst::phase_bits {words phase} {
    if {$phase ni {0 1 2}} {
        error "sample phase must be 0, 1 or 2, not '$phase'"
    }
    set bits {}
    foreach word $words {
        if {![regexp {^[01]{12}$} $word]} {
            error "word '$word' is not 12 sample bits"
        }
        foreach index [list $phase [expr {3 + $phase}] [expr {6 + $phase}] [expr {9 + $phase}]] {
            lappend bits [string index $word $index]
        }
    }
    return $bits
}

# ALIGNMENT
# Places sent at every lag against received, where received bit lag+k carries sent bit k. Returns
# {delivered errors lag}: sent bits found, sent bits received wrong, and the lag. Bits that fall
# outside the received stream are neither. The most bits delivered wins, then the fewest errors; two
# lags that both deliver every bit make the burst ambiguous.
proc burst::align {received sent} {
    if {[llength $sent] == 0} { error "no sent bits" }
    if {[llength $received] == 0} { error "no received bits" }
    foreach bit [concat $received $sent] {
        if {$bit ni {0 1}} { error "bit '$bit' is not 0 or 1" }
    }
    set best {}
    set complete {}
    for {set lag [expr {1 - [llength $sent]}]} {$lag < [llength $received]} {incr lag} {
        set delivered 0
        set errors 0
        set index 0
        foreach bit $sent {
            set position [expr {$lag + $index}]
            if {$position >= 0 && $position < [llength $received]} {
                if {[lindex $received $position] == $bit} { incr delivered } else { incr errors }
            }
            incr index
        }
        if {$delivered == [llength $sent]} { lappend complete $lag }
        if {$best eq "" || $delivered > [lindex $best 0] ||
                ($delivered == [lindex $best 0] && $errors < [lindex $best 1])} {
            set best [list $delivered $errors $lag]
        }
    }
    if {[llength $complete] > 1} {
        error "sent bits appear whole at lags [join $complete {, }]"
    }
    return $best
}

# The sample phase that delivers the most sent bits, then with the fewest errors, the lower phase on a
# tie. Returns {phase delivered errors lag}.
proc burst::best_phase {words sent} {
    set best {}
    foreach phase {0 1 2} {
        lassign [align [phase_bits $words $phase] $sent] delivered errors lag
        if {$best eq "" || $delivered > [lindex $best 1] ||
                ($delivered == [lindex $best 1] && $errors < [lindex $best 2])} {
            set best [list $phase $delivered $errors $lag]
        }
    }
    return $best
}

# GATE TIMING
# The gate must set inside the static preamble, so ahead of the first toggling strobe rise at the
# receiver. The gate's first rise after gate_from is taken as the time it set, and the strobe's first
# rise after strobe_from (a time inside the static preamble at the receiver) as the first toggling
# edge. Returns {before_rise before_fall}: the first toggling rise and fall less the time that the
# gate set, positive when the gate set earlier.
proc burst::gate_margins {times gate strobe level gate_from strobe_from} {
    set set_time [waves::crossing $times $gate $level rise $gate_from]
    set rise [waves::crossing $times $strobe $level rise $strobe_from]
    set fall [waves::crossing $times $strobe $level fall $rise]
    return [list [expr {$rise - $set_time}] [expr {$fall - $set_time}]]
}
