source [file join [file dirname [file normalize [info script]]] edges.tcl]
source [file join [file dirname [file normalize [info script]]] lane_deck.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure strobe_burst.tcl]

namespace eval strobe_path {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable taps {tap0 tap1 tap2 tap0b tap1b tap2b}
    variable period 2e-9
    variable grid 5.0            ;# ns, the first read's static preamble starts
    variable data_cycles 8       ;# a read of 16 bits
    variable waves {}            ;# {code duty} -> {framing wave reads} of the search runs
    variable cpu 0.0             ;# ngspice analysis time of every run, s
}

# ARGUMENTS
proc strobe_path::setup {argv} {
    variable root
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        error "usage: tclsh [info script] HEADER CELLS RUNDIR \[PU_CODE\]"
    }
    lassign $argv header cells rundir pu
    foreach path [list $header $cells] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set setup [dict create header [file normalize $header] cells [file normalize $cells] rundir $rundir]

    if {$pu eq ""} {
        set pu [strobe_path::driver_code $setup]
    }
    if {![string is integer -strict $pu] || $pu < 0 || $pu > 7} {
        error "pull-up code '$pu' is not 0 to 7"
    }
    dict set setup pu $pu

    # Parents that the netlist does not carry are taken from the tree.
    set includes {}
    foreach {block path} {phy_pad analog/phy_pad.spice chan_net channel/channel.spice} {
        if {[strobe_path::ports $setup $block] eq ""} {
            lappend includes [file join $root $path]
        }
    }
    dict set setup includes $includes
    foreach {block expected} {
        mux2 {d_even d_odd clk q qb vdd vss}
        lvstl_drv {a ab en pu0 pu1 pu2 pad vdd vss}
        phy_pad {pad vdd vss}
        chan_net {dram pad vss}
        strobe_rx {dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd vss}
        dly_line {in t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd vss}
        dly_ref {in out outb vdd vss}
        bbpd {a b early vdd vss}
        sampler {inp inn clk q qb vdd vss}
    } {
        set found [strobe_path::ports $setup $block]
        if {[llength $found] != [llength $expected]} {
            error "subcircuit $block has ports '$found', expected '$expected'"
        }
    }
    set retime [expr {[llength [strobe_path::ports $setup retime_ff]] == 5 && [llength [strobe_path::ports $setup div2]] == 6
        && [llength [strobe_path::ports $setup ff_load]] == 3}]
    if {!$retime} {
        puts stderr "note: the netlist has no retime_ff, div2 or ff_load, so the taps carry no retiming or divider load"
    }
    dict set setup retime $retime
    set load [strobe_path::ports $setup clk_load]
    if {[llength $load] != 3 || [lrange $load 1 end] ne {vdd vss}} {
        error "subcircuit clk_load has ports '$load', expected one clock pin then vdd vss"
    }
    return $setup
}

proc strobe_path::driver_code {setup} {
    variable root
    set script [file join $root benches driver.tcl]
    if {![file exists $script]} {
        error "no PU_CODE given and no benches/driver.tcl to find one"
    }
    set rundir [file join [dict get $setup rundir] driver]
    file mkdir $rundir
    set output [exec tclsh $script [dict get $setup header] [dict get $setup cells] $rundir 2>@stderr]
    if {![regexp -line {^\s*pu_code\s*=\s*(\d+)\s*$} $output -> code]} {
        error "benches/driver.tcl printed no pu_code"
    }
    return $code
}

