#!/usr/bin/env tclsh
# Usage: tclsh layout/merge.tcl MAGIC_NETLIST OUT_NETLIST
#
# Magic writes every finger and every m of the line as its own device, about 800 of them, and the
# simulator spends most of its time on device loads. Fingers and units that share all their nets and
# their size are one device with m here, and their junction areas and perimeters are summed onto
# the nets they sit on, so the merged netlist carries the same charge. Capacitors between the same
# two nets are summed. Nothing else changes.

proc parse_device {line} {
    set fields [regexp -all -inline {\S+} $line]
    set params {}
    set nets {}
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([a-z]+)=(.+)$} $field -> key value]} {
            dict set params $key $value
        } else {
            lappend nets $field
        }
    }
    return [list [lrange $nets 0 end-1] [lindex $nets end] $params]
}

proc merge_netlist {text} {
    set out {}
    set order {}
    set mos [dict create]
    set caps [dict create]
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\.ends} $line]} {
            foreach key $order {
                lappend out [write_group $key [dict get $mos $key] [incr count]]
            }
            set index 0
            dict for {pair value} $caps {
                lappend out [format "C%d %s %s %.5g" [incr index] {*}$pair $value]
            }
            lappend out $line
            set order {}
            set mos [dict create]
            set caps [dict create]
            continue
        }
        if {[regexp {^X} $line]} {
            lassign [parse_device $line] nets model params
            if {[regexp {fet_} $model]} {
                if {[llength $nets] != 4} { error "merge: a MOS needs four nets: $line" }
                lassign $nets drain gate source bulk
                foreach key {ad pd as ps w l} {
                    if {![dict exists $params $key]} { error "merge: $key missing: $line" }
                }
                lassign [lsort [list $drain $source]] low high
                set key [list $model $gate $bulk $low $high [dict get $params w] [dict get $params l]]
                if {![dict exists $mos $key]} {
                    dict set mos $key {m 0 a_low 0.0 p_low 0.0 a_high 0.0 p_high 0.0}
                    lappend order $key
                }
                set group [dict get $mos $key]
                set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
                dict incr group m $m
                if {$drain eq $low} {
                    set pairs {ad a_low pd p_low as a_high ps p_high}
                } else {
                    set pairs {ad a_high pd p_high as a_low ps p_low}
                }
                foreach {from to} $pairs {
                    dict set group $to [expr {[dict get $group $to] + $m * [dict get $params $from]}]
                }
                dict set mos $key $group
            } elseif {[regexp {cap_mim} $model]} {
                if {[llength $nets] != 2} { error "merge: a MIM needs two nets: $line" }
                set key [list $model {*}$nets [dict get $params w] [dict get $params l]]
                if {![dict exists $mos $key]} {
                    dict set mos $key {m 0}
                    lappend order $key
                }
                set group [dict get $mos $key]
                dict incr group m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
                dict set mos $key $group
            } else {
                error "merge: unknown device: $line"
            }
            continue
        }
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            if {![string is double -strict $value]} { error "merge: capacitor value: $line" }
            set pair [lsort [list $a $b]]
            dict set caps $pair [expr {([dict exists $caps $pair] ? [dict get $caps $pair] : 0.0) + $value}]
            continue
        }
        if {[regexp {^[RrLlVvIiEeGgFfHhBbDdQqMm]} $line]} {
            error "merge: element not handled: $line"
        }
        lappend out $line
    }
    return [join $out \n]
}

proc write_group {key group index} {
    set m [dict get $group m]
    if {[llength $key] == 5} {
        lassign $key model top bottom w l
        return "X$index $top $bottom $model l=$l w=$w m=$m"
    }
    lassign $key model gate bulk low high w l
    set fields [list X$index $low $gate $high $bulk $model]
    foreach {name value} [list ad a_low pd p_low as a_high ps p_high] {
        lappend fields [format "%s=%.6g" $name [expr {[dict get $group $value] / $m}]]
    }
    return "[join $fields] w=$w l=$l m=$m"
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl MAGIC_NETLIST OUT_NETLIST"
        exit 2
    }
    lassign $argv source target
    set chan [open $source]
    set text [read $chan]
    close $chan
    if {[catch {merge_netlist $text} merged]} {
        puts stderr $merged
        exit 1
    }
    set chan [open $target w]
    puts $chan "* merged from [file tail $source] by layout/merge.tcl"
    puts -nonewline $chan $merged
    close $chan
}
