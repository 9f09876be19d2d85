#!/usr/bin/env tclsh

namespace eval samples {
    variable ui 1000.0
}

# PRBS7
# x^7 + x^6 + 1, the same recurrence as vp_prbs7: bit n is bit n-6 xor bit n-7.
proc samples::prbs7 {count} {
    set history {1 1 1 1 1 1 1}
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {[lindex $history end-5] ^ [lindex $history end-6]}]
        lappend bits $bit
        set history [lrange [lappend history $bit] end-6 end]
    }
    return $bits
}

# LONG RUNS
# After every period bits of the stream, a run of 15 and then, a period later, one of 31 equal bits is
# inserted. Each run takes the opposite of the bit before it and is followed by one opposite bit, so
# its length is exact.
proc samples::with_runs {bits period count} {
    set out {}
    set index 0
    set length 15
    while {[llength $out] < $count} {
        foreach bit [lrange $bits $index [expr {$index + $period - 1}]] {
            lappend out $bit
        }
        incr index $period
        if {$index >= [llength $bits]} {
            set index 0
        }
        set value [expr {[llength $out] ? 1 - [lindex $out end] : 1}]
        lappend out {*}[lrepeat $length $value] [expr {1 - $value}]
        set length [expr {$length == 15 ? 31 : 15}]
    }
    return [lrange $out 0 [expr {$count - 1}]]
}

# SEEDED GENERATOR
# A 31-bit Park-Miller generator, so a case file is the same on every Tcl build.
proc samples::random {stateVar} {
    upvar 1 $stateVar state
    set state [expr {($state * 16807) % 2147483647}]
    return $state
}

# SAMPLE INSTANTS
# Sample k is taken at k*UI/3 + phase, with the phase moving linearly by drift over the run and, when
# sine is not 0, by sine * sin(2 pi t / (period UI)) on top.
proc samples::instants {count phase drift {sine 0} {period 0}} {
    variable ui
    set times {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $ui / 3.0 + $phase + $drift * double($k) / $count}]
        if {$sine != 0} {
            set t [expr {$t + $sine * sin(2.0 * $pi * $k / (3.0 * $period))}]
        }
        lappend times $t
    }
    return $times
}

# SAMPLED STREAM
# Each sample takes the bit under its instant. A flip takes the neighbour's value instead, chosen among
# the samples within window of a data edge whose neighbour bit differs.
proc samples::sample {bits times flips window seed} {
    variable ui
    set values {}
    set candidates {}
    foreach t $times {
        set index [expr {int(floor($t / $ui))}]
        if {$index < 0 || $index >= [llength $bits]} {
            error "sample instant $t ps lies outside the sent bits"
        }
        set value [lindex $bits $index]
        set offset [expr {$t - $index * $ui}]
        if {$offset < $window} {
            set neighbour [expr {$index - 1}]
        } elseif {$ui - $offset < $window} {
            set neighbour [expr {$index + 1}]
        } else {
            set neighbour -1
        }
        if {$neighbour >= 0 && $neighbour < [llength $bits] && [lindex $bits $neighbour] != $value} {
            lappend candidates [llength $values]
        }
        lappend values $value
    }
    if {$flips > [llength $candidates]} {
        error "$flips flips asked for, only [llength $candidates] samples lie near a data edge"
    }
    set state [expr {$seed % 2147483646 + 1}]
    for {set n 0} {$n < $flips} {incr n} {
        set pick [expr {[samples::random state] % [llength $candidates]}]
        set k [lindex $candidates $pick]
        set candidates [lreplace $candidates $pick $pick]
        lset values $k [expr {1 - [lindex $values $k]}]
    }
    return $values
}

# CASE
proc samples::make {options} {
    variable ui
    set settings [dict create -bits 600 -phase 0 -drift 0 -flips 0 -window 120 -dead 0 -seed 1 -runs 0 \
        -sine 0 -period 0]
    foreach {name value} $options {
        if {![dict exists $settings $name] && $name ni {-samples -sent}} {
            error "unknown option $name"
        }
        dict set settings $name $value
    }
    foreach name {-samples -sent} {
        if {![dict exists $settings $name]} {
            error "option $name is required"
        }
    }
    foreach name {-bits -flips -seed -dead -runs} {
        if {![string is integer -strict [dict get $settings $name]] || [dict get $settings $name] < 0} {
            error "$name must be a whole number, got '[dict get $settings $name]'"
        }
    }
    foreach name {-phase -drift -window -sine -period} {
        if {![string is double -strict [dict get $settings $name]]} {
            error "$name must be a number of ps, got '[dict get $settings $name]'"
        }
    }
    dict with settings {}
    if {${-phase} < 0 || ${-phase} + min(${-drift}, 0) - abs(${-sine}) < 0} {
        error "the sampling instants must stay at or after 0 ps"
    }
    if {${-sine} != 0 && abs(${-sine}) * 2.0 * acos(-1.0) / ${-period} >= $ui} {
        error "a sine of ${-sine} ps at a period of ${-period} UI turns the sampling instants back"
    }

    set lines [expr {(${-bits} + 3) / 4}]
    set count [expr {$lines * 12}]
    set times [samples::instants $count ${-phase} ${-drift} ${-sine} ${-period}]
    set span [expr {int(ceil([lindex $times end] / $ui)) + 2}]
    set bits [samples::prbs7 $span]
    if {${-runs} > 0} {
        set bits [samples::with_runs $bits ${-runs} $span]
    }
    if {${-dead}} {
        set values [lrepeat $count 0]
    } else {
        set values [samples::sample $bits $times ${-flips} ${-window} ${-seed}]
    }

    # The header names only the options that the case sets beyond the first ones, so older cases keep theirs.
    set named [dict remove $settings -samples -sent]
    foreach name {-sine -period} {
        if {[dict get $named $name] == 0} {
            set named [dict remove $named $name]
        }
    }
    set header "# Generated by tests/slice/make_samples.tcl $named"
    set channel [open ${-samples} w]
    puts $channel $header
    for {set line 0} {$line < $lines} {incr line} {
        puts $channel [join [lrange $values [expr {$line * 12}] [expr {$line * 12 + 11}]] ""]
    }
    close $channel
    set channel [open ${-sent} w]
    puts $channel $header
    puts $channel [join $bits "\n"]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {samples::make $argv} message]} {
        puts stderr "make_samples: $message"
        puts stderr "usage: make_samples.tcl -samples FILE -sent FILE ?-bits N? ?-phase PS? ?-drift PS?\
            ?-flips N? ?-window PS? ?-dead 0|1? ?-seed N? ?-runs BITS? ?-sine PS -period UI?"
        exit 1
    }
}
