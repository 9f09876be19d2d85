# Deck pieces shared by the strobe_rx benches.

namespace eval strobe_deck {
    variable here [file dirname [file normalize [info script]]]
    # post-channel strobe at the pads, as a sine about the pad common mode
    variable sine_common 0.3
    variable sine_amplitude 0.125
    variable sine_frequency 500e6
}

proc strobe_deck::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc strobe_deck::slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc strobe_deck::defines {text name} {
    return [regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text]
}

proc strobe_deck::header_vdd {text} {
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        fail "the header sets no .param vdd"
    }
    return $vdd
}

# Mismatch header and cells of a seed run, read and checked. Returns {header_text vdd cells_text}.
proc strobe_deck::mismatch_inputs {header cells} {
    set header_text [slurp $header]
    set vdd [header_vdd $header_text]
    if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $header_text]} {
        fail "$header does not switch mismatch on"
    }
    set cells_text [slurp $cells]
    if {![defines $cells_text strobe_rx]} {
        fail "$cells holds no strobe_rx subcircuit"
    }
    return [list $header_text $vdd $cells_text]
}


# Header of one seed and the names of its sweep and wave tables, cleared. Returns {header sweep wave}.
proc strobe_deck::seed_files {rundir header_text seed} {
    regsub -all -line {^\s*\.option\s+seed\s*=.*$} $header_text {} seeded
    append seeded "\n.option seed=$seed\n"
    set header [file join $rundir header_$seed.spice]
    write $header [list $seeded]
    set sweep [file join $rundir sweep_$seed.dat]
    set wave [file join $rundir wave_$seed.dat]
    file delete -force $sweep $wave
    return [list $header $sweep $wave]
}


# clk drives the delay line input and clkb the bbpd reference. Before those
# exist, each gets a 4x inverter and an estimated wire load. Returns the
# instance lines and the names of the two loads.
proc strobe_deck::loads {cells_text} {
    set lines {}
    if {[defines $cells_text dly_line]} {
        lappend lines "xload_clk clk vss vss vss vss vss vss vss tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd_load vss dly_line"
        set clk_load dly_line
    } else {
        lappend lines {*}[inverter_load clk]
        set clk_load inverter
    }
    if {[defines $cells_text dly_ref]} {
        lappend lines "xload_clkb clkb copy copyb vdd_load vss dly_ref"
        set clkb_load dly_ref
    } else {
        lappend lines {*}[inverter_load clkb]
        set clkb_load inverter
    }
    return [list $lines $clk_load $clkb_load]
}

proc strobe_deck::inverter_load {net} {
    return [list \
        "xload_${net}_n ${net}_load $net vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94" \
        "xload_${net}_p ${net}_load $net vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" \
        "cw$net $net vss 20f \$ estimated wire load" \
        "cw${net}_load ${net}_load vss 10f \$ estimated wire load"]
}

proc strobe_deck::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# CHANNEL STAGE
# Each strobe leg as the lane drives it: mux2 and lvstl_drv at the DRAM end, chan_net, and phy_pad.

# Pull-up code that benches/driver.tcl picks at the corner of header.
proc strobe_deck::driver_code {header cells rundir} {
    variable here
    set script [file join $here driver.tcl]
    file mkdir $rundir
    if {[catch {exec tclsh $script $header $cells $rundir 2>@stderr} output]} {
        fail "benches/driver.tcl failed: $output"
    }
    if {![regexp -line {^\s*pu_code\s*=\s*(\d+)\s*$} $output -> code]} {
        fail "benches/driver.tcl printed no pu_code"
    }
    return $code
}

# .include lines for phy_pad and chan_net when the cells do not carry them.
proc strobe_deck::channel_includes {cells_text} {
    variable here
    set root [file dirname $here]
    set lines {}
    foreach {block path} {phy_pad analog/phy_pad.spice chan_net channel/channel.spice} {
        if {![defines $cells_text $block]} {
            set file [file join $root $path]
            if {![file readable $file]} {
                fail "no $block subcircuit in the cells and no $file"
            }
            lappend lines ".include $file"
        }
    }
    return $lines
}

# PWL text of a logic level stepping at the given times (s), 0 or {vdd}, with 40 ps edges.
proc strobe_deck::logic_pwl {start events} {
    set edge 40e-12
    set level $start
    set points [list 0 $level]
    foreach event $events {
        lassign $event t next
        lappend points [format %.6g [expr {$t - $edge / 2}]] $level [format %.6g [expr {$t + $edge / 2}]] $next
        set level $next
    }
    return "PWL([join $points { }])"
}

