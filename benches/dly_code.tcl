#!/usr/bin/env tclsh
# usage: tclsh benches/dly_code.tcl HEADER CELLS RUNDIR [--codes "C ..."] [--tmax-ps T] [--report full|range] [--loads "FILE ..."]
# With --codes the bench measures those codes alone and prints each one's segment, tap0 delay, lock offset and tap skews.
# With --report range it runs codes 0 and 127 alone and prints the range margin around UI/3.
# --loads adds cell files after CELLS, for the taps' loads when CELLS holds the delay line alone.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure delay_timing.tcl]

array set option {codes "" tmax-ps 2 report full loads ""}
foreach {key value} [lrange $argv 3 end] {
    set key [string range $key 2 end]
    if {![info exists option($key)] || $value eq ""} {
        puts stderr "dly_code: unknown option or missing value: --$key"
        exit 2
    }
    set option($key) $value
}
foreach code $option(codes) {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        puts stderr "dly_code: '$code' is not a code from 0 to 127"
        exit 2
    }
}
if {![regexp {^[0-9]+(\.[0-9]+)?$} $option(tmax-ps)] || $option(tmax-ps) <= 0 || $option(tmax-ps) > 20} {
    puts stderr "dly_code: --tmax-ps must be above 0 and at most 20"
    exit 2
}
if {$option(report) ni {full range}} {
    puts stderr "dly_code: --report takes full or range"
    exit 2
}
set arguments [lrange $argv 0 2]
if {[llength $option(loads)]} {
    # one cell file: the given cells first, so an extracted line is the one simulated
    set rundir [file normalize [lindex $arguments 2]]
    file mkdir $rundir
    set joined [file join $rundir cells_with_loads.spice]
    set chan [open $joined w]
    foreach path [list [lindex $arguments 1] {*}$option(loads)] {
        if {[catch {open $path r} source]} {
            puts stderr "dly_code: $source"
            exit 1
        }
        puts $chan [read $source]
        close $source
    }
    close $chan
    lset arguments 1 $joined
}
delay_timing::bench_setup dly_code $arguments {dly_line dly_ref}
proc defines {name} {
    return [regexp -nocase -line "^\\.subckt\\s+$name\\s" $::cell_text]
}

set target 333.0
set period 2000
set edge 3 ;# third strobe edge, after the line has settled
set taps {tap0 tap1 tap2 tap3}

# DECK
proc write_deck {path codes} {
    global header cells vdd period taps option
    set o {}
    lappend o "* dly_line delay per code"
    lappend o ".include $header"
    lappend o ".include $cells"
    lappend o "vsupply vdd 0 {vdd}"
    # KLU and device bypass moved no segment or tap0 delay by more than 0.03 ps at codes 0, 64 and 127
    lappend o ".option klu bypass=1"
    lappend o ""
    lappend o "* STROBE"
    lappend o "* Both phases come through a kit inverter, as the strobe receiver's outputs do."
    lappend o "vstrobe strobe_source 0 pulse({vdd} 0 200p 40p 40p [expr {$period/2 - 40}]p ${period}p)"
    lappend o "vstrobeb strobeb_source 0 pulse(0 {vdd} 200p 40p 40p [expr {$period/2 - 40}]p ${period}p)"
    foreach {source net} {strobe_source clk strobeb_source clkb} {
        lappend o "xr$net $source ${net}_gate sky130_fd_pr__res_generic_po w=2 l=1.6"
        lappend o "xn$net $net ${net}_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        lappend o "xp$net $net ${net}_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58"
    }
    lappend o ""
    lappend o "* CODE"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend o "vcode$bit code${bit}_source 0 dc 0"
        lappend o "xrcode$bit code${bit}_source t$bit sky130_fd_pr__res_generic_po w=1 l=20"
    }
    lappend o ""
    lappend o "xline clk t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd 0 dly_line"
    lappend o ""
    lappend o "* SAMPLER CLOCK LOADS"
    set real [expr {[defines sampler] && [defines clk_load]}]
    if {$real} {
        lappend o "vinp inp_source 0 0.66"
        lappend o "vinn inn_source 0 0.64"
        lappend o "xrinp inp_source inp sky130_fd_pr__res_generic_po w=1 l=10"
        lappend o "xrinn inn_source inn sky130_fd_pr__res_generic_po w=1 l=10"
    }
    foreach net {tap0 tap0b tap1 tap1b tap2 tap2b} {
        if {$real} {
            lappend o "xsampler_$net inp inn $net q_$net qb_$net vdd 0 sampler"
            lappend o "xclk_load_$net $net vdd 0 clk_load"
        } else {
            lappend o "cload_$net $net 0 120f \$ estimated eight-slice sampler clock load"
        }
        lappend o "cw$net $net 0 30f \$ estimated wire load, tap across eight slices, as in the lane"
    }
    # The byte's retiming and decision flops and the balance loads, as in the lane: 91 flop clocks on each tap
    if {[defines ff_load]} {
        foreach net {tap0 tap0b tap1 tap1b tap2 tap2b} {
            lappend o "xflops_$net $net vdd 0 ff_load pins=91"
        }
    } else {
        foreach net {tap0 tap0b tap1 tap1b tap2 tap2b} {
            lappend o "cflop_$net $net 0 275f \$ estimated byte of retiming flop clocks"
        }
    }
    lappend o ""
    lappend o "* PHASE DETECTOR"
    lappend o "xreference clkb reference referenceb vdd 0 dly_ref"
    if {[defines bbpd]} {
        lappend o "xdetector tap3 reference early vdd 0 bbpd"
        lappend o "* tap3b and the reference's complement see a second detector, so every output has one input load"
        lappend o "xdetector_complement tap3b referenceb earlyb vdd 0 bbpd"
    } else {
        foreach net {tap3 tap3b reference referenceb} {
            lappend o "cinput_$net $net 0 5f \$ estimated detector input"
        }
    }
    lappend o ""
    lappend o ".control"
    lappend o "set num_threads=1"
    lappend o "set wr_singlescale"
    lappend o "set wr_vecnames"
    lappend o "option numdgt=8"
    foreach code $codes {
        for {set bit 0} {$bit < 7} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            lappend o "alter vcode$bit dc = $level"
        }
        lappend o "tran 1p [expr {4.5 * $period}]p 0 $option(tmax-ps)p"
        lappend o "wrdata code_$code.txt v(clk) v(clkb) v(reference) [join [lmap tap $taps { format "v(%s) v(%sb)" $tap $tap }]]"
        lappend o "destroy all"
    }
    lappend o "quit"
    lappend o ".endc"
    lappend o ".end"
    set chan [open $path w]
    puts $chan [join $o \n]
    close $chan
}

