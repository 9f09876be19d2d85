package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches edges.tcl]
set scratch [makeDirectory edges_scratch]

# SYNTHETIC CLOCKS
# 2 ns trapezoids whose duty differs from pin to pin, so spacings taken on falling edges come out wrong.
proc clock_level {t first period duty edge} {
    set phase [expr {fmod($t - $first + 10 * $period, $period)}]
    set high [expr {$duty * $period}]
    if {$phase < $edge} {
        return [expr {1.8 * $phase / $edge}]
    } elseif {$phase < $high} {
        return 1.8
    } elseif {$phase < $high + $edge} {
        return [expr {1.8 * (1 - ($phase - $high) / $edge)}]
    }
    return 0.0
}

proc write_clocks {path names firsts {inverted {}} {stops {}}} {
    set f [open $path w]
    puts $f "time [join [lmap name $names {string cat v( $name )}]]"
    for {set t 0.0} {$t <= 12e-9} {set t [expr {$t + 7e-12}]} {
        set row [list [format %.7e $t]]
        foreach name $names first $firsts duty {0.40 0.46 0.52 0.43 0.49 0.55} {
            set v [clock_level $t $first 2e-9 $duty 40e-12]
            if {[dict exists $stops $name] && $t > [dict get $stops $name]} {
                set v 0.0
            }
            if {$name in $inverted} {
                set v [expr {1.8 - $v}]
            }
            lappend row [format %.7e $v]
        }
        puts $f [join $row]
    }
    close $f
}

proc firsts_from {spacings} {
    set t 1.0e-9
    set result {}
    foreach s [lrange $spacings 0 end-1] {
        lappend result $t
        set t [expr {$t + $s * 1e-12}]
    }
    return [linsert $result end $t]
}

proc measure {path} {
    set wave [edges::read_wrdata $path]
    set clocks {tap0 tap1 tap2 tap0b tap1b tap2b}
    return [lmap s [edges::spacings $wave $clocks 0.9 1.5e-9 4] {format %.1f [expr {$s * 1e12}]}]
}

set clocks {tap0 tap1 tap2 tap0b tap1b tap2b}
set forward {300 360 330 350 320 340}
set backward {340 320 350 330 360 300}
write_clocks [file join $scratch forward.txt] $clocks [firsts_from $forward]
write_clocks [file join $scratch backward.txt] $clocks [firsts_from $backward]

# KNOWN SPACINGS
test spacing-forward {six unequal spacings come back in order} -body {
    measure [file join $scratch forward.txt]
} -result {300.0 360.0 330.0 350.0 320.0 340.0}

test spacing-backward {the same values in the opposite order} -body {
    measure [file join $scratch backward.txt]
} -result {340.0 320.0 350.0 330.0 360.0 300.0}

test cycle-spacings {every cycle gives its own six spacings} -body {
    set wave [edges::read_wrdata [file join $scratch backward.txt]]
    set cycles [edges::cycle_spacings $wave $clocks 0.9 1.5e-9 3]
    list [llength $cycles] [lmap s [lindex $cycles 2] {format %.1f [expr {$s * 1e12}]}]
} -result {3 {340.0 320.0 350.0 330.0 360.0 300.0}}

test extremes-forward {worst values where the smallest comes first} -body {
    edges::extremes [measure [file join $scratch forward.txt]]
} -result {300.0 360.0}

test extremes-backward {worst values where the smallest comes last} -body {
    edges::extremes [measure [file join $scratch backward.txt]]
} -result {300.0 360.0}

test crossing-fall {a falling crossing sits the high time after the rise} -body {
    set wave [edges::read_wrdata [file join $scratch forward.txt]]
    set rise [lindex [edges::crossings $wave tap1 0.9 rise] 0]
    set fall [lindex [edges::crossings $wave tap1 0.9 fall $rise] 0]
    format %.1f [expr {($fall - $rise) * 1e12}]
} -result 920.0

