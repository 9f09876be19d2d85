#!/usr/bin/env tclsh
# usage: tclsh benches/lane.tcl [--bits N] [--extra-delay-ps P] [--model DIR] [--seeds N] [--jobs N]
#            [--ctle-code C] [--dly-code D] [--duty-code U] [--pu-code P] [--vref-mv V] [--corner NAME]
#            [--bringup FILE [--real "BLOCK ..."]] [--header H --cells C --dir D]
# Under signoff, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER stand in for the last four.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lane_deck.tcl]

# The lane's own model run draws no mismatch seeds (--seeds 0), as the transistor lane has no mismatch.
array set opt {
    bits 144 extra-delay-ps 0 model "" seeds 0 jobs 3 ctle-code "" dly-code "" duty-code "" pu-code "" vref-mv ""
    bringup "" real "" options "" tmax-ps 25 corner "" header "" cells "" dir ""
}
foreach {key value} $argv {
    set key [string range $key 2 end]
    if {![info exists opt($key)]} { puts stderr "unknown option --$key"; exit 2 }
    set opt($key) $value
}
foreach {key var} {header SIGNOFF_HEADER cells SIGNOFF_NETLIST dir SIGNOFF_DIR corner SIGNOFF_CORNER} {
    if {$opt($key) eq "" && [info exists ::env($var)]} { set opt($key) $::env($var) }
    if {$opt($key) eq "" && !($key eq "cells" && $opt(bringup) ne "") && $key ne "corner"} {
        puts stderr "no $key: give --$key or set $var"; exit 2
    }
}
set dir [file normalize $opt(dir)]
foreach key {header cells bringup model} {
    if {$opt($key) ne ""} { set opt($key) [file normalize $opt($key)] }
}
file mkdir $dir

proc fail {message} { puts stderr "lane: $message"; exit 1 }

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
    if {![dict exists $table $name]} { fail "$where printed no $name" }
    return [dict get $table $name]
}

# CODES FROM THE LOGIC, TRAINED ON THE MODEL OF THIS CORNER
# The model bench measures the blocks at the corner and trains vp_byte on them. A lane given all of its
# codes (bring-up, or a stated code) runs without it.
source [file join $root measure sampling.tcl]
if {[info exists ::env(SIGNOFF_VDD)]} {
    set vdd $::env(SIGNOFF_VDD)
} elseif {[catch {sampling::header_vdd $opt(header)} vdd]} {
    fail $vdd
}
set from_model [expr {$opt(bringup) eq "" && ($opt(ctle-code) eq "" || $opt(dly-code) eq "" || $opt(pu-code) eq "" || $opt(vref-mv) eq "")}]
set model {}
set trained {}
set dly_trace {}
set duty_trace {}
if {$from_model} {
    if {$opt(corner) eq ""} { fail "the model needs a corner: give --corner or set SIGNOFF_CORNER" }
    if {$opt(model) eq ""} {
        set model_dir $dir/model
        file mkdir $model_dir
        set command [list python3 $root/benches/model.py --header $opt(header) --cells $opt(cells) \
            --dir $model_dir --corner $opt(corner) --seeds $opt(seeds) --jobs $opt(jobs) --lane-strobe]
        if {[catch {exec {*}$command > $model_dir/figures.txt 2>@1} message]} {
            fail "model bench failed ($message), see $model_dir/figures.txt"
        }
    } else {
        set model_dir $opt(model)
    }
    set model [figures [read [set fd [open $model_dir/figures.txt]]][close $fd]]
    dict for {name value} $model { puts "model_$name = $value" }
    if {[dict exists $model train_error_code]} { fail "the logic's training ended in error [dict get $model train_error_code]" }

    package require json
    set trained [json::json2dict [read [set fd [open $model_dir/trained.json]]][close $fd]]
    foreach key {ctle_code dly_code duty_code dly_trace} {
        if {![dict exists $trained $key]} { fail "trained state has no $key" }
    }
    if {$opt(ctle-code) eq ""} { set opt(ctle-code) [dict get $trained ctle_code] }
    if {$opt(duty-code) eq ""} {
        set opt(duty-code) [dict get $trained duty_code]
        if {[dict exists $trained duty_trace]} { set duty_trace [dict get $trained duty_trace] }
    }
    if {$opt(dly-code) eq ""} {
        set opt(dly-code) [dict get $trained dly_code]
        set dly_trace [dict get $trained dly_trace]
    }
    if {$opt(pu-code) eq ""} { set opt(pu-code) [need $model pu_code "model bench"] }
    # VREF at the mid-level of the pad through the channel, from the pulse bench of this run.
    if {$opt(vref-mv) eq ""} {
        set opt(vref-mv) [expr {([need $model pad_high_mv "model bench"] + [need $model pad_low_mv "model bench"]) / 2.0}]
    }
} elseif {$opt(bringup) ne ""} {
    foreach key {pu-code dly-code vref-mv} {
        if {$opt($key) eq ""} { fail "--bringup needs --$key" }
    }
    if {$opt(ctle-code) eq ""} { set opt(ctle-code) 6 }
}
foreach key {pu-code dly-code ctle-code} limit {7 127 7} {
    if {![string is integer -strict $opt($key)] || $opt($key) < 0 || $opt($key) > $limit} {
        fail "--$key $opt($key) is not a code from 0 to $limit"
    }
}
foreach code $dly_trace {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} { fail "delay-line trace holds '$code'" }
}
foreach code $duty_trace {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { fail "duty trace holds '$code'" }
}