# Ports of a subcircuit, looked up in the netlist, its includes and the parents added to it.
proc strobe_path::ports {setup block} {
    set files [list [dict get $setup cells]]
    if {[dict exists $setup includes]} {
        lappend files {*}[dict get $setup includes]
    }
    set seen {}
    while {[llength $files]} {
        set files [lassign $files path]
        if {$path in $seen || ![file readable $path]} {
            continue
        }
        lappend seen $path
        set f [open $path r]
        set text [read $f]
        close $f
        regsub -all {\n\+} $text { } text
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $block} {
                return [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
            }
            if {[lindex $words 0] eq ".include"} {
                set name [string trim [lindex $words 1] {"'}]
                lappend files [file join [file dirname $path] $name]
            }
        }
    }
    return ""
}

# READ FRAMING (ns at the mux clock, one UI a ns; the pads follow by the driver and channel)
# Lone reads from Hi-Z: 4 ns of static preamble, the toggling preamble, the data cycles, the postamble
# and 2 ns low, then Hi-Z for the gap. Data cycle k of read r leaves the mux at data_time.
proc strobe_path::framing {reads {data ""} {postamble ""} {gap 20.0} {toggling ""}} {
    variable grid
    variable data_cycles
    if {$data eq ""} { set data $data_cycles }
    if {$postamble eq ""} { set postamble $lane_deck::postamble_cycles }
    if {$toggling eq ""} { set toggling $lane_deck::preamble_cycles }
    foreach {name value low} [list reads $reads 1 data $data 1 postamble $postamble 1 toggling $toggling 0] {
        if {![string is integer -strict $value] || $value < $low} {
            error "framing: $name '$value' is not an integer of at least $low"
        }
    }
    if {![string is double -strict $gap] || $gap < 20} {
        error "framing: a gap of '$gap' ns is under 20 ns, so the reads are not lone ones"
    }
    set toggles [expr {$toggling + $data + $postamble}]
    set length [expr {4 + 2 * $toggles + 2}]
    set stride [expr {$length + int(ceil($gap))}]
    set strobe {}
    for {set u 0} {$u < $reads * $stride} {incr u} {
        set rel [expr {$u % $stride}]
        lappend strobe [expr {$rel >= 4 && $rel < 4 + 2 * $toggles && ($rel - 4) % 2 == 0}]
    }
    set enable [list {0 0}]
    set open [list {0 0}]
    set close [list {0 1} {0.5 0}]
    set starts {}
    for {set r 0} {$r < $reads} {incr r} {
        set start [expr {$grid + $r * $stride}]
        set strobe_end [expr {$start + 4 + 2 * $toggles}]
        lappend starts $start
        lappend enable [list $start 1] [list [expr {$start + $length}] 0]
        lappend open [list [expr {$start + 2.5}] 1] [list [expr {$start + 3.3}] 0]
        lappend close [list [expr {$strobe_end + 0.5}] 1] [list [expr {$strobe_end + 1.3}] 0]
    }
    set stop [expr {[lindex $starts end] + 4 + 2 * $toggles + 2.0}]
    return [dict create reads $reads toggling $toggling data $data postamble $postamble gap $gap starts $starts \
        strobe $strobe enable $enable open $open close $close stop $stop]
}

proc strobe_path::data_time {framing read cycle} {
    expr {[lindex [dict get $framing starts] $read] + 4 + 2 * ([dict get $framing toggling] + $cycle)}
}

# DECK
# dly and duty are codes or schedules of {time_ns code}; probes adds nets to those saved.
proc strobe_path::deck {setup framing dly duty {probes {}} {tmax_ps 20}} {
    variable taps
    set edge $lane_deck::edge
    set grid [lindex [dict get $framing starts] 0]
    set source {sky130_fd_pr__res_generic_po w=1 l=2}

    set lines [list "* strobe path, [dict get $framing reads] lone reads" ""]
    lappend lines ".include \"[dict get $setup header]\"" ".include \"[dict get $setup cells]\""
    foreach path [dict get $setup includes] {
        lappend lines ".include \"$path\""
    }
    lappend lines "" "* SUPPLY" "vdd vdd 0 {vdd}" "vss vss 0 0"

    # The receiver is the first instance, as in the short mismatch bench, so that a mismatch seed draws
    # the same strobe_rx in both.
    lappend lines {*}[strobe_path::receiver $setup $source]

    # Every bench level reaches the blocks through its own poly resistor (about 100 ohm).
    lappend lines "" "* BENCH CLOCK, STROBE DATA AND CONTROLS"
    set first [expr {$grid - $edge / 2 - 2 * floor($grid / 2)}]
    lappend lines "vclock clock_source 0 pulse(0 {vdd} [format %.4fn $first] ${edge}n ${edge}n [expr {1.0 - $edge}]n 2n)"
    lappend lines "xrbench_clock clock_source bench_clock $source"
    set strobe [dict get $framing strobe]
    lassign [lane_deck::halfrate $strobe 0 $grid] t_even t_odd
    lassign [lane_deck::halfrate [lmap b $strobe {expr {1 - $b}}] 1 $grid] c_even c_odd
    foreach {net events} [list t_even $t_even t_odd $t_odd c_even $c_even c_odd $c_odd enable [dict get $framing enable]] {
        lappend lines "v$net ${net}_source 0 [lane_deck::pwl $events {{vdd}} 0]" "xr$net ${net}_source $net $source"
    }
    # the gate latch has no power-up state, so close is pulsed at start as the logic's reset would
    foreach net {open close} {
        lappend lines "v$net ${net}_source 0 [lane_deck::pwl [dict get $framing $net] {{vdd}} 0]"
        lappend lines "xr$net ${net}_source $net [lane_deck::source_resistor 1000]"
    }
    lappend lines "vlow low_source 0 0" "vhigh high_source 0 {vdd}"

    lappend lines "" "* CODES"
    set pu [dict get $setup pu]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "xrpu$bit [expr {($pu >> $bit) & 1 ? "high_source" : "low_source"}] pu$bit $source"
    }
    foreach {name schedule bits} [list t $dly 7 d $duty 5] {
        if {[llength $schedule] == 1} { set schedule [list [list 0 $schedule]] }
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "v$name$bit ${name}${bit}_source 0 [lane_deck::code_bit $schedule $bit]"
            lappend lines "xr$name$bit ${name}${bit}_source $name$bit $source"
        }
    }

    lappend lines "" "* DRAM END, CHANNEL AND PADS"
    foreach leg {t c} {
        lappend lines "xmux_$leg ${leg}_even ${leg}_odd bench_clock a_$leg ab_$leg vdd vss mux2"
        lappend lines "xdrv_$leg a_$leg ab_$leg enable pu0 pu1 pu2 dram_$leg vdd vss lvstl_drv"
        lappend lines "xchan_$leg dram_$leg dqs_$leg vss chan_net"
        lappend lines "xpad_$leg dqs_$leg vdd vss phy_pad"
    }

    set vectors [lmap net [concat vdd dqs_t dqs_c clk clkb early reference tap3 late referenceb tap3b $taps $probes] {string cat v( $net )}]
    lappend lines "" ".option klu bypass=1"
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "save [join $vectors]"
    lappend lines "tran ${tmax_ps}p [format %.3fn [dict get $framing stop]] 0 ${tmax_ps}p" "wrdata wave.txt [join $vectors]"
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]\n
}

