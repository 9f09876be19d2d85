package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. measure waves.tcl]
set scratch [makeDirectory waves_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected {tolerance 1e-15}} {
    expr {abs($value - $expected) <= $tolerance}
}

# TRAPEZOID
# Rises from 0 to 1.8 V between 1 and 2 ns, falls back between 3 and 4 ns.
set times {0 1e-9 2e-9 3e-9 4e-9}
set values {0 0 1.8 1.8 0}

# CROSSINGS
test crossing-rise {mid-level rise halfway up the edge} -body {
    near [waves::crossing $times $values 0.9 rise] 1.5e-9
} -result 1

test crossing-fall {mid-level fall is the falling edge, not the rising one} -body {
    near [waves::crossing $times $values 0.9 fall] 3.5e-9
} -result 1

test crossing-quarter {a quarter level moves each edge by a quarter of its width} -body {
    lmap t [waves::crossings $times $values 0.45 both] {format %.3e $t}
} -result {1.250e-09 3.750e-09}

test crossing-start {edges before the start are skipped} -body {
    list [lmap t [waves::crossings $times $values 0.9 both 2e-9] {format %.3e $t}] \
        [waves::crossings $times $values 0.9 rise 1.6e-9]
} -result {3.500e-09 {}}

test crossing-on-start {an edge exactly on the start is kept} -body {
    waves::crossings {0 1 2 3} {0 1 2 3} 1 rise 1
} -result 1

test crossing-none {no edge after the start is an error} -body {
    waves::crossing $times $values 0.9 rise 2e-9
} -returnCodes error -match glob -result {no rise crossing of 0.9 after 2e-9}

test crossing-direction {an unknown direction is an error} -body {
    waves::crossings $times $values 0.9 up
} -returnCodes error -match glob -result {direction must be rise, fall or both*}

test crossing-unequal {lists of different length are an error} -body {
    waves::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*must be equal*}

test transitions-sense {each crossing carries its direction} -body {
    lmap pair [waves::transitions $times $values 0.9] {lindex $pair 1}
} -result {1 -1}

test transitions-touch {a sample that touches the level and turns back is one crossing} -body {
    lmap pair [waves::transitions {0 1 2 3} {0 0.9 0 1.8} 0.9] {list [lindex $pair 0] [lindex $pair 1]}
} -result {{1.0 1} {2.5 1}}

# VALUES
test value-edge {interpolated level on the rising edge} -body {
    near [waves::value_at $times $values 1.25e-9] 0.45 1e-12
} -result 1

test value-sample {a time on a sample returns that sample} -body {
    list [waves::value_at $times $values 3e-9] [waves::value_at $times $values 1e-9]
} -result {1.8 0.0}

test value-outside {a time beyond the record is an error} -body {
    waves::value_at $times $values 5e-9
} -returnCodes error -match glob -result {*outside the waveform}

test average-whole {mean of the trapezoid over its record} -body {
    near [waves::average $times $values 0 4e-9] 0.9 1e-12
} -result 1

test average-window {window cutting the rising edge and the top} -body {
    near [waves::average $times $values 1.5e-9 2.5e-9] 1.575 1e-12
} -result 1

test average-empty {an empty window is an error} -body {
    waves::average $times $values 2e-9 2e-9
} -returnCodes error -match glob -result {empty averaging window}

test average-outside {a window past the record is an error} -body {
    waves::average $times $values 1e-9 5e-9
} -returnCodes error -match glob -result {*outside the waveform}

# TABLES
set good [write_file good.dat " time            V(clk)          i(vdd)         \n 0.00000000e+00  1.00000000e-01 -1.0e-03 \n 1.00000000e-12  2.00000000e-01 -2.0e-03 \n 2.00000000e-12  3.00000000e-01 -3.0e-03 \n"]

test table-names {columns by lower-case name with v() removed} -body {
    set wave [waves::read_table $good]
    list [dict keys $wave] [waves::column $wave CLK] [waves::column $wave i(vdd)]
} -result {{time clk i(vdd)} {1.00000000e-01 2.00000000e-01 3.00000000e-01} {-1.0e-03 -2.0e-03 -3.0e-03}}