# GATE TIMING FROM THE LOGIC
# The read leaves the controller at a ctl_clk edge and the static preamble starts at the DRAM pins
# latency_ns later, as in the model's front end. gate_open is the one-cycle pulse from the ctl_clk edge
# gate_cycle cycles after the read, and gate_dly adds the fine code. The pulse must follow the close
# pulse that sets the gate latch at start, so the preamble moves later when the pulse would lead it.
set ctl 8.0
set gate_cycle ""
set gate_fine ""
set lead 0.0
if {$from_model && [dict exists $trained gate_cycle]} {
    foreach {key low high} {gate_cycle 1 15 gate_fine 0 15} {
        set value [dict get $trained $key]
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            fail "trained $key is '$value', not from $low to $high"
        }
    }
    set gate_cycle [dict get $trained gate_cycle]
    set gate_fine [dict get $trained gate_fine]
    set latency [need $trained latency_ns "trained state"]
    if {![string is double -strict $latency] || $latency < 0 || $latency > 200} { fail "trained latency_ns is '$latency'" }
    set lead [expr {$latency - $gate_cycle * $ctl}]
}

# TIMELINE (ns)
# Drivers leave Hi-Z at t_enable, the strobe holds its static preamble until t_strobe and runs the
# toggling preamble of a read burst until the first data bit at t_data. Here the strobe then toggles
# to the end.
set bits $opt(bits)
set t_grid [expr {2.0 + max($lead, 0.0)}]
set t_enable $t_grid
set t_strobe [expr {$t_grid + 4.0}]
set t_data [lane_deck::data_start $t_strobe]
if {$gate_cycle eq ""} {
    set t_open [expr {$t_strobe - 0.5}]
    set open_events [list {0 0} [list $t_open 1]]
    set t_rst $t_open
} else {
    set t_open [expr {$t_grid - $lead}]
    set open_events [list {0 0} [list $t_open 1] [list [expr {$t_open + $ctl}] 0]]
    set t_rst [expr {max($t_open - $ctl, 1.0)}]
}
set t_stop [expr {$t_data + $bits + 12.0}]
# The first 24 data cycles hold three slots of eight, one at each of three quantiles of both loops' codes,
# where the arbiters' shares are counted as on three lone reads; the eye window follows.
set slot_ns 16.0
set share_slots 3
set window_start [expr {$t_data + $share_slots * $slot_ns}]
set edge $lane_deck::edge

set dq [lane_deck::prbs 7 6 0x7F $bits]
set aggressor [lane_deck::prbs 9 5 0x1FF $bits]
lassign [lane_deck::streams $t_grid $t_strobe $t_data [expr {$t_stop + 2}] $dq] dq_stream strobe
lassign [lane_deck::streams $t_grid $t_strobe $t_data [expr {$t_stop + 2}] $aggressor] agg_stream
set fd [open $dir/sent_dq.txt w]
puts $fd [join $dq \n]
close $fd

