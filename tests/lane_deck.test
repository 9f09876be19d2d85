package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lane_deck.tcl]

# A short burst with every key that build needs.
proc config {args} {
    lassign [lane_deck::streams 2.0 6.0 14.0 16.0 {1 0}] dq strobe
    set cfg [dict create title "lane deck test" header header.spice cells cells.spice bringup "" real "" \
        dir [pwd] options "" dq $dq aggressor $dq strobe $strobe t_grid 2.0 shift 0 \
        enable {{0 0} {2.0 1}} open {{0 0} {5.5 1}} close {{0 1} {0.52 0}} rst {{0 1} {5.5 0}} \
        pu_code 3 ctle_code 7 dly_schedule {{0 52}} vref 0.3 vectors {rclk} t_stop 20 tmax_ps 25 window_start 14]
    return [dict merge $cfg $args]
}

proc lines_matching {deck pattern} {
    lmap line [split $deck \n] {expr {[regexp $pattern $line] ? $line : [continue]}}
}

test open-direct {without gate_fine the open source drives the lane's open} -body {
    set deck [lane_deck::build [config]]
    list [lines_matching $deck {^xropen }] [llength [lines_matching $deck {gate_dly}]]
} -result {{{xropen open_src open 0 sky130_fd_pr__res_high_po w=1.41 l=3.3}} 0}

test open-through-gate-dly {with gate_fine the source drives gate_open, and gate_dly drives open} -body {
    set deck [lane_deck::build [config gate_fine 5]]
    list [lines_matching $deck {^xropen }] [lines_matching $deck {gate_dly$}]
} -result {{{xropen open_src gate_open 0 sky130_fd_pr__res_high_po w=1.41 l=3.3}} {{xgate gate_open fine0 fine1 fine2 fine3 open vdd_strobe 0 gate_dly}}}

test fine-bits {code 5 sets fine0 and fine2, LSB first} -body {
    lines_matching [lane_deck::build [config gate_fine 5]] {^vfine}
} -result {{vfine0 fine0_src 0 {vdd}} {vfine1 fine1_src 0 0} {vfine2 fine2_src 0 {vdd}} {vfine3 fine3_src 0 0}}

test fine-bits-high {code 8 sets fine3 alone} -body {
    lines_matching [lane_deck::build [config gate_fine 8]] {^vfine}
} -result {{vfine0 fine0_src 0 0} {vfine1 fine1_src 0 0} {vfine2 fine2_src 0 0} {vfine3 fine3_src 0 {vdd}}}

test fine-range {code 16 is refused} -body {
    lane_deck::build [config gate_fine 16]
} -returnCodes error -result {gate_fine 16 is not a code from 0 to 15}

test fine-garbled {a code that is no integer is refused} -body {
    lane_deck::build [config gate_fine 3x]
} -returnCodes error -result {gate_fine 3x is not a code from 0 to 15}

# DELAY-LINE CODES AFTER TRAINING
test quantiles-spread {nine mid-quantiles of ten codes from 20 to 29 skip 24, taken from both ends in turn} -body {
    lane_deck::quantile_codes {29 20 21 22 23 24 25 26 27 28} 9
} -result {20 29 21 28 22 27 23 26 25}

test quantiles-weighted {a trace held mostly at one code gives that code most of the slots} -body {
    lane_deck::quantile_codes {52 52 52 52 52 52 51 53} 4
} -result {52 53 52 52}

test quantiles-unsorted-order {the same codes in any order give the same quantiles} -body {
    expr {[lane_deck::quantile_codes {53 51 52 52 52 52 52 52} 4] eq [lane_deck::quantile_codes {52 52 52 52 52 52 51 53} 4]}
} -result 1

test quantiles-empty {an empty trace or no slots fails} -body {
    list [catch {lane_deck::quantile_codes {} 9}] [catch {lane_deck::quantile_codes {52} 0}] \
        [catch {lane_deck::quantile_codes {52} x}]
} -result {1 1 1}

test duty-fixed {without a schedule the duty code is a fixed level, code 13 sets d0, d2 and d3} -body {
    lines_matching [lane_deck::build [config duty_code 13]] {^vd[0-4] }
} -result {{vd0 d0_src 0 {vdd}} {vd1 d1_src 0 0} {vd2 d2_src 0 {vdd}} {vd3 d3_src 0 {vdd}} {vd4 d4_src 0 0}}

