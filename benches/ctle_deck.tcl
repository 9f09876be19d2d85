source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]

namespace eval ctle_deck {
    variable benches [file dirname [file normalize [info script]]]
    variable inverter [file join [file dirname [file normalize [info script]]] bench_inv.spice]
}

# DQ LEVELS
# Returns {high low} in volts, given in mV or else from the driver bench at the same header and
# cells, run in rundir.
proc ctle_deck::dq_levels {header cells rundir {given {}}} {
    variable benches
    if {[llength $given] == 2} {
        set text "voh_mv = [lindex $given 0]\nvol_mv = [lindex $given 1]"
    } elseif {[llength $given] != 0} {
        error "DQ levels must be two values in mV, VOH then VOL"
    } elseif {[catch {exec tclsh [file join $benches driver.tcl] $header $cells $rundir 2>@1} text]} {
        error "driver bench failed: $text"
    }
    set high [expr {[ctle::figure $text voh_mv] / 1e3}]
    set low [expr {[ctle::figure $text vol_mv] / 1e3}]
    if {$high - $low < 0.3} {
        error "driver levels [format %.3f $low] V and [format %.3f $high] V are too close"
    }
    return [list $high $low]
}

# Cells text with the subcircuits that the loaded deck needs, or an error.
proc ctle_deck::require_cells {cells names} {
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    foreach cell $names {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            error "no $cell subcircuit in $cells"
        }
    }
}

# LOADED CTLE
# VREF comes through about 40 ohm, the code bits from logic inverters (vcode0 to vcode2 low give
# code 7), and the outputs drive six samplers. The samplers' clocks are held, three precharging
# and three evaluating, as the lane holds them at any instant. DQ is left to the caller on net
# inp.
proc ctle_deck::loaded {title header cells middle} {
    variable inverter
    return "* $title
.include $header
.include $cells

.include $inverter

* SUPPLIES
vbench vdd 0 {vdd}
vctle vdd_ctle 0 {vdd}

* VREF THROUGH ABOUT 40 OHM
vvref vref_source 0 dc $middle
xrvref vref_source vref sky130_fd_pr__res_generic_po w=2 l=1.6

* CODE FROM LOGIC
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
xcode0 code0_source c0 vdd 0 bench_inv
xcode1 code1_source c1 vdd 0 bench_inv
xcode2 code2_source c2 vdd 0 bench_inv

* DEVICE UNDER TEST AND LOAD
xdut inp vref c0 c1 c2 outp outn vdd_ctle 0 ctle
cwoutp outp 0 20f $ estimated wire load, CTLE to six samplers
cwoutn outn 0 20f $ estimated wire load, CTLE to six samplers
vclk clk 0 0
vclkb clkb 0 {vdd}
xsampler0 outp outn clk q0 qb0 vdd 0 sampler
xsampler1 outp outn clk q1 qb1 vdd 0 sampler
xsampler2 outp outn clk q2 qb2 vdd 0 sampler
xsampler3 outp outn clkb q3 qb3 vdd 0 sampler
xsampler4 outp outn clkb q4 qb4 vdd 0 sampler
xsampler5 outp outn clkb q5 qb5 vdd 0 sampler
"
}

# Control lines that set the code through the three code sources.
proc ctle_deck::code_lines {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code '$code' is not 0 to 7"
    }
    set lines {}
    foreach bit {0 1 2} {
        set level [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        append lines "alter vcode$bit dc = $level\n"
    }
    return $lines
}
