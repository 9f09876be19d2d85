#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. measure waves.tcl]

set target_mv 600.0
set tolerance_mv 15.0
set ui_ps 1000.0
set edge_ps 40.0
set clock_bits 16

# MEASUREMENT

proc require_numbers {name values count} {
    if {[llength $values] != $count} {
        error "$name: expected $count values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# Index of the value closest to the target, or an error when none is within the tolerance.
proc pick_code {values target tolerance} {
    require_numbers "pick_code" $values 8
    set best -1
    set best_error Inf
    foreach value $values index [lsearch -all $values *] {
        set error [expr {abs($value - $target)}]
        if {$error < $best_error} {
            set best $index
            set best_error $error
        }
    }
    if {$best_error > $tolerance} {
        error "no code within $tolerance of $target (closest [lindex $values $best])"
    }
    return $best
}

# Crossings of a sampled waveform through a level, as {time direction} pairs (direction 1 rising, -1 falling).
interp alias {} crossings {} waves::transitions

# 20 to 80 % transition times between the levels low and high, as {rise_times fall_times}.
proc edge_times {times values low high} {
    set level20 [expr {$low + 0.2 * ($high - $low)}]
    set level80 [expr {$low + 0.8 * ($high - $low)}]
    set events {}
    foreach crossing [crossings $times $values $level20] {
        lappend events [list {*}$crossing 20]
    }
    foreach crossing [crossings $times $values $level80] {
        lappend events [list {*}$crossing 80]
    }
    set rises {}
    set falls {}
    set last {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time direction level
        if {$last ne {}} {
            lassign $last last_time last_direction last_level
            if {$direction == 1 && $last_direction == 1 && $last_level == 20 && $level == 80} {
                lappend rises [expr {$time - $last_time}]
            }
            if {$direction == -1 && $last_direction == -1 && $last_level == 80 && $level == 20} {
                lappend falls [expr {$time - $last_time}]
            }
        }
        set last $event
    }
    return [list $rises $falls]
}

# High time over period in percent, over the whole cycles between the first and last rising crossing.
proc duty_percent {crossing_list} {
    set rising {}
    foreach crossing $crossing_list {
        if {[lindex $crossing 1] == 1} {
            lappend rising [lindex $crossing 0]
        }
    }
    if {[llength $rising] < 2} {
        error "duty_percent: fewer than two whole cycles"
    }
    set first [lindex $rising 0]
    set last [lindex $rising end]
    set high 0.0
    set start {}
    foreach crossing $crossing_list {
        lassign $crossing time direction
        if {$time < $first || $time > $last} continue
        if {$direction == 1} {
            set start $time
        } elseif {$start ne {}} {
            set high [expr {$high + $time - $start}]
            set start {}
        }
    }
    return [expr {100.0 * $high / ($last - $first)}]
}

# Eye of an NRZ waveform against the bits sent: crossing spread, height at the bit centres and errors.
# Bit k is sent over [start + k*ui, start + (k+1)*ui); the waveform may lag by up to one UI.
proc eye_figures {times values mid ui start bits} {
    set crossing_list [crossings $times $values $mid]
    set offsets {}
    foreach crossing $crossing_list {
        set time [lindex $crossing 0]
        if {$time < $start} continue
        lappend offsets [expr {fmod($time - $start, $ui)}]
    }
    if {[llength $offsets] < 2} {
        error "eye_figures: fewer than two crossings after the start"
    }

    # centre the offsets on their circular mean, so that a lag near one UI does not wrap
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach offset $offsets {
        set x [expr {$x + cos(2 * $pi * $offset / $ui)}]
        set y [expr {$y + sin(2 * $pi * $offset / $ui)}]
    }
    set phase [expr {fmod(atan2($y, $x) / (2 * $pi) * $ui + $ui, $ui)}]
    set early Inf
    set late -Inf
    foreach offset $offsets {
        set deviation [expr {$offset - $phase}]
        set deviation [expr {$deviation - $ui * round($deviation / $ui)}]
        set early [expr {min($early, $deviation)}]
        set late [expr {max($late, $deviation)}]
    }

    # sample at the centres and find the lag that matches the bits
    set best {}
    foreach lag {0 1} {
        set low_max -Inf
        set high_min Inf
        set errors 0
        set index 0
        foreach bit $bits {
            set centre [expr {$start + $phase + ($index + $lag + 0.5) * $ui}]
            incr index
            if {$centre > [lindex $times end]} break
            set value [waves::value_at $times $values $centre]
            if {$bit} {
                set high_min [expr {min($high_min, $value)}]
                if {$value < $mid} {incr errors}
            } else {
                set low_max [expr {max($low_max, $value)}]
                if {$value >= $mid} {incr errors}
            }
        }
        if {$best eq {} || $errors < [dict get $best errors]} {
            set best [dict create errors $errors height [expr {$high_min - $low_max}] lag $lag]
        }
    }
    dict set best jitter [expr {$late - $early}]
    dict set best phase $phase
    return $best
}

# BENCH

proc supply_of {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        error "$header defines no .param vdd"
    }
    return $vdd
}

proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Fatal|fatal|aborted|singular|Timestep too small).*$} $text line]} {
        error "ngspice reported a failure on $deck: $line"
    }
    return $text
}