# RUN
proc run_codes {name codes} {
    global rundir
    set deck [file join $rundir $name.spice]
    write_deck $deck $codes
    foreach code $codes { file delete -force [file join $rundir code_$code.txt] }
    set status [catch {
        cd $rundir
        exec ngspice -b $deck -o [file join $rundir $name.log] 2>@1
    } output]
    set log [slurp [file join $rundir $name.log]]
    if {$status || [regexp -nocase -line {^(error|.*aborted|.*singular matrix|.*timestep too small)} $log]} {
        error "ngspice failed on $deck, see $name.log"
    }
    set result {}
    foreach code $codes {
        dict set result $code [measure_code [file join $rundir code_$code.txt]]
    }
    return $result
}

# MEASURE ONE CODE
# Edges are matched by count, because at the slow end three segments take longer than a strobe period.
proc measure_code {path} {
    global half edge taps
    set table [delay_timing::load $path]
    set rise {}
    set fall {}
    set skew {}
    foreach tap $taps {
        set r [delay_timing::nth $table $tap $half rise $edge]
        set f [delay_timing::nth $table $tap $half fall $edge]
        lappend rise $r
        lappend fall $f
        set rb [delay_timing::nth $table ${tap}b $half rise $edge]
        set fb [delay_timing::nth $table ${tap}b $half fall $edge]
        lappend skew [expr {max(abs($fb - $r), abs($rb - $f)) * 1e12}]
    }
    set segments {}
    foreach a [lrange $rise 0 end-1] b [lrange $rise 1 end] {
        lappend segments [expr {($b - $a) * 1e12}]
    }
    # tap3 drives only the detector, so the mean over taps 0 to 2 (equal loads) stands for the segment
    set mean [expr {([lindex $rise 2] - [lindex $rise 0]) / 2.0 * 1e12}]
    set mean_fall [expr {([lindex $fall 2] - [lindex $fall 0]) / 2.0 * 1e12}]
    set mean3 [expr {([lindex $rise 3] - [lindex $rise 0]) / 3.0 * 1e12}]
    set tap0 [expr {([lindex $rise 0] - [delay_timing::nth $table clk $half rise $edge]) * 1e12}]
    # The lock arbiter sees tap3 against clkb through dly_ref. What that comparison adds to three
    # segments (line input stage, the lighter tap3 buffer, dly_ref) is the lock offset.
    set tap3 [expr {[lindex $rise 3] - [delay_timing::nth $table clk $half rise $edge]}]
    set reference [expr {[delay_timing::nth $table reference $half rise $edge] - [delay_timing::nth $table clkb $half rise $edge]}]
    set offset [expr {($tap3 - $reference) * 1e12 - 3 * $mean}]
    return [dict create first [lindex $segments 0] mean $mean mean3 $mean3 segments $segments \
        fall $mean_fall skew $skew tap0 $tap0 lock_offset $offset]
}

