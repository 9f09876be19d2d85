#!/usr/bin/env tclsh
# usage: tclsh benches/lane.tcl [--bits N] [--extra-delay-ps P] [--ctle-code C] [--dly-code D] [--pu-code P]
#            [--vref-mv V] [--corner NAME] [--bringup FILE [--real "BLOCK ..."]] [--header H --cells C --dir D]
# Under signoff, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER stand in for the last four.

set root [file normalize [file join [file dirname [info script]] ..]]

array set opt {
    bits 160 extra-delay-ps 0 ctle-code 6 dly-code "" pu-code "" vref-mv "" bringup "" real "" options "" tmax-ps 25 corner ""
    header "" cells "" dir ""
}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)]} { puts stderr "unknown option --$key"; exit 2 }
    set opt($key) $value
}
foreach {key var} {header SIGNOFF_HEADER cells SIGNOFF_NETLIST dir SIGNOFF_DIR} {
    if {$opt($key) eq "" && [info exists ::env($var)]} { set opt($key) $::env($var) }
    if {$opt($key) eq "" && !($key eq "cells" && $opt(bringup) ne "")} {
        puts stderr "no $key: give --$key or set $var"; exit 2
    }
}
set dir [file normalize $opt(dir)]
foreach key {header cells bringup} {
    if {$opt($key) ne ""} { set opt($key) [file normalize $opt($key)] }
}
file mkdir $dir

proc fail {message} { puts stderr "lane: $message"; exit 1 }

# Read `name = number` figures from a helper bench's output.
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A helper bench's figures are passed on under its own prefix, so none is taken for the lane's.
proc run_bench {prefix script args} {
    if {[catch {exec tclsh {*}$script {*}$args 2>@1} out]} { fail "[file tail [lindex $script 0]] failed:\n$out" }
    set result [figures $out]
    dict for {name value} $result { puts "${prefix}_$name = $value" }
    return $result
}

# CORNER SETTINGS
set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.8}]
if {$opt(bringup) ne ""} {
    foreach key {pu-code dly-code vref-mv} {
        if {$opt($key) eq ""} { fail "--bringup needs --$key" }
    }
}
if {$opt(pu-code) eq "" || $opt(vref-mv) eq ""} {
    set drv [run_bench driver [list $root/benches/driver.tcl] $opt(header) $opt(cells) $dir/driver]
    foreach name {pu_code mid_mv} {
        if {![dict exists $drv $name]} { fail "driver bench printed no $name" }
    }
    if {$opt(pu-code) eq ""} { set opt(pu-code) [dict get $drv pu_code] }
    if {$opt(vref-mv) eq ""} { set opt(vref-mv) [dict get $drv mid_mv] }
}
# Lock codes are searched once per corner by benches/lock.tcl (make lock CORNER=...) and kept in
# benches/lock_codes.txt, because the search takes longer than the lane. The spacing bench searches again.
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : $opt(corner)}]
if {$opt(dly-code) eq "" && $corner ne ""} {
    set fd [open $root/benches/lock_codes.txt]
    foreach line [split [read $fd] \n] {
        if {[regexp {^\s*(\S+)\s+(\d+)\s*$} $line -> name code] && $name eq $corner} { set opt(dly-code) $code }
    }
    close $fd
}
if {$opt(dly-code) eq ""} {
    set lock [run_bench lock [list $root/benches/lock.tcl] $opt(header) $opt(cells) $dir/lock $opt(pu-code)]
    if {![dict exists $lock lock_code]} { fail "lock bench printed no lock_code" }
    set opt(dly-code) [dict get $lock lock_code]
}
foreach key {pu-code dly-code ctle-code} limit {7 127 7} {
    if {![string is integer -strict $opt($key)] || $opt($key) < 0 || $opt($key) > $limit} {
        fail "--$key $opt($key) is not a code from 0 to $limit"
    }
}

# PATTERNS
proc prbs {order tap seed count} {
    set mask [expr {(1 << $order) - 1}]
    set state [expr {$seed & $mask}]
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set top [expr {($state >> ($order - 1)) & 1}]
        lappend bits $top
        set new [expr {$top ^ (($state >> ($tap - 1)) & 1)}]
        set state [expr {(($state << 1) | $new) & $mask}]
    }
    return $bits
}

