#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here strobe_rx_deck.tcl]
source [file join $here strobe_rx_measure.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/strobe_rx_seeds.tcl HEADER CELLS RUNDIR WAVE (--seed K | --seeds N)"
    puts stderr "HEADER comes from 'tclsh benches/header.tcl CORNER mismatch'; WAVE holds one strobe period of"
    puts stderr "the true leg at the pad (columns time and volts under a header line)"
    exit 2
}

if {[llength $argv] != 6} {
    usage
}
lassign [lmap path [lrange $argv 0 3] {file normalize $path}] header cells rundir wave_file
lassign [lrange $argv 4 5] option count
if {![string is integer -strict $count] || $count < 1} {
    strobe_deck::fail "the seed or seed count must be a positive integer"
}
switch -- $option {
    --seed { set seeds [list $count] }
    --seeds {
        if {$count < 2} {
            strobe_deck::fail "--seeds needs at least 2 for a sigma"
        }
        set seeds {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            lappend seeds $seed
        }
    }
    default { usage }
}

lassign [strobe_deck::mismatch_inputs $header $cells] header_text vdd cells_text
if {![strobe_deck::defines $cells_text dly_ref]} {
    strobe_deck::fail "$cells holds no dly_ref subcircuit for the clk and clkb loads"
}

# PAD WAVE
set harmonics 7
if {[catch {
    set pad [strobe_measure::pad_wave [strobe_measure::read_table $wave_file] $harmonics]
} message]} {
    strobe_deck::fail "pad wave: $message"
}
if {[dict get $pad series_error_mv] > 5.0} {
    strobe_deck::fail "the pad wave departs by [format %.1f [dict get $pad series_error_mv]] mV from its first $harmonics harmonics"
}
set period [dict get $pad period]
set half_period [expr {0.5 * $period}]

# Each leg is a DC source, swept for the offset, in series with one sine source a harmonic.
proc leg_sources {leg pad} {
    set node strobe_${leg}_0
    set lines [list "vstrobe_$leg $node 0 dc [format %.6g [dict get $pad mean]]"]
    set n 1
    foreach term [dict get $pad [expr {$leg eq "t" ? "true" : "complement"}]] {
        lassign $term amplitude phase
        set next [expr {$n == [llength [dict get $pad true]] ? "strobe_${leg}_source" : "strobe_${leg}_$n"}]
        set start [expr {$amplitude * sin($phase * acos(-1) / 180)}]
        lappend lines [format "vstrobe_%s%d %s %s dc %.6g sin(0 %.6g %.6g 0 0 %.4f)" $leg $n $next $node \
            $start $amplitude [expr {$n / [dict get $pad period]}] $phase]
        set node $next
        incr n
    }
    return $lines
}

# SETTINGS
# clk or clkb may start high or low from the balanced operating point, so the first period is skipped
# and the next two pulses of each are read, which leaves half a period for the receiver's delay. A
# 10 ps largest step moves a seed's duty error by a few tenths of a ps. The offset sweep finds the
# trip in 2 mV steps over 60 mV each way, five sigma past the mean offset at ff_hot, and then reads it
# in 0.1 mV steps.
set read 2
set stop [expr {($read + 1.5) * $period}]
set max_step 10e-12
set sweep_span 0.06
set coarse_step 2e-3
set fine_step 100e-6

set common [dict get $pad mean]

