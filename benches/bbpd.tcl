#!/usr/bin/env tclsh
# usage: tclsh benches/bbpd.tcl HEADER CELLS RUNDIR [--bracket "LOW HIGH" [--resolution PS]]
# With --bracket the bench bisects inside that skew range without the sweep and prints the flip point alone.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure delay_timing.tcl]

array set option {bracket "" resolution 0.25}
foreach {key value} [lrange $argv 3 end] {
    set key [string range $key 2 end]
    if {![info exists option($key)] || $value eq ""} {
        puts stderr "bbpd: unknown option or missing value: --$key"
        exit 2
    }
    set option($key) $value
}
set number {^[-+]?[0-9]+(\.[0-9]+)?$}
if {$option(bracket) ne ""} {
    lassign $option(bracket) low high
    if {[llength $option(bracket)] != 2 || ![regexp $number $low] || ![regexp $number $high] || $low >= $high} {
        puts stderr "bbpd: --bracket must be two skews in ps, the lower first"
        exit 2
    }
}
if {![regexp $number $option(resolution)] || $option(resolution) <= 0} {
    puts stderr "bbpd: --resolution must be a positive number of ps"
    exit 2
}
delay_timing::bench_setup bbpd [lrange $argv 0 2] {bbpd dly_tapbuf}

# Each test is a pair of strobe cycles: b leads by 100 ps to clear early, then a leads b by the skew under test.
set cycle 2000.0
set clear 100.0
set slope 40.0
set start 300.0
set runs 0

# DECK
proc pulse_points {edges} {
    global vdd slope cycle
    set points {0 0}
    foreach rise $edges {
        set fall [expr {$rise + $cycle / 2}]
        lappend points [format %.4fp $rise] 0 [format %.4fp [expr {$rise + $slope}]] $vdd \
            [format %.4fp $fall] $vdd [format %.4fp [expr {$fall + $slope}]] 0
    }
    return "pwl([join $points])"
}

# Returns a dict: decisions (early after each test), a and b rise times of each test, early table.
proc run_tests {name skews {step 0.5}} {
    global header cells rundir vdd half cycle clear start runs
    set edges_a {}
    set edges_b {}
    set checks {}
    set time $start
    foreach skew $skews {
        lappend edges_a [expr {$time + $clear}]
        lappend edges_b $time
        set time [expr {$time + $cycle}]
        lappend edges_a $time
        lappend edges_b [expr {$time + $skew}]
        lappend checks [expr {$time + 0.9 * $cycle}]
        set time [expr {$time + $cycle}]
    }
    set o {}
    lappend o "* bbpd flip point"
    lappend o ".include $header"
    lappend o ".include $cells"
    lappend o "vsupply vdd 0 {vdd}"
    lappend o ""
    lappend o "* EDGES"
    foreach side {a b} edges [list $edges_a $edges_b] {
        lappend o "v$side ${side}_source 0 [pulse_points $edges]"
        lappend o "r$side ${side}_source ${side}_in 100"
        lappend o "xbuffer_$side ${side}_in $side ${side}_complement vdd 0 dly_tapbuf"
        lappend o "ccomplement_$side ${side}_complement 0 5f \$ estimated unused output load"
    }
    lappend o ""
    lappend o "xdetector a b early vdd 0 bbpd"
    lappend o "* next stage: a logic flop input"
    lappend o "xnload early_load early 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    lappend o "xpload early_load early vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98"
    lappend o ""
    lappend o ".control"
    lappend o "set num_threads=1"
    lappend o "set wr_singlescale"
    lappend o "set wr_vecnames"
    lappend o "option numdgt=9"
    lappend o "tran ${step}p [format %.0fp [expr {$time + 200}]] 0 ${step}p"
    lappend o "wrdata $name.txt v(a) v(b) v(early)"
    lappend o "quit"
    lappend o ".endc"
    lappend o ".end"
    set deck [file join $rundir $name.spice]
    set chan [open $deck w]
    puts $chan [join $o \n]
    close $chan
    file delete -force [file join $rundir $name.txt]
    set status [catch {
        cd $rundir
        exec ngspice -b $deck -o [file join $rundir $name.log] 2>@1
    }]
    incr runs
    set log [slurp [file join $rundir $name.log]]
    if {$status || [regexp -nocase -line {^(error|.*aborted|.*singular matrix|.*timestep too small)} $log]} {
        error "ngspice failed on $deck, see $name.log"
    }
    set table [delay_timing::load [file join $rundir $name.txt]]

    set decisions {}
    set a_times {}
    set b_times {}
    set index 0
    foreach skew $skews check $checks {
        # the test edge of pair k is the rising edge 2k, counted from 1
        set n [expr {2 * [incr index]}]
        lappend a_times [delay_timing::nth $table a $half rise $n]
        lappend b_times [delay_timing::nth $table b $half rise $n]
        lappend decisions [expr {[delay_timing::value_at $table early [expr {$check * 1e-12}]] > $half ? 1 : 0}]
        set cleared [delay_timing::value_at $table early [expr {($check - $cycle) * 1e-12}]]
        if {$cleared > $half} {
            error "early did not clear before the test at skew $skew"
        }
    }
    return [dict create decisions $decisions a $a_times b $b_times table $table]
}

