#!/usr/bin/env tclsh
# usage: tclsh benches/pulse.tcl HEADER CELLS RUNDIR --pu-code P --vref-mv V [--chains victim|crosstalk]
#            [--codes "0 1 .. 7"] [--pair-code C] [--length-ui N] [--tmax-ps T]

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} { puts stderr "pulse: $message"; exit 1 }

if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
    puts stderr "usage: tclsh benches/pulse.tcl HEADER CELLS RUNDIR --pu-code P --vref-mv V \[--chains victim|crosstalk\] ..."
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
array set opt {pu-code "" vref-mv "" chains victim codes "0 1 2 3 4 5 6 7" pair-code 7 length-ui 24 tmax-ps 40}
foreach {key value} [lrange $argv 3 end] {
    set key [string range $key 2 end]
    if {![info exists opt($key)]} { puts stderr "pulse: unknown option --$key"; exit 2 }
    set opt($key) $value
}
if {![string is integer -strict $opt(pu-code)] || $opt(pu-code) < 0 || $opt(pu-code) > 7} {
    fail "--pu-code must be a code from 0 to 7"
}
if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?$} $opt(vref-mv)] || $opt(vref-mv) <= 0} {
    fail "--vref-mv must be a positive number of millivolts"
}
foreach code [concat $opt(codes) $opt(pair-code)] {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} { fail "CTLE code '$code' is not 0 to 7" }
}
if {![string is integer -strict $opt(length-ui)] || $opt(length-ui) < 8} {
    fail "--length-ui must be a whole number of at least 8"
}
if {$opt(chains) ni {victim crosstalk}} { fail "--chains must be victim or crosstalk" }
if {![string is integer -strict $opt(tmax-ps)] || $opt(tmax-ps) < 1 || $opt(tmax-ps) > 50} {
    fail "--tmax-ps must be 1 to 50"
}
file mkdir $rundir

set text [read [set fd [open $header]]][close $fd]
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.]+)} $text -> vdd]} { fail "no .param vdd in $header" }
set text [read [set fd [open $cells]]][close $fd]
foreach block {mux2 lvstl_drv ctle sampler} {
    if {![regexp -line -nocase "^\\.subckt\\s+$block\\s" $text]} { fail "no $block subcircuit in $cells" }
}

# TIMELINE (ns, UI = 1 ns)
# Bit k leaves the mux from the clock edge at first + k. Each chain sends one event at bit 4: a
# victim pulse, an aggressor pulse, or two victim bits for the check of superposition. The victim
# deck needs a long tail and the crosstalk deck a short one, so they are separate runs.
set first 2.0
set length $opt(length-ui)
set event_bit 4
set bits [expr {$event_bit + $length}]
set stop [expr {$first + $bits}]
set edge 0.04

proc halfrate {stream start} {
    set even [list [list 0 0]]
    set odd [list [list 0 0]]
    set k 0
    foreach {b0 b1} $stream {
        if {$b1 eq ""} { set b1 0 }
        lappend even [list [expr {$start + 2 * $k - 0.5}] $b0]
        lappend odd [list [expr {$start + 2 * $k + 0.5}] $b1]
        incr k
    }
    return [list $even $odd]
}

proc pwl {events high edge} {
    set level [lindex $events 0 1]
    set points [list 0 [expr {$level ? $high : 0}]]
    foreach event [lrange $events 1 end] {
        lassign $event time value
        if {$value == $level} continue
        lappend points [format %.4fn [expr {$time - $edge / 2}]] [expr {$level ? $high : 0}]
        lappend points [format %.4fn [expr {$time + $edge / 2}]] [expr {$value ? $high : 0}]
        set level $value
    }
    return "pwl([join $points])"
}

set dq [lrepeat $bits 0]
lset dq $event_bit 1
set pair $dq
lset pair [expr {$event_bit + 1}] 1
set aggressor $dq
lassign [halfrate $dq $first] dq_even dq_odd
lassign [halfrate $pair $first] pair_even pair_odd
lassign [halfrate $aggressor $first] agg_even agg_odd

