#!/usr/bin/env tclsh
# usage: tclsh benches/strobe_burst.tcl --header H --cells C --dir D [--corner NAME] [--dly-code N] [--duty-code N]
#     [--toggling T] [--reads R] [--gap-ns G] [--postamble P] [--pu-code N] [--tmax-ps T]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here strobe_path.tcl]
source [file join $root measure strobe_burst.tcl]
package require json

array set opt {header "" cells "" dir "" corner tt dly-code "" duty-code 16 toggling "" reads 3 gap-ns 20 postamble 5 pu-code "" tmax-ps 20}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)] || $value eq ""} { puts stderr "strobe_burst: unknown option or missing value --$key"; exit 2 }
    set opt($key) $value
}
foreach key {header cells dir} {
    if {$opt($key) eq ""} { puts stderr "strobe_burst: give --$key"; exit 2 }
}
proc fail {message} { puts stderr "strobe_burst: $message"; exit 1 }
proc integer_in {name low high} {
    set value $::opt($name)
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        fail "--$name $value is not an integer from $low to $high"
    }
    return $value
}
set duty [integer_in duty-code 0 31]
if {$opt(toggling) eq ""} { set opt(toggling) $lane_deck::preamble_cycles }
set toggling [integer_in toggling 0 32]
set reads [integer_in reads 1 10]
set postamble [integer_in postamble 1 10]
if {![waves::number $opt(gap-ns)] || $opt(gap-ns) < 20} { fail "--gap-ns $opt(gap-ns) is under 20 ns" }
set gap $opt(gap-ns)
# the largest time step; at 20 ps the fast corners show about 1 ps of scatter from cycle to cycle
if {![waves::number $opt(tmax-ps)] || $opt(tmax-ps) < 1 || $opt(tmax-ps) > 20} { fail "--tmax-ps $opt(tmax-ps) is not from 1 to 20" }
set data_cycles 8
set ui 1.0          ;# ns
set period 2.0      ;# ns, one strobe cycle

# DELAY CODE
set code_source "given"
if {$opt(dly-code) eq ""} {
    set params [file join $root tests cases model_params_$opt(corner).json]
    if {![file exists $params]} { fail "no --dly-code and no parameter set $params" }
    set segments [dict get [json::json2dict [read [set fd [open $params]]][close $fd]] segment_ps]
    if {[llength $segments] != 128} { fail "$params holds [llength $segments] segments, not 128" }
    set best 0
    for {set k 1} {$k < 128} {incr k} {
        if {abs([lindex $segments $k] - 1000.0 / 3) < abs([lindex $segments $best] - 1000.0 / 3)} { set best $k }
    }
    set opt(dly-code) $best
    set code_source "segment nearest UI/3 in tests/cases/model_params_$opt(corner).json ([format %.1f [lindex $segments $best]] ps)"
}
set code [integer_in dly-code 0 127]

if {[catch {strobe_path::setup [list $opt(header) $opt(cells) $opt(dir) {*}$opt(pu-code)]} setup]} { fail $setup }
set dir [dict get $setup rundir]
set pu [dict get $setup pu]

# RUN
set framing [strobe_path::framing $reads $data_cycles $postamble $gap $toggling]
set starts [lmap start [dict get $framing starts] {expr {double($start)}}]
set t_stop [dict get $framing stop]
set nodes {xrx.pbias xrx.nbias xrx.tail1 xrx.sink_t xrx.sink_c xrx.mid_t xrx.mid_c xrx.tail3 xrx.gate}
set wall [clock milliseconds]
if {[catch {strobe_path::simulate $setup burst $framing $code $duty [concat open close $nodes] $opt(tmax-ps)} wave]} {
    fail $wave
}
set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
set cpu $strobe_path::cpu