# The strobe path from the pads on, as every strobe path bench has it: strobe_rx, dly_line, dly_ref, both
# arbiters and the tap loads of the byte. source is the element that feeds the samplers' input levels.
# Returns deck lines.
proc strobe_path::receiver {setup source} {
    variable taps
    set lines {}
    lappend lines "" "* STROBE PATH"
    lappend lines "xrx dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd vss strobe_rx"
    lappend lines "xline clk t0 t1 t2 t3 t4 t5 t6 tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd vss dly_line"
    lappend lines "xreference clkb reference referenceb vdd vss dly_ref"
    lappend lines "xbbpd tap3 reference early vdd vss bbpd"
    lappend lines "xbbpd_duty referenceb tap3b late vdd vss bbpd"

    # Samplers see a 100 mV input so that they resolve on every clock.
    lappend lines "" "* TAP LOADS"
    lappend lines "vinp inp_source 0 0.7" "vinn inn_source 0 0.6"
    lappend lines "xrinp inp_source inp $source" "xrinn inn_source inn $source"
    foreach tap $taps {
        lappend lines "xsampler_$tap inp inn $tap q_$tap qb_$tap vdd vss sampler"
        lappend lines "xload_$tap $tap vdd vss clk_load"
        lappend lines "cw$tap $tap vss 30f \$ estimated wire load, tap across eight slices"
    }

    # tap2, tap2b and tap0b also clock the retiming flops, and tap2b div2, as in the lane.
    if {[dict get $setup retime]} {
        lappend lines "" "* RETIMING AND DIVIDER"
        foreach {name d clock} {
                r0d1 q_tap0 tap2b r0d2 r0d1 tap2 rr0 r0d2 tap2
                r1d1 q_tap1 tap2b r1d2 r1d1 tap2 rr1 r1d2 tap2
                r2d1 q_tap2 tap2 rr2 r2d1 tap2
                f0d1 q_tap0b tap2 rf0 f0d1 tap2
                f1d1 q_tap1b tap2 rf1 f1d1 tap2
                f2d1 q_tap2b tap0b rf2 f2d1 tap2} {
            lappend lines "xretime_$name $d $clock $name vdd vss retime_ff"
        }
        lappend lines "xdivider tap2b reset rclk rclkb vdd vss div2" "xrreset low_source reset $source"
        foreach {name d clock} {early_d1 early tap2 early_r early_d1 tap2 late_d1 late tap0b late_r late_d1 tap2} {
            lappend lines "xdecision_$name $d $clock $name vdd vss retime_ff"
        }
        lappend lines "cwearly early vss 15f \$ estimated wire load, as in the lane" \
            "cwlate late vss 15f \$ estimated wire load, as in the lane"

        # Other slices' flops and the balance loads, as in the lane
        lappend lines "" "* FLOP LOADS OF THE BYTE"
        foreach {tap pins} {tap2 77 tap2b 88 tap0b 89 tap0 91 tap1 91 tap1b 91} {
            lappend lines "xflops_$tap $tap vdd vss ff_load pins=$pins"
        }
    }
    return $lines
}

