#!/usr/bin/env tclsh
# usage: tclsh benches/ctle_offset.tcl HEADER CELLS RUNDIR [VOH_MV VOL_MV]
# HEADER must switch mismatch on and carry the seed of this run (tclsh benches/header.tcl CORNER
# mismatch, then one .option seed line). Without VOH_MV and VOL_MV the DQ levels come from the
# driver bench at the same header.

source [file join [file dirname [file normalize [info script]]] ctle_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh benches/ctle_offset.tcl HEADER CELLS RUNDIR \[VOH_MV VOL_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir

if {[catch {
    set vdd [sampling::header_vdd $header]
    ctle::require_mismatch $header
    ctle_deck::require_cells $cells {ctle sampler lvstl_drv}
} message]} {
    puts stderr $message
    exit 2
}

# DQ AT THE MID-LEVEL
# DQ and VREF both sit at the mid-level of the corner's driver levels, each through its own
# 40 ohm, so any output difference is the block's offset.
if {[catch {
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver] [lrange $argv 3 4]] high low
    set middle [expr {($high + $low) / 2}]
} message]} {
    puts stderr "ctle_offset bench failed: $message"
    exit 1
}

# DECK
# Each code gets an operating point and a 10 kHz AC point for its DC gain. The mismatch draw is
# made once when the deck is read, so every code sees the same devices.
set codes {0 1 2 3 4 5 6 7}
set analyses {}
set datafiles {}
foreach code $codes {
    set operating [file join $rundir op_code$code.dat]
    set gain [file join $rundir gain_code$code.dat]
    lappend datafiles $operating $gain
    append analyses [ctle_deck::code_lines $code $vdd] "op
wrdata $operating v(outp) v(outn) v(inp) v(vref)
ac lin 1 10k 10k
let gain = (v(outp) - v(outn)) / (v(inp) - v(vref))
wrdata $gain gain
"
}
set deck [file join $rundir ctle_offset.spice]
set out [open $deck w]
puts $out "[ctle_deck::loaded "ctle offset testbench" $header $cells $middle]
* DQ THROUGH ABOUT 40 OHM
vdq dq_source 0 dc $middle ac 1
xrdq dq_source inp sky130_fd_pr__res_generic_po w=2 l=1.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
${analyses}.endc
.end"
close $out

# RUN AND MEASURE
if {[catch {
    ctle::simulate $deck [file join $rundir ctle_offset.log] $datafiles
    set results {}
    foreach code $codes {
        set point [ctle::read_wrdata [file join $rundir op_code$code.dat]]
        set sweep [ctle::read_wrdata [file join $rundir gain_code$code.dat]]
        lappend results $code [ctle::offset_point $point $sweep]
    }
} message]} {
    puts stderr "ctle_offset bench failed: $message"
    exit 1
}

# REPORT
puts [format "vref_mv = %.1f" [expr {$middle * 1e3}]]
foreach {code result} $results {
    lassign $result output gain
    puts [format "code%d_out_offset_mv = %.3f" $code [expr {$output * 1e3}]]
    puts [format "code%d_in_offset_mv = %.3f" $code [expr {$output / $gain * 1e3}]]
    puts [format "code%d_dc_gain = %.4f" $code $gain]
}
