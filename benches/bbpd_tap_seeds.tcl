#!/usr/bin/env tclsh
# usage: tclsh benches/bbpd_tap_seeds.tcl HEADER CELLS RUNDIR [--arbiters N] [--buffers M] [--range PS] [--fine N]
# HEADER must switch mismatch on (tclsh benches/header.tcl CORNER mismatch, or a seeded copy of it).
# The kit draws mismatch for every instance on its own, so one deck holds all the samples of a figure:
# N pairs of lock and duty arbiters, and M loaded tap buffers.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure bbpd_tap.tcl]

array set option {arbiters 5 buffers 12 range 6 fine 4}
foreach {key value} [lrange $argv 3 end] {
    set key [string range $key 2 end]
    if {![info exists option($key)] || ![string is integer -strict $value]} {
        puts stderr "bbpd_tap_seeds: unknown option or a value that is not a whole number: --$key $value"
        exit 2
    }
    set option($key) $value
}
if {$option(arbiters) < 1 || $option(buffers) < 2 || $option(range) < 1 || $option(fine) < 1} {
    puts stderr "bbpd_tap_seeds: --buffers must be at least 2 for a sigma, and the other counts and the range positive"
    exit 2
}
delay_timing::bench_setup bbpd_tap_seeds [lrange $argv 0 2] {dly_ref dly_tapbuf bbpd retime_ff sampler clk_load ff_load}
if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} [slurp $header]]} {
    puts stderr "bbpd_tap_seeds: $header does not switch mismatch on"
    exit 1
}

# Each test is one strobe cycle. a rises first and b follows by the lock skew; b falls first and a
# follows by the duty skew. The lock arbiter reads tap against ref on the rises and the duty arbiter
# refb against tapb on the falls, so both see their skew grow from test to test, and the test that
# flips a decision starts from a cleared arbiter, as in the bbpd bench. The coarse sweep clears on its
# first test and the fine sweep on a test at -20 ps.
set period 2000.0
set start 400.0
set slope 40.0
set clear -20.0
set coarse_step 3.0

# KLU with trtol=1 and a 20 ps largest step gave the same decisions as 0.47 ps steps on every test
# of a 0.5 ps sweep, with pin skews within 0.3 ps; the default trtol did not.
set solver ".option klu bypass=1 trtol=1"

# DECK
proc source_points {lock_skews duty_skews side} {
    global vdd period start slope
    set points {0 0}
    set time $start
    foreach lock $lock_skews duty $duty_skews {
        set rise [expr {$side eq "a" ? $time : $time + $lock}]
        set fall [expr {$time + $period / 2 + ($side eq "a" ? $duty : 0.0)}]
        foreach {at level} [list $rise 0 [expr {$rise + $slope}] $vdd $fall $vdd [expr {$fall + $slope}] 0] {
            lappend points [format %.4fp $at] $level
        }
        set time [expr {$time + $period}]
    }
    return "pwl([join $points])"
}

proc deck_head {title} {
    global header cells
    return [list "* $title" ".include $header" ".include $cells" "vsupply vdd 0 {vdd}"]
}

