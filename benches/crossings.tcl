#!/usr/bin/env tclsh
# usage: tclsh benches/crossings.tcl ?--jobs N? ?--corners "NAME ..."? ?--benches "NAME ..."? ?--locked? RUNDIR

package require Tcl 8.6
package require sha1

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set leaves {mux2 lvstl_drv ctle strobe_rx dly_line dly_tapbuf dly_ref bbpd sampler clk_load ff_load retime_ff div2}
set default_corners {ss_cold_lowrc ff_hot_lowvdd_highrc ff_cold_highrc ss_hot_highvdd_lowrc sf_cold sf_hot fs_cold fs_hot}
set default_benches {driver strobe_rx backend bbpd dly_code ctle sampler offset}
# With --locked the sign-off corners run too, for comparison. dly_code is left out there, because it
# takes a quarter of an hour a corner and make dly-code keeps those figures.
set locked_corners {tt ss_cold ss_hot ff_cold ff_hot}

# CHECKS
# Each check is {figure rule limit basis}. Rule info only asks for the figure.
set checks {
    driver {
        {voh_mv within {585 615} "plan: VOH 0.6 V within 15 mV"}
        {pu_code info {} ""}
    }
    ctle {
        {peaking_db min 6 "specification: peaking at the top code"}
        {peaking_db min 8 "plan: peaking at the top code"}
        {out_cm_mv min 600 "plan: sampler input common mode"}
        {dc_gain_db info {} ""}
    }
    strobe_rx {
        {duty_err_ps magnitude 8 "plan: systematic duty error"}
        {clkb_skew_ps magnitude 10 "plan: true and complement skew"}
        {runt_pulses max 0 "plan: no runt pulse"}
        {delay_ps info {} ""}
        {duty_step_ps info {} ""}
        {duty_trim_code0_ps info {} ""}
        {duty_trim_code31_ps info {} ""}
    }
    backend {
        {logic_errors max 0 "plan: retiming and deserialiser logic"}
        {ff_clk_to_q_ps info {} ""}
        {ff_setup_ps info {} ""}
        {ff_hold_ps info {} ""}
    }
    bbpd {
        {flip_ps magnitude 5 "plan: bbpd flip point"}
        {resolve_ps info {} ""}
    }
    dly_code {
        {seg_min_ps max 333 "plan: lock reachable at code 0"}
        {seg_max_ps min 333 "plan: lock reachable at code 127"}
        {step_ps max 4 "plan: lock step a segment"}
        {tb_skew_max_ps max 10 "plan: true and complement skew"}
        {lock_code_estimate info {} ""}
    }
    sampler {
        {decision_errors max 0 "plan: decisions at 10 and 100 mV"}
        {clk_to_q_ps max 400 "plan: clock-to-q with 10 mV in"}
        {clk_to_q_75mv_ps info {} ""}
        {common_mode_mv info {} ""}
    }
    offset {
        {offset_mv info {} ""}
        {common_mode_mv info {} ""}
        {hysteresis_mv info {} ""}
    }
}

proc usage {} {
    puts stderr {usage: tclsh benches/crossings.tcl ?--jobs N? ?--corners "NAME ..."? ?--benches "NAME ..."? ?--locked? RUNDIR}
    exit 2
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Git's blob hash of a file's text, so a run names the netlist it simulated.
proc blob_hash {text} {
    set bytes [encoding convertto utf-8 $text]
    return [sha1::sha1 -hex "blob [string length $bytes]\0$bytes"]
}

# FIGURES
# Lines "name = number" from a bench log. Only plain decimal numbers count, so nan and inf never parse.
proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                dict set figures $name $value
            } else {
                dict set figures $name garbled:$value
            }
        }
    }
    return $figures
}

# Verdict of one check: pass, miss, info, missing or garbled. The last two count as failures.
proc judge {figures figure rule limit} {
    if {![dict exists $figures $figure]} { return missing }
    set value [dict get $figures $figure]
    if {[string match garbled:* $value]} { return garbled }
    switch -- $rule {
        info { return info }
        min { set ok [expr {$value >= $limit}] }
        max { set ok [expr {$value <= $limit}] }
        magnitude { set ok [expr {abs($value) <= $limit}] }
        within { set ok [expr {$value >= [lindex $limit 0] && $value <= [lindex $limit 1]}] }
        default { error "unknown rule '$rule'" }
    }
    return [expr {$ok ? "pass" : "miss"}]
}

proc limit_text {rule limit} {
    switch -- $rule {
        info { return "" }
        min { return ">= $limit" }
        max { return "<= $limit" }
        magnitude { return "|x| <= $limit" }
        within { return "[lindex $limit 0] to [lindex $limit 1]" }
    }
}

# CPU seconds from a GNU time output file, user plus system, of the bench and every ngspice it waited for.
proc cpu_of {path} {
    if {![file exists $path]} { return "" }
    foreach line [lreverse [split [slurp $path] \n]] {
        if {[regexp {^cpu ([0-9.]+) ([0-9.]+)$} $line -> user system]} {
            return [format %.1f [expr {$user + $system}]]
        }
    }
    return ""
}