# DECK
set o {}
lappend o "* driver, channel, pad and CTLE $opt(chains) responses, one chain per CTLE code"
lappend o ".include $header"
lappend o ".include $cells"
lappend o ".include $root/analog/phy_pad.spice"
lappend o ".include $root/channel/channel.spice"
lappend o ".option klu bypass=1"
lappend o ""
lappend o ""
lappend o "vsupply vdd 0 {vdd}"
lappend o ""
lappend o "* BENCH SOURCES"
lappend o "* The victim's data sources sit on vhold, which lifts both mux inputs to vdd for the high operating point."
lappend o "vhold hold 0 0"
lappend o "vev_dq dq_ev_src hold [pwl $dq_even {{vdd}} $edge]"
lappend o "vod_dq dq_od_src hold [pwl $dq_odd {{vdd}} $edge]"
lappend o "vev_pair pair_ev_src 0 [pwl $pair_even {{vdd}} $edge]"
lappend o "vod_pair pair_od_src 0 [pwl $pair_odd {{vdd}} $edge]"
lappend o "vev_quiet quiet_ev_src 0 0"
lappend o "vod_quiet quiet_od_src 0 0"
lappend o "vev_agg agg_ev_src 0 [pwl $agg_even {{vdd}} $edge]"
lappend o "vod_agg agg_od_src 0 [pwl $agg_odd {{vdd}} $edge]"
set clock_delay [format %.4fn [expr {$first - $edge / 2}]]
lappend o "vck ck_src 0 pulse(0 {vdd} $clock_delay ${edge}n ${edge}n [expr {1.0 - $edge}]n 2n)"
set code_pu [format %03b $opt(pu-code)]
foreach k {0 1 2} {
    lappend o "vpu$k pu${k}_src 0 [expr {[string index $code_pu end-$k] ? {{vdd}} : 0}]"
}
lappend o "venable enable_src 0 {vdd}"
lappend o "vvref vref_src 0 [expr {$opt(vref-mv) / 1000.0}]"
# The sampler clocks are held, three samplers evaluating and three precharging, which is the mix
# that the CTLE sees at every instant in the lane. Running clocks cost three times the CPU, and their
# kickback is periodic, not a response to the data.
lappend o "vtap tap_src 0 {vdd}"
lappend o "vtapb tapb_src 0 0"
lappend o ""

set vectors {}
set chains {}
foreach code $opt(codes) {
    if {$opt(chains) eq "victim"} {
        lappend chains v$code $code dq quiet
    } else {
        lappend chains a$code $code quiet agg
    }
}
if {$opt(chains) eq "crosstalk"} { lappend chains pair $opt(pair-code) pair quiet }
foreach {name code victim_source aggressor_source} $chains {
    set c "_$name"
    lappend o "* CHAIN $name AT CTLE CODE $code"
    foreach net {dq agg} source [list $victim_source $aggressor_source] {
        lappend o "rev_$net$c ${source}_ev_src ${net}_ev$c 200"
        lappend o "rod_$net$c ${source}_od_src ${net}_od$c 200"
        lappend o "rck_$net$c ck_src ${net}_ck$c 100"
        lappend o "xmux_$net$c ${net}_ev$c ${net}_od$c ${net}_ck$c ${net}_a$c ${net}_ab$c vdd 0 mux2"
        lappend o "xdrv_$net$c ${net}_a$c ${net}_ab$c enable$c pu0$c pu1$c pu2$c ${net}_dram$c vdd 0 lvstl_drv"
    }
    lappend o "renable$c enable_src enable$c 200"
    foreach k {0 1 2} {
        lappend o "rpu$k$c pu${k}_src pu$k$c 1k"
        set level [expr {($code >> $k) & 1 ? {{vdd}} : 0}]
        lappend o "vc$k$c c$k${c}_src 0 $level"
        lappend o "rc$k$c c$k${c}_src c$k$c 1k"
    }
    lappend o "rvref$c vref_src vref$c 1k"
    lappend o "cvref$c vref$c 0 2p"
    lappend o "xch$c dq_dram$c dq_pad$c agg_dram$c agg_pad$c 0 chan_pair"
    lappend o "xpad_dq$c dq_pad$c vdd 0 phy_pad"
    lappend o "xpad_agg$c agg_pad$c vdd 0 phy_pad"
    lappend o "xctle$c dq_pad$c vref$c c0$c c1$c c2$c outp$c outn$c vdd 0 ctle"
    lappend o "cwoutp$c outp$c 0 20f \$ estimated wire load, CTLE to six samplers"
    lappend o "cwoutn$c outn$c 0 20f \$ estimated wire load, CTLE to six samplers"
    foreach tap {tap0 tap1 tap2 tap0b tap1b tap2b} {
        set source [expr {[string index $tap end] eq "b" ? "tapb_src" : "tap_src"}]
        lappend o "xr$tap$c $source $tap$c sky130_fd_pr__res_generic_po w=1 l=2"
        lappend o "xs$tap$c outp$c outn$c $tap$c q$tap$c qb$tap$c vdd 0 sampler"
    }
    lappend o ""
    lappend vectors outp$c outn$c dq_pad$c
}