# The logic takes a decision at an rclk rise about 7 ns (s6 side) or 9 ns (s0 side) after its arbiter
# decides. Each slot is read at the rises from 7 ns after its code change to 3 ns after the next, which
# takes the six decisions made from about 2 ns before the change to 10 ns after it. The first of them
# was made before the change, in the toggling preamble for the first slot.
set slot_times {}
for {set k 0} {$k < $share_slots} {incr k} { lappend slot_times [expr {$t_data + $slot_ns * $k}] }
set share_windows [lmap t0 $slot_times {list [expr {$t0 + 7.0}] [expr {$t0 + $slot_ns + 3.0}]}]
set schedule [list [list 0 $opt(dly-code)]]
set slots [expr {int(ceil(($t_stop - $window_start) / $slot_ns))}]
if {[llength $dly_trace] > 0} {
    set slot_dly [lane_deck::quantile_codes $dly_trace $share_slots]
    set quantiles [lane_deck::quantile_codes $dly_trace $slots]
    set schedule [lmap t0 [lreplace $slot_times 0 0 0] code $slot_dly {list $t0 $code}]
    for {set k 0} {$k < $slots} {incr k} {
        lappend schedule [list [expr {$window_start + $slot_ns * $k}] [lindex $quantiles $k]]
    }
}
# The duty loop dithers too, so the duty code steps through its quantiles in the same slots. They run in
# the opposite order, because a higher duty code shortens the high time and the lock follows it with a
# lower delay code.
set duty_schedule [list [list 0 $opt(duty-code)]]
if {[llength $duty_trace] > 0} {
    proc duty_quantiles {trace count} {
        lmap code [lane_deck::quantile_codes [lmap code $trace {expr {-$code}}] $count] {expr {-$code}}
    }
    set slot_duty [duty_quantiles $duty_trace $share_slots]
    set duty_quantiles [duty_quantiles $duty_trace $slots]
    set duty_schedule [lmap t0 [lreplace $slot_times 0 0 0] code $slot_duty {list $t0 $code}]
    for {set k 0} {$k < $slots} {incr k} {
        lappend duty_schedule [list [expr {$window_start + $slot_ns * $k}] [lindex $duty_quantiles $k]]
    }
}

# DECK
set samples [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {string cat s $k}]
set vectors [concat $samples {rclk early0 early1 late0 late1 xlane.early xlane.late dq_pad vref} [expr {$opt(bringup) eq "" ? {vref_set vref_line} : {}}] {dqs_t_pad dqs_c_pad} \
    {xlane.outp xlane.outn xlane.clk xlane.tap0 xlane.tap1 xlane.tap2 xlane.tap0b xlane.tap1b xlane.tap2b} \
    {xlane.rr0 xlane.rr1 xlane.rr2 xlane.rf0 xlane.rf1 xlane.rf2} \
    {xlane.r0 xlane.r1 xlane.r2 xlane.f0 xlane.f1 xlane.f2 xlane.xrx.gate xlane.xrx.phase_t}]
set config [dict create \
    title "verpick lane, PRBS7 through pads and channel" header $opt(header) cells $opt(cells) \
    bringup $opt(bringup) real $opt(real) dir $dir options $opt(options) \
    dq $dq_stream aggressor $agg_stream strobe $strobe t_grid $t_grid shift [expr {$opt(extra-delay-ps) / 1000.0}] \
    enable [list {0 0} [list $t_enable 1]] \
    open $open_events \
    close [list {0 1} [list [expr {0.5 + $edge / 2}] 0]] \
    rst [list {0 1} [list $t_rst 0]] \
    pu_code $opt(pu-code) ctle_code $opt(ctle-code) dly_schedule $schedule \
    duty_code [expr {$opt(duty-code) eq "" ? 16 : $opt(duty-code)}] vref [expr {$opt(vref-mv) / 1000.0}] \
    vectors $vectors t_stop $t_stop tmax_ps $opt(tmax-ps) window_start $window_start]
if {[llength $duty_trace] > 0} { dict set config duty_schedule $duty_schedule }
if {$gate_fine ne ""} { dict set config gate_fine $gate_fine }
if {[catch {lane_deck::build $config} text]} { fail $text }

