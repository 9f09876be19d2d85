#!/usr/bin/env tclsh
# usage: tclsh benches/burst.tcl --header H --cells C --dir D [--corner NAME] [--trained FILE] [--gate-fine F] [--tmax-ps T]
#     [--close-ns N]
# --gate-fine replaces the trained fine code, for a run that places the gate by hand. --close-ns moves the close
# that stands in for the logic's (3.4 ns after the last toggling fall at the pins unless given).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lane_deck.tcl]
source [file join $root measure waves.tcl]
source [file join $root measure burst.tcl]
package require json

array set opt {header "" cells "" dir "" corner tt trained "" gate-fine "" tmax-ps 25 close-ns 3.4}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)] || $value eq ""} { puts stderr "burst: unknown option or missing value --$key"; exit 2 }
    set opt($key) $value
}
foreach key {header cells dir} {
    if {$opt($key) eq ""} { puts stderr "burst: give --$key"; exit 2 }
    set opt($key) [file normalize $opt($key)]
}
set dir $opt(dir)
file mkdir $dir

proc fail {message} { puts stderr "burst: $message"; exit 1 }

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc need {table name where} {
    if {![dict exists $table $name]} { fail "$where gave no $name" }
    return [dict get $table $name]
}

# TRAINED TIMING AND CODES
# The logic trains on the model of this corner, as in the lane bench. Its read latency is part of the
# trained state, because the training case draws the strobe's arrival phase from its seed.
if {$opt(trained) eq ""} {
    set opt(trained) $dir/trained.json
    set params $root/tests/cases/model_params_$opt(corner).json
    if {![file exists $params]} { fail "no model parameters for corner $opt(corner)" }
    set command [list python3 $root/benches/logic.py train --params $params --out $opt(trained) --dir $dir/logic]
    if {[catch {exec {*}$command > $dir/train.txt 2>@1} message]} {
        fail "training on the model failed ($message), see $dir/train.txt"
    }
}
if {[catch {json::json2dict [read [set fd [open $opt(trained)]]][close $fd]} trained]} {
    fail "can't read the trained state: $trained"
}
foreach {key low high} {error_code 0 0 gate_cycle 1 15 gate_fine 0 15 ctle_code 0 7 dly_code 0 127} {
    set value [need $trained $key "trained state"]
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        fail "trained $key is '$value', not from $low to $high"
    }
}
set latency [need $trained latency_ns "trained state"]
if {![waves::number $latency] || $latency < 0 || $latency > 200} { fail "trained latency_ns is '$latency'" }
set gate_cycle [dict get $trained gate_cycle]
set gate_fine [dict get $trained gate_fine]
set trained_fine $gate_fine
if {$opt(gate-fine) ne ""} {
    if {![string is integer -strict $opt(gate-fine)] || $opt(gate-fine) < 0 || $opt(gate-fine) > 15} {
        fail "--gate-fine $opt(gate-fine) is not a code from 0 to 15"
    }
    set gate_fine $opt(gate-fine)
}

# Pull-up code and VREF at the DQ mid-level, from the driver bench at this corner.
if {[catch {exec tclsh $root/benches/driver.tcl $opt(header) $opt(cells) $dir/driver 2>@1} out]} {
    fail "driver bench failed:\n$out"
}
set driver [figures $out]
set pu_code [need $driver pu_code "driver bench"]
set vref_mv [need $driver mid_mv "driver bench"]

# TIMELINE (ns)
# The read leaves the controller at ctl_clk edge t_issue, and the static preamble starts at the DRAM
# pins latency_ns later, as in the model's front end. gate_open is the one-cycle pulse from the ctl_clk
# edge gate_cycle cycles after t_issue, and gate_dly adds the fine code, as the model adds the
# parameter set's gate delay at that code. strobe_rst falls one cycle before gate_open. t_issue is
# placed so that it falls at 4 ns, after the close pulse that sets the gate latch's state.
set ctl 8.0
set t_issue [expr {4.0 - ($gate_cycle - 1) * $ctl}]
set t_rst [expr {$t_issue + ($gate_cycle - 1) * $ctl}]
set t_gate [expr {$t_issue + $gate_cycle * $ctl}]
set t_preamble [expr {$t_issue + $latency}]
set t_strobe [expr {$t_preamble + 4.0}]
set t_data [lane_deck::data_start $t_strobe]
set cycles [lane_deck::burst_cycles]
set last_rclk [lane_deck::burst_rclk]
set t_strobe_end [expr {$t_strobe + 2.0 * $cycles}]
set t_hiz [expr {$t_strobe_end + 2.0}]
# The logic sets gate_close at the burst's last rclk edge, which follows the last toggling fall at the
# pins by the strobe path and div2 (about 3.1 ns at tt, 3.7 ns at ss_cold). A close at a fixed time
# after that fall stands in for it, and the post checks it against the recorded rclk edges.
if {![waves::number $opt(close-ns)] || $opt(close-ns) < 2.0 || $opt(close-ns) > 6.0} {
    fail "--close-ns $opt(close-ns) is not from 2 to 6 ns"
}
set t_close [expr {$t_strobe_end - 1.0 + $opt(close-ns)}]
set t_stop [expr {$t_close + 6.0}]
if {$t_preamble < 2.0} { fail "static preamble at $t_preamble ns leaves no time for the close pulse" }