proc figure {name value {format %.1f}} {
    puts "$name = [format $format $value]"
}

proc code_levels {code vdd} {
    set levels {}
    foreach bit {0 1 2} {
        lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# Every op is checked by its own plot name, since a failed op leaves the previous plot current.
proc calibrate {header cells rundir vdd} {
    global root
    set deck [file join $rundir driver_dc.spice]
    set handle [open $deck w]
    puts $handle "* lvstl_drv pull-up code search"
    puts $handle ".include $header"
    puts $handle ".include $cells"
    puts $handle ".include [file join $root analog phy_pad.spice]"
    puts $handle "vdd vdd 0 $vdd"
    puts $handle "vss vss 0 0"
    puts $handle "va a 0 $vdd"
    puts $handle "vab ab 0 0"
    puts $handle "ven en 0 $vdd"
    foreach bit {0 1 2} {
        puts $handle "vpu$bit pu$bit 0 0"
    }
    puts $handle "xdrv a ab en pu0 pu1 pu2 pad vdd vss lvstl_drv"
    puts $handle "xpad pad vdd vss phy_pad"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    foreach state {high low} {
        set a [expr {$state eq "high" ? $vdd : 0}]
        set ab [expr {$state eq "high" ? 0 : $vdd}]
        for {set code 0} {$code < 8} {incr code} {
            puts $handle "alter va dc=$a"
            puts $handle "alter vab dc=$ab"
            foreach bit {0 1 2} level [code_levels $code $vdd] {
                puts $handle "alter vpu$bit dc=$level"
            }
            puts $handle "op"
            puts $handle "let pad_level = v(pad)"
            puts $handle "echo \"level $state $code \$curplot \$&pad_level\""
        }
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set text [run_ngspice $deck [file join $rundir driver_dc.log]]
    set plots {}
    set levels [dict create high {} low {}]
    foreach line [split $text \n] {
        if {[regexp {^level (high|low) ([0-7]) (\S+) (\S+)$} $line -> state code plot value]} {
            lappend plots $plot
            dict lappend levels $state [expr {$value * 1000.0}]
        }
    }
    if {[llength $plots] != 16 || [llength [lsort -unique $plots]] != 16} {
        error "the code search did not return 16 fresh operating points"
    }
    require_numbers "VOH" [dict get $levels high] 8
    require_numbers "VOL" [dict get $levels low] 8
    return $levels
}

proc bit_sequence {count} {
    # PRBS7 (x^7 + x^6 + 1), seed 1111111
    set state 0x7f
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set new [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $new) & 0x7f}]
        lappend bits $new
    }
    return $bits
}

# PWL text for a bench signal that holds each level from its change time, with 40 ps edges.
# The bench inverter in front of each input flips it, so the complement is written.
proc pwl_of {changes vdd} {
    global edge_ps
    set points "0 [expr {[lindex $changes 1] ? 0 : $vdd}]"
    foreach {time level} [lrange $changes 2 end] {
        set before [expr {$time - $edge_ps / 2.0}]
        set after [expr {$time + $edge_ps / 2.0}]
        set previous [lindex [split $points] end]
        append points " ${before}p $previous ${after}p [expr {$level ? 0 : $vdd}]"
    }
    return $points
}

