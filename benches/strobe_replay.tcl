#!/usr/bin/env tclsh
# usage: tclsh benches/strobe_replay.tcl --run DIR [--toggling T] [--variant asis|cm_held]
#
# Replays the pads, open and close of the first read of a strobe-burst run (benches/strobe_burst.tcl, its DIR with deck.spice
# and wave.txt) into strobe_rx with dly_line, dly_ref and both arbiters, from ideal sources, to tell which
# input the receiver's own share of the high time follows. asis replays the pads as recorded. cm_held
# keeps the pads' differential as recorded and holds their common mode at its value on the last data
# cycle: the slow common mode (a 2 ns running mean, one strobe cycle) is taken out of
# both legs and that value put back, so a receiver share that follows the pads' common-mode step from
# Hi-Z goes, and one that follows the differential stays. The tap loads of the byte are left out, since
# the line buffers the taps from clk.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure strobe_burst.tcl]
source [file join $here edges.tcl]

array set opt {run "" toggling 4 variant asis}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)] || $value eq ""} { puts stderr "strobe_replay: unknown option or missing value --$key"; exit 2 }
    set opt($key) $value
}
proc fail {message} { puts stderr "strobe_replay: $message"; exit 1 }
if {$opt(variant) ni {asis cm_held}} { fail "--variant is asis or cm_held" }
set run [file normalize $opt(run)]
foreach name {deck.spice wave.txt} {
    if {![file readable $run/$name]} { fail "no $run/$name" }
}
set toggling $opt(toggling)
set data_cycles 8

# includes and codes of the run
set deck [read [set fd [open $run/deck.spice]]][close $fd]
set kept {}
foreach line [split $deck \n] {
    if {[regexp {^\.include } $line] || [regexp {^xr(t|d)[0-9] } $line] || [regexp {^v(low|high) } $line]} {
        lappend kept $line
    }
}
if {![regexp -line {^\* strobe path in burst framing.*} $deck]} { fail "$run/deck.spice is no strobe-burst deck" }