test table-no-header {a file without wr_vecnames takes the given names} -body {
    set path [write_file bare.dat " 0.0e+00  0.5\n 1.0e-12  0.6\n"]
    dict get [waves::read_table $path {time pad}] pad
} -result {0.5 0.6}

test table-sweep {the scale of a DC sweep is keyed time as well} -body {
    set path [write_file sweep.dat " v-sweep v(clk)\n 0.56 0.1\n 0.57 0.2\n"]
    dict keys [waves::read_table $path]
} -result {time clk}

test table-missing-column {an absent column is an error} -body {
    waves::column [waves::read_table $good] q
} -returnCodes error -match glob -result {waveform has no column 'q'*}

test rows-complex {rows keep repeated names for an AC table} -body {
    set path [write_file ac.dat " frequency gain gain\n 1e6 1.2 -0.01\n"]
    waves::rows $path
} -result {{frequency gain gain} {{1e6 1.2 -0.01}}}

# BROKEN FILES
test missing-file {a file that was never written} -body {
    waves::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {missing data file*}

test empty-file {an empty file} -body {
    waves::read_table [write_file empty.dat ""]
} -returnCodes error -match glob -result {no waveform data*}

test one-row {a single sample is not a waveform} -body {
    waves::read_table [write_file single.dat "time v(a)\n0 0.1\n"]
} -returnCodes error -match glob -result {*fewer than two rows}

test garbled-number {a field that is not a number} -body {
    waves::read_table [write_file garbled.dat "time v(a)\n0 0\n1e-12 0.5\n2e-12 x.3\n"]
} -returnCodes error -match glob -result {non-numeric field 'x.3' in line 4*}

test nan-value {nan from a failed expression} -body {
    waves::read_table [write_file nan.dat "time v(a)\n0 0\n1e-12 nan\n"]
} -returnCodes error -match glob -result {non-numeric field 'nan'*}

test inf-value {inf is refused as well} -body {
    waves::read_table [write_file inf.dat "time v(a)\n0 0\n1e-12 -inf\n"]
} -returnCodes error -match glob -result {non-numeric field '-inf'*}

test short-row {a row cut short} -body {
    waves::read_table [write_file short.dat "time v(a) v(b)\n0 0 0\n1e-12 0.5\n2e-12 1 1\n"]
} -returnCodes error -match glob -result {garbled line 3*expected 3 fields, found 2}

test short-row-bare {a row cut short without a header} -body {
    waves::read_table [write_file short_bare.dat "0 0 0\n1e-12 0.5\n"] {time a b}
} -returnCodes error -match glob -result {garbled line 2*expected 3 fields, found 2}

test time-backwards {time that steps back} -body {
    waves::read_table [write_file backwards.dat "time v(a)\n0 0\n2e-12 0.5\n1e-12 1\n"]
} -returnCodes error -match glob -result {*line 4: time does not increase}

test time-repeated {a repeated time point} -body {
    waves::read_table [write_file repeated.dat "time v(a)\n0 0\n1e-12 0.5\n1e-12 1\n"]
} -returnCodes error -match glob -result {*line 4: time does not increase}

test no-header {a table without its names} -body {
    waves::read_table [write_file headless.dat "0 0\n1e-12 0.5\n2e-12 1\n"]
} -returnCodes error -match glob -result {*header*}

test twice-named {a column name that appears twice} -body {
    waves::read_table [write_file twice.dat "time v(a) a\n0 0 0\n1e-12 1 1\n"]
} -returnCodes error -match glob -result {*appears twice}

set failed $tcltest::numTests(Failed)
removeDirectory waves_scratch
# LOGIC LEVELS
test logic-levels {above 80 % reads 1 and below 20 % reads 0, on the supply given} -body {
    list [waves::logic_level 1.45 1.8 out] [waves::logic_level 0.35 1.8 out] \
        [catch {waves::logic_level 1.45 1.89 out}] [catch {waves::logic_level 0.35 1.71 out}]
} -result {1 0 1 1}

test logic-midlevel {a level between fails and names the output} -body {
    waves::logic_level 0.9 1.8 early
} -returnCodes error -match glob -result {early is 0.900 V, not a logic level}

cleanupTests
exit [expr {$failed > 0}]