test duty-schedule {a duty schedule steps the code bits, from 13 to 14 at 54 ns} -body {
    set deck [lane_deck::build [config duty_code 13 duty_schedule {{0 13} {54.0 14}}]]
    list [llength [lines_matching $deck {^vd0 .*pwl\( 0 \{vdd\} 53.9800n \{vdd\} 54.0200n 0 \)$}]] \
        [llength [lines_matching $deck {^vd1 .*pwl\( 0 0 53.9800n 0 54.0200n \{vdd\} \)$}]] \
        [llength [lines_matching $deck {^vd2 .*pwl\( 0 \{vdd\} \)$}]]
} -result {1 1 1}

test duty-schedule-range {a code above 31 in the schedule is refused} -body {
    lane_deck::build [config duty_schedule {{0 13} {54.0 32}}]
} -returnCodes error -result {duty code 32 is not a code from 0 to 31}

# BURST TIMELINE
# Each case sets the preamble length that it needs and puts the shipped one back.
proc with_preamble {cycles script} {
    set kept $lane_deck::preamble_cycles
    set lane_deck::preamble_cycles $cycles
    set failed [catch {uplevel 1 $script} result]
    set lane_deck::preamble_cycles $kept
    if {$failed} { error $result }
    return $result
}

test data-after-preamble {the first data bit follows two UI a toggling preamble cycle} -body {
    list [with_preamble 8 {lane_deck::data_start 6.0}] [with_preamble 4 {lane_deck::data_start 6.0}] \
        [with_preamble 12 {lane_deck::data_start 6.5}]
} -result {22.0 14.0 30.5}

test burst-cycles {a lone read toggles its preamble, eight data cycles and five postamble cycles} -body {
    list [with_preamble 8 {lane_deck::burst_cycles}] [with_preamble 4 {lane_deck::burst_cycles}] \
        [with_preamble 12 {lane_deck::burst_cycles}]
} -result {21 17 25}

test burst-rclk {rclk rises on every second fall, so an odd burst gives the last fall an edge} -body {
    list [with_preamble 8 {lane_deck::burst_rclk}] [with_preamble 4 {lane_deck::burst_rclk}] \
        [with_preamble 12 {lane_deck::burst_rclk}]
} -result {11 9 13}

test skipped-rclk {the logic keeps the last preamble word, so it drops one edge and two a further word} -body {
    list [with_preamble 8 {lane_deck::skipped_rclk}] [with_preamble 4 {lane_deck::skipped_rclk}] \
        [with_preamble 12 {lane_deck::skipped_rclk}]
} -result {3 1 5}

test streams-preamble {the strobe toggles from t_strobe and DQ carries its first bit at data_start} -body {
    with_preamble 8 {
        lassign [lane_deck::streams 2.0 6.0 [lane_deck::data_start 6.0] 48.0 {1 1 0}] dq strobe
        list [lsearch $dq 1] [lsearch $strobe 1] [llength [lsearch -all [lrange $strobe 0 19] 1]]
    }
} -result {20 4 8}

# BYTE VREF
test vref-buffer {the bench VREF sets the buffer through a kit resistor, and the buffer drives the slice's VREF} -body {
    set deck [lane_deck::build [config]]
    list [lines_matching $deck {^xrvref }] [lines_matching $deck {^xvref_buf }] [lines_matching $deck {^rline }] \
        [llength [lines_matching $deck {^rvref }]]
} -result {{{xrvref vref_src vref_set 0 sky130_fd_pr__res_high_po w=1.41 l=3.3}} {{xvref_buf vref_set vref_line vdd_vref 0 vref_buf}} {{rline vref_line vref sky130_fd_pr__res_generic_m3 w=4 l=350}} 0}

test vref-others {one CTLE at copies=7 loads the buffer output, its DQ at the VREF value through seven DQ resistors} -body {
    set deck [lane_deck::build [config vref 0.31]]
    list [lines_matching $deck {^xothers }] [lines_matching $deck {^vdq_others }] [lines_matching $deck {^xrdq_others }]
} -result {{{xothers dq_others vref_line c0 c1 c2 outp_others outn_others vdd_others 0 ctle copies=7}} {{vdq_others dq_others_src 0 0.31}} {{xrdq_others dq_others_src dq_others sky130_fd_pr__res_generic_po w=2 l=1.6 m=7}}}

