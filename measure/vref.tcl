# Figures of the byte's shared VREF from ngspice operating points and transients.
source [file join [file dirname [file normalize [info script]]] ctle.tcl]

namespace eval vref {}

# ONE VALUE OF AN OPERATING POINT
# A column that is missing, repeated or not a plain number is an error.
proc vref::point_value {point name} {
    if {![dict exists $point $name] || [llength [dict get $point $name]] != 1} {
        error "no single $name in the operating point"
    }
    set value [dict get $point $name]
    if {![waves::number $value]} {
        error "non-numeric $name '$value'"
    }
    return $value
}

# SLICES AT THEIR OPERATING POINT
# Reads outp, outn and the four saturation margins of each slice (columns outpK, outnK,
# tailpK, tailnK, pairpK, pairnK). Returns a dict from slice to cm, difference, tail and pair,
# where tail and pair are the lesser margin of the two halves.
proc vref::slices {point count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "slice count '$count' is not a positive whole number"
    }
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        foreach name {outp outn tailp tailn pairp pairn} {
            set $name [point_value $point $name$k]
        }
        dict set result $k [dict create cm [expr {($outp + $outn) / 2}] difference [expr {$outp - $outn}] \
            tail [expr {min($tailp, $tailn)}] pair [expr {min($pairp, $pairn)}]]
    }
    return $result
}

# Slices that miss their operating point, one line each. The output common mode must lie in
# the window, both margins must be positive, and the differential output must stay inside
# the limit, since DQ and VREF sit at the same level.
proc vref::slice_misses {slices cmLow cmHigh differenceLimit} {
    set misses {}
    dict for {slice figures} $slices {
        set cm [dict get $figures cm]
        if {$cm < $cmLow || $cm > $cmHigh} {
            lappend misses [format "slice %s output common mode %.1f mV outside %.0f to %.0f mV" \
                $slice [expr {$cm * 1e3}] [expr {$cmLow * 1e3}] [expr {$cmHigh * 1e3}]]
        }
        foreach name {tail pair} {
            if {[dict get $figures $name] <= 0} {
                lappend misses [format "slice %s %s out of saturation by %.1f mV" \
                    $slice $name [expr {-[dict get $figures $name] * 1e3}]]
            }
        }
        if {abs([dict get $figures difference]) > $differenceLimit} {
            lappend misses [format "slice %s output difference %.1f mV beyond %.0f mV" \
                $slice [expr {[dict get $figures difference] * 1e3}] [expr {$differenceLimit * 1e3}]]
        }
    }
    return $misses
}

# WORST OVER SLICES
# Returns {slice value} of the least (or, with which = max, the largest, or with abs, the
# largest magnitude) of one figure over every slice.
proc vref::worst {slices figure {which min}} {
    if {$which ni {min max abs}} {
        error "which must be min, max or abs, not '$which'"
    }
    set best {}
    dict for {slice figures} $slices {
        if {![dict exists $figures $figure]} {
            error "slice $slice has no $figure"
        }
        set value [dict get $figures $figure]
        if {$best eq {}} {
            set best [list $slice $value]
            continue
        }
        set held [lindex $best 1]
        switch -- $which {
            min { set better [expr {$value < $held}] }
            max { set better [expr {$value > $held}] }
            abs { set better [expr {abs($value) > abs($held)}] }
        }
        if {$better} {
            set best [list $slice $value]
        }
    }
    if {$best eq {}} {
        error "no slices"
    }
    return $best
}

# EXCURSION
# Signed value of the largest distance from reference between from and to.
proc vref::excursion {times values reference from to} {
    set largest 0.0
    set seen 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            if {abs($value - $reference) > abs($largest)} {
                set largest [expr {$value - $reference}]
            }
            incr seen
        }
    }
    if {$seen < 2} {
        error "no samples between $from and $to"
    }
    return $largest
}

# SETTLING
# Time from start until the wave stays within band of final, up to stop. A wave still outside
# the band in the last 2 ns of the window has not settled, and that is an error.
proc vref::settling {times values final band start stop} {
    if {$band <= 0} {
        error "settling band must be positive"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop - $start < 4e-9} {
        error "settling window lies outside the waveform or is too short"
    }
    set last $start
    set seen 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        incr seen
        if {abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$seen < 2} {
        error "no samples between $start and $stop"
    }
    if {$last > $stop - 2e-9} {
        error [format "not settled within %.1f mV by %.1f ns" [expr {$band * 1e3}] [expr {$stop * 1e9}]]
    }
    return [expr {$last - $start}]
}
