#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here strobe_rx_deck.tcl]
source [file join $here strobe_rx_measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/strobe_rx.tcl HEADER CELLS RUNDIR"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] header cells rundir

set header_text [strobe_deck::slurp $header]
set vdd [strobe_deck::header_vdd $header_text]
set cells_text [strobe_deck::slurp $cells]
if {![strobe_deck::defines $cells_text strobe_rx]} {
    strobe_deck::fail "$cells holds no strobe_rx subcircuit"
}

# TIMING
set ns 1e-9
set half_period 1e-9
set strobe_edge 150e-12
set control_edge 50e-12
set reset_end [expr {1 * $ns}]
set preamble_start [expr {3 * $ns}]
set open_at [expr {4.5 * $ns}]
set toggle_start [expr {7 * $ns}]
set toggles 20
set toggle_end [expr {$toggle_start + $toggles * $half_period}]
set close_at [expr {$toggle_end + 1.5 * $ns}]
set hiz_again [expr {$toggle_end + 3 * $ns}]
set stop [expr {$hiz_again + 2 * $ns}]
set window_start [expr {$toggle_start + 2 * $half_period}]
set window_stop [expr {$toggle_end - 1.5 * $half_period}]
set runt_width 500e-12

# PAD LEVELS
set static_high 0.6
set toggle_high 0.425
set toggle_low 0.175

# STROBE WAVES
# Each leg is a list of {time level} steps at the pad. The bench source
# drives twice the pad level through 48 ohm into the 48 ohm termination.
set true_steps [list [list $preamble_start 0.0]]
set complement_steps [list [list $preamble_start $static_high]]
for {set k 0} {$k < $toggles} {incr k} {
    set t [expr {$toggle_start + $k * $half_period}]
    if {$k % 2 == 0} {
        lappend true_steps [list $t $toggle_high]
        lappend complement_steps [list $t $toggle_low]
    } else {
        lappend true_steps [list $t $toggle_low]
        lappend complement_steps [list $t $toggle_high]
    }
}
lappend true_steps [list $toggle_end 0.0] [list $hiz_again 0.0]
lappend complement_steps [list $toggle_end $static_high] [list $hiz_again 0.0]

proc pwl {steps edge start_level} {
    set points [list 0 $start_level]
    set level $start_level
    foreach step $steps {
        lassign $step t next
        lappend points [format %.6g $t] [format %.6g $level]
        lappend points [format %.6g [expr {$t + $edge}]] [format %.6g $next]
        set level $next
    }
    return "PWL([join $points { }])"
}

proc doubled {steps} {
    lmap step $steps {list [lindex $step 0] [expr {2 * [lindex $step 1]}]}
}

lassign [strobe_deck::loads $cells_text] loads clk_load clkb_load

# DECK
file mkdir $rundir
set data [file join $rundir strobe_rx.dat]
file delete -force $data
set deck [file join $rundir strobe_rx.spice]
set lines [list \
    "* strobe_rx transient" \
    ".include $header" \
    ".include $cells" \
    "" \
    "vdd_rx vdd_rx 0 {vdd}" \
    "vdd_load vdd_load 0 {vdd}" \
    "vss vss 0 0" \
    "" \
    "vstrobe_t strobe_t_source 0 [pwl [doubled $true_steps] $strobe_edge 0]" \
    "vstrobe_c strobe_c_source 0 [pwl [doubled $complement_steps] $strobe_edge 0]" \
    "rsource_t strobe_t_source dqs_t 48" \
    "rsource_c strobe_c_source dqs_c 48" \
    "rterm_t dqs_t vss 48" \
    "rterm_c dqs_c vss 48" \
    "" \
    "vopen open_source 0 [pwl [list [list $open_at $vdd]] $control_edge 0]" \
    "vclose close_source 0 [pwl [list [list $reset_end 0] [list $close_at $vdd]] $control_edge $vdd]" \
    "ropen open_source open 1k" \
    "rclose close_source close 1k" \
    {*}[strobe_deck::code_sources 16 0] \
    "" \
    "xdut dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd_rx vss strobe_rx" \
    "" \
    {*}$loads \
    "" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran 1p [format %.6g $stop] 0 5p" \
    "wrdata $data v(dqs_t) v(dqs_c) v(clk) v(clkb) i(vdd_rx)" \
    ".endc" \
    ".end"]
strobe_deck::write $deck $lines

# RUN
set log [file join $rundir strobe_rx.log]
strobe_deck::run $deck $log

# FIGURES
if {[catch {
    set table [strobe_measure::read_table $data]
    if {[lindex [dict get $table time] end] < 0.999 * $stop} {
        error "transient stopped at [lindex [dict get $table time] end] s"
    }
    set closed [list [list 0 $open_at] [list [expr {$close_at + 0.5 * $ns}] $stop]]
    set figures [strobe_measure::strobe_figures $table $vdd $half_period $runt_width \
        $window_start $window_stop $closed]
    set supply [strobe_measure::average [dict get $table time] \
        [strobe_measure::column $table i(vdd_rx)] $window_start \
        [expr {$window_start + 8 * 2 * $half_period}]]
    dict set figures power_mw [expr {-1e3 * $supply * $vdd}]
} message]} {
    strobe_deck::fail "measurement failed: $message"
}

# DUTY TRIM
# The step is read on the post-channel sine, the strobe shape of the lane and of the mismatch bench, because
# the trim moves the input crossing and its step in ps scales with the input slope.
set trim_dir [file join $rundir trim]
file mkdir $trim_dir
if {[catch {
    set trim [strobe_measure::trim_figures \
        [strobe_deck::trim_run $header $cells $trim_dir $loads {16 12 20 0 31}]]
} message]} {
    strobe_deck::fail "duty trim run failed: $message"
}

puts "clk load: $clk_load, clkb load: $clkb_load"
foreach name {delay_ps delay_fall_ps duty_err_ps clkb_duty_err_ps clkb_skew_ps runt_pulses closed_peak_v power_mw} {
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
