source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval strobe_path {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable taps {tap0 tap1 tap2 tap0b tap1b tap2b}
    variable period 2e-9
    variable enable_at 2e-9       ;# drivers leave Hi-Z, static preamble starts
    variable open_at 5e-9         ;# gate opened inside the preamble
    variable open_width 0.8e-9
    variable data_at 6e-9         ;# middle of a low clock phase, so the first strobe edge is whole
    variable first_edge 6.5e-9    ;# first bench clock rise after data_at
    variable edge 40e-12
    variable waves {}             ;# code -> {cycles wave} of the search runs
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

# DECK
proc strobe_path::deck {setup code cycles {duty_schedule {}}} {
    variable period
    variable enable_at
    variable open_at
    variable open_width
    variable data_at
    variable first_edge
    variable edge
    variable taps

    set stop [expr {$first_edge + ($cycles + 2) * $period}]
    set step [expr {$edge / 2}]
    set ps {apply {{t} {format %.0fp [expr {$t * 1e12}]}}}

    set lines [list "* strobe path, delay code $code" ""]
    lappend lines ".include \"[dict get $setup header]\"" ".include \"[dict get $setup cells]\""
    foreach path [dict get $setup includes] {
        lappend lines ".include \"$path\""
    }

    lappend lines "" "* SUPPLY" "vdd vdd 0 {vdd}" "vss vss 0 0"

    # Every bench level reaches the blocks through its own poly resistor (about 100 ohm).
    set source {sky130_fd_pr__res_generic_po w=1 l=2}
    lappend lines "" "* BENCH CLOCK AND DATA"
    lappend lines "vclock clock_source 0 PULSE(0 {vdd} [{*}$ps [expr {$first_edge - $period}]] [{*}$ps $edge] [{*}$ps $edge] [{*}$ps [expr {$period / 2 - $edge}]] [{*}$ps $period])"
    lappend lines "vrising rising_source 0 PWL(0 0 [{*}$ps $data_at] 0 [{*}$ps [expr {$data_at + $edge}]] {vdd})"
    lappend lines "vfalling falling_source 0 PWL(0 {vdd} [{*}$ps $data_at] {vdd} [{*}$ps [expr {$data_at + $edge}]] 0)"
    lappend lines "venable enable_source 0 PWL(0 0 [{*}$ps $enable_at] 0 [{*}$ps [expr {$enable_at + $edge}]] {vdd})"
    set open_end [expr {$open_at + $open_width}]
    lappend lines "vopen open_source 0 PWL(0 0 [{*}$ps $open_at] 0 [{*}$ps [expr {$open_at + $edge}]] {vdd} [{*}$ps $open_end] {vdd} [{*}$ps [expr {$open_end + $edge}]] 0)"
    # The gate latch has no power-up state, so close is pulsed at start as the logic's reset would.
    lappend lines "vclose close_source 0 PWL(0 {vdd} [{*}$ps 500e-12] {vdd} [{*}$ps [expr {500e-12 + $edge}]] 0)"
    lappend lines "vlow low_source 0 0" "vhigh high_source 0 {vdd}"
    foreach {net from} {
        bench_clock clock_source t_even rising_source t_odd low_source c_even falling_source c_odd high_source
        enable enable_source open open_source close close_source
    } {
        lappend lines "xr$net $from $net $source"
    }

    lappend lines "" "* CODES"
    set pu [dict get $setup pu]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "xrpu$bit [expr {($pu >> $bit) & 1 ? "high_source" : "low_source"}] pu$bit $source"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "xrt$bit [expr {($code >> $bit) & 1 ? "high_source" : "low_source"}] t$bit $source"
    }
    # duty code 16 (no trim) unless a schedule of {time code} pairs steps it
    for {set bit 0} {$bit < 5} {incr bit} {
        if {[llength $duty_schedule] == 0} {
            lappend lines "xrd$bit [expr {$bit == 4 ? "high_source" : "low_source"}] d$bit $source"
            continue
        }
        set points {}
        set level ""
        foreach change $duty_schedule {
            lassign $change time duty
            set next [expr {($duty >> $bit) & 1 ? "{vdd}" : 0}]
            if {$level eq ""} {
                lappend points 0 $next
            } elseif {$next ne $level} {
                lappend points [{*}$ps $time] $level [{*}$ps [expr {$time + $edge}]] $next
            }
            set level $next
        }
        lappend lines "vduty$bit duty${bit}_source 0 PWL([join $points])" "xrd$bit duty${bit}_source d$bit $source"
    }

    lappend lines "" "* DRAM END, CHANNEL AND PADS"
    foreach leg {t c} {
        lappend lines "xmux_$leg ${leg}_even ${leg}_odd bench_clock a_$leg ab_$leg vdd vss mux2"
        lappend lines "xdrv_$leg a_$leg ab_$leg enable pu0 pu1 pu2 dram_$leg vdd vss lvstl_drv"
        lappend lines "xchan_$leg dram_$leg dqs_$leg vss chan_net"
        lappend lines "xpad_$leg dqs_$leg vdd vss phy_pad"
    }

    lappend lines {*}[strobe_path::receiver $setup $source]

    set probes [lmap net [concat vdd dram_t dram_c dqs_t dqs_c clk clkb early reference tap3 late referenceb tap3b $taps] {string cat v( $net )}]
    # KLU and device bypass, as in the lane bench
    lappend lines "" ".option klu bypass=1"
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "tran [{*}$ps $step] [{*}$ps $stop] 0 20p" "wrdata wave.txt [join $probes]" ".endc" ".end"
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

        # Other slices' flops and the balance loads, as in the lane
        lappend lines "" "* FLOP LOADS OF THE BYTE"
        foreach {tap pins} {tap2 77 tap2b 88 tap0b 89 tap0 91 tap1 91 tap1b 91} {
            lappend lines "xflops_$tap $tap vdd vss ff_load pins=$pins"
        }
    }
    return $lines
}