# MEASUREMENT
if {[catch {
    set times [waves::column $wave time]
    set vdd [lindex [waves::column $wave vdd] end]
    set table [dict create]
    foreach name {time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb} {
        dict set table $name [waves::column $wave $name]
    }
    set per_read {}
    set whole {}
    set spacing_sets {}
    foreach start $starts {
        # from 2 ns into the static preamble, where the pads are low whatever the channel's delay
        set from [expr {($start + 2.0) * 1e-9}]
        set read [strobe_burst::read_cycles $table $vdd [expr {$period * 1e-9}] $from $toggling $data_cycles]
        lappend per_read $read
        # the whole burst from the first toggling cycle, where every edge of it can be read
        if {[catch {strobe_burst::read_cycles $table $vdd [expr {$period * 1e-9}] $from 0 [expr {$toggling + $data_cycles}]} all]} {
            puts stderr "strobe_burst: the toggling preamble of the read at $start ns could not be read whole: $all"
            set all {}
        }
        lappend whole $all
        # six spacings on the data cycles: tap0 runs about three segments ahead of tap3
        set first_cycle [lindex $read 0]
        set after [expr {[dict get $first_cycle rise] + [dict get $first_cycle tap3] - 1.5e-9}]
        lappend spacing_sets [edges::spacings $wave $strobe_path::taps [expr {$vdd / 2}] $after $data_cycles]
    }
    set summary [strobe_burst::summary $per_read [expr {$ui * 1e-9}]]

    # strobe_rx's nodes, the pads' common mode and mean differential, a mean over each cycle from its pad rise
    set node_means [dict create]
    set columns [dict create]
    foreach node $nodes { dict set columns $node [waves::column $wave $node] }
    dict set columns pad_cm [lmap t [dict get $table dqs_t] c [dict get $table dqs_c] {expr {($t + $c) / 2}}]
    dict set columns pad_diff [lmap t [dict get $table dqs_t] c [dict get $table dqs_c] {expr {$t - $c}}]
    dict for {node values} $columns {
        set area [strobe_burst::integral $times $values]
        set rows {}
        foreach read $per_read {
            set windows [lmap cycle $read {list [dict get $cycle pad_rise] [expr {[dict get $cycle pad_rise] + $period * 1e-9}]}]
            lappend rows [strobe_burst::window_means $times $values $area $windows]
        }
        set means {}
        for {set k 0} {$k < $data_cycles} {incr k} {
            lappend means [expr {[tcl::mathop::+ {*}[lmap row $rows {lindex $row $k}]] / [llength $rows] * 1e3}]
        }
        dict set node_means $node $means
    }
} message]} {
    fail "measurement failed: $message"
}

# REPORT
proc ps {value} { format %.1f [expr {$value * 1e12}] }
puts "corner = $opt(corner)"
puts "dly_code = $code"
puts "dly_code_from = $code_source"
puts "duty_code = $duty"
puts "toggling = $toggling"
puts "reads = $reads"
puts "gap_ns = $gap"
puts "pu_code = $pu"
puts ""
puts "# per read and data cycle, ps: clk high - UI, pad high - UI, receiver (clk - pad), clkb rise - clk fall,"
puts "# clkb fall - clk rise, lock margin (reference - tap3), duty margin (tap3b - referenceb)"
set r 0
foreach read $per_read {
    incr r
    foreach cycle $read {
        puts [format "read%d_data%d = %6.1f %6.1f %6.1f %6.1f %6.1f %6.1f %6.1f" $r [dict get $cycle index] \
            [expr {([dict get $cycle high] - $ui * 1e-9) * 1e12}] [expr {([dict get $cycle pad_high] - $ui * 1e-9) * 1e12}] \
            [ps [dict get $cycle rx_high]] [ps [dict get $cycle clkb_rise_skew]] [ps [dict get $cycle clkb_fall_skew]] \
            [ps [dict get $cycle lock_margin]] [ps [dict get $cycle duty_margin]]]
    }
    puts [format "read%d_drift_ps = %.1f" $r [strobe_burst::spread [lmap c $read {expr {[dict get $c high] * 1e12}}]]]
}
puts ""
puts "# whole burst from the first toggling cycle, clk high - UI and pad high - UI, ps, each read"
set r 0
foreach all $whole {
    incr r
    if {[llength $all]} {
        puts "read${r}_burst_high_error_ps = [lmap c $all {format %.1f [expr {([dict get $c high] - $ui * 1e-9) * 1e12}]}]"
        puts "read${r}_burst_pad_error_ps = [lmap c $all {format %.1f [expr {([dict get $c pad_high] - $ui * 1e-9) * 1e12}]}]"
    }
}
puts ""
puts "# means over the reads, each data cycle"
foreach name {high_error pad_error rx_high skew_rise skew_fall lock_margin duty_margin} {
    puts "${name}_ps = [lmap v [dict get $summary $name] {format %.1f $v}]"
}
foreach name {drift pad_drift rx_drift drift_less_pad read_drift_max high_error_mean pad_error_mean rx_high_mean
              skew_rise_mean skew_fall_mean skew_worst lock_margin_mean duty_margin_mean} {
    puts [format "%s_ps = %.1f" $name [dict get $summary $name]]
}
puts ""
puts "# six tap spacings on the data cycles, mean over the reads"
set spacings {}
for {set i 0} {$i < 6} {incr i} {
    set values [lmap set $spacing_sets {lindex $set $i}]
    lappend spacings [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
    puts [format "spacing%d_ps = %.1f" $i [lindex $spacings end]]
}
lassign [edges::extremes $spacings] low high
puts [format "spacing_min_ps = %.1f" $low]
puts [format "spacing_max_ps = %.1f" $high]
puts ""
puts "# mean of each node over each data cycle (mV, mean over the reads), and first less last data cycle"
dict for {node means} $node_means {
    set name [string map {xrx. rx_} $node]
    puts "${name}_mv = [lmap v $means {format %.2f $v}]"
    puts [format "%s_settle_mv = %.2f" $name [expr {[lindex $means 0] - [lindex $means end]}]]
}
puts ""
if {$cpu ne ""} { puts "sim_cpu_s = $cpu" }
puts [format "wall_s = %.0f" $wall]