proc mean_of {results codes} {
    lmap code $codes { dict get $results $code mean }
}

# LISTED CODES
if {[llength $option(codes)]} {
    if {[catch {run_codes listed [lsort -integer -unique $option(codes)]} results]} {
        puts stderr "dly_code: $results"
        exit 1
    }
    dict for {code result} $results {
        puts [format "code%d_seg_ps = %.3f" $code [dict get $result mean]]
        puts [format "code%d_tap0_ps = %.3f" $code [dict get $result tap0]]
        puts [format "code%d_lock_offset_ps = %.3f" $code [dict get $result lock_offset]]
        foreach tap $taps value [dict get $result skew] {
            puts [format "code%d_tb_skew_%s_ps = %.3f" $code $tap $value]
        }
    }
    exit 0
}

# RANGE AROUND UI/3
if {$option(report) eq "range"} {
    if {[catch {
        set results [run_codes range {0 127}]
        set low [dict get $results 0 mean]
        set high [dict get $results 127 mean]
        set margin [delay_timing::range_margin $low $high [expr {1000 / 3.0}]]
    } message]} {
        puts stderr "dly_code: $message"
        exit 1
    }
    puts [format "seg_min_ps = %.2f" $low]
    puts [format "seg_max_ps = %.2f" $high]
    puts [format "range_margin_ps = %.2f" $margin]
    exit 0
}

# SEARCH
set failed 0
set results [run_codes coarse {0 8 16 32 64 96 127}]
set codes [lsort -integer [dict keys $results]]
set lock ""
if {[catch {delay_timing::interpolate_code $codes [mean_of $results $codes] $target} estimate]} {
    puts stderr "dly_code: $estimate"
    set failed 1
} else {
    set centre [expr {int(round($estimate))}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set fine {}
        for {set code [expr {$centre - 2}]} {$code <= $centre + 2} {incr code} {
            if {$code >= 0 && $code <= 127 && ![dict exists $results $code]} { lappend fine $code }
        }
        if {[llength $fine]} {
            set results [dict merge $results [run_codes fine$pass $fine]]
        }
        set codes [lsort -integer [dict keys $results]]
        set lock [delay_timing::nearest_code $codes [mean_of $results $codes] $target]
        if {abs($lock - $centre) < 2 || $lock == 0 || $lock == 127} { break }
        set centre $lock
    }
}

# REPORT
proc show {name value} { puts [format "%s = %.2f" $name $value] }
show seg_min_ps [dict get $results 0 mean]
show seg_max_ps [dict get $results 127 mean]
show seg_min_tap3_ps [dict get $results 0 mean3]
show seg_max_tap3_ps [dict get $results 127 mean3]
show seg1_min_ps [dict get $results 0 first]
show seg1_max_ps [dict get $results 127 first]
if {$lock ne ""} {
    puts "lock_code_estimate = $lock"
    set steps {}
    foreach low [list [expr {$lock - 1}] $lock] {
        set high [expr {$low + 1}]
        if {[dict exists $results $low] && [dict exists $results $high]} {
            lappend steps [expr {abs([dict get $results $high mean] - [dict get $results $low mean])}]
        }
    }
    if {[llength $steps] == 0} {
        puts stderr "dly_code: no neighbour of the lock code was simulated"
        set failed 1
    } else {
        show step_ps [tcl::mathfunc::max {*}$steps]
    }
    show seg_lock_ps [dict get $results $lock mean]
    foreach value [dict get $results $lock segments] k {1 2 3} { show seg${k}_lock_ps $value }
    # segment 3 ends on the lightly loaded detector tap, so only segments 1 and 2 are compared
    lassign [dict get $results $lock segments] first second
    show seg_spread_lock_ps [expr {abs($second - $first)}]
    show rise_fall_lock_ps [expr {[dict get $results $lock fall] - [dict get $results $lock mean]}]
    set skew [dict get $results $lock skew]
    foreach tap $taps value $skew { show tb_skew_${tap}_ps $value }
    show tb_skew_max_ps [tcl::mathfunc::max {*}$skew]
}
exit $failed