proc deck_tail {data vectors stop} {
    return [list "" $::solver ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=12" "tran 10p [format %.0fp $stop] 0 20p" "wrdata $data [join $vectors]" "rusage all" \
        "quit" ".endc" ".end"]
}

# tests: for each arbiter pair a list {lock_skews duty_skews}, one skew a test.
proc arbiter_deck {data tests} {
    global period start
    set count [llength [lindex $tests 0 0]]
    set o [deck_head "bbpd flip points under mismatch"]
    lappend o "vlow low 0 0"
    set vectors {}
    set k 0
    foreach instance $tests {
        incr k
        lassign $instance lock duty
        lappend o "" "* ARBITERS $k"
        lappend o "* tap stands for tap3 and ref for the reference, each from its own tap buffer"
        foreach side {a b} out [list tap$k ref$k] outb [list tapb$k refb$k] {
            lappend o "v$side$k source_$side$k 0 [source_points $lock $duty $side]"
            lappend o "xr$side$k source_$side$k in_$side$k sky130_fd_pr__res_generic_po w=2 l=1.6"
            lappend o "xdriver_$side$k in_$side$k $out $outb vdd 0 dly_tapbuf"
            lappend o "cw$out $out 0 3f \$ estimated wire load, 20 um to the arbiter"
            lappend o "cw$outb $outb 0 3f \$ as cw$out"
        }
        lappend o "xlock$k tap$k ref$k early$k vdd 0 bbpd"
        lappend o "xduty$k refb$k tapb$k late$k vdd 0 bbpd"
        lappend o "* decision flops, their clock held low so the master follows the decision"
        foreach net [list early$k late$k] {
            lappend o "xflop_$net $net low q_$net vdd 0 retime_ff"
            lappend o "cw$net $net 0 15f \$ estimated wire load, 100 um to the decision flop, as in the lane"
        }
        lappend vectors v(tap$k) v(ref$k) v(tapb$k) v(refb$k) v(early$k) v(late$k)
    }
    return [concat $o [deck_tail $data $vectors [expr {$start + ($count + 0.5) * $period}]]]
}

# Two strobe cycles, read on the second. The buffers' outputs follow the input by about 480 ps at
# ss_hot, so a read from three quarters of the first cycle caught one buffer's complement before that
# cycle's fall and its true output after it.
proc buffer_deck {data buffers} {
    global period start vdd slope
    set o [deck_head "tap buffer true/complement skew under mismatch"]
    lappend o "* Each buffer stands for tap0, a tap buffer behind the line's input stage, with eight slices on both outputs."
    set points {0 0}
    foreach cycle {0 1} {
        set rise [expr {$start + $cycle * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend points [format %.4fp $rise] 0 [format %.4fp [expr {$rise + $slope}]] $vdd \
            [format %.4fp $fall] $vdd [format %.4fp [expr {$fall + $slope}]] 0
    }
    lappend o "vtap tap_source 0 pwl([join $points])"
    lappend o "vinp inp_source 0 0.66"
    lappend o "vinn inn_source 0 0.64"
    lappend o "xrinp inp_source inp sky130_fd_pr__res_generic_po w=1 l=10"
    lappend o "xrinn inn_source inn sky130_fd_pr__res_generic_po w=1 l=10"
    set vectors {}
    for {set m 1} {$m <= $buffers} {incr m} {
        lappend o "" "* BUFFER $m"
        lappend o "xrtap$m tap_source tap_in$m sky130_fd_pr__res_generic_po w=2 l=1.6"
        lappend o "xbuffer$m tap_in$m true$m complement$m vdd 0 dly_ref"
        foreach net [list true$m complement$m] {
            lappend o "xsampler_$net inp inn $net q_$net qb_$net vdd 0 sampler"
            lappend o "xclk_load_$net $net vdd 0 clk_load"
            lappend o "xflops_$net $net vdd 0 ff_load pins=91"
            lappend o "cw$net $net 0 30f \$ estimated wire load, tap across eight slices, as in the lane"
        }
        lappend vectors v(true$m) v(complement$m)
    }
    return [concat $o [deck_tail $data $vectors [expr {$start + 2.5 * $period}]]]
}

proc simulate {name lines} {
    global rundir
    set deck [file join $rundir $name.spice]
    set data [file join $rundir $name.txt]
    regsub -all {@DATA@} [join $lines \n] $data text
    set chan [open $deck w]
    puts $chan $text
    close $chan
    file delete -force $data
    set status [catch {
        cd $rundir
        exec ngspice -b $deck -o [file join $rundir $name.log] 2>@1
    }]
    set log [slurp [file join $rundir $name.log]]
    if {$status || [regexp -nocase -line {^(error|.*aborted|.*singular matrix|.*timestep too small)} $log]} {
        error "ngspice failed on $deck, see $name.log"
    }
    return [delay_timing::load $data]
}

# Per arbiter pair {lock duty}, each a list of {source_skew pin_skew decision}, one a test.
proc read_tests {table tests} {
    global period start half
    set result {}
    set k 0
    foreach instance $tests {
        incr k
        set pair {}
        foreach arbiter {lock duty} skews $instance a [list tap$k refb$k] b [list ref$k tapb$k] \
                decision [list early$k late$k] shift {0 0.5} {
            set found {}
            set j 0
            foreach skew $skews {
                set edge [expr {($start + ($j + $shift) * $period) * 1e-12}]
                lassign [bbpd_tap::test $table $a $b $decision $half [expr {$edge - $period / 4 * 1e-12}] \
                    [expr {$edge + 0.9 * $period * 1e-12}]] pin bit
                lappend found [list $skew $pin $bit]
                incr j
            }
            lappend pair $found
        }
        lappend result $pair
    }
    return $result
}

proc fail {message} {
    puts stderr "bbpd_tap_seeds: $message"
    exit 1
}

# COARSE RUN
set coarse {}
for {set skew [expr {-$option(range)}]} {$skew <= $option(range)} {set skew [expr {$skew + $coarse_step}]} {
    lappend coarse $skew
}
set tests [lrepeat $option(arbiters) [list $coarse $coarse]]
if {[catch {read_tests [simulate coarse [arbiter_deck @DATA@ $tests]] $tests} first]} {
    fail "coarse run: $first"
}

# FINE RUN
# Each arbiter's bracket of source skews from the coarse run is split again.
set fine_tests {}
set k 0
foreach instance $first {
    incr k
    set pair {}
    foreach arbiter {lock duty} found $instance {
        if {[catch {bbpd_tap::bracket [lmap test $found {lreplace $test 1 1}]} bracket]} {
            fail "$arbiter arbiter $k between source skews [expr {-$option(range)}] and $option(range) ps: $bracket"
        }
        lappend pair [concat $clear [bbpd_tap::fine_skews $bracket $option(fine)]]
    }
    lappend fine_tests $pair
}
if {[catch {read_tests [simulate fine [arbiter_deck @DATA@ $fine_tests]] $fine_tests} second]} {
    fail "fine run: $second"
}

# FLIP POINTS
# A flip is found on source skews, which the simulator holds exactly, and moved to the pins by the
# drivers' offset averaged over every test, since a crossing read from the table carries up to 0.3 ps
# of step error. The two runs must agree on that offset within 0.5 ps, or they drew different
# mismatch; the drivers' offsets spread over several ps.
set flips {lock {} duty {}}
set k 0
foreach early $first late $second {
    incr k
    foreach arbiter {lock duty} coarse_found $early fine_found $late {
        set offsets {}
        foreach found [list $coarse_found $fine_found] {
            if {[catch {bbpd_tap::offset [lmap t $found {lindex $t 1}] [lmap t $found {lindex $t 0}] 1.0} offset]} {
                fail "$arbiter arbiter $k: $offset"
            }
            lappend offsets $offset
        }
        lassign $offsets coarse_offset fine_offset
        if {abs($fine_offset - $coarse_offset) > 0.5} {
            fail [format "%s arbiter %d: driver offsets %.2f and %.2f ps in the two runs, so they drew different mismatch" \
                $arbiter $k $coarse_offset $fine_offset]
        }
        set all [concat $coarse_found $fine_found]
        if {[catch {bbpd_tap::flip [lmap test $all {lreplace $test 1 1}]} flip]} {
            fail "$arbiter arbiter $k: $flip"
        }
        set flip [expr {$flip + ($coarse_offset * [llength $coarse_found] + $fine_offset * [llength $fine_found]) / [llength $all]}]
        dict lappend flips $arbiter $flip
        puts [format "%s_flip_ps_%d = %.3f" $arbiter $k $flip]
    }
}

# LOADED BUFFERS
set skews {rise {} fall {}}
if {[catch {
    set table [simulate buffers [buffer_deck @DATA@ $option(buffers)]]
    for {set m 1} {$m <= $option(buffers)} {incr m} {
        lassign [bbpd_tap::edge_skews $table true$m complement$m $half [expr {($start + $period) * 1e-12}]] rise fall
        dict lappend skews rise $rise
        dict lappend skews fall $fall
        puts [format "rise_skew_ps_%d = %.3f" $m $rise]
        puts [format "fall_skew_ps_%d = %.3f" $m $fall]
    }
} message]} {
    fail "buffer run: $message"
}

# SUMMARY
# The lock and duty arbiters are the same cell, so their flips are one sample of 2N.
puts "arbiters = $option(arbiters)"
puts "buffers = $option(buffers)"
foreach {name values} [list flip [concat [dict get $flips lock] [dict get $flips duty]] \
        rise_skew [dict get $skews rise] fall_skew [dict get $skews fall]] {
    lassign [bbpd_tap::stats $values] mean sigma
    puts [format "%s_mean_ps = %.3f" $name $mean]
    puts [format "%s_sigma_ps = %.3f" $name $sigma]
}
