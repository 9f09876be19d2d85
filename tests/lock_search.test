package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches strobe_path.tcl]

# The simulation is replaced by a bbpd that reads early below a chosen flip code.
proc strobe_path::early {setup code} {
    lappend ::visited $code
    return [expr {$code < $::flip}]
}

proc search_at {flip} {
    set ::flip $flip
    set ::visited {}
    strobe_path::search {}
}

# FLIP INSIDE THE RANGE
test search-middle {flip in the middle of the range} -body {
    search_at 45
} -result 45

test search-low {flip one above the lowest code} -body {
    list [search_at 1] [expr {0 in $::visited}]
} -result {1 1}

test search-high {flip at the highest code} -body {
    list [search_at 127] [expr {126 in $::visited && 127 in $::visited}]
} -result {127 1}

test search-every-code {every flip code is found with both neighbours simulated} -body {
    set wrong {}
    for {set flip 1} {$flip <= 127} {incr flip} {
        set found [search_at $flip]
        if {$found != $flip || [expr {$flip - 1}] ni $::visited || $flip ni $::visited || [llength $::visited] > 8} {
            lappend wrong $flip
        }
    }
    set wrong
} -result {}

# RANGE LIMITS
test search-too-slow {late at code 0} -body {
    search_at 0
} -returnCodes error -match glob -result {*late at code 0*}

test search-too-fast {early at code 127} -body {
    search_at 128
} -returnCodes error -match glob -result {*early at code 127*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