file mkdir $rundir
set results {}
foreach seed $seeds {
    lassign [strobe_deck::seed_files $rundir $header_text $seed] seed_header sweep_data wave_data

    # The receiver comes first among the instances, so it draws the same mismatch for a seed as in the
    # full mismatch bench. The sweep moves the true leg about the crossing level with the complement
    # held there, then both legs carry the pad wave from its rising differential crossing.
    set low [expr {$common - $sweep_span}]
    set high [expr {$common + $sweep_span}]
    set lines [list \
        "* strobe_rx mismatch on the pad wave, seed $seed" \
        ".include $seed_header" \
        ".include $cells" \
        "" \
        "xdut dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd_rx vss strobe_rx" \
        "" \
        "* SUPPLIES" \
        "vdd_rx vdd_rx 0 {vdd}" \
        "vdd_load vdd_load 0 {vdd}" \
        "vss vss 0 0" \
        "" \
        "* PAD WAVE" \
        {*}[leg_sources t $pad] \
        {*}[leg_sources c $pad] \
        "xrsource_t strobe_t_source dqs_t sky130_fd_pr__res_generic_po w=4 l=2 \$ 24 ohm, the pad's 48 ohm beside the channel's" \
        "xrsource_c strobe_c_source dqs_c sky130_fd_pr__res_generic_po w=4 l=2 \$ as xrsource_t" \
        "" \
        "* GATE OPEN, DUTY CODE 16" \
        "vhigh high_source 0 {vdd}" \
        "vlow low_source 0 0" \
        "xropen high_source open vss sky130_fd_pr__res_high_po w=1.41 l=3.3 \$ about 1 kohm, a logic output" \
        "xrclose low_source close vss sky130_fd_pr__res_high_po w=1.41 l=3.3 \$ as xropen"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "xrd$bit [expr {$bit == 4 ? "high_source" : "low_source"}] d$bit vss sky130_fd_pr__res_high_po w=1.41 l=3.3 \$ as xropen"
    }
    # dly_ref copies the line's input buffer, the gate load of its first segment and a tap buffer, so it
    # stands for dly_line on clk at about a ninth of the line's CPU.
    lappend lines \
        "" \
        "* LOADS" \
        "xload_clk clk clk_tap clk_tapb vdd_load vss dly_ref" \
        "xload_clkb clkb copy copyb vdd_load vss dly_ref" \
        "" \
        ".option klu bypass=1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vstrobe_t [format %.6g $low] [format %.6g $high] [format %.6g $coarse_step]" \
        "meas dc coarse_trip when v(clk)=[format %.6g [expr {0.5 * $vdd}]] rise=1" \
        "let fine_low = coarse_trip - [format %.6g $coarse_step]" \
        "let fine_high = coarse_trip + [format %.6g $coarse_step]" \
        "dc vstrobe_t \$&fine_low \$&fine_high [format %.6g $fine_step]" \
        "wrdata $sweep_data v(dqs_t) v(dqs_c) v(clk)" \
        "tran 2p [format %.6g $stop] 0 [format %.6g $max_step]" \
        "wrdata $wave_data v(clk) v(clkb)" \
        ".endc" \
        ".end"
    set deck [file join $rundir seed_$seed.spice]
    strobe_deck::write $deck $lines
    set log [file join $rundir seed_$seed.log]
    strobe_deck::run $deck $log

    if {[catch {
        set sweep [strobe_measure::read_table $sweep_data]
        set offset [strobe_measure::sweep_offset $sweep $vdd]

        set wave [strobe_measure::read_table $wave_data]
        set times [strobe_measure::column $wave time]
        if {[lindex $times end] < 0.999 * $stop} {
            error "transient stopped at [lindex $times end] s"
        }
        set errors {}
        foreach name {clk clkb} {
            set values [strobe_measure::column $wave $name]
            set highs [strobe_measure::pulse_highs \
                [strobe_measure::crossings $times $values [expr {0.5 * $vdd}] rise] \
                [strobe_measure::crossings $times $values [expr {0.5 * $vdd}] fall] \
                $period $read $name]
            lappend errors [expr {[strobe_measure::mean $highs "$name high time"] - $half_period}]
        }
    } message]} {
        strobe_deck::fail "seed $seed: $message"
    }
    dict set results $seed [list [expr {1e3 * $offset}] [expr {1e12 * [lindex $errors 0]}] \
        [expr {1e12 * [lindex $errors 1]}]]
}

# FIGURES
puts "pad wave from $wave_file"
foreach name {toggle_high_mv toggle_low_mv common_mv slope_mv_ps series_error_mv} {
    puts [format "pad_%s = %.4g" $name [dict get $pad [string map {toggle_ {}} $name]]]
}
if {[llength $seeds] == 1} {
    set seed [lindex $seeds 0]
    lassign [dict get $results $seed] offset duty clkb_duty
    puts "seed = $seed"
    puts [format "offset_mv = %.4f" $offset]
    puts [format "duty_err_ps = %.4f" $duty]
    puts [format "clkb_duty_err_ps = %.4f" $clkb_duty]
    exit 0
}
set offsets {}
set duty_errors {}
set clkb_duty_errors {}
dict for {seed values} $results {
    lassign $values offset duty clkb_duty
    lappend offsets $offset
    lappend duty_errors $duty
    lappend clkb_duty_errors $clkb_duty
    puts [format "seed %2d: offset %7.3f mV, clk duty error %7.2f ps, clkb duty error %7.2f ps" \
        $seed $offset $duty $clkb_duty]
}
puts "seeds = [llength $seeds]"
foreach {name values what} [list vos_mean_mv $offsets offset duty_err_mean_ps $duty_errors "duty error"] {
    puts [format "%s = %.4g" $name [strobe_measure::mean $values $what]]
}
foreach {name values what} [list vos_sigma_mv $offsets offset duty_err_sigma_ps $duty_errors "duty error" \
        clkb_duty_err_sigma_ps $clkb_duty_errors "clkb duty error"] {
    puts [format "%s = %.4g" $name [strobe_measure::sigma $values $what]]
}
