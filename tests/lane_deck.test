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
    list [lines_matching $deck {^ropen }] [llength [lines_matching $deck {gate_dly}]]
} -result {{{ropen open_src open 1k}} 0}

test open-through-gate-dly {with gate_fine the source drives gate_open, and gate_dly drives open} -body {
    set deck [lane_deck::build [config gate_fine 5]]
    list [lines_matching $deck {^ropen }] [lines_matching $deck {gate_dly$}]
} -result {{{ropen open_src gate_open 1k}} {{xgate gate_open fine0 fine1 fine2 fine3 open vdd_strobe 0 gate_dly}}}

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

cleanupTests
