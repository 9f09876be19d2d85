source [file join [file dirname [file normalize [info script]]] ctle_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure vref.tcl]

namespace eval vref_deck {
    variable inverter [file join [file dirname [file normalize [info script]]] bench_inv.spice]
    variable slices 8
    variable tail @m.xctle%d.xtail%s.msky130_fd_pr__pfet_01v8
    variable pair @m.xctle%d.xin%s.msky130_fd_pr__pfet_01v8
    variable buffer @m.xbuffer.x%s.msky130_fd_pr__%s
}

# BYTE OF EIGHT CTLES ON ONE VREF
# The bench VREF source of 1 kohm feeds the buffer input, or with buffered 0 the VREF line
# directly. The buffer sits between slices 3 and 4 and drives the line both ways. Every CTLE
# has its own DQ resistor of about 40 ohm from one DQ source (vdq, left to the caller), the
# code bits come from logic inverters shared by the byte (code 7), and each output pair drives
# six samplers with their clocks held, as in the single CTLE benches.
#
# With standin 1 only slice 0 is simulated in full, and one CTLE cell at copies=7 on the buffer
# output stands for slices 1 to 7, as in the lane. Its DQ comes from the same source through seven
# DQ resistors in parallel, and its outputs carry no samplers.
proc vref_deck::byte {title header cells middle buffered {standin 0}} {
    variable inverter
    variable slices
    set text "* $title
.include $header
.include $cells

.include $inverter

* SUPPLIES
vbench vdd 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* VREF SOURCE OF 1 KOHM, DECOUPLED AS IN THE LANE BENCH
vvref vref_source 0 dc $middle
xrvref vref_source vref_set 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xcvref vref_set 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
"
    if {$buffered} {
        append text "
* BUFFER
xbuffer vref_set vref_line vdd_buffer 0 vref_buf
"
    } else {
        append text "
* NO BUFFER
xrdirect vref_set vref_line sky130_fd_pr__res_generic_po w=4 l=0.2
"
    }
    append text "
* VREF LINE
* Met3 4 um wide at a slice pitch of 100 um, about 40 fF a slice and 320 fF in all. The buffer
* output reaches slices 3 and 4 through half a pitch each.
rline3 vref_line vref3 sky130_fd_pr__res_generic_m3 w=4 l=50
rline4 vref_line vref4 sky130_fd_pr__res_generic_m3 w=4 l=50
"
    foreach {from to} {3 2 2 1 1 0 4 5 5 6 6 7} {
        append text "rline$to vref$from vref$to sky130_fd_pr__res_generic_m3 w=4 l=100\n"
    }
    for {set k 0} {$k < $slices} {incr k} {
        append text "cwvref$k vref$k 0 40f\n"
    }
    append text "
* CODE FROM LOGIC
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
xcode0 code0_source c0 vdd 0 bench_inv
xcode1 code1_source c1 vdd 0 bench_inv
xcode2 code2_source c2 vdd 0 bench_inv

* SAMPLER CLOCKS HELD
vclk clk 0 0
vclkb clkb 0 {vdd}
"
    set full [expr {$standin ? 1 : $slices}]
    if {$standin} {
        append text "
* SLICES 1 TO 7 AS ONE CELL
xrdqothers dq_source inpothers sky130_fd_pr__res_generic_po w=2 l=1.6 m=7
xothers inpothers vref_line c0 c1 c2 outpothers outnothers vdd_ctle 0 ctle copies=7
cwoutpothers outpothers 0 140f
cwoutnothers outnothers 0 140f
"
    }
    for {set k 0} {$k < $full} {incr k} {
        append text "
* SLICE $k
xrdq$k dq_source inp$k sky130_fd_pr__res_generic_po w=2 l=1.6
xctle$k inp$k vref$k c0 c1 c2 outp$k outn$k vdd_ctle 0 ctle
cwoutp$k outp$k 0 20f
cwoutn$k outn$k 0 20f
"
        for {set s 0} {$s < 6} {incr s} {
            set clock [expr {$s < 3 ? "clk" : "clkb"}]
            append text "xsampler$k$s outp$k outn$k $clock q$k$s qb$k$s vdd 0 sampler\n"
        }
    }
    return $text
}

# OPERATING POINT
# Control lines that take one operating point and write every figure of the slices and, when
# buffered, of the buffer to data.
proc vref_deck::op_lines {data buffered} {
    variable slices
    variable tail
    variable pair
    variable buffer
    set lines "op\n"
    set vectors {v(vref_set) v(vref_line) i(vvref) i(vctle)}
    for {set k 0} {$k < $slices} {incr k} {
        foreach half {p n} {
            set device [format $tail $k $half]
            append lines "let tail$half$k = abs($device\[vds\]) - abs($device\[vdsat\])\n"
            set device [format $pair $k $half]
            append lines "let pair$half$k = abs($device\[vds\]) - abs($device\[vdsat\])\n"
            append lines "let out$half$k = v(out$half$k)\n"
            lappend vectors tail$half$k pair$half$k out$half$k
        }
        append lines "let vref$k = v(vref$k)\n"
        lappend vectors vref$k
    }
    if {$buffered} {
        foreach {name model} {tail pfet_01v8 inp pfet_01v8 inn pfet_01v8 mirdiode nfet_01v8 mirout nfet_01v8 \
                sink nfet_01v8 pull pfet_01v8} {
            set device [format $buffer $name $model]
            append lines "let buffer_$name = abs($device\[vds\]) - abs($device\[vdsat\])\n"
            lappend vectors buffer_$name
        }
        append lines "let sink_current = [format $buffer sink nfet_01v8]\[id\]\n"
        append lines "let pull_current = [format $buffer pull pfet_01v8]\[id\]\n"
        lappend vectors sink_current pull_current i(vbuffer)
    }
    append lines "wrdata $data [join $vectors { }]\n"
    return $lines
}

# Names of the buffer's devices whose saturation margin the operating point holds.
proc vref_deck::buffer_devices {} {
    return {tail inp inn mirdiode mirout sink pull}
}

# Runs the deck and returns its single operating point as a dict.
proc vref_deck::run_op {deck log data} {
    ctle::simulate $deck $log [list $data]
    return [ctle::read_wrdata $data]
}