# RUN
proc strobe_path::simulate {setup name framing dly duty {probes {}} {tmax_ps 20}} {
    variable cpu
    set dir [file join [dict get $setup rundir] $name]
    file mkdir $dir
    file delete -force [file join $dir wave.txt] [file join $dir ngspice.log]
    set f [open [file join $dir deck.spice] w]
    puts -nonewline $f [strobe_path::deck $setup $framing $dly $duty $probes $tmax_ps]
    close $f

    set saved [pwd]
    cd $dir
    set failed [catch {exec ngspice -b -o ngspice.log deck.spice </dev/null >ngspice.out 2>@1} message]
    cd $saved
    set log ""
    if {[file readable [file join $dir ngspice.log]]} {
        set f [open [file join $dir ngspice.log] r]
        set log [read $f]
        close $f
    }
    if {$failed} {
        error "ngspice failed in $dir: $message"
    }
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)singular matrix}} {
        if {[regexp -line $pattern $log line]} {
            error "ngspice reported '[string trim $line]' in $dir"
        }
    }
    if {[regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> seconds]} {
        set cpu [expr {$cpu + $seconds}]
    }

    set wave [edges::read_wrdata [file join $dir wave.txt]]
    set stop [expr {[dict get $framing stop] * 1e-9}]
    if {[lindex [edges::column $wave time] end] < 0.999 * $stop} {
        error "transient in $dir stopped before [format %.4g $stop] s"
    }
    return $wave
}

# Data cycles of every read of a run, one list of strobe_burst::read_cycles dicts a read.
proc strobe_path::data_cycles {wave framing} {
    variable period
    set vdd [strobe_path::supply $wave]
    set table [dict create]
    foreach name {time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb} {
        dict set table $name [edges::column $wave $name]
    }
    set reads {}
    foreach start [dict get $framing starts] {
        # from 2 ns into the static preamble, where the pads are low whatever the channel's delay
        lappend reads [strobe_burst::read_cycles $table $vdd $period [expr {($start + 2.0) * 1e-9}] \
            [dict get $framing toggling] [dict get $framing data]]
    }
    return $reads
}

# Decisions of the lock (early) or duty (late) arbiter on the data cycles of every read, one flat list.
proc strobe_path::data_decisions {wave reads kind} {
    variable period
    set net [dict get {lock early duty late} $kind]
    set times [edges::column $wave time]
    set values [edges::column $wave $net]
    set supply [strobe_path::supply $wave]
    set decisions {}
    foreach read $reads {
        lappend decisions {*}[strobe_burst::decisions $times $values $supply $read $kind $period]
    }
    return $decisions
}