proc transient {header cells rundir vdd code} {
    global root ui_ps clock_bits
    set start_ps 4000.0
    set bits {}
    for {set index 0} {$index < $clock_bits} {incr index} {
        lappend bits [expr {1 - $index % 2}]
    }
    set data [bit_sequence 127]
    lappend bits {*}$data
    set count [llength $bits]
    set stop_ps [expr {$start_ps + ($count + 2) * $ui_ps}]

    # even bits launched half a UI before their clock-high phase, odd bits before their clock-low phase
    set even [list 0 [lindex $bits 0]]
    set odd [list 0 [lindex $bits 1]]
    for {set index 2} {$index < $count} {incr index} {
        set time [expr {$start_ps + ($index - 0.5) * $ui_ps}]
        if {$index % 2 == 0} {
            lappend even $time [lindex $bits $index]
        } else {
            lappend odd $time [lindex $bits $index]
        }
    }
    set clock [list 0 0]
    for {set index 0} {$index < $count + 2} {incr index} {
        lappend clock [expr {$start_ps + $index * $ui_ps}] [expr {1 - $index % 2}]
    }

    set deck [file join $rundir driver_tran.spice]
    set handle [open $deck w]
    puts $handle "* mux2 and lvstl_drv into phy_pad at 1 Gb/s"
    puts $handle ".include $header"
    puts $handle ".include $cells"
    puts $handle ".include [file join $root analog phy_pad.spice]"
    puts $handle "vdd vdd 0 $vdd"
    puts $handle "vss vss 0 0"
    puts $handle ""
    puts $handle "* BENCH SOURCES"
    puts $handle "* Each source passes through a kit inverter, which sets the source impedance."
    foreach {name changes} [list even $even odd $odd clock $clock] {
        puts $handle "v${name}_pwl ${name}_pwl 0 pwl([pwl_of $changes $vdd])"
        puts $handle "x${name}_p $name ${name}_pwl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        puts $handle "x${name}_n $name ${name}_pwl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    }
    puts $handle "ven en 0 $vdd"
    foreach bit {0 1 2} level [code_levels $code $vdd] {
        puts $handle "vpu$bit pu$bit 0 $level"
    }
    puts $handle ""
    puts $handle "* DRAM END"
    puts $handle "xmux even odd clock q qb vdd vss mux2"
    puts $handle "xdrv q qb en pu0 pu1 pu2 line vdd vss lvstl_drv"
    puts $handle ""
    puts $handle "* SHORT WIRE AND PAD"
    puts $handle "rline line pad sky130_fd_pr__res_generic_m4 w=10 l=300"
    puts $handle "cwline line vss 15f \$ estimated wire load"
    puts $handle "cwpad pad vss 15f \$ estimated wire load"
    puts $handle "xpad pad vdd vss phy_pad"
    puts $handle ""
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "save v(pad) v(q) v(qb) v(clock)"
    puts $handle "tran 2p ${stop_ps}p 0 5p"
    puts $handle "linearize v(pad) v(q) v(qb) v(clock)"
    puts $handle "set wr_singlescale"
    puts $handle "wrdata [file join $rundir driver_tran.dat] v(pad) v(q) v(qb) v(clock)"
    puts $handle "echo \"transient done \$curplot\""
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set text [run_ngspice $deck [file join $rundir driver_tran.log]]
    if {![regexp {transient done} $text]} {
        error "the transient did not finish"
    }
    set wave [waves::read_table [file join $rundir driver_tran.dat] {time pad q qb clock}]
    set times [lmap time [dict get $wave time] {expr {$time * 1e12}}]
    set pad [lmap value [dict get $wave pad] {expr {$value * 1000.0}}]
    set q [dict get $wave q]
    set qb [dict get $wave qb]
    set clock_node [dict get $wave clock]
    if {[llength $times] < 1000} {
        error "the transient wrote too few samples"
    }
    return [list $times $pad $q $qb $clock_node $bits $start_ps]
}