set bits $opt(bits)
set dq [prbs 7 6 0x7F $bits]
set aggressor [prbs 9 5 0x1FF $bits]

# TIMELINE (ns)
# Drivers leave Hi-Z at t_enable; the strobe holds its static preamble until t_toggle, where bit 0 starts.
set t_enable 2.0
set t_toggle 6.0
set t_open 5.5
set t_stop [expr {$t_toggle + $bits + 12.0}]
set edge 0.04
set shift [expr {$opt(extra-delay-ps) / 1000.0}]

# Half-rate data for a 2:1 mux: even bits are held while the clock is high, odd bits while it is low,
# and each changes in the middle of the other half period.
proc halfrate {stream idle start edge} {
    set even [list [list 0 $idle]]
    set odd [list [list 0 $idle]]
    set k 0
    foreach {b0 b1} $stream {
        if {$b1 eq ""} { set b1 $idle }
        lappend even [list [expr {$start + 2 * $k - 0.5}] $b0]
        lappend odd [list [expr {$start + 2 * $k + 0.5}] $b1]
        incr k
    }
    return [list $even $odd]
}

proc pwl {events high edge shift} {
    set level [lindex $events 0 1]
    set points [list 0 [expr {$level ? $high : 0}]]
    foreach event [lrange $events 1 end] {
        lassign $event time value
        if {$value == $level} continue
        set time [expr {$time + $shift}]
        lappend points [format %.4fn [expr {$time - $edge / 2}]] [expr {$level ? $high : 0}]
        lappend points [format %.4fn [expr {$time + $edge / 2}]] [expr {$value ? $high : 0}]
        set level $value
    }
    set lines {}
    set text "pwl("
    foreach {t v} $points {
        append text " $t $v"
        if {[string length $text] > 100} { lappend lines $text; set text "+" }
    }
    lappend lines "$text )"
    return [join $lines "\n"]
}

lassign [halfrate $dq 0 $t_toggle $edge] dq_even dq_odd
lassign [halfrate $aggressor 0 $t_toggle $edge] agg_even agg_odd
set strobe_t_even [list {0 0} [list [expr {$t_toggle - 0.5}] 1]]
set strobe_t_odd [list {0 0}]
set strobe_c_even [list {0 1} [list [expr {$t_toggle - 0.5}] 0]]
set strobe_c_odd [list {0 1}]

set fd [open $dir/sent_dq.txt w]
puts $fd [join $dq \n]
close $fd

# DECK
set code_ctle [format %03b $opt(ctle-code)]
set code_dly [format %07b $opt(dly-code)]
set code_pu [format %03b $opt(pu-code)]
set vref [expr {$opt(vref-mv) / 1000.0}]

