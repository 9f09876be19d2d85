package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure waves.tcl]
source [file join $here .. measure burst.tcl]

proc near {value expected {tolerance 1e-15}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Twelve-sample words whose phase p carries the given bits, and the other phases their complement.
proc words_for {bits phase} {
    set words {}
    foreach {b0 b1 b2 b3} $bits {
        set word ""
        foreach bit [list $b0 $b1 $b2 $b3] {
            foreach p {0 1 2} {
                append word [expr {$p == $phase ? $bit : 1 - $bit}]
            }
        }
        lappend words $word
    }
    return $words
}

# PHASE BITS
test phase-order {phase 0 takes r0 and f0 of the earlier cycle, then of the later one} -body {
    burst::phase_bits {100010001000 000000000001} 0
} -result {1 0 0 0 0 0 0 0}

test phase-middle {phase 1 takes samples 1, 4, 7 and 10} -body {
    burst::phase_bits {010000100000} 1
} -result {1 0 0 0}

test phase-late {phase 2 takes samples 2, 5, 8 and 11} -body {
    burst::phase_bits {001001000001} 2
} -result {1 1 0 1}

test phase-range {a fourth phase is refused} -body {
    burst::phase_bits {000000000000} 3
} -returnCodes error -match glob -result {sample phase must be*}

test phase-short {a word of 11 samples is refused} -body {
    burst::phase_bits {00000000000} 0
} -returnCodes error -match glob -result {word * is not 12 sample bits}

test phase-garbled {a word with a stray character is refused} -body {
    burst::phase_bits {0000000x0000} 0
} -returnCodes error -match glob -result {word * is not 12 sample bits}

# ALIGNMENT
test align-whole {bits found whole at their lag} -body {
    burst::align {0 0 1 1 0 1 0} {1 1 0 1}
} -result {4 0 2}

test align-cut {bits past the end of the stream are not delivered} -body {
    burst::align {0 0 0 1 1} {1 1 0 1}
} -result {2 0 3}

test align-cut-front {bits before the start of the stream are not delivered} -body {
    burst::align {1 0 1 0 0 0} {1 1 0 1}
} -result {3 0 -1}

test align-error {one wrong bit is an error, not a lost bit} -body {
    burst::align {0 0 1 1 0 0 1 0 0 0} {1 1 0 0 1 1}
} -result {5 1 2}

test align-ambiguous {a pattern found whole at two lags is refused} -body {
    burst::align {1 0 1 0} {1 0}
} -returnCodes error -match glob -result {sent bits appear whole at lags 0, 2}

test align-bad-bit {a bit other than 0 or 1 is refused} -body {
    burst::align {0 2 1} {1 0}
} -returnCodes error -match glob -result {bit '2' is not 0 or 1}

test align-empty {no received bits is an error} -body {
    burst::align {} {1 0}
} -returnCodes error -result {no received bits}

# BEST PHASE
set sent {1 1 1 1 0 0 0 1 0 0 1 1 0 1 0 1}
set padded [concat {0 0 0 0} $sent {0 0 0 0}]

test best-phase-1 {the phase carrying the bits is chosen over its complements} -body {
    burst::best_phase [words_for $padded 1] $sent
} -result {1 16 0 4}

test best-phase-2 {the same bits on phase 2 move the choice there} -body {
    burst::best_phase [words_for $padded 2] $sent
} -result {2 16 0 4}

# Words from the bits of each phase, four bits of each a word.
proc words_from {p0 p1 p2} {
    set words {}
    for {set k 0} {$k < [llength $p0]} {incr k 4} {
        set word ""
        foreach offset {0 1 2 3} {
            foreach stream [list $p0 $p1 $p2] {
                append word [lindex $stream [expr {$k + $offset}]]
            }
        }
        lappend words $word
    }
    return $words
}

test best-phase-words {words_from puts each stream on its own phase} -body {
    set words [words_from $padded [lrepeat 24 0] [lrepeat 24 1]]
    list [burst::phase_bits $words 0] [lsort -unique [burst::phase_bits $words 2]]
} -result [list $padded 1]

# One phase has every bit in the stream with one wrong, the other loses the last bit and has none
# wrong. Both deliver 15, so the one with no error must win whichever phase it is on.
set wrong [lreplace $padded 8 8 [expr {1 - [lindex $padded 8]}]]
set cut [concat [lrepeat 9 0] [lrange $sent 0 14]]
set filler [lrepeat 24 1]

test best-phase-tie-later {fewer errors wins from the later phase} -body {
    burst::best_phase [words_from $wrong $cut $filler] $sent
} -result {1 15 0 9}

test best-phase-tie-earlier {fewer errors wins from the earlier phase} -body {
    burst::best_phase [words_from $cut $wrong $filler] $sent
} -result {0 15 0 9}

# WORDS
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
set high {0 0 1.8 1.8 1.8 1.8}
set low {1.8 1.8 0 0 0 0}
set middle {0 0 0.9 0.9 0.9 0.9}

test words-read {each column read after its edge, in column order} -body {
    lassign [burst::words $times [concat [list $high $low] [lrepeat 10 $low]] {2.5e-9} 0.9 1e-9] words unsettled
    list $words $unsettled
} -result {100000000000 0}

test words-before-edge {the value before the edge is not taken} -body {
    lassign [burst::words $times [lrepeat 12 $high] {0.5e-9} 0.9 0.2e-9] words unsettled
    set words
} -result {000000000000}

test words-unsettled {a sample at mid-level is counted} -body {
    lassign [burst::words $times [concat [list $middle] [lrepeat 11 $high]] {2.5e-9} 0.9 1e-9] words unsettled
    set unsettled
} -result 1

test words-unsettled-band {a sample 0.3 V off the threshold is unsettled, 0.5 V off is not} -body {
    set near_high {0 0 1.2 1.2 1.2 1.2}
    set clear_high {0 0 1.4 1.4 1.4 1.4}
    lassign [burst::words $times [concat [list $near_high $clear_high] [lrepeat 10 $low]] {2.5e-9} 0.9 1e-9] words unsettled
    list $words $unsettled
} -result {110000000000 1}

test words-columns {eleven columns are refused} -body {
    burst::words $times [lrepeat 11 $high] {2.5e-9} 0.9 1e-9
} -returnCodes error -match glob -result {a word needs 12 sample columns*}

test words-past-end {an edge too close to the end is an error} -body {
    burst::words $times [lrepeat 12 $high] {4.5e-9} 0.9 1e-9
} -returnCodes error -match glob -result {time * is outside the waveform}

# GATE MARGINS
set gate_times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
set gate_wave {1.8 0 0 1.8 1.8 1.8 1.8 1.8 1.8}
set strobe_wave {0 0 0 0 0 1.8 1.8 0 0}

test gate-margins {gate sets at 2.5 ns, strobe rises at 4.5 ns and falls at 6.5 ns} -body {
    lassign [burst::gate_margins $gate_times $gate_wave $strobe_wave 0.9 0.5e-9 3e-9] rise fall
    list [near $rise 2e-9 1e-18] [near $fall 4e-9 1e-18]
} -result {1 1}

test gate-late {a gate that sets after the first rise gives a negative rise margin} -body {
    set late {0 0 0 0 0 0 1.8 1.8 1.8}
    lassign [burst::gate_margins $gate_times $late $strobe_wave 0.9 0.5e-9 3e-9] rise fall
    list [near $rise -1e-9 1e-18] [near $fall 1e-9 1e-18]
} -result {1 1}

test gate-never {a gate that never sets is an error} -body {
    burst::gate_margins $gate_times [lrepeat 9 0] $strobe_wave 0.9 0.5e-9 3e-9
} -returnCodes error -match glob -result {no rise crossing*}

test gate-no-fall {a strobe that never falls after its first rise is an error} -body {
    burst::gate_margins $gate_times $gate_wave {0 0 0 0 0 1.8 1.8 1.8 1.8} 0.9 0.5e-9 3e-9
} -returnCodes error -match glob -result {no fall crossing*}

cleanupTests
