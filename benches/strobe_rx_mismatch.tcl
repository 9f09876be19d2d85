#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here strobe_rx_deck.tcl]
source [file join $here strobe_rx_measure.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh benches/strobe_rx_mismatch.tcl HEADER CELLS RUNDIR \[SEEDS\]"
    puts stderr "HEADER comes from 'tclsh benches/header.tcl CORNER mismatch'"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
set seeds [expr {[llength $argv] == 4 ? [lindex $argv 3] : 30}]
if {![string is integer -strict $seeds] || $seeds < 2} {
    strobe_deck::fail "SEEDS must be an integer of at least 2"
}

lassign [strobe_deck::mismatch_inputs $header $cells] header_text vdd cells_text
lassign [strobe_deck::loads $cells_text] loads clk_load clkb_load

# SETTINGS
set common 0.3
set sweep_span 0.06
set sweep_step 250e-6
set amplitude 0.125
set frequency 500e6
set half_period [expr {0.5 / $frequency}]
set stop 12e-9
set window_start 3e-9
set window_stop 11e-9

# 2*pi*f*A of the differential sine at its zero crossing, in mV/ps
set slope [expr {2 * acos(-1) * $frequency * 2 * $amplitude * 1e-9}]

file mkdir $rundir
set offsets {}
set duty_errors {}
set clkb_duty_errors {}

for {set seed 1} {$seed <= $seeds} {incr seed} {
    lassign [strobe_deck::seed_files $rundir $header_text $seed] seed_header sweep_data wave_data

    # The t leg is swept at DC for the offset, then both legs carry a
    # 500 MHz sine of the post-channel amplitude for the duty error.
    set low [expr {2 * ($common - $sweep_span)}]
    set high [expr {2 * ($common + $sweep_span)}]
    set step [expr {2 * $sweep_step}]
    set lines [list \
        "* strobe_rx mismatch, seed $seed" \
        ".include $seed_header" \
        ".include $cells" \
        "" \
        "vdd_rx vdd_rx 0 {vdd}" \
        "vdd_load vdd_load 0 {vdd}" \
        "vss vss 0 0" \
        "" \
        "vstrobe_t strobe_t_source 0 dc [expr {2 * $common}] sin([expr {2 * $common}] [expr {2 * $amplitude}] $frequency)" \
        "vstrobe_c strobe_c_source 0 dc [expr {2 * $common}] sin([expr {2 * $common}] [expr {-2 * $amplitude}] $frequency)" \
        "rsource_t strobe_t_source dqs_t 48" \
        "rsource_c strobe_c_source dqs_c 48" \
        "rterm_t dqs_t vss 48" \
        "rterm_c dqs_c vss 48" \
        "" \
        "vopen open_source 0 {vdd}" \
        "vclose close_source 0 0" \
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
        "dc vstrobe_t $low $high $step" \
        "wrdata $sweep_data v(dqs_t) v(dqs_c) v(clk)" \
        "tran 1p $stop 0 5p" \
        "wrdata $wave_data v(dqs_t) v(dqs_c) v(clk) v(clkb)" \
        ".endc" \
        ".end"]
    set deck [file join $rundir mismatch_$seed.spice]
    strobe_deck::write $deck $lines
    strobe_deck::run $deck [file join $rundir mismatch_$seed.log]

    if {[catch {
        # the sweep table's scale is the source voltage, not time
        set sweep [strobe_measure::read_table $sweep_data]
        set input [strobe_measure::difference [strobe_measure::column $sweep dqs_t] \
            [strobe_measure::column $sweep dqs_c]]
        set clk [strobe_measure::column $sweep clk]
        set trips [strobe_measure::crossings $input $clk [expr {0.5 * $vdd}] rise]
        if {[llength $trips] != 1} {
            error "seed $seed: clk crosses vdd/2 [llength $trips] times in the sweep"
        }
        set offset [lindex $trips 0]

        set wave [strobe_measure::read_table $wave_data]
        set times [strobe_measure::column $wave time]
        set middle [expr {0.5 * $vdd}]
        set errors {}
        foreach name {clk clkb} {
            set values [strobe_measure::column $wave $name]
            set highs [strobe_measure::high_times \
                [strobe_measure::crossings $times $values $middle rise] \
                [strobe_measure::crossings $times $values $middle fall] \
                $window_start $window_stop $name]
            lappend errors [expr {[strobe_measure::mean $highs "$name high time"] - $half_period}]
        }
    } message]} {
        strobe_deck::fail "measurement failed: $message"
    }
    lappend offsets [expr {1e3 * $offset}]
    lappend duty_errors [expr {1e12 * [lindex $errors 0]}]
    lappend clkb_duty_errors [expr {1e12 * [lindex $errors 1]}]
    puts [format "seed %2d: offset %7.3f mV, clk duty error %7.2f ps, clkb duty error %7.2f ps" \
        $seed [lindex $offsets end] [lindex $duty_errors end] [lindex $clkb_duty_errors end]]
}

set figures [dict create \
    vos_mean_mv [strobe_measure::mean $offsets offset] \
    vos_sigma_mv [strobe_measure::sigma $offsets offset] \
    duty_err_mean_ps [strobe_measure::mean $duty_errors "duty error"] \
    duty_err_sigma_ps [strobe_measure::sigma $duty_errors "duty error"] \
    clkb_duty_err_sigma_ps [strobe_measure::sigma $clkb_duty_errors "clkb duty error"]]
dict set figures duty_err_from_vos_sigma_ps [expr {2 * [dict get $figures vos_sigma_mv] / $slope}]

puts "clk load: $clk_load, clkb load: $clkb_load, $seeds seeds, input slope [format %.3f $slope] mV/ps"
dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