# LOCK SEARCH
# One lone read a code, at the duty code of the setup (16 unless set). The bbpd decides on the read's
# data cycles, and the line is early when more than half of them are. The search runs take a 25 ps
# largest step to save time, as the lane does; the spacings are read on a run at 20 ps.
proc strobe_path::early {setup code} {
    variable waves
    set duty [expr {[dict exists $setup duty] ? [dict get $setup duty] : 16}]
    set framing [strobe_path::framing 1 "" 2]
    set wave [strobe_path::simulate $setup [format code_%03d_duty_%02d $code $duty] $framing $code $duty {} 25]
    set reads [strobe_path::data_cycles $wave $framing]
    dict set waves [list $code $duty] [list $framing $wave $reads]
    set decisions [strobe_path::data_decisions $wave $reads lock]
    puts stderr "code $code, duty code $duty: early on the data cycles $decisions"
    return [expr {2 * [tcl::mathop::+ {*}$decisions] > [llength $decisions]}]
}

# The supply is read from the waveform so that the logic thresholds follow the corner.
proc strobe_path::supply {wave} {
    set supply [lindex [edges::column $wave vdd] end]
    if {$supply < 1.0} {
        error "supply in the waveform is [format %.3f $supply] V"
    }
    return $supply
}

# Binary search for the lowest code at which early is 0. Bounds outside the 7-bit range are
# never simulated, so a flip found against either of them means the line cannot lock.
# With a start code the bracket grows from it in steps of 1, 2, 4 and so on until the bbpd changes
# its answer, so a start near the lock costs two or three simulations instead of seven.
proc strobe_path::search {setup {start ""}} {
    set low -1
    set high 128
    if {$start ne ""} {
        if {![string is integer -strict $start] || $start < 0 || $start > 127} {
            error "start code '$start' is not 0 to 127"
        }
        set step 1
        if {[strobe_path::early $setup $start]} {
            set low $start
            while {$high - $low > 1} {
                set code [expr {min($low + $step, 127)}]
                if {[strobe_path::early $setup $code]} {
                    set low $code
                    if {$code == 127} { break }
                } else {
                    set high $code
                    break
                }
                set step [expr {2 * $step}]
            }
        } else {
            set high $start
            while {$high - $low > 1} {
                set code [expr {max($high - $step, 0)}]
                if {[strobe_path::early $setup $code]} {
                    set low $code
                    break
                } else {
                    set high $code
                    if {$code == 0} { break }
                }
                set step [expr {2 * $step}]
            }
        }
    }
    while {$high - $low > 1} {
        set code [expr {($low + $high) / 2}]
        if {[strobe_path::early $setup $code]} {
            set low $code
        } else {
            set high $code
        }
    }
    if {$low < 0} {
        error "bbpd reads late at code 0, the line is too slow for the strobe"
    }
    if {$high > 127} {
        error "bbpd reads early at code 127, the line is too fast for the strobe"
    }
    return $high
}

# The search starts at the codes that the logic finds on the corner's committed model parameters
# (tests/cases/model_params_CORNER.json, from make model-params): the delay and duty codes, found again on
# transistors in this run, so they only save simulations, and the duty step a code of the same parameter
# set. The logic trains on the receiver's duty error of the run, none for a path without mismatch.
# Returns {delay_code duty_code step_ps}, or {"" 16 4.0} outside sign-off.
proc strobe_path::start_codes {dir {duty_error_ps 0.0}} {
    variable root
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        return [list "" 16 4.0]
    }
    set params [file join $root tests cases model_params_$::env(SIGNOFF_CORNER).json]
    if {![file exists $params]} {
        error "no model parameters for corner $::env(SIGNOFF_CORNER) to start the search from"
    }
    set trained [file join $dir trained.json]
    if {[catch {exec python3 [file join $root benches logic.py] train --params $params --out $trained \
                    --dir [file join $dir train] --duty-error-ps $duty_error_ps 2>@1} message]} {
        error "the logic's training on $params failed: $message"
    }
    package require json
    set fd [open $trained]
    set state [json::json2dict [read $fd]]
    close $fd
    if {[dict get $state error_code] != 0} {
        error "the logic's training on $params ended in error [dict get $state error_code]"
    }
    foreach {key high} {dly_code 127 duty_code 31} {
        set value [dict get $state $key]
        if {![string is integer -strict $value] || $value < 0 || $value > $high} {
            error "the logic's training on $params gave $key '$value'"
        }
    }
    set fd [open $params]
    set step [dict get [json::json2dict [read $fd]] duty_step_ps]
    close $fd
    if {![string is double -strict $step] || $step <= 0} {
        error "$params gives a duty step of '$step' ps"
    }
    puts stderr "search starts at the logic's delay code [dict get $state dly_code], duty code [dict get $state duty_code]"
    return [list [dict get $state dly_code] [dict get $state duty_code] $step]
}

