package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure bbpd_tap.tcl]
set scratch [makeDirectory bbpd_tap_scratch]

# SYNTHETIC TABLES
# Each column is a list of {time level} corners in ps and V, sampled every 0.5 ps up to 4 ns.
proc level_at {corners t} {
    set previous [lindex $corners 0]
    if {$t <= [lindex $previous 0]} { return [lindex $previous 1] }
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        set previous $corner
    }
    return [lindex $previous 1]
}

proc write_table {name columns} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts $chan "time [join [lmap {column corners} $columns {format v(%s) $column}]]"
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.5}]
        set row [list [format %.6e [expr {$t * 1e-12}]]]
        foreach {column corners} $columns { lappend row [format %.6f [level_at $corners $t]] }
        puts $chan [join $row]
    }
    close $chan
    return [delay_timing::load $path]
}

# a and b rise with 40 ps edges, b 5 ps after a; early rises at 1.2 ns, late stays low.
set arbiter [write_table arbiter.txt {
    a {{0 0} {1000 0} {1040 1.8}}
    b {{0 0} {1005 0} {1045 1.8}}
    early {{0 0} {1200 0} {1220 1.8}}
    late {{0 0}}
    half {{0 0} {2000 0} {2100 0.9}}
}]

# true rises at 1 ns and falls at 2 ns; the complement falls 3 ps after the rise and rises 2 ps before the fall.
set buffer [write_table buffer.txt {
    out {{0 0} {1000 0} {1040 1.8} {2000 1.8} {2040 0}}
    outb {{0 1.8} {1003 1.8} {1043 0} {1998 0} {2038 1.8}}
    late {{0 1.8} {1300 1.8} {1340 0} {2000 0} {2040 1.8}}
}]

# BRACKET AND FLIP
test flip-known {flip midway between the last 0 and the first 1} -body {
    bbpd_tap::flip {{-2 0} {-1 0} {0.5 1} {1 1}}
} -result -0.25

test flip-any-order {the tests may come in any order} -body {
    list [bbpd_tap::flip {{1 1} {-1 0} {0.5 1} {-2 0}}] [bbpd_tap::flip {{0.5 1} {-2 0} {1 1} {-1 0}}]
} -result {-0.25 -0.25}

test bracket-known {largest 0 and smallest 1} -body {
    bbpd_tap::bracket {{-6 0} {-3 0} {0 1} {3 1} {6 1}}
} -result {-3 0}

test bracket-swapped-sense {1 below a 0 is a decision that changes twice} -body {
    bbpd_tap::bracket {{-2 1} {-1 1} {0 0} {1 0}}
} -returnCodes error -match glob -result {*changes more than once*}

test bracket-no-change {all 0 has no flip} -body {
    bbpd_tap::bracket {{-2 0} {2 0}}
} -returnCodes error -match glob -result {*never changes*}

test bracket-garbled {a decision that is not 0 or 1} -body {
    bbpd_tap::bracket {{-2 0} {2 0.5}}
} -returnCodes error -match glob -result {*0 or 1*}

test bracket-nan {nan is no skew} -body {
    bbpd_tap::bracket {{nan 0} {2 1}}
} -returnCodes error -match glob -result {*not a skew*}

test fine-skews {bracket split into equal steps} -body {
    bbpd_tap::fine_skews {-3 0} 5
} -result {-2.5 -2.0 -1.5 -1.0 -0.5}

# DRIVER OFFSET
test offset-known {mean of pin less source} -body {
    format %.3f [bbpd_tap::offset {1.1 3.9 7.0} {-2 1 4}]
} -result 3.000

test offset-wanders {a test far from the others} -body {
    bbpd_tap::offset {1.0 3.0 9.0} {-2 1 4} 1.0
} -returnCodes error -match glob -result {*wanders*}

test offset-uneven {lists of unequal length} -body {
    bbpd_tap::offset {1.0 3.0} {-2 1 4}
} -returnCodes error -match glob -result {*differ in number*}

# STATISTICS
test stats-known {mean and sample sigma} -body {
    lmap value [bbpd_tap::stats {1 2 3 4}] { format %.4f $value }
} -result {2.5000 1.2910}

test stats-one {one value has no sigma} -body {
    bbpd_tap::stats {1.0}
} -returnCodes error -match glob -result {*two values*}