set deck {}
lappend deck "verpick lane, PRBS7 through pads and channel"
lappend deck ".include $opt(header)"
if {$opt(bringup) ne ""} {
    # Blocks that the bring-up file does not define come from analog/, so they can be swapped in one at a time.
    set standins [read [set fd [open $opt(bringup)]]][close $fd]
    set blocks {mux2 lvstl_drv phy_pad ctle strobe_rx dly_line dly_tapbuf dly_ref bbpd sampler clk_load ff_load retime_ff deser2 div2}
    foreach block $opt(real) {
        if {$block ni $blocks} { fail "--real names no block: $block" }
    }
    # Drop the stand-ins of blocks taken from analog/, so no subcircuit is defined twice.
    set kept {}
    set skip 0
    foreach line [split $standins \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set skip [expr {$name in $opt(real)}]
        }
        if {!$skip} { lappend kept $line }
        if {[regexp {^\.ends} $line]} { set skip 0 }
    }
    set fd [open $dir/standins.spice w]
    puts $fd [join $kept \n]
    close $fd
    lappend deck ".include $dir/standins.spice"
    foreach block $blocks {
        if {$block in $opt(real) || ![regexp -line "^\\.subckt $block " $standins]} {
            lappend deck ".include $root/analog/$block.spice"
        }
    }
    if {![regexp -line {^\.subckt chan_net } $standins]} { lappend deck ".include $root/channel/channel.spice" }
} else {
    lappend deck ".include $opt(cells)"
    lappend deck ".include $root/analog/phy_pad.spice"
    lappend deck ".include $root/analog/deser2.spice"
    lappend deck ".include $root/channel/channel.spice"
}
lappend deck ".include $root/analog/lane.spice"
# KLU and device bypass halve the CPU time. Against a run without them the samples were the same and
# the CTLE output moved by less than 3 mV.
lappend deck ".option klu bypass=1 $opt(options)"
lappend deck ""
lappend deck "* SUPPLIES"
foreach name {ctle samp dig strobe pad drv} {
    lappend deck "vsup_$name vdd_$name 0 {vdd}"
}
lappend deck ""
lappend deck "* BENCH CLOCK, DATA AND CONTROLS THROUGH SOURCE IMPEDANCE"
set clock "pulse(0 {vdd} [format %.4fn [expr {$t_toggle - $edge / 2 - 2 * int($t_toggle / 2)}]] ${edge}n ${edge}n [expr {1.0 - $edge}]n 2n)"
set clock_dq "pulse(0 {vdd} [format %.4fn [expr {$t_toggle - $edge / 2 - 2 * int($t_toggle / 2) + $shift}]] ${edge}n ${edge}n [expr {1.0 - $edge}]n 2n)"
foreach {net even odd clk delay} [list \
        dq $dq_even $dq_odd $clock_dq $shift \
        agg $agg_even $agg_odd $clock 0 \
        dqs_t $strobe_t_even $strobe_t_odd $clock 0 \
        dqs_c $strobe_c_even $strobe_c_odd $clock 0] {
    lappend deck "vev_$net ${net}_ev_src 0 [pwl $even "{vdd}" $edge $delay]"
    lappend deck "rev_$net ${net}_ev_src ${net}_ev 200"
    lappend deck "vod_$net ${net}_od_src 0 [pwl $odd "{vdd}" $edge $delay]"
    lappend deck "rod_$net ${net}_od_src ${net}_od 200"
    lappend deck "vck_$net ${net}_ck_src 0 $clk"
    lappend deck "rck_$net ${net}_ck_src ${net}_ck 100"
    lappend deck "xmux_$net ${net}_ev ${net}_od ${net}_ck ${net}_a ${net}_ab vdd_drv 0 mux2"
    lappend deck "xdrv_$net ${net}_a ${net}_ab enable pu0 pu1 pu2 ${net}_dram vdd_drv 0 lvstl_drv"
}
lappend deck "venable enable_src 0 pwl(0 0 [expr {$t_enable - $edge / 2}]n 0 [expr {$t_enable + $edge / 2}]n {vdd})"
lappend deck "renable enable_src enable 200"
foreach k {0 1 2} {
    lappend deck "vpu$k pu${k}_src 0 [expr {[string index $code_pu end-$k] ? {{vdd}} : 0}]"
    lappend deck "rpu$k pu${k}_src pu$k 1k"
    lappend deck "vc$k c${k}_src 0 [expr {[string index $code_ctle end-$k] ? {{vdd}} : 0}]"
    lappend deck "rc$k c${k}_src c$k 1k"
}
for {set k 0} {$k < 7} {incr k} {
    lappend deck "vt$k t${k}_src 0 [expr {[string index $code_dly end-$k] ? {{vdd}} : 0}]"
    lappend deck "rt$k t${k}_src t$k 1k"
}
# duty code 16, no trim
foreach k {0 1 2 3 4} {
    lappend deck "vd$k d${k}_src 0 [expr {$k == 4 ? {{vdd}} : 0}]"
    lappend deck "rd$k d${k}_src d$k 1k"
}
lappend deck "vopen open_src 0 pwl(0 0 [expr {$t_open - $edge / 2}]n 0 [expr {$t_open + $edge / 2}]n {vdd})"
lappend deck "ropen open_src open 1k"
# The gate latch has no power-up state, so close is pulsed at start as the logic's reset would.
lappend deck "vclose close_src 0 pwl(0 {vdd} 0.5n {vdd} [expr {0.5 + $edge}]n 0)"
lappend deck "rclose close_src close 1k"
lappend deck "vrst rst_src 0 pwl(0 {vdd} [expr {$t_open - $edge / 2}]n {vdd} [expr {$t_open + $edge / 2}]n 0)"
lappend deck "rrst rst_src rst 1k"
lappend deck "vvref vref_src 0 $vref"
lappend deck "rvref vref_src vref 1k"
lappend deck "cvref vref 0 2p"
lappend deck ""
lappend deck "* CHANNELS AND PADS"
lappend deck "xch_dq dq_dram dq_pad agg_dram agg_pad 0 chan_pair"
lappend deck "xch_t dqs_t_dram dqs_t_pad 0 chan_net"
lappend deck "xch_c dqs_c_dram dqs_c_pad 0 chan_net"
lappend deck "xpad_agg agg_pad vdd_pad 0 phy_pad"
lappend deck ""
lappend deck "* LANE"
set samples [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {string cat s $k}]
lappend deck "xlane dq_pad dqs_t_pad dqs_c_pad vref c0 c1 c2 t0 t1 t2 t3 t4 t5 t6 open close rst d0 d1 d2 d3 d4"
lappend deck "+ [join $samples] rclk early late"
lappend deck "+ vdd_ctle vdd_samp vdd_dig vdd_strobe vdd_pad 0 lane"
lappend deck ""