proc decide {skew {step 0.5}} {
    global runs
    set result [run_tests bisect$runs [list $skew] $step]
    return [lindex [dict get $result decisions] 0]
}

# BISECTION ALONE
# Both ends of the bracket are simulated first, so a bracket without the flip fails. The step is kept
# off the 1 ps grid of the edges, because a step that lands on a breakpoint stopped ngspice there.
# The decision proc is global, so the lambda reaches it from any namespace.
if {$option(bracket) ne ""} {
    if {[catch {delay_timing::bisect {apply {skew {decide $skew 0.97}}} {*}$option(bracket) $option(resolution)} flip]} {
        puts stderr "bbpd: $flip"
        exit 1
    }
    puts [format "flip_ps = %.2f" $flip]
    puts "bisection_runs = $runs"
    exit 0
}

# SWEEP
set failed 0
set sweep {}
for {set skew -20} {$skew <= 20} {incr skew 2} { lappend sweep $skew }
set result [run_tests sweep $sweep 1]
set pairs {}
foreach skew $sweep decision [dict get $result decisions] a [dict get $result a] b [dict get $result b] {
    lappend pairs [list $skew $decision]
    lappend path_skew [expr {($b - $a) * 1e12 - $skew}]
}
puts stderr "sweep: $pairs"
if {[lindex $pairs 0 1] != 0 || [lindex $pairs end 1] != 1} {
    puts stderr "bbpd: early is not 0 with b first and 1 with a first over the sweep"
    set failed 1
}

# FLIP POINT
if {[catch {delay_timing::bracket $pairs} bracket]} {
    puts stderr "bbpd: $bracket"
    exit 1
}
set flip [delay_timing::bisect decide {*}$bracket 0.25]
puts [format "flip_ps = %.2f" $flip]
puts [format "path_skew_ps = %.2f" [tcl::mathfunc::max {*}[lmap x $path_skew {expr {abs($x)}}]]]

# RESOLVE TIME
# From a's crossing to early's, with a leading by 1 ps and by 0.1 ps beyond the flip point. The two give
# the latch's regeneration time constant, which sets how much of the time to the decision flop's clock a
# near-tie needs.
set resolves {}
foreach {name offset} {1ps 1.0 0p1ps 0.1} {
    set skew [expr {$flip + $offset}]
    set result [run_tests resolve_$name [list $skew] 0.47]
    if {[lindex [dict get $result decisions] 0] != 1} {
        puts stderr "bbpd: a leading by $offset ps past the flip did not give early"
        set failed 1
        continue
    }
    set table [dict get $result table]
    set a_time [lindex [dict get $result a] 0]
    set early_time [delay_timing::first_after $table early $half rise $a_time]
    dict set resolves $name [expr {($early_time - $a_time) * 1e12}]
    puts [format "resolve_%s_ps = %.2f" $name [dict get $resolves $name]]
}
if {[dict size $resolves] == 2} {
    puts [format "regeneration_tau_ps = %.2f" [expr {([dict get $resolves 0p1ps] - [dict get $resolves 1ps]) / log(10)}]]
}
exit $failed