# the first read's pads leave Hi-Z at the enable source's first rise
if {![regexp -line {^venable enable_source 0 pwl\( 0 0 ([0-9.]+)n 0 ([0-9.]+)n } $deck -> e0 e1]} {
    fail "no enable source in $run/deck.spice"
}
set from [expr {(($e0 + $e1) / 2 + 2.0) * 1e-9}]

set wave [waves::read_table $run/wave.txt]
set times [waves::column $wave time]
set t [waves::column $wave dqs_t]
set c [waves::column $wave dqs_c]
set vdd [lindex [waves::column $wave vdd] end]

# The first read only (it starts from the DC state in Hi-Z), to 4 ns after its last pad rise, on a uniform
# 10 ps grid: every PWL corner is a breakpoint, so a finer grid or all three reads cost far more than the run.
set step 10e-12
set all_rises [waves::crossings $times [lmap a $t b $c {expr {$a - $b}}] 0.0 rise $from]
set end ""
foreach a [lrange $all_rises 0 end-1] b [lrange $all_rises 1 end] {
    if {$b - $a > 10e-9} { set end [expr {$a + 4e-9}]; break }
}
if {$end eq ""} { set end [expr {[lindex $all_rises end] + 4e-9}] }
set grid {}
for {set x 0.0} {$x <= $end} {set x [expr {$x + $step}]} { lappend grid $x }
proc resample {times values grid} {
    set out {}
    set i 0
    set n [llength $times]
    foreach x $grid {
        while {$i < $n - 2 && [lindex $times $i+1] < $x} { incr i }
        set t0 [lindex $times $i]; set t1 [lindex $times $i+1]
        set v0 [lindex $values $i]; set v1 [lindex $values $i+1]
        lappend out [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
    }
    return $out
}
set tg [resample $times $t $grid]
set cg [resample $times $c $grid]
set open [resample $times [waves::column $wave open] $grid]
set close [resample $times [waves::column $wave close] $grid]

if {$opt(variant) eq "cm_held"} {
    # running mean of the common mode over one strobe cycle (200 samples)
    set width 200
    set cm [lmap a $tg b $cg {expr {($a + $b) / 2}}]
    set sum 0.0
    set slow {}
    set n [llength $cm]
    for {set i 0} {$i < $n} {incr i} {
        set sum [expr {$sum + [lindex $cm $i]}]
        if {$i >= $width} { set sum [expr {$sum - [lindex $cm $i-$width]}] }
        lappend slow [expr {$sum / min($i + 1, $width)}]
    }
    # centre the window on each sample
    set half [expr {$width / 2}]
    set slow [concat [lrange $slow $half end] [lrepeat $half [lindex $slow end]]]
    # the value held: the slow common mode in the middle of the last read's last data cycle, which the
    # last pad rise of the run (the last postamble cycle, five cycles later) places
    set last_rise [lindex [waves::crossings $grid [lmap a $tg b $cg {expr {$a - $b}}] 0.0 rise] end]
    set held [lindex $slow [expr {round(($last_rise - 5 * 2e-9 + 1e-9) / $step)}]]
    set tg [lmap a $tg s $slow {expr {$a - $s + $held}}]
    set cg [lmap b $cg s $slow {expr {$b - $s + $held}}]
}

proc pwl {grid values} {
    set text "pwl("
    set lines {}
    set last ""
    set n [llength $grid]
    set i 0
    foreach x $grid v $values {
        incr i
        set v [format %.5f $v]
        # drop points on a flat stretch
        if {$v eq $last && $i < $n} { continue }
        append text " [format %.4fp [expr {$x * 1e12}]] $v"
        set last $v
        if {[string length $text] > 200} { lappend lines $text; set text "+" }
    }
    lappend lines "$text )"
    return [join $lines \n]
}

set dir [file join $run replay_$opt(variant)]
file mkdir $dir
set lines [list "* strobe_rx replaying the pads of $run ($opt(variant))" {*}$kept "" "vdd vdd 0 {vdd}" "vss vss 0 0"]
foreach {net values} [list dqs_t $tg dqs_c $cg open $open close $close] {
    lappend lines "v$net $net 0 [pwl $grid $values]"
}
lappend lines "xrx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd vss strobe_rx"
lappend lines "xline clk t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd vss dly_line"
lappend lines "xreference clkb reference referenceb vdd vss dly_ref"
lappend lines "xbbpd tap3 reference early vdd vss bbpd"
lappend lines "xbbpd_duty referenceb tap3b late vdd vss bbpd"
set probes {vdd dqs_t dqs_c clk clkb tap3 reference tap3b referenceb}
set vectors [lmap n $probes {string cat v( $n )}]
lappend lines ".option klu bypass=1" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
    "save [join $vectors]" "tran 20p [format %.3fn [expr {[lindex $grid end] * 1e9}]] 0 20p" "wrdata wave.txt [join $vectors]" ".endc" ".end"
set fd [open $dir/deck.spice w]
puts $fd [join $lines \n]
close $fd
set saved [pwd]
cd $dir
if {[catch {exec ngspice -b -o ngspice.log deck.spice </dev/null >ngspice.out 2>@1} message]} { cd $saved; fail "ngspice failed in $dir: $message" }
cd $saved
set log [read [set fd [open $dir/ngspice.log]]][close $fd]
set cpu ""
regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> cpu

# the read as the burst bench finds it, from 2 ns after the drivers leave Hi-Z
set replay [waves::read_table $dir/wave.txt]
set table [dict create]
foreach name {time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb} { dict set table $name [waves::column $replay $name] }
set reads [list [strobe_burst::read_cycles $table $vdd 2e-9 $from $toggling $data_cycles]]
set summary [strobe_burst::summary $reads 1e-9]
puts "variant = $opt(variant)"
puts "reads = [llength $reads]"
if {$opt(variant) eq "cm_held"} { puts [format "cm_held_mv = %.1f" [expr {$held * 1e3}]] }
foreach name {high_error pad_error rx_high} {
    puts "${name}_ps = [lmap v [dict get $summary $name] {format %.1f $v}]"
}
foreach name {drift pad_drift rx_drift rx_high_mean} {
    puts [format "%s_ps = %.1f" $name [dict get $summary $name]]
}
if {$cpu ne ""} { puts "sim_cpu_s = $cpu" }