# OPERATING POINT
# Taken without device bypass, checked at the VREF line, and handed to the transient as nodesets.
# The bringup deck has no VREF buffer, so it keeps the old start.
set op_cpu ""
if {$opt(bringup) eq ""} {
    if {[catch {lane_deck::start_from_op $text $dir [expr {$opt(vref-mv) / 1000.0}]} started]} { fail $started }
    lassign $started text vref_op op_cpu
    set vref_op_offset [expr {$vref_op * 1e3 - $opt(vref-mv)}]
}

set fd [open $dir/lane.spice w]
puts $fd $text
close $fd

# RUN
set start [clock milliseconds]
if {[catch {exec ngspice -b $dir/lane.spice > $dir/lane.log 2>@1} message]} {
    fail "ngspice failed ($message), see $dir/lane.log"
}
set log [read [set fd [open $dir/lane.log]]][close $fd]
if {[regexp -line {^.*(Error|error:).*$} $log line]} { fail "ngspice reported: $line" }

set currents {}
foreach name {ctle samp dig strobe vref} {
    if {![regexp -line "^current_$name\\s*=\\s*(\\S+)" $log -> value]} { fail "measure current_$name did not run" }
    dict set currents $name $value
}
set cpu ""
regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> cpu
if {$cpu eq ""} { regexp -line {cpu time.*=\s*([0-9.]+)} $log -> cpu }

# POST
package require json::write
set reference {}
foreach {name key} {model_eye_height_mv prbs7_eye_height_mv model_eye_width_ui prbs7_eye_width_ui} {
    if {[dict exists $model $key]} { lappend reference $name [dict get $model $key] }
}
set fd [open $dir/settings.json w]
puts $fd [json::write object \
    vdd $vdd t_enable $t_enable t_strobe $t_strobe t_data $t_data t_stop $t_stop window_start $window_start \
    share_slots [json::write array {*}[lmap w $share_windows {json::write array {*}$w}]] \
    preamble_cycles $lane_deck::preamble_cycles \
    vref [expr {$opt(vref-mv) / 1000.0}] \
    vectors [json::write array {*}[lmap v $vectors {json::write string $v}]] \
    currents [json::write object {*}[dict map {k v} $currents {set v}]] \
    reference [json::write object {*}$reference]]
close $fd
set post_failed [catch {exec python3 $root/measure/lane_post.py $dir 2>@1} out]
puts $out
puts "pu_code = $opt(pu-code)"
puts "dly_code = $opt(dly-code)"
if {[llength $dly_trace] > 0} {
    puts "dly_window_low = [tcl::mathfunc::min {*}$quantiles]"
    puts "dly_window_high = [tcl::mathfunc::max {*}$quantiles]"
    puts "dly_window_mean = [format %.2f [expr {[tcl::mathop::+ {*}$quantiles] / double([llength $quantiles])}]]"
}
puts "ctle_code = $opt(ctle-code)"
if {$gate_cycle ne ""} {
    puts "gate_cycle = $gate_cycle"
    puts "gate_fine = $gate_fine"
}
puts "duty_code = [expr {$opt(duty-code) eq "" ? 16 : $opt(duty-code)}]"
if {[info exists slot_dly]} { puts "data_dly_codes = $slot_dly" }
if {[info exists slot_duty]} { puts "data_duty_codes = $slot_duty" }
if {[llength $duty_trace] > 0} {
    puts "duty_window_low = [tcl::mathfunc::min {*}$duty_quantiles]"
    puts "duty_window_high = [tcl::mathfunc::max {*}$duty_quantiles]"
    puts "duty_window_mean = [format %.2f [expr {[tcl::mathop::+ {*}$duty_quantiles] / double([llength $duty_quantiles])}]]"
}
puts "vref_mv = [format %.1f $opt(vref-mv)]"
if {$opt(bringup) eq ""} {
    puts "vref_op_mv = [format %.2f [expr {$vref_op * 1e3}]]"
    puts "vref_op_offset_mv = [format %.2f $vref_op_offset]"
    if {$op_cpu ne ""} { puts "op_cpu_s = $op_cpu" }
}
puts "extra_delay_ps = $opt(extra-delay-ps)"
if {$cpu ne ""} {
    puts "sim_cpu_s = $cpu"
    puts "cpu_s_per_bit = [format %.3f [expr {$cpu / ($t_stop - $t_data)}]]"
}
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
if {$post_failed} { fail "lane_post failed" }