test stats-garbled {a word among the values} -body {
    bbpd_tap::stats {1.0 nan 2.0}
} -returnCodes error -match glob -result {*not a number*}

# ONE ARBITER TEST
test arbiter-known {b 5 ps after a, early high at the read} -body {
    lassign [bbpd_tap::test $arbiter a b early 0.9 0.5e-9 1.5e-9] skew decision
    list [format %.2f $skew] $decision
} -result {5.00 1}

test arbiter-swapped {a and b swapped give the opposite skew} -body {
    lassign [bbpd_tap::test $arbiter b a late 0.9 0.5e-9 1.5e-9] skew decision
    list [format %.2f $skew] $decision
} -result {-5.00 0}

test arbiter-read-early {the decision read before it is made} -body {
    lindex [bbpd_tap::test $arbiter a b early 0.9 0.5e-9 1.1e-9] 1
} -result 0

test arbiter-mid-level {a decision caught midway fails} -body {
    bbpd_tap::test $arbiter a b half 0.9 0.5e-9 2.1e-9
} -returnCodes error -match glob -result {*not a logic level*}

test arbiter-read-before-edge {an input rising after the read fails} -body {
    bbpd_tap::test $arbiter a b early 0.9 0.5e-9 1.01e-9
} -returnCodes error -match glob -result {*after the decision is read*}

test arbiter-missing-column {no decision trace} -body {
    bbpd_tap::test $arbiter a b decision 0.9 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {*no column*}

# TRUE/COMPLEMENT SKEW
test skew-known {complement 3 ps late on the rise and 2 ps early on the fall} -body {
    lmap value [bbpd_tap::edge_skews $buffer out outb 0.9 0.5e-9] { format %.2f $value }
} -result {3.00 -2.00}

test skew-other-edge {a complement edge 300 ps away is no skew of the same edge} -body {
    bbpd_tap::edge_skews $buffer out late 0.9 0.5e-9
} -returnCodes error -match glob -result {*not the same edge*}

test skew-no-edge {no edge after the given time} -body {
    bbpd_tap::edge_skews $buffer out outb 0.9 3.0e-9
} -returnCodes error -match glob -result {*no rise crossing*}

test table-garbled {a garbled table fails to load} -body {
    set path [file join $scratch garbled.txt]
    set chan [open $path w]
    puts $chan "time v(out) v(outb)\n0 0 1.8\n1e-12 0.1\n"
    close $chan
    delay_timing::load $path
} -returnCodes error -match glob -result {*garbled line*}

# BENCH INPUTS
# Each of these stops the bench before ngspice runs.
set bench [file join [file dirname [file normalize [info script]]] .. benches bbpd_tap_seeds.tcl]
proc write_file {name text} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts $chan $text
    close $chan
    return $path
}
set cells [write_file cells.spice [join [lmap cell {dly_ref dly_tapbuf bbpd retime_ff sampler clk_load ff_load} {
    format ".subckt %s a b\n.ends" $cell
}] \n]]
set mismatch [write_file mismatch.spice ".param MC_MM_SWITCH=1\n.param vdd=1.8"]
set nominal [write_file nominal.spice ".param MC_MM_SWITCH=0\n.param vdd=1.8"]

proc bench {args} {
    set status [catch {exec tclsh $::bench {*}$args 2>@1} output]
    return [list $status $output]
}

test bench-nominal-header {a header without mismatch fails} -body {
    bench $nominal $cells [file join $scratch run]
} -match glob -result {1 *does not switch mismatch on*}

test bench-missing-cell {cells without the bbpd fail} -body {
    bench $mismatch [write_file no_bbpd.spice ".subckt dly_ref a b\n.ends"] [file join $scratch run]
} -match glob -result {1 *defines no dly_tapbuf*}

test bench-missing-header {a header that is not there fails} -body {
    lindex [bench [file join $scratch none.spice] $cells [file join $scratch run]] 0
} -result 1

test bench-one-buffer {one buffer gives no sigma} -body {
    bench $mismatch $cells [file join $scratch run] --buffers 1
} -match glob -result {1 *--buffers must be at least 2*}

test bench-garbled-option {a count that is not a whole number} -body {
    bench $mismatch $cells [file join $scratch run] --arbiters 2.5
} -match glob -result {1 *not a whole number*}

cleanupTests