# BOTH LOOPS
# The duty loop raises its code on late decisions (a long high time), and a higher code shortens the high
# time. Its code is the lowest at which the duty arbiter reads late on at most half of the data cycles,
# with the lock searched again at every duty code tried. The first duty code tried after the start is
# predicted from the duty arbiter's mean margin and the duty step (ps a code): with the lock following,
# a longer high time moves tap3b by twice as much against referenceb, so the margin moves two steps a
# code. The search then steps one code at a time, at most limit times. Returns {delay_code duty_code}.
proc strobe_path::search_both {setup start_dly start_duty step_ps {limit 12}} {
    variable waves
    set duty $start_duty
    dict set setup duty $duty
    set code [strobe_path::search $setup $start_dly]
    lassign [strobe_path::duty_reading $code $duty] late margin
    set predicted [expr {min(31, max(0, $duty + int(round($margin * 1e12 / (2 * $step_ps)))))}]
    if {$predicted != $duty} {
        set duty $predicted
        dict set setup duty $duty
        set code [strobe_path::search $setup $code]
        lassign [strobe_path::duty_reading $code $duty] late margin
    }
    set direction [expr {$late ? 1 : -1}]
    for {set k 0} {$k < $limit} {incr k} {
        set next [expr {$duty + $direction}]
        if {$next < 0 || $next > 31} {
            error "the duty arbiter reads [expr {$late ? "late" : "early"}] at duty code $duty, the end of the trim"
        }
        dict set setup duty $next
        set next_code [strobe_path::search $setup $code]
        set next_late [lindex [strobe_path::duty_reading $next_code $next] 0]
        if {$next_late != $late} {
            return [expr {$direction > 0 ? [list $next_code $next] : [list $code $duty]}]
        }
        lassign [list $next $next_code $next_late] duty code late
    }
    error "the duty loop found no flip within $limit codes of duty code $start_duty"
}

# Duty decision (more than half late) and mean duty margin (s) on the data cycles of a search run.
proc strobe_path::duty_reading {code duty} {
    variable waves
    if {![dict exists $waves [list $code $duty]]} {
        error "no search run at delay code $code and duty code $duty"
    }
    lassign [dict get $waves [list $code $duty]] framing wave reads
    set late [strobe_path::data_decisions $wave $reads duty]
    set margin [arbiters::mean [concat {*}$reads] duty_margin]
    puts stderr "code $code, duty code $duty: late on the data cycles $late"
    return [list [expr {2 * [tcl::mathop::+ {*}$late] > [llength $late]}] $margin]
}

# SPACINGS ON LONE READS
# The six spacings on every data cycle of three lone reads at one pair of codes, one list of six a
# cycle in seconds, and the reads' per-cycle figures. Returns {cycles reads wave}.
proc strobe_path::read_spacings {setup code duty} {
    variable taps
    set framing [strobe_path::framing 3]
    set wave [strobe_path::simulate $setup spacing $framing $code $duty]
    set reads [strobe_path::data_cycles $wave $framing]
    set level [expr {[strobe_path::supply $wave] / 2.0}]
    set cycles {}
    foreach read $reads {
        # tap0 runs about three segments ahead of tap3
        set first [lindex $read 0]
        set after [expr {[dict get $first rise] + [dict get $first tap3] - 1.5e-9}]
        lappend cycles {*}[edges::cycle_spacings $wave $taps $level $after [llength $read]]
    }
    return [list $cycles $reads $wave]
}