set sent [lane_deck::prbs 7 6 0x7F 16]
set aggressor [lane_deck::prbs 9 5 0x1FF 16]
lassign [lane_deck::streams $t_preamble $t_strobe $t_data $t_strobe_end $sent] dq strobe
lassign [lane_deck::streams $t_preamble $t_strobe $t_data $t_strobe_end $aggressor] agg

# DECK
set samples [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {string cat s $k}]
set vectors [concat $samples {rclk open gate_open close rst xlane.clk xlane.xrx.gate xlane.xrx.phase_t} \
    {dq_pad dqs_t_pad dqs_c_pad}]
set edge $lane_deck::edge
set config [dict create \
    title "verpick lane, one lone read burst with the gate through gate_dly" \
    header $opt(header) cells $opt(cells) bringup "" real "" dir $dir options "" \
    dq $dq aggressor $agg strobe $strobe t_grid $t_preamble shift 0 \
    enable [list {0 0} [list $t_preamble 1] [list $t_hiz 0]] \
    open [list {0 0} [list $t_gate 1] [list [expr {$t_gate + $ctl}] 0]] \
    close [list {0 1} [list [expr {0.5 + $edge / 2}] 0] [list $t_close 1]] \
    rst [list {0 1} [list $t_rst 0]] \
    gate_fine $gate_fine \
    pu_code $pu_code ctle_code [dict get $trained ctle_code] dly_schedule [list [list 0 [dict get $trained dly_code]]] \
    vref [expr {$vref_mv / 1000.0}] vectors $vectors t_stop $t_stop tmax_ps $opt(tmax-ps) window_start $t_strobe]
if {[catch {lane_deck::build $config} text]} { fail $text }
# The operating point is taken without device bypass, as in the lane bench.
if {[catch {lane_deck::start_from_op $text $dir [expr {$vref_mv / 1000.0}]} started]} { fail $started }
set text [lindex $started 0]
set fd [open $dir/burst.spice w]
puts $fd $text
close $fd

# RUN
if {[catch {exec ngspice -b $dir/burst.spice > $dir/burst.log 2>@1} message]} {
    fail "ngspice failed ($message), see $dir/burst.log"
}
set log [read [set fd [open $dir/burst.log]]][close $fd]
if {[regexp -line {^.*(Error|error:).*$} $log line]} { fail "ngspice reported: $line" }
set cpu ""
regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> cpu

# POST
if {![regexp -line {^\.param vdd=(\S+)$} [read [set fd [open $opt(header)]]][close $fd] -> vdd] || ![waves::number $vdd]} {
    fail "no supply in $opt(header)"
}
set level [expr {$vdd / 2.0}]
proc column {name} { waves::column $::wave $name }
if {[catch {
    set wave [waves::read_table $dir/waves.txt [concat time $vectors]]
    set times [waves::column $wave time]

    # rclk edges, and the close against the last one of the burst
    set rclk [waves::crossings $times [column rclk] $level rise]
    set close_rise [waves::crossing $times [column close] $level rise 1e-9]
    set late_edges [llength [lmap t $rclk {expr {$t > $close_rise ? $t : [continue]}}]]

    # clk edges passed by the gate in the burst
    set clk_rises [llength [waves::crossings $times [column xlane.clk] $level rise 1e-9]]

    # gate timing at the receiver, inside the static preamble
    lassign [burst::gate_margins $times [column xlane.xrx.gate] [column xlane.xrx.phase_t] $level \
        1e-9 [expr {$t_strobe * 1e-9}]] before_rise before_fall
    set open_rise [waves::crossing $times [column open] $level rise 1e-9]
    set gate_open_rise [waves::crossing $times [column gate_open] $level rise 1e-9]

    # The logic takes a word at each rclk edge, before deser2's flops change, and drops those of its
    # first skipped edges.
    set kept [lrange $rclk [lane_deck::skipped_rclk] end]
    lassign [burst::words $times [lmap s $samples {column $s}] $kept $level 0.0] words unsettled
    lassign [burst::best_phase $words $sent] phase delivered errors lag
} message]} {
    fail "post failed: $message"
}
set fd [open $dir/words.txt w]
puts $fd [join $words \n]
close $fd

puts "bits_delivered = $delivered"
puts "errors = $errors"
puts "rclk_edges = [llength $rclk]"
puts "rclk_edges_after_close = $late_edges"
puts "clk_edges = $clk_rises"
puts "sample_phase = $phase"
puts "first_bit_position = $lag"
puts "unsettled_samples = $unsettled"
puts "rclk_edges_expected = $last_rclk"
if {[llength $rclk] >= $last_rclk} {
    puts "close_after_last_rclk_ps = [format %.0f [expr {($close_rise - [lindex $rclk [expr {$last_rclk - 1}]]) * 1e12}]]"
}
puts "gate_before_first_rise_ps = [format %.0f [expr {$before_rise * 1e12}]]"
puts "gate_before_first_fall_ps = [format %.0f [expr {$before_fall * 1e12}]]"
puts "gate_dly_ps = [format %.0f [expr {($open_rise - $gate_open_rise) * 1e12}]]"
puts "gate_cycle = $gate_cycle"
puts "gate_fine = $gate_fine"
puts "trained_gate_fine = $trained_fine"
puts "latency_ns = $latency"
puts "ctle_code = [dict get $trained ctle_code]"
puts "dly_code = [dict get $trained dly_code]"
puts "pu_code = $pu_code"
puts "vref_mv = [format %.1f $vref_mv]"
if {$cpu ne ""} { puts "sim_cpu_s = $cpu" }
