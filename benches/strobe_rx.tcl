#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here strobe_rx_deck.tcl]
source [file join $here strobe_rx_measure.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh benches/strobe_rx.tcl HEADER CELLS RUNDIR \[PU_CODE\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir

set header_text [strobe_deck::slurp $header]
set vdd [strobe_deck::header_vdd $header_text]
set cells_text [strobe_deck::slurp $cells]
foreach block {strobe_rx mux2 lvstl_drv} {
    if {![strobe_deck::defines $cells_text $block]} {
        strobe_deck::fail "$cells holds no $block subcircuit"
    }
}
file mkdir $rundir
if {[llength $argv] == 4} {
    set pu [lindex $argv 3]
    if {![string is integer -strict $pu] || $pu < 0 || $pu > 7} {
        strobe_deck::fail "PU_CODE '$pu' is not 0 to 7"
    }
} else {
    set pu [strobe_deck::driver_code $header $cells [file join $rundir driver]]
}

# TIMING
# A lone read as the lane receives it: Hi-Z, a static preamble, twelve toggling preamble cycles, eight
# data cycles and one more. The figures come from the data cycles at the pads.
set ns 1e-9
set period 2e-9
set half_period 1e-9
set start [expr {3 * $ns}]
set preamble_cycles 12
set data_cycles 8
set toggles [expr {$preamble_cycles + $data_cycles + 1}]
set open_at [expr {$start + 2.5 * $ns}]
set open_end [expr {$start + 3.3 * $ns}]
set strobe_end [expr {$start + (4 + 2 * $toggles) * $ns}]
set close_at [expr {$strobe_end + 0.5 * $ns}]
set close_end [expr {$strobe_end + 1.3 * $ns}]
set stop [expr {$strobe_end + 5 * $ns}]
set runt_width 500e-12
set max_step 10e-12

lassign [strobe_deck::loads $cells_text] loads clk_load clkb_load

# DECK
set data [file join $rundir strobe_rx.dat]
file delete -force $data
set deck [file join $rundir strobe_rx.spice]
set lines [list \
    "* strobe_rx transient, strobe through driver, channel and pads" \
    ".include $header" \
    ".include $cells" \
    {*}[strobe_deck::channel_includes $cells_text] \
    "" \
    "vdd_rx vdd_rx 0 {vdd}" \
    "vdd_load vdd_load 0 {vdd}" \
    "vdd_dram vdd_dram 0 {vdd}" \
    "vdd_pad vdd_pad 0 {vdd}" \
    "vss vss 0 0" \
    "" \
    {*}[strobe_deck::channel_stage $pu $start $toggles] \
    "" \
    "* GATE AND DUTY CODE 16" \
    "* The gate latch has no power-up state, so close is pulsed at the start as the logic's reset would." \
    "vopen open_source 0 [strobe_deck::logic_pwl 0 [list [list $open_at {{vdd}}] [list $open_end 0]]]" \
    "vclose close_source 0 [strobe_deck::logic_pwl {{vdd}} [list [list 0.5e-9 0] [list $close_at {{vdd}}] [list $close_end 0]]]" \
    "vhigh high_source 0 {vdd}" \
    "vlow low_source 0 0" \
    "xropen open_source open vss sky130_fd_pr__res_high_po w=1.41 l=3.3" \
    "xrclose close_source close vss sky130_fd_pr__res_high_po w=1.41 l=3.3"]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "xrd$bit [expr {$bit == 4 ? "high_source" : "low_source"}] d$bit vss sky130_fd_pr__res_high_po w=1.41 l=3.3"
}
lappend lines \
    "" \
    "xdut dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd_rx vss strobe_rx" \
    "" \
    {*}$loads \
    "" \
    ".option klu bypass=1" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran 2p [format %.6g $stop] 0 [format %.6g $max_step]" \
    "wrdata $data v(dqs_t) v(dqs_c) v(clk) v(clkb) i(vdd_rx)" \
    ".endc" \
    ".end"
strobe_deck::write $deck $lines

# RUN
set log [file join $rundir strobe_rx.log]
strobe_deck::run $deck $log

# FIGURES
# The data cycles start at the thirteenth rising pad crossing after the static preamble.
if {[catch {
    set table [strobe_measure::read_table $data]
    set times [dict get $table time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "transient stopped at [lindex $times end] s"
    }
    set input [strobe_measure::difference [strobe_measure::column $table dqs_t] [strobe_measure::column $table dqs_c]]
    set pad_rises [lrange [strobe_measure::crossings $times $input 0.0 rise $open_end] 0 [expr {$toggles - 1}]]
    if {[llength $pad_rises] != $toggles} {
        error "the pads rise [llength $pad_rises] times after the static preamble, fewer than $toggles"
    }
    foreach a [lrange $pad_rises 0 end-1] b [lrange $pad_rises 1 end] {
        if {abs($b - $a - $period) > 0.25 * $period} {
            error "pad rises at $a and $b s are not a period apart"
        }
    }
    set window_start [expr {[lindex $pad_rises $preamble_cycles] - 0.1 * $period}]
    set window_stop [expr {[lindex $pad_rises [expr {$preamble_cycles + $data_cycles}]] - 0.1 * $period}]
    set closed [list [list 0 $open_at] [list [expr {$close_end + 0.5 * $ns}] $stop]]
    set figures [strobe_measure::strobe_figures $table $vdd $half_period $runt_width \
        $window_start $window_stop $closed]
    set supply [strobe_measure::average $times [strobe_measure::column $table i(vdd_rx)] \
        $window_start $window_stop]
    dict set figures power_mw [expr {-1e3 * $supply * $vdd}]
} message]} {
    strobe_deck::fail "measurement failed: $message"
}

# DUTY TRIM
# The trim run keeps the 125 mV sine at the pads, a settled strobe, because a strobe that starts
# toggling through the channel drifts for tens of ns (its slow skin branch) and the drift would mix with
# the code steps of three cycles each. The model takes its step from the arbiters bench instead.
set trim_dir [file join $rundir trim]
file mkdir $trim_dir
if {[catch {
    set trim [strobe_measure::trim_figures \
        [strobe_deck::trim_run $header $cells $trim_dir $loads {16 12 20 0 31}]]
} message]} {
    strobe_deck::fail "duty trim run failed: $message"
}

puts "clk load: $clk_load, clkb load: $clkb_load, driver pull-up code $pu"
foreach name {delay_ps delay_fall_ps pad_duty_err_ps duty_err_ps clkb_duty_err_ps clkb_skew_ps clkb_fall_skew_ps \
        runt_pulses closed_peak_v power_mw} {
    set value [dict get $figures $name]
    if {$name eq "runt_pulses"} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.4g" $name $value]
    }
}
foreach name {duty_step_ps duty_trim_code0_ps duty_trim_code31_ps} {
    puts [format "%s = %.4g" $name [dict get $trim $name]]
}
