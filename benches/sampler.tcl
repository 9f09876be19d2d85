#!/usr/bin/env tclsh
# usage: tclsh benches/sampler.tcl HEADER CELLS RUNDIR [COMMON_MV]
# Without COMMON_MV the inputs sit at the output common mode that the ctle bench prints.

set ::benchInverter [file join [file dirname [file normalize [info script]]] bench_inv.spice]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh benches/sampler.tcl HEADER CELLS RUNDIR \[COMMON_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir
set vdd [sampling::header_vdd $header]
if {[catch {ctle::common_mode $header $cells [file join $rundir ctle] $vdd [lindex $argv 3]} common]} {
    puts stderr "sampler bench failed: $common"
    exit 1
}

# STIMULUS
set period 2e-9
set edge 40e-12
set warmup {0.1 -0.1}
set timed {0.01 -0.01 0.01 -0.01 0.075 -0.075 0.075 -0.075 0.1 -0.1 0.1 -0.1}
set prbs {}
set state 0x7f
for {set i 0} {$i < 63} {incr i} {
    set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
    set state [expr {(($state << 1) | $bit) & 0x7f}]
    lappend prbs [expr {$bit ? 0.1 : -0.1}]
}
set inputs [concat $warmup $timed $prbs]
set cycles [llength $inputs]

# The clock source falls at k*period + period/2, so after three inversions the sampler clock
# rises a little later. Each input changes in the precharge phase ahead of its evaluation.
set clockPoints "0 $vdd"
for {set k 0} {$k <= $cycles} {incr k} {
    set fall [expr {$k * $period + $period / 2}]
    set rise [expr {$k * $period + $period}]
    lappend clockPoints $fall $vdd [expr {$fall + $edge}] 0 $rise 0 [expr {$rise + $edge}] $vdd
}
set positivePoints {}
set negativePoints {}
set previous [lindex $inputs 0]
set k 0
foreach difference $inputs {
    set change [expr {$k * $period + 0.1e-9}]
    foreach {side sign} {positivePoints 1 negativePoints -1} {
        lappend $side $change [expr {$common + $sign * $previous / 2}] \
            [expr {$change + $edge}] [expr {$common + $sign * $difference / 2}]
    }
    set previous $difference
    incr k
}
set stop [expr {($cycles + 0.75) * $period}]

# DECK
set deck [file join $rundir sampler.spice]
set data [file join $rundir sampler.dat]
set out [open $deck w]
puts $out "* sampler testbench
.include $header
.include $cells

.include $::benchInverter

* SUPPLIES
vbench vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}

* CLOCK, TAP BUFFER STAND-IN AND EIGHT SLICES OF LOAD
vclock clock_source 0 pwl ([join $clockPoints { }])
xclock1 clock_source clock1 vdd 0 bench_inv wn=0.5 wp=1
xclock2 clock1 clock2 vdd 0 bench_inv wn=1.5 wp=3
xclock3 clock2 clk vdd 0 bench_inv wn=5 wp=10
xload clk vdd 0 clk_load

* INPUTS THROUGH THE CTLE LOAD RESISTANCE
vpositive positive_source 0 pwl ([join $positivePoints { }])
vnegative negative_source 0 pwl ([join $negativePoints { }])
xrpositive positive_source inp 0 sky130_fd_pr__res_high_po w=1 l=2
xrnegative negative_source inn 0 sky130_fd_pr__res_high_po w=1 l=2

* DEVICE UNDER TEST AND FLOP INPUT LOADS
xdut inp inn clk q qb vdd_sampler 0 sampler
xloadq q q_load vdd 0 bench_inv wn=0.5 wp=1
xloadqb qb qb_load vdd 0 bench_inv wn=0.5 wp=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p $stop 0 20p
wrdata $data v(clk) v(q) v(qb) v(inp) v(inn) i(vsampler)
.endc
.end"
close $out

# RUN AND MEASURE
if {[catch {
    sampling::simulate $deck $data
    set waves [sampling::read_wrdata $data]
    set time [dict get $waves time]
    set clk [dict get $waves clk]
    set q [dict get $waves q]
    set qb [dict get $waves qb]
    set supply [dict get $waves i(vsampler)]
    set half [expr {$vdd / 2}]

    set errors 0
    set delays [dict create]
    set k 0
    foreach difference $inputs {
        set rise [sampling::crossing $time $clk $half rise [expr {($k + 0.5) * $period}]]
        set fall [sampling::crossing $time $clk $half fall $rise]
        set next [sampling::crossing $time $clk $half rise $fall]
        set expected [expr {$difference > 0 ? 1 : 0}]
        foreach when [list [expr {$fall - 20e-12}] [expr {$next - 20e-12}]] {
            set qLevel [expr {[sampling::value_at $time $q $when] > $half}]
            set qbLevel [expr {[sampling::value_at $time $qb $when] > $half}]
            if {$qLevel != $expected || $qbLevel == $expected} {
                incr errors
                puts stderr "wrong decision in cycle $k (input [expr {$difference * 1e3}] mV)"
            }
        }
        if {$k >= [llength $warmup] && $k < [llength $warmup] + [llength $timed]} {
            set direction [expr {$expected ? "rise" : "fall"}]
            set output [sampling::crossing $time $q $half $direction $rise]
            if {$output > $fall} {
                error "q changed after the evaluation phase in cycle $k"
            }
            set key [format "%dmv_%s" [expr {round(abs($difference) * 1e3)}] [expr {$expected ? "pos" : "neg"}]]
            dict lappend delays $key [expr {($output - $rise) * 1e12}]
        }
        incr k
    }

    set first [expr {[llength $warmup] + [llength $timed]}]
    set from [sampling::crossing $time $clk $half rise [expr {($first + 0.5) * $period}]]
    set to [sampling::crossing $time $clk $half rise [expr {($cycles - 0.5) * $period}]]
    set power [expr {-[sampling::average $time $supply $from $to] * $vdd * 1e6}]
} message]} {
    puts stderr "sampler bench failed: $message"
    exit 1
}

# REPORT
puts [format "common_mode_mv = %.1f" [expr {$common * 1e3}]]
foreach key [lsort [dict keys $delays]] {
    puts [format "clk_to_q_%s_ps = %.1f" $key [sampling::worst [dict get $delays $key]]]
}
puts [format "clk_to_q_75mv_ps = %.1f" [sampling::worst [concat [dict get $delays 75mv_pos] [dict get $delays 75mv_neg]]]]
puts [format "clk_to_q_ps = %.1f" [sampling::worst [concat [dict get $delays 10mv_pos] [dict get $delays 10mv_neg]]]]
puts [format "power_uw = %.1f" $power]
puts "decision_errors = $errors"
exit [expr {$errors > 0}]