# Deck lines of both legs from the bench clock to the pads dqs_t and dqs_c. The strobe is in Hi-Z until
# start (s), then holds a static preamble of 4 UI (dqs_t low), toggles for toggles cycles, stays low for
# 2 UI and returns to Hi-Z. Bit u leaves the mux from start + u UI; even bits are set up half a UI
# ahead of their clock edge and odd bits likewise, as the lane's sources do.
proc strobe_deck::channel_stage {pu start toggles} {
    set ui 1e-9
    set poly {sky130_fd_pr__res_generic_po w=1 l=2}
    set toggle_on [expr {$start + 3.5 * $ui}]
    set toggle_off [expr {$start + (3.5 + 2 * $toggles) * $ui}]
    set disable [expr {$start + (6 + 2 * $toggles) * $ui}]
    set first_clock [expr {$start - 2 * $ui * floor($start / (2 * $ui)) - 20e-12}]
    set lines [list "* BENCH CLOCK AND STROBE DATA, ABOUT 100 OHM OF KIT POLY EACH"]
    lappend lines "vclock clock_source 0 PULSE(0 {vdd} [format %.6g $first_clock] 40p 40p 960p 2n)"
    lappend lines "vt_even t_even_source 0 [logic_pwl 0 [list [list $toggle_on {{vdd}}] [list $toggle_off 0]]]"
    lappend lines "vc_even c_even_source 0 [logic_pwl {{vdd}} [list [list $toggle_on 0] [list $toggle_off {{vdd}}]]]"
    lappend lines "venable enable_source 0 [logic_pwl 0 [list [list $start {{vdd}}] [list $disable 0]]]"
    lappend lines "vlow_dram low_dram 0 0" "vhigh_dram high_dram 0 {vdd}"
    foreach {net from} {bench_clock clock_source t_even t_even_source t_odd low_dram c_even c_even_source
            c_odd high_dram enable enable_source} {
        lappend lines "xr$net $from $net $poly"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "xrpu$bit [expr {($pu >> $bit) & 1 ? "high_dram" : "low_dram"}] pu$bit $poly"
    }
    lappend lines "" "* DRAM END, CHANNEL AND PADS"
    foreach leg {t c} {
        lappend lines "xmux_$leg ${leg}_even ${leg}_odd bench_clock a_$leg ab_$leg vdd_dram vss mux2"
        lappend lines "xdrv_$leg a_$leg ab_$leg enable pu0 pu1 pu2 dram_$leg vdd_dram vss lvstl_drv"
        lappend lines "xchan_$leg dram_$leg dqs_$leg vss chan_net"
        lappend lines "xpad_$leg dqs_$leg vdd_pad vss phy_pad"
    }
    return $lines
}

# Runs one deck and fails on a simulator error.
proc strobe_deck::run {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed: $message (see $log)"
    }
    set text [slurp $log]
    foreach pattern {{(?i)error} {(?i)timestep too small} {(?i)aborted}} {
        if {[regexp -line $pattern $text line]} {
            fail "ngspice reported '$line' (see $log)"
        }
    }
}

# Sources for the duty code lines d0..d4, each through 1k as the logic drives
# them. One code gives steady levels; a list steps to the next code every
# segment seconds from time 0.
proc strobe_deck::code_sources {codes segment} {
    set edge 50e-12
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
        if {[llength $codes] == 1} {
            lappend lines "vd$bit d${bit}_source 0 [lindex $levels 0]"
        } else {
            set points [list 0 [lindex $levels 0]]
            for {set k 1} {$k < [llength $codes]} {incr k} {
                set t [expr {$k * $segment}]
                lappend points [format %.6g [expr {$t - $edge}]] [lindex $levels [expr {$k - 1}]]
                lappend points [format %.6g $t] [lindex $levels $k]
            }
            lappend lines "vd$bit d${bit}_source 0 PWL([join $points { }])"
        }
        lappend lines "rd$bit d${bit}_source d$bit 1k"
    }
    return $lines
}

# Trim run: the post-channel sine on the pads while the duty code steps
# through codes, three strobe cycles each, with the gate held open. Returns
# a dict from code to the settled clk high time less half a period, in s.
proc strobe_deck::trim_run {header cells rundir loads codes} {
    variable sine_common
    variable sine_amplitude
    variable sine_frequency
    set period [expr {1.0 / $sine_frequency}]
    set segment [expr {3 * $period}]
    set stop [expr {[llength $codes] * $segment}]
    set data [file join $rundir trim.dat]
    file delete -force $data
    set lines [list \
        "* strobe_rx duty trim, codes [join $codes {, }]" \
        ".include $header" \
        ".include $cells" \
        "" \
        "vdd_rx vdd_rx 0 {vdd}" \
        "vdd_load vdd_load 0 {vdd}" \
        "vss vss 0 0" \
        "" \
        "vstrobe_t strobe_t_source 0 dc [expr {2 * $sine_common}] sin([expr {2 * $sine_common}] [expr {2 * $sine_amplitude}] $sine_frequency)" \
        "vstrobe_c strobe_c_source 0 dc [expr {2 * $sine_common}] sin([expr {2 * $sine_common}] [expr {-2 * $sine_amplitude}] $sine_frequency)" \
        "rsource_t strobe_t_source dqs_t 48" \
        "rsource_c strobe_c_source dqs_c 48" \
        "rterm_t dqs_t vss 48" \
        "rterm_c dqs_c vss 48" \
        "" \
        "vopen open_source 0 {vdd}" \
        "vclose close_source 0 0" \
        "ropen open_source open 1k" \
        "rclose close_source close 1k" \
        {*}[code_sources $codes $segment] \
        "" \
        "xdut dqs_t dqs_c open close d0 d1 d2 d3 d4 clk clkb vdd_rx vss strobe_rx" \
        "" \
        {*}$loads \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1p [format %.6g $stop] 0 5p" \
        "wrdata $data v(clk)" \
        ".endc" \
        ".end"]
    set deck [file join $rundir trim.spice]
    write $deck $lines
    run $deck [file join $rundir trim.log]

    set table [strobe_measure::read_table $data]
    set times [strobe_measure::column $table time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "trim transient stopped at [lindex $times end] s"
    }
    set clk [strobe_measure::column $table clk]
    set vdd [header_vdd [slurp $header]]
    set middle [expr {0.5 * $vdd}]
    return [strobe_measure::segment_high_errors \
        [strobe_measure::crossings $times $clk $middle rise] \
        [strobe_measure::crossings $times $clk $middle fall] \
        $codes $segment $period [expr {0.5 * $period}]]
}
