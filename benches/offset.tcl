#!/usr/bin/env tclsh
# usage: tclsh benches/offset.tcl HEADER CELLS RUNDIR [COMMON_MV]
# Without COMMON_MV the inputs sit at the output common mode that the ctle bench prints.

set ::benchInverter [file join [file dirname [file normalize [info script]]] bench_inv.spice]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh benches/offset.tcl HEADER CELLS RUNDIR \[COMMON_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir
set vdd [sampling::header_vdd $header]
if {[catch {ctle::common_mode $header $cells [file join $rundir ctle] $vdd [lindex $argv 3]} common]} {
    puts stderr "offset bench failed: $common"
    exit 1
}

# RAMP
# The differential input climbs from -range to +range and comes back, one step of span/steps
# per clock cycle. Each ramp is continuous, so the input moves 1 mV at most across one
# evaluation, and the two ramps' mean puts a quantisation of about 0.4 mV rms on each seed
# against a sigma near 5 mV. The 40 mV range is about seven sigma of the offset; a sample
# beyond it finds no flip and fails the run.
set period 2e-9
set edge 40e-12
set range 0.04
set steps 40
set settle 2
set start [expr {$settle * $period}]
set turn [expr {$start + $steps * $period}]
set stop [expr {$turn + $steps * $period + $period}]

proc ramp_level {time} {
    global start turn range steps period
    if {$time <= $start} {
        return [expr {-$range}]
    }
    if {$time <= $turn} {
        return [expr {-$range + 2 * $range * ($time - $start) / ($turn - $start)}]
    }
    return [expr {$range - 2 * $range * ($time - $turn) / ($turn - $start)}]
}

set clockPoints "0 $vdd"
for {set k 0} {$k * $period < $stop} {incr k} {
    set fall [expr {$k * $period + $period / 2}]
    set rise [expr {$k * $period + $period}]
    lappend clockPoints $fall $vdd [expr {$fall + $edge}] 0 $rise 0 [expr {$rise + $edge}] $vdd
}
set positivePoints {}
set negativePoints {}
foreach time [list 0 $start $turn $stop] {
    set level [ramp_level $time]
    lappend positivePoints $time [expr {$common + $level / 2}]
    lappend negativePoints $time [expr {$common - $level / 2}]
}

# DECK
set deck [file join $rundir offset.spice]
set data [file join $rundir offset.dat]
set out [open $deck w]
puts $out "* sampler offset testbench
.include $header
.include $cells

.include $::benchInverter

vbench vdd 0 {vdd}

* CLOCK, TAP BUFFER STAND-IN AND EIGHT SLICES OF LOAD
vclock clock_source 0 pwl ([join $clockPoints { }])
xclock1 clock_source clock1 vdd 0 bench_inv wn=0.5 wp=1
xclock2 clock1 clock2 vdd 0 bench_inv wn=1.5 wp=3
xclock3 clock2 clk vdd 0 bench_inv wn=5 wp=10
xload clk vdd 0 clk_load

* INPUT RAMP THROUGH THE CTLE LOAD RESISTANCE
vpositive positive_source 0 pwl ([join $positivePoints { }])
vnegative negative_source 0 pwl ([join $negativePoints { }])
xrpositive positive_source inp 0 sky130_fd_pr__res_high_po w=1 l=2
xrnegative negative_source inn 0 sky130_fd_pr__res_high_po w=1 l=2

* DEVICE UNDER TEST AND FLOP INPUT LOADS
xdut inp inn clk q qb vdd 0 sampler
xloadq q q_load vdd 0 bench_inv wn=0.5 wp=1
xloadqb qb qb_load vdd 0 bench_inv wn=0.5 wp=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $stop 0 50p
wrdata $data v(clk) v(q) v(qb)
.endc
.end"
close $out

# RUN AND SEARCH
# A decision is read just before the next rising clock edge and belongs to the input level
# at the rising edge that made it.
if {[catch {
    sampling::simulate $deck $data
    set waves [sampling::read_wrdata $data]
    set time [dict get $waves time]
    set clk [dict get $waves clk]
    set q [dict get $waves q]
    set qb [dict get $waves qb]
    set half [expr {$vdd / 2}]

    set rises [sampling::crossings $time $clk $half rise [expr {$start + $period / 4}]]
    set up {levels {} decisions {}}
    set down {levels {} decisions {}}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set when [expr {$next - 20e-12}]
        set decision [expr {[sampling::value_at $time $q $when] > $half}]
        if {$decision == ([sampling::value_at $time $qb $when] > $half)} {
            error "q and qb agree at [format %.3g $when] s"
        }
        set ramp [expr {$rise < $turn ? "up" : "down"}]
        dict lappend $ramp levels [ramp_level $rise]
        dict lappend $ramp decisions $decision
    }
    set offset [sampling::ramp_offset [dict get $up levels] [dict get $up decisions] \
        [dict get $down levels] [dict get $down decisions]]
    set hysteresis [expr {[sampling::flip_point [dict get $up levels] [dict get $up decisions]] -
        [sampling::flip_point [dict get $down levels] [dict get $down decisions]]}]
} message]} {
    puts stderr "offset bench failed: $message"
    exit 1
}

# REPORT
puts [format "common_mode_mv = %.1f" [expr {$common * 1e3}]]
puts [format "offset_mv = %.2f" [expr {round($offset * 1e5) / 100.0}]]
puts [format "hysteresis_mv = %.2f" [expr {round($hysteresis * 1e5) / 100.0}]]