proc mean {values} {
    if {[llength $values] == 0} {error "mean of an empty list"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc main {argv} {
    global target_mv tolerance_mv ui_ps clock_bits
    if {[llength $argv] < 3 || [llength $argv] > 4 || ([llength $argv] == 4 && [lindex $argv 3] ne "tran")} {
        puts stderr "usage: tclsh benches/driver.tcl HEADER CELLS RUNDIR ?tran?"
        exit 2
    }
    lassign $argv header cells rundir mode
    set header [file normalize $header]
    set cells [file normalize $cells]
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set vdd [supply_of $header]

    # PULL-UP CODE
    set levels [calibrate $header $cells $rundir $vdd]
    set highs [dict get $levels high]
    set lows [dict get $levels low]
    foreach value $highs code {0 1 2 3 4 5 6 7} {
        figure voh_mv_code$code $value
    }
    set step 0.0
    foreach this [lrange $highs 0 end-1] next [lrange $highs 1 end] {
        set step [expr {max($step, abs($next - $this))}]
    }
    figure voh_step_max_mv $step
    if {[catch {pick_code $highs $target_mv $tolerance_mv} code]} {
        puts stderr $code
        exit 1
    }
    set voh [lindex $highs $code]
    set vol [lindex $lows $code]
    figure pu_code $code %d
    figure voh_mv $voh
    figure vol_mv $vol
    figure mid_mv [expr {($voh + $vol) / 2.0}]
    if {$mode ne "tran"} return

    # TRANSIENT
    lassign [transient $header $cells $rundir $vdd $code] times pad q qb clock_node bits start_ps
    set mid [expr {($voh + $vol) / 2.0}]
    lassign [edge_times $times $pad $vol $voh] rises falls
    figure rise_ps [mean $rises]
    figure fall_ps [mean $falls]
    figure rise_max_ps [tcl::mathfunc::max {*}$rises]
    figure fall_max_ps [tcl::mathfunc::max {*}$falls]

    set clock_end [expr {$start_ps + ($clock_bits + 0.5) * $ui_ps}]
    set clock_part {}
    foreach crossing [crossings $times $pad $mid] {
        set time [lindex $crossing 0]
        if {$time > $start_ps + 2.0 * $ui_ps && $time < $clock_end} {
            lappend clock_part $crossing
        }
    }
    figure duty_pct [duty_percent $clock_part] %.2f

    set data_start [expr {$start_ps + $clock_bits * $ui_ps}]
    set eye [eye_figures $times $pad $mid $ui_ps $data_start [lrange $bits $clock_bits end]]
    figure eye_height_mv [dict get $eye height]
    figure eye_width_ps [expr {$ui_ps - [dict get $eye jitter]}]
    figure jitter_pp_ps [dict get $eye jitter]
    figure bit_errors [dict get $eye errors] %d

    # mux outputs: q against qb at their crossing, even against odd from the clock edge
    set half [expr {$vdd / 2.0}]
    set q_cross [crossings $times $q $half]
    set qb_cross [crossings $times $qb $half]
    set skews {}
    foreach crossing $q_cross {
        lassign $crossing time direction
        foreach other $qb_cross {
            lassign $other other_time other_direction
            if {$other_direction == -$direction && abs($other_time - $time) < 0.3 * $ui_ps} {
                lappend skews [expr {$time - $other_time}]
                break
            }
        }
    }
    figure q_qb_skew_ps [tcl::mathfunc::max {*}[lmap skew $skews {expr {abs($skew)}}]]
    set even_delays {}
    set odd_delays {}
    set clock_cross [crossings $times $clock_node $half]
    foreach crossing $q_cross {
        set time [lindex $crossing 0]
        set edge {}
        foreach clock_edge $clock_cross {
            if {[lindex $clock_edge 0] < $time} {set edge $clock_edge} else break
        }
        if {$edge eq {}} continue
        if {[lindex $edge 1] == 1} {
            lappend even_delays [expr {$time - [lindex $edge 0]}]
        } else {
            lappend odd_delays [expr {$time - [lindex $edge 0]}]
        }
    }
    figure even_odd_ps [expr {[mean $odd_delays] - [mean $even_delays]}]
    if {[dict get $eye errors] > 0} {
        puts stderr "the pad pattern does not match the bits sent"
        exit 1
    }
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