# Recorded vectors, in this order in waves.txt
set vectors [concat $samples {rclk early dq_pad vref dqs_t_pad dqs_c_pad} \
    {xlane.outp xlane.outn xlane.clk xlane.tap0 xlane.tap2 xlane.tap2b} \
    {xlane.rr0 xlane.rr1 xlane.rr2 xlane.rf0 xlane.rf1 xlane.rf2}]
set window_start [expr {$t_toggle + 40.0}]
lappend deck ".control"
lappend deck "set num_threads=1"
lappend deck "save [join [lmap v $vectors {string cat v( $v )}]] [join [lmap n {ctle samp dig strobe} {string cat i(vsup_ $n )}]]"
lappend deck "tran 5p ${t_stop}n 0 $opt(tmax-ps)p"
foreach name {ctle samp dig strobe} {
    lappend deck "meas tran current_$name avg i(vsup_$name) from=${window_start}n to=${t_stop}n"
    lappend deck "print current_$name"
}
lappend deck "linearize [join [lmap v $vectors {string cat v( $v )}]]"
lappend deck "set wr_singlescale"
lappend deck "wrdata $dir/waves.txt [join [lmap v $vectors {string cat v( $v )}]]"
lappend deck "rusage all"
lappend deck ".endc"
lappend deck ".end"

set fd [open $dir/lane.spice w]
puts $fd [join $deck \n]
close $fd

# RUN
set start [clock milliseconds]
if {[catch {exec ngspice -b $dir/lane.spice > $dir/lane.log 2>@1} message]} {
    fail "ngspice failed ($message), see $dir/lane.log"
}
set log [read [set fd [open $dir/lane.log]]][close $fd]
if {[regexp -line {^.*(Error|error:).*$} $log line]} { fail "ngspice reported: $line" }

set currents {}
foreach name {ctle samp dig strobe} {
    if {![regexp -line "^current_$name\\s*=\\s*(\\S+)" $log -> value]} { fail "measure current_$name did not run" }
    dict set currents $name $value
}
set cpu ""
regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> cpu
if {$cpu eq ""} { regexp -line {cpu time.*=\s*([0-9.]+)} $log -> cpu }

# POST
package require json::write
set fd [open $dir/settings.json w]
puts $fd [json::write object \
    vdd $vdd t_toggle $t_toggle t_stop $t_stop window_start $window_start vref $vref \
    vectors [json::write array {*}[lmap v $vectors {json::write string $v}]] \
    currents [json::write object {*}[dict map {k v} $currents {set v}]]]
close $fd
if {[catch {exec python3 $root/measure/lane_post.py $dir 2>@1} out]} { fail "lane_post failed:\n$out" }
puts $out
puts "pu_code = $opt(pu-code)"
puts "dly_code = $opt(dly-code)"
puts "ctle_code = $opt(ctle-code)"
puts "vref_mv = $opt(vref-mv)"
puts "extra_delay_ps = $opt(extra-delay-ps)"
if {$cpu ne ""} {
    puts "sim_cpu_s = $cpu"
    puts "cpu_s_per_bit = [format %.3f [expr {$cpu / ($t_stop - $t_toggle)}]]"
}
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