# BROKEN ORDER
test swapped-pins {tap2 rising ahead of tap1 is refused} -body {
    set path [file join $scratch swapped.txt]
    write_clocks $path {tap0 tap2 tap1 tap0b tap1b tap2b} [firsts_from $forward]
    measure $path
} -returnCodes error -match glob -result {*before the pin ahead*}

test inverted-pin {a complement tap wired inverted is refused} -body {
    set path [file join $scratch inverted.txt]
    write_clocks $path $clocks [firsts_from $forward] tap1b
    measure $path
} -returnCodes error -match glob -result {*before the pin ahead*}

test missing-edge {a clock that stops is refused} -body {
    set path [file join $scratch stopped.txt]
    write_clocks $path $clocks [firsts_from $forward] {} {tap2 6e-9}
    measure $path
} -returnCodes error -match glob -result {tap2 rises 0 times*}

test too-few-cycles {a short waveform is refused} -body {
    set wave [edges::read_wrdata [file join $scratch forward.txt]]
    edges::spacings $wave $clocks 0.9 1.5e-9 6
} -returnCodes error -match glob -result {*need 7}

# DECISIONS
test decisions-levels {a held output is read at each clock rise} -body {
    set path [file join $scratch early.txt]
    set f [open $path w]
    puts $f "time v(clk) v(early)"
    foreach {t c e} {0 0 1.8  1e-9 0 1.8  1.1e-9 1.8 1.8  2e-9 1.8 0  3e-9 0 0  3.1e-9 1.8 0  4e-9 1.8 1.8} {
        puts $f "$t $c $e"
    }
    close $f
    edges::decisions [edges::read_wrdata $path] clk early 1.8
} -result {1 0}

test decisions-midlevel {an output caught between levels is refused} -body {
    set path [file join $scratch early_mid.txt]
    set f [open $path w]
    puts $f "time v(clk) v(early)\n0 0 0.9\n1e-9 0 0.9\n1.1e-9 1.8 0.9"
    close $f
    edges::decisions [edges::read_wrdata $path] clk early 1.8
} -returnCodes error -match glob -result {early is 0.900 V*}

# BAD FILES
test missing-file {a waveform that was never written} -body {
    edges::read_wrdata [file join $scratch none.txt]
} -returnCodes error -match glob -result {missing data file*}

test garbled-number {a value that is not a number} -body {
    set path [file join $scratch garbled.txt]
    set f [open $path w]
    puts $f "time v(tap0)\n0 0\n1e-12 0.5\n2e-12 x.3\n3e-12 1"
    close $f
    edges::read_wrdata $path
} -returnCodes error -match glob -result {non-numeric field 'x.3'*}

test garbled-row {a row cut short} -body {
    set path [file join $scratch short.txt]
    set f [open $path w]
    puts $f "time v(tap0) v(tap1)\n0 0 0\n1e-12 0.5\n2e-12 1 1"
    close $f
    edges::read_wrdata $path
} -returnCodes error -match glob -result {garbled line 3*expected 3 fields, found 2}

test no-header {a table without its names} -body {
    set path [file join $scratch bare.txt]
    set f [open $path w]
    puts $f "0 0\n1e-12 0.5\n2e-12 1"
    close $f
    edges::read_wrdata $path
} -returnCodes error -match glob -result {*header*}

test time-backwards {time that steps back} -body {
    set path [file join $scratch backwards.txt]
    set f [open $path w]
    puts $f "time v(tap0)\n0 0\n2e-12 0.5\n1e-12 1"
    close $f
    edges::read_wrdata $path
} -returnCodes error -match glob -result {*time does not increase}

test missing-column {a pin that was not written} -body {
    set wave [edges::read_wrdata [file join $scratch forward.txt]]
    edges::crossings $wave tap3 0.9 rise
} -returnCodes error -match glob -result {waveform has no column 'tap3'*}

set failed $tcltest::numTests(Failed)
removeDirectory edges_scratch
cleanupTests
exit [expr {$failed > 0}]
