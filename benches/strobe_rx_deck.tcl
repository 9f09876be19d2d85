# Deck pieces shared by the strobe_rx benches.

namespace eval strobe_deck {}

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
