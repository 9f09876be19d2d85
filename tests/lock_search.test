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

# SEARCH FROM A START CODE
proc search_from {flip start} {
    set ::flip $flip
    set ::visited {}
    strobe_path::search {} $start
}

test start-near {a start one code off the flip costs two simulations, from either side} -body {
    list [search_from 52 52] [llength $::visited] [search_from 52 51] [llength $::visited]
} -result {52 2 52 2}

test start-far {a start far from the flip still finds it, above and below} -body {
    list [search_from 91 20] [search_from 20 91] [search_from 1 127] [search_from 127 0]
} -result {91 20 1 127}

test start-every-pair {every flip from every tenth start, both neighbours simulated} -body {
    set wrong {}
    for {set flip 1} {$flip <= 127} {incr flip} {
        for {set start 0} {$start <= 127} {incr start 10} {
            set found [search_from $flip $start]
            if {$found != $flip || [expr {$flip - 1}] ni $::visited || $flip ni $::visited
                    || [llength $::visited] > 15} {
                lappend wrong "$flip/$start"
            }
        }
    }
    set wrong
} -result {}

test start-limits {late at code 0 and early at code 127 fail from a start too} -body {
    list [catch {search_from 0 40} message] $message [catch {search_from 128 90} message] $message
} -match glob -result {1 *late at code 0* 1 *early at code 127*}

test start-garbled {a start outside the code range fails} -body {
    search_from 50 128
} -returnCodes error -match glob -result {*start code*}

# RANGE LIMITS
test search-too-slow {late at code 0} -body {
    search_at 0
} -returnCodes error -match glob -result {*late at code 0*}

test search-too-fast {early at code 127} -body {
    search_at 128
} -returnCodes error -match glob -result {*early at code 127*}

# SPACING WAVE FROM THE SEARCH
# Runs are replaced by a wave that names its code and cycles.
proc strobe_path::simulate {setup name code cycles} {
    lappend ::simulated $code
    return "wave $code $cycles"
}

test wave-kept {the search's run at the lock code is read again, not simulated twice} -body {
    set strobe_path::waves {}
    set ::simulated {}
    dict set strobe_path::waves 52 [list 28 "wave 52 28"]
    dict set strobe_path::waves 51 [list 28 "wave 51 28"]
    list [strobe_path::wave_at {} 52 28] $::simulated
} -result {{wave 52 28} {}}

test wave-short {a kept run with fewer cycles, or at another code, is simulated again} -body {
    set strobe_path::waves {}
    set ::simulated {}
    dict set strobe_path::waves 52 [list 24 "wave 52 24"]
    list [strobe_path::wave_at {} 52 28] [strobe_path::wave_at {} 53 28] $::simulated
} -result {{wave 52 28} {wave 53 28} {52 53}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
