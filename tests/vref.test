package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches vref_deck.tcl]

# SYNTHETIC OPERATING POINTS
# One healthy slice: common mode 0.68 V, 2 mV of difference, margins of 80 and 100 mV.
proc healthy {k} {
    return [dict create outp$k 0.681 outn$k 0.679 tailp$k 0.09 tailn$k 0.08 pairp$k 0.10 pairn$k 0.12]
}

proc point {count args} {
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set result [dict merge $result [healthy $k]]
    }
    return [dict merge $result {*}$args]
}

# A step at 20 ns that jumps by jump and decays with tau to final, sampled every 10 ps.
proc kick {jump final tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        if {$t < 20e-9} {
            lappend values 0.3
        } else {
            lappend values [expr {0.3 + $final + ($jump - $final) * exp(-($t - 20e-9) / $tau)}]
        }
    }
    return [list $times $values]
}

# SLICES
test slices-known {common mode, difference and the lesser margin of each half} -body {
    set figures [dict get [vref::slices [point 2] 2] 1]
    list [format %.3f [dict get $figures cm]] [format %.3f [dict get $figures difference]] \
        [dict get $figures tail] [dict get $figures pair]
} -result {0.680 0.002 0.08 0.1}

test slices-missing {a slice without its outputs is an error} -body {
    vref::slices [dict remove [point 8] outn7] 8
} -returnCodes error -match glob -result {no single outn7*}

test slices-garbled {a garbled margin is an error} -body {
    vref::slices [point 2 [dict create pairp1 0.1x]] 2
} -returnCodes error -match glob -result {non-numeric pairp1*}

test slices-nan {nan is not a number} -body {
    vref::slices [point 2 [dict create outp0 nan]] 2
} -returnCodes error -match glob -result {non-numeric outp0*}

test slices-count {a slice count of zero is refused} -body {
    vref::slices [point 2] 0
} -returnCodes error -match glob -result {slice count*}

# MISSES
test misses-none {healthy slices pass} -body {
    vref::slice_misses [vref::slices [point 8] 8] 0.60 0.75 20e-3
} -result {}

test misses-cm {a low common mode is caught on its own slice} -body {
    vref::slice_misses [vref::slices [point 8 [dict create outp5 0.59 outn5 0.59]] 8] 0.60 0.75 20e-3
} -result {{slice 5 output common mode 590.0 mV outside 600 to 750 mV}}

test misses-tail {a tail out of saturation is caught} -body {
    vref::slice_misses [vref::slices [point 8 [dict create tailn2 -0.004]] 8] 0.60 0.75 20e-3
} -result {{slice 2 tail out of saturation by 4.0 mV}}

test misses-pair-zero {a pair margin of exactly zero is a miss} -body {
    llength [vref::slice_misses [vref::slices [point 8 [dict create pairp0 0.0]] 8] 0.60 0.75 20e-3]
} -result 1

test misses-difference {a false operating point with a large output difference is caught} -body {
    vref::slice_misses [vref::slices [point 8 [dict create outp3 0.72 outn3 0.66]] 8] 0.60 0.75 20e-3
} -result {{slice 3 output difference 60.0 mV beyond 20 mV}}

# WORST
set spread [dict create 0 {shift 0.4e-3} 1 {shift -1.2e-3} 2 {shift 0.9e-3}]
set reversed [dict create 2 {shift 0.9e-3} 1 {shift -1.2e-3} 0 {shift 0.4e-3}]

test worst-abs-orders {the largest magnitude is found in either order} -body {
    list [vref::worst $spread shift abs] [vref::worst $reversed shift abs]
} -result {{1 -1.2e-3} {1 -1.2e-3}}

test worst-max-orders {the largest value is found in either order} -body {
    list [vref::worst $spread shift max] [vref::worst $reversed shift max]
} -result {{2 0.9e-3} {2 0.9e-3}}

test worst-min-orders {the least value is found in either order} -body {
    list [vref::worst $spread shift min] [vref::worst $reversed shift min]
} -result {{1 -1.2e-3} {1 -1.2e-3}}

test worst-missing {a slice without the figure is an error} -body {
    vref::worst [dict create 0 {shift 1} 1 {cm 0.6}] shift
} -returnCodes error -result {slice 1 has no shift}