# RUN
proc strobe_path::simulate {setup name code cycles {duty_schedule {}}} {
    set dir [file join [dict get $setup rundir] $name]
    file mkdir $dir
    file delete -force [file join $dir wave.txt] [file join $dir ngspice.log]
    set f [open [file join $dir deck.spice] w]
    puts -nonewline $f [strobe_path::deck $setup $code $cycles $duty_schedule]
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

    set wave [edges::read_wrdata [file join $dir wave.txt]]
    variable first_edge
    variable period
    set stop [expr {$first_edge + ($cycles + 2) * $period}]
    if {[lindex [edges::column $wave time] end] < 0.999 * $stop} {
        error "transient in $dir stopped before [format %.4g $stop] s"
    }
    return $wave
}

# LOCK SEARCH
# The channel's slow tail moves the strobe duty for about 20 cycles after the static preamble
# (about 10 ps of high time at cycle 10, under 3 ps from cycle 20), so earlier decisions are dropped.
# Each run is long enough for the spacings after cycle 20 and is kept, so the spacing bench reads
# them at the lock code without a run of its own.
proc strobe_path::early {setup code {cycles 28} {skip 20}} {
    variable open_at
    variable open_width
    variable waves
    set wave [strobe_path::simulate $setup [format code_%03d $code] $code $cycles]
    dict set waves $code [list $cycles $wave]
    set supply [strobe_path::supply $wave]
    set decisions [edges::decisions $wave clk early $supply [expr {$open_at + $open_width}]]
    set kept [lrange $decisions $skip end]
    if {[llength $kept] < 3} {
        error "code $code: only [llength $decisions] bbpd decisions, need [expr {$skip + 3}]"
    }
    if {[llength [lsort -unique $kept]] > 1} {
        puts stderr "code $code: bbpd decisions $kept are not settled, the last one is used"
    }
    puts stderr "code $code: early = [lindex $kept end]"
    return [lindex $kept end]
}

# Wave at a code with at least the cycles asked for, from the search when it ran there.
proc strobe_path::wave_at {setup code cycles} {
    variable waves
    if {[dict exists $waves $code] && [lindex [dict get $waves $code] 0] >= $cycles} {
        return [lindex [dict get $waves $code] 1]
    }
    return [strobe_path::simulate $setup spacing $code $cycles]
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

# The search starts at the code that the logic finds on the corner's committed model parameters
# (tests/cases/model_params_CORNER.json, from make model-params). The code returned is found again on
# transistors in this run, so the start only saves simulations.
proc strobe_path::start_code {dir} {
    variable root
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        return ""
    }
    set params [file join $root tests cases model_params_$::env(SIGNOFF_CORNER).json]
    if {![file exists $params]} {
        error "no model parameters for corner $::env(SIGNOFF_CORNER) to start the search from"
    }
    set trained [file join $dir trained.json]
    if {[catch {exec python3 [file join $root benches logic.py] train --params $params --out $trained \
                    --dir [file join $dir train] 2>@1} message]} {
        error "the logic's training on $params failed: $message"
    }
    package require json
    set fd [open $trained]
    set state [json::json2dict [read $fd]]
    close $fd
    if {[dict get $state error_code] != 0 || ![string is integer -strict [dict get $state dly_code]]} {
        error "the logic's training on $params ended in error [dict get $state error_code]"
    }
    puts stderr "search starts at the logic's code [dict get $state dly_code]"
    return [dict get $state dly_code]
}