set data [file join $rundir pulse.dat]
lappend o ".control"
lappend o "set num_threads=1"
lappend o "set wr_singlescale"
lappend o "set wr_vecnames"
lappend o "option numdgt=9"
set states [expr {$opt(chains) eq "victim" ? [list high $vdd low 0] : {}}]
foreach {state level} $states {
    lappend o "alter vhold dc=$level"
    lappend o "op"
    foreach code $opt(codes) {
        lappend o "let dc_${state}_pad_$code = v(dq_pad_v$code)"
        lappend o "let dc_${state}_out_$code = v(outp_v$code) - v(outn_v$code)"
        lappend o "print dc_${state}_pad_$code dc_${state}_out_$code"
    }
}
lappend o "alter vhold dc=0"
lappend o "save [join [lmap v $vectors {string cat v( $v )}]]"
lappend o "tran 5p ${stop}n 0 $opt(tmax-ps)p"
lappend o "linearize [join [lmap v $vectors {string cat v( $v )}]]"
lappend o "wrdata $data [join [lmap v $vectors {string cat v( $v )}]]"
lappend o "echo \"pulse transient done\""
lappend o "rusage all"
lappend o ".endc"
lappend o ".end"
set deck [file join $rundir pulse.spice]
set fd [open $deck w]
puts $fd [join $o \n]
close $fd

# RUN
set log [file join $rundir pulse.log]
file delete -force $data
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} { fail "ngspice failed ($message), see $log" }
set text [read [set fd [open $log]]][close $fd]
if {[regexp -line -nocase {^.*(error|aborted|singular|timestep too small).*$} $text line]} { fail "ngspice reported: $line" }
if {![regexp {pulse transient done} $text] || ![file exists $data]} { fail "the transient did not finish, see $log" }

# REPORT
# Each operating point is read by name, so one that did not run leaves its figure missing, never stale.
set number {[-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?}
foreach {state level} $states {
    foreach code $opt(codes) {
        foreach what {pad out} {
            set name dc_${state}_${what}_$code
            if {![regexp -line "^$name\\s*=\\s*($number)\\s*$" $text -> value]} { fail "no $name in $log" }
            puts [format "%s_mv = %.2f" $name [expr {$value * 1000.0}]]
        }
    }
}
puts "first_ns = $first"
puts "event_bit = $event_bit"
puts "length_ui = $length"
puts "pair_code = $opt(pair-code)"
if {[regexp -line {^Total analysis time \(seconds\) = ([0-9.]+)} $text -> cpu]} {
    puts "sim_cpu_s = $cpu"
}