test vref-current {the buffer has its own supply, and the lane averages its current} -body {
    set deck [lane_deck::build [config]]
    list [lines_matching $deck {^vsup_vref }] [lines_matching $deck {^meas tran current_vref }]
} -result {{{vsup_vref vdd_vref 0 {vdd}}} {{meas tran current_vref avg i(vsup_vref) from=14n to=20n}}}

# OPERATING POINT WITHOUT BYPASS
test op-deck {the operating point deck drops bypass, keeps the other options and writes the raw file} -body {
    set deck [lane_deck::op_deck [lane_deck::build [config options reltol=1e-3]] op.raw]
    list [lines_matching $deck {^\.option }] [lrange [split $deck \n] end-6 end] [llength [lines_matching $deck {^tran }]]
} -result {{{.option klu reltol=1e-3}} {{set num_threads=1} op {set filetype=ascii} {write op.raw all} {rusage all} .endc .end} 0}

test op-deck-no-bypass {a deck without bypass is refused, so the two runs can't drift apart unseen} -body {
    lane_deck::op_deck "title\n.option klu\n.control\n.endc" op.raw
} -returnCodes error -result {the lane deck's options carry no bypass}

proc raw {points variables values} {
    set text "Title: t\nPlotname: Operating Point\nNo. Variables: [llength $variables]\nNo. Points: $points\nVariables:\n"
    set k 0
    foreach {name type} $variables {
        append text "\t$k\t$name\t$type\n"
        incr k
    }
    append text "Values:\n0\t[join $values \n\t]\n"
    return $text
}

test op-voltages {node voltages are read, currents and device-internal nodes are left out} -body {
    lane_deck::op_voltages [raw 1 {v(vref) voltage v(xlane.xctle.nbias) voltage i(vsup_vref) current v(xa.m1#drain) voltage} \
        {2.96e-01 0.784 -1.5e-04 0.1}]
} -result {vref 2.96e-01 xlane.xctle.nbias 0.784}

test op-voltages-garbled {a missing value or a value that is no number fails} -body {
    list [catch {lane_deck::op_voltages [raw 1 {v(a) voltage v(b) voltage} {0.3}]} m1] $m1 \
        [catch {lane_deck::op_voltages [raw 1 {v(a) voltage} {nan}]} m2] $m2
} -result {1 {1 values for 2 variables} 1 {no number for v(a): 'nan'}}

test op-voltages-points {a file of more than one point fails} -body {
    lane_deck::op_voltages [raw 2 {v(a) voltage} {0.3}]
} -returnCodes error -result {the operating point file holds no single point}

test nodesets {one nodeset line a node} -body {
    lane_deck::nodesets {vref 0.296 xlane.outp 0.69}
} -result ".nodeset v(vref)=0.296\n.nodeset v(xlane.outp)=0.69"

test bringup-vref {the bring-up deck keeps the bench VREF through 1 kohm and carries no buffer} -setup {
    set standins [file join [pwd] standins_test.spice]
    set fd [open $standins w]
    puts $fd ".subckt ctle inp vref c0 c1 c2 outp outn vdd vss\n.ends"
    close $fd
} -body {
    set deck [lane_deck::build [config bringup $standins]]
    list [lines_matching $deck {^rvref }] [llength [lines_matching $deck {vref_buf}]]
} -cleanup {
    file delete $standins [file join [pwd] standins.spice]
} -result {{{rvref vref_src vref 1k}} 0}

test source-resistors {every bench source reaches the lane through a kit resistor, none through an ideal one} -body {
    set deck [lane_deck::build [config gate_fine 5]]
    list [lines_matching $deck {^r(?!usage)\S* \S+ \S+ [0-9.]+[kK]?$}] \
        [llength [lines_matching $deck {^xr\S+ \S+_src \S+ (0 )?sky130_fd_pr__res_}]] [lines_matching $deck {^xrev_dq }]
} -result {{} 40 {{xrev_dq dq_ev_src dq_ev sky130_fd_pr__res_generic_po w=1 l=4.1}}}

test source-resistor-unknown {a source impedance with no kit resistor set up fails} -body {
    lane_deck::source_resistor 50
} -returnCodes error -result {no kit resistor set up for 50 ohm}

cleanupTests
