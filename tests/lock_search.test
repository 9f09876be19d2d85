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

# DECISION OF ONE SEARCH RUN
# The run and its reading are replaced by a list of decisions on the data cycles. The lock search
# itself is replaced above, so it is restored from the file first.
rename strobe_path::early {}
source [file join [file dirname [file normalize [info script]]] .. benches strobe_path.tcl]
proc strobe_path::simulate {setup name framing dly duty args} {
    lappend ::simulated [list $name $dly $duty]
    return "wave"
}
proc strobe_path::data_cycles {wave framing} { return {{cycle}} }
proc strobe_path::data_decisions {wave reads kind} { return $::decisions }

proc early_with {decisions {setup {}}} {
    set ::decisions $decisions
    set ::simulated {}
    set strobe_path::waves {}
    list [strobe_path::early $setup 52] $::simulated [dict keys $strobe_path::waves]
}

test early-majority {more than half of the data cycles early reads early, half does not} -body {
    list [lindex [early_with {1 1 0 1 1 0 1 0}] 0] [lindex [early_with {1 0 1 0 1 0 1 0}] 0] \
        [lindex [early_with {0 0 0 1 0 0 0 0}] 0]
} -result {1 0 0}

test early-duty {the run takes the setup's duty code, 16 without one, and is kept under both codes} -body {
    list [early_with {1 1 1 1 1 1 1 1}] [early_with {0 0 0 0 0 0 0 0} {duty 19}]
} -result {{1 {{code_052_duty_16 52 16}} {{52 16}}} {0 {{code_052_duty_19 52 19}} {{52 19}}}}

# BOTH LOOPS
# The lock search and the search runs are replaced: the lock code falls by one for every duty code,
# and the duty arbiter reads late below a chosen flip, with a margin of the chosen step a code (twice
# the duty step when the margin follows the model of the search).
proc strobe_path::search {setup {start ""}} {
    lappend ::duty_codes [dict get $setup duty]
    return [expr {80 - [dict get $setup duty]}]
}
proc strobe_path::duty_reading {code duty} {
    if {$code != 80 - $duty} { error "no run at code $code, duty code $duty" }
    return [list [expr {$duty < $::duty_flip}] [expr {($::duty_flip - $duty - 0.5) * $::margin_step * 1e-12}]]
}

proc both {flip start {margin_step 8.0} {step 4.0}} {
    set ::duty_flip $flip
    set ::margin_step $margin_step
    set ::duty_codes {}
    strobe_path::search_both {} 50 $start $step
}

test both-predicted {a margin that matches the step lands next to the flip at once, from either side} -body {
    list [both 21 16] $::duty_codes [both 9 16] $::duty_codes
} -result {{59 21} {16 21 20} {71 9} {16 8 9}}

test both-stepped {a margin at half the expected size leaves the rest to single steps} -body {
    list [both 24 16 4.0] [llength $::duty_codes] [both 4 16 4.0] [llength $::duty_codes]
} -result {{56 24} 6 {76 4} 9}

test both-trim-end {a duty arbiter late at every code fails at the end of the trim} -body {
    both 40 30
} -returnCodes error -match glob -result {*end of the trim*}

test both-limit {no flip within the step limit fails} -body {
    both 31 0 0.1
} -returnCodes error -match glob -result {*no flip within*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