test worst-empty {no slices is an error} -body {
    vref::worst {} shift
} -returnCodes error -result {no slices}

# EXCURSION
test excursion-up {a 12 mV kick up reads +12 mV} -body {
    lassign [kick 12e-3 0 2e-9] times values
    format %.2f [expr {[vref::excursion $times $values 0.3 20e-9 50e-9] * 1e3}]
} -result 12.00

test excursion-down {a 7 mV kick down reads -7 mV} -body {
    lassign [kick -7e-3 0 2e-9] times values
    format %.2f [expr {[vref::excursion $times $values 0.3 20e-9 50e-9] * 1e3}]
} -result -7.00

test excursion-signs {the larger of an up and a down swing wins in either order} -body {
    set times {0 1e-9 2e-9 3e-9}
    lmap values {{0.3 0.305 0.292 0.3} {0.3 0.292 0.305 0.3}} {
        format %.4f [vref::excursion $times $values 0.3 0 3e-9]
    }
} -result {-0.0080 -0.0080}

test excursion-empty {a window without samples is an error} -body {
    lassign [kick 12e-3 0 2e-9] times values
    vref::excursion $times $values 0.3 70e-9 80e-9
} -returnCodes error -match glob -result {no samples*}

# SETTLING
test settling-known {a 10 mV kick decaying with 2 ns settles to 1 mV in 2 ln 10 ns} -body {
    lassign [kick 10e-3 0 2e-9] times values
    set settle [vref::settling $times $values 0.3 1e-3 20e-9 50e-9]
    expr {abs($settle - 2e-9 * log(10)) < 20e-12}
} -result 1

test settling-final {settling is measured about the final level, not the start} -body {
    lassign [kick 10e-3 3e-3 2e-9] times values
    set settle [vref::settling $times $values 0.303 1e-3 20e-9 50e-9]
    expr {abs($settle - 2e-9 * log(7)) < 20e-12}
} -result 1

test settling-never {a wave that decays too slowly has not settled} -body {
    lassign [kick 10e-3 0 20e-9] times values
    vref::settling $times $values 0.3 1e-3 20e-9 50e-9
} -returnCodes error -match glob -result {not settled*}

test settling-ringing {a ringing wave that never decays has not settled} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend values [expr {0.3 + 5e-3 * sin(2 * acos(-1) * 50e6 * $t)}]
    }
    vref::settling $times $values 0.3 1e-3 20e-9 50e-9
} -returnCodes error -match glob -result {not settled*}

test settling-window {a window past the waveform is an error} -body {
    lassign [kick 10e-3 0 2e-9] times values
    vref::settling $times $values 0.3 1e-3 20e-9 80e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# DECK
test deck-slices {the byte deck holds eight CTLEs, 48 samplers and one buffer} -body {
    set text [vref_deck::byte title header.spice cells.spice 0.3 1]
    list [llength [regexp -all -inline -line {^xctle\d .* ctle$} $text]] \
        [llength [regexp -all -inline -line {^xsampler\d\d .* sampler$} $text]] \
        [llength [regexp -all -inline -line {^xbuffer vref_set vref_line vdd_buffer 0 vref_buf$} $text]]
} -result {8 48 1}

test deck-direct {without the buffer the line hangs on the 1 kohm source} -body {
    set text [vref_deck::byte title header.spice cells.spice 0.3 0]
    list [regexp {vref_buf} $text] [regexp -line {^xrdirect vref_set vref_line } $text]
} -result {0 1}

test deck-line {every slice's VREF input sits on its own tap of the line} -body {
    set text [vref_deck::byte title header.spice cells.spice 0.3 1]
    lsort [lmap line [regexp -all -inline -line {^xctle\d \S+ \S+} $text] {lindex $line 2}]
} -result {vref0 vref1 vref2 vref3 vref4 vref5 vref6 vref7}

test deck-op-vectors {the operating point writes every slice and buffer figure} -body {
    set lines [vref_deck::op_lines out.dat 1]
    regexp -line {^wrdata out.dat (.*)$} $lines -> vectors
    list [llength $vectors] [expr {"pairn7" in $vectors}] [expr {"buffer_sink" in $vectors}]
} -result {70 1 1}

cleanupTests