# RUN FOLDERS
proc prepare {corner bench} {
    global root rundir leaves
    set folder [file join $rundir $corner $bench]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder header.spice] [exec tclsh [file join $root benches header.tcl] $corner]\n
    set cells {}
    set parts $leaves
    if {$bench eq "backend"} { lappend parts deser2 }
    foreach leaf $parts {
        set text [slurp [file join $root analog $leaf.spice]]
        if {$leaf eq "ctle"} { set ctle_hash [blob_hash $text] }
        append cells $text
    }
    spit [file join $folder cells.spice] $cells
    spit [file join $folder ctle_hash.txt] $ctle_hash\n
    spit [file join $folder bench_hash.txt] [blob_hash [slurp [file join $root benches $bench.tcl]]]\n
    return $folder
}

proc launch {corner bench} {
    global root running
    set folder [prepare $corner $bench]
    set command [list /usr/bin/time -f "cpu %U %S" -o [file join $folder time.txt] \
        tclsh [file join $root benches $bench.tcl] \
        [file join $folder header.spice] [file join $folder cells.spice] [file join $folder run]]
    set log [open [file join $folder bench.log] w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $log $corner $bench $folder]
    incr running
    puts "started $corner $bench"
}

proc finish {channel log corner bench folder} {
    global running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    spit [file join $folder status.txt] $status\n
    incr running -1
    puts "finished $corner $bench exit $status cpu [cpu_of [file join $folder time.txt]] s"
    next_job
}

proc next_job {} {
    global queue running jobs done
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        if {[catch {launch {*}$job} message]} {
            global rundir
            lassign $job corner bench
            set folder [file join $rundir $corner $bench]
            file mkdir $folder
            spit [file join $folder status.txt] "not started: $message\n"
            puts "could not start $corner $bench: $message"
        }
    }
    if {$running == 0 && [llength $queue] == 0} { set done 1 }
}

# TABLE
# Every run folder under the run directory goes in, so runs of a few corners or benches add up.
proc write_table {path} {
    global rundir checks default_corners default_benches locked_corners
    set corners [concat $default_corners $locked_corners]
    foreach folder [lsort [glob -nocomplain -type d -directory $rundir *]] {
        set corner [file tail $folder]
        if {$corner ni $corners} { lappend corners $corner }
    }
    set rows [list [join {corner bench exit cpu_s figure value limit verdict basis ctle_blob bench_blob} \t]]
    set failures 0
    foreach bench $default_benches {
        foreach corner $corners {
            set folder [file join $rundir $corner $bench]
            if {![file isdirectory $folder]} continue
            set status [read_or $folder status.txt "no status"]
            if {$status ne "0"} { incr failures }
            set figures [figures_of [read_or $folder bench.log ""]]
            set cpu [cpu_of [file join $folder time.txt]]
            set ctle [read_or $folder ctle_hash.txt ""]
            set script [read_or $folder bench_hash.txt ""]
            foreach check [dict get $checks $bench] {
                lassign $check figure rule limit basis
                set verdict [judge $figures $figure $rule $limit]
                if {$verdict in {missing garbled miss}} { incr failures }
                set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "-"}]
                lappend rows [join [list $corner $bench $status $cpu $figure $value \
                    [limit_text $rule $limit] $verdict $basis $ctle $script] \t]
            }
        }
    }
    spit $path [join $rows \n]\n
    return $failures
}

proc read_or {folder name fallback} {
    set path [file join $folder $name]
    return [expr {[file exists $path] ? [string trim [slurp $path]] : $fallback}]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs 2
    set corners $default_corners
    set benches $default_benches
    set rundir ""
    set locked 0
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --jobs { set argv [lassign $argv jobs] }
            --corners { set argv [lassign $argv corners] }
            --benches { set argv [lassign $argv benches] }
            --locked { set locked 1 }
            default {
                if {$rundir ne "" || [string match -* $option]} usage
                set rundir $option
            }
        }
    }
    if {$rundir eq "" || ![string is integer -strict $jobs] || $jobs < 1} usage
    foreach bench $benches {
        if {![dict exists $checks $bench]} {
            puts stderr "no bench '$bench' (known: [dict keys $checks])"
            exit 2
        }
    }
    # The kit's models need ngspice's HSPICE compatibility, as the Makefile sets for its own runs.
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        set env(SPICE_USERINIT_DIR) [file join $here spiceinit]
    }
    set rundir [file normalize $rundir]
    file mkdir $rundir

    set queue {}
    foreach bench $benches {
        foreach corner $corners { lappend queue [list $corner $bench] }
        if {$locked && $bench ne "dly_code"} {
            foreach corner $locked_corners { lappend queue [list $corner $bench] }
        }
    }
    set running 0
    set done 0
    next_job
    if {!$done} { vwait done }

    set failures [write_table [file join $rundir crossings.tsv]]
    puts "table: [file join $rundir crossings.tsv]"
    puts "failed runs and missed checks: $failures"
    exit [expr {$failures > 0}]
}
