#!/usr/bin/env tclsh
# usage: tclsh benches/ctle_large.tcl HEADER CELLS RUNDIR [VOH_MV VOL_MV]
# Without VOH_MV and VOL_MV the DQ levels come from the driver bench at the same corner, and VREF
# is their mid-level.

source [file join [file dirname [file normalize [info script]]] ctle_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh benches/ctle_large.tcl HEADER CELLS RUNDIR \[VOH_MV VOL_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir

if {[catch {
    set vdd [sampling::header_vdd $header]
    ctle_deck::require_cells $cells {ctle sampler lvstl_drv}
} message]} {
    puts stderr $message
    exit 2
}

# DQ LEVELS
if {[catch {
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver] [lrange $argv 3 4]] high low
    set middle [expr {($high + $low) / 2}]
} message]} {
    puts stderr "ctle_large bench failed: $message"
    exit 1
}
set step 0.2
set levels [dict create vol $low below [expr {$middle - $step}] vref $middle above [expr {$middle + $step}] voh $high]

# LEVELS DECK
set tail @m.xdut.xtail%s.msky130_fd_pr__pfet_01v8
set pair @m.xdut.xin%s.msky130_fd_pr__pfet_01v8
set analyses {}
set datafiles {}
dict for {name level} $levels {
    set data [file join $rundir level_$name.dat]
    lappend datafiles $data
    append analyses "alter vdq dc = $level
op
let tailp_margin = abs([format $tail p]\[vds\]) - abs([format $tail p]\[vdsat\])
let tailn_margin = abs([format $tail n]\[vds\]) - abs([format $tail n]\[vdsat\])
let pairp_margin = abs([format $pair p]\[vds\]) - abs([format $pair p]\[vdsat\])
let pairn_margin = abs([format $pair n]\[vds\]) - abs([format $pair n]\[vdsat\])
wrdata $data v(outp) v(outn) v(inp) v(vref) tailp_margin tailn_margin pairp_margin pairn_margin
"
}
set deck [file join $rundir levels.spice]
set out [open $deck w]
puts $out "[ctle_deck::loaded "ctle large-signal testbench" $header $cells $middle]
* DQ THROUGH ABOUT 40 OHM
vdq dq_source 0 dc $middle
xrdq dq_source inp sky130_fd_pr__res_generic_po w=2 l=1.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
${analyses}.endc
.end"
close $out

# STEP DECK
# A common-mode current step into both outputs through 20 kohm shows the common-mode loop's
# settling. Then the DQ steps by +-0.2 V about VREF and between the driver levels.
set settle 40e-9
set edge 100e-12
set dataStart 60e-9
set dqPoints [list 0 [expr {$middle - $step}]]
foreach {time level} [list $dataStart [expr {$middle + $step}] 80e-9 [expr {$middle - $step}] \
        100e-9 $high 120e-9 $low 140e-9 $middle] {
    set before [lindex $dqPoints end]
    lappend dqPoints $time $before [expr {$time + $edge}] $level
}
set stop 160e-9
set stepDeck [file join $rundir step.spice]
set stepData [file join $rundir step.dat]
set out [open $stepDeck w]
puts $out "[ctle_deck::loaded "ctle large-signal testbench" $header $cells $middle]
* DQ THROUGH ABOUT 40 OHM
vdq dq_source 0 pwl ([join $dqPoints { }])
xrdq dq_source inp sky130_fd_pr__res_generic_po w=2 l=1.6

* COMMON-MODE CURRENT STEP
vinject inject 0 pwl (0 0 $settle 0 [expr {$settle + $edge}] {vdd})
xinjectp inject outp 0 sky130_fd_pr__res_high_po w=1.41 l=86
xinjectn inject outn 0 sky130_fd_pr__res_high_po w=1.41 l=86

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Trapezoidal steps stalled at the 0.4 V fall of DQ with timestep too small, so Gear is used.
option method=gear
tran 5p $stop 0 20p
let cm = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
wrdata $stepData cm difference v(inp)
.endc
.end"
close $out

# RUN AND MEASURE
if {[catch {
    ctle::simulate $deck [file join $rundir levels.log] $datafiles
    set points [dict create]
    dict for {name level} $levels {
        set row [ctle::read_wrdata [file join $rundir level_$name.dat]]
        foreach column {v(outp) v(outn) v(inp) tailp_margin tailn_margin pairp_margin pairn_margin} {
            if {![dict exists $row $column] || [llength [dict get $row $column]] != 1} {
                error "level $name lacks $column"
            }
            dict set points $name $column [lindex [dict get $row $column] 0]
        }
    }
    set output [dict create]
    set input [dict create]
    foreach name [dict keys $levels] {
        dict set output $name [expr {[dict get $points $name v(outp)] - [dict get $points $name v(outn)]}]
        dict set input $name [dict get $points $name v(inp)]
    }
    set gainBelow [ctle::large_gain $input $output vref below]
    set gainAbove [ctle::large_gain $input $output vref above]
    set gainLow [ctle::large_gain $input $output vref vol]
    set gainHigh [ctle::large_gain $input $output vref voh]
    set tailMargin [ctle::least $points {tailp_margin tailn_margin}]
    set pairMargin [ctle::least $points {pairp_margin pairn_margin}]
    set commonModes [lmap name [dict keys $levels] {
        expr {([dict get $points $name v(outp)] + [dict get $points $name v(outn)]) / 2}
    }]

    ctle::simulate $stepDeck [file join $rundir step.log] [list $stepData]
    set waves [ctle::read_wrdata $stepData]
    foreach column {time cm difference} {
        if {![dict exists $waves $column]} {
            error "step data lacks $column"
        }
    }
    set loop [ctle::step_settling [dict get $waves time] [dict get $waves cm] $settle [expr {$settle + 20e-9}]]
    set disturbance [ctle::largest_excursion [dict get $waves time] [dict get $waves cm] \
        [expr {$dataStart - 2e-9}] $dataStart $dataStart $stop]
} message]} {
    puts stderr "ctle_large bench failed: $message"
    exit 1
}

# REPORT
puts [format "vref_mv = %.1f" [expr {$middle * 1e3}]]
puts [format "voh_mv = %.1f" [expr {$high * 1e3}]]
puts [format "vol_mv = %.1f" [expr {$low * 1e3}]]
puts [format "gain_below = %.3f" $gainBelow]
puts [format "gain_above = %.3f" $gainAbove]
puts [format "gain_vol = %.3f" $gainLow]
puts [format "gain_voh = %.3f" $gainHigh]
puts [format "tail_margin_mv = %.1f" [expr {$tailMargin * 1e3}]]
puts [format "pair_margin_mv = %.1f" [expr {$pairMargin * 1e3}]]
puts [format "out_cm_mv = %.1f" [expr {[lindex $commonModes 2] * 1e3}]]
puts [format "out_cm_min_mv = %.1f" [expr {[tcl::mathfunc::min {*}$commonModes] * 1e3}]]
puts [format "out_cm_max_mv = %.1f" [expr {[tcl::mathfunc::max {*}$commonModes] * 1e3}]]
puts [format "cm_step_jump_mv = %.2f" [expr {[dict get $loop jump] * 1e3}]]
puts [format "cm_step_final_mv = %.2f" [expr {[dict get $loop final] * 1e3}]]
puts [format "cm_step_overshoot_pct = %.1f" [dict get $loop overshoot]]
puts [format "cm_step_settle_ns = %.2f" [expr {[dict get $loop settle] * 1e9}]]
puts [format "cm_data_swing_mv = %.2f" [expr {$disturbance * 1e3}]]
