#!/usr/bin/env tclsh
# usage: tclsh benches/duty_spread.tcl --header H --cells C --dir D --corner NAME --errors FILE [--sigmas "-3 3"]
# H is a mismatch header (tclsh benches/header.tcl CORNER mismatch). FILE holds the strobe_rx mismatch
# run's lines "seed N: ... clk duty error X ps".
set here [file dirname [file normalize [info script]]]
source [file join $here strobe_path.tcl]

array set opt {header "" cells "" dir "" corner "" errors "" sigmas "-3 3"}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)] || $value eq ""} { puts stderr "duty_spread: unknown option or missing value --$key"; exit 2 }
    set opt($key) $value
}
proc fail {message} { puts stderr "duty_spread: $message"; exit 1 }
foreach key {header cells dir corner errors} {
    if {$opt($key) eq ""} { fail "give --$key" }
}

# SEEDS
set fd [open $opt(errors)]
set text [read $fd]
close $fd
if {[catch {strobe_burst::seeds_near $text $opt(sigmas)} seeds]} { fail "$opt(errors): $seeds" }
dict with seeds {}

set ::env(SIGNOFF_CORNER) $opt(corner)
puts "corner = $opt(corner)"
puts "seeds = [dict size $errors]"
puts "chosen = $chosen"
puts [format "duty_error_mean_ps = %.2f" $mean]
puts [format "duty_error_sigma_ps = %.2f" $sigma]

# ONE SEED AT A TIME
set header_text [read [set fd [open $opt(header)]]][close $fd]
if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $header_text]} { fail "$opt(header) does not switch mismatch on" }
foreach {target seed} $chosen {
    set name [format seed_%02d $seed]
    set dir [file normalize [file join $opt(dir) $name]]
    file mkdir $dir
    regsub -all -line {^\s*\.option\s+seed\s*=.*$} $header_text {} seeded
    set header [file join $dir header.spice]
    set fd [open $header w]
    puts $fd "$seeded\n.option seed=$seed"
    close $fd
    set strobe_path::waves {}
    set strobe_path::cpu 0.0
    if {[catch {
        # the logic's codes for this seed's duty error about the mean start the search
        lassign [strobe_path::start_codes $dir [expr {[dict get $errors $seed] - $mean}]] start_dly start_duty step
        set setup [strobe_path::setup [list $header $opt(cells) $dir]]
        lassign [strobe_path::search_both $setup $start_dly $start_duty $step] code duty
        lassign [strobe_path::read_spacings $setup $code $duty] cycles reads
        set summary [strobe_burst::summary $reads 1e-9]
    } message]} {
        fail "seed $seed: $message"
    }
    set prefix [string map {- minus + plus} [format %+g $target]]sigma
    puts ""
    puts [format "%s_seed = %d" $prefix $seed]
    puts [format "%s_rx_duty_error_ps = %.2f" $prefix [dict get $errors $seed]]
    puts [format "%s_z = %.2f" $prefix [expr {([dict get $errors $seed] - $mean) / $sigma}]]
    puts "${prefix}_start_codes = $start_dly $start_duty"
    puts "${prefix}_codes = $code $duty"
    for {set i 0} {$i < 6} {incr i} {
        set column [lmap cycle $cycles {expr {[lindex $cycle $i] * 1e12}}]
        puts [format "%s_spacing%d_ps = %.1f" $prefix $i [expr {[tcl::mathop::+ {*}$column] / [llength $column]}]]
    }
    lassign [edges::extremes [concat {*}$cycles]] low high
    puts [format "%s_min_ps = %.1f" $prefix [expr {$low * 1e12}]]
    puts [format "%s_max_ps = %.1f" $prefix [expr {$high * 1e12}]]
    puts [format "%s_high_error_ps = %.1f" $prefix [dict get $summary high_error_mean]]
    puts [format "%s_drift_ps = %.1f" $prefix [dict get $summary drift]]
    puts [format "%s_sim_cpu_s = %.0f" $prefix $strobe_path::cpu]
}
