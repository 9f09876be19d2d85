package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow summary.tcl]

# A REPORT IN THE SHAPE THAT FLOW/STA.TCL WRITES
proc section_text {title slack verdict} {
    return "=== $title\nStartpoint: a_reg\nEndpoint: b_reg\n    0.800    0.800 ^ a_reg/Q (sky130_fd_sc_hd__dfrtp_1)\n\
             $slack   slack ($verdict)\n\n"
}

proc report {args} {
    set slacks [dict create "setup ctl_clk" {0.412 MET} "hold ctl_clk" {0.264 MET} "setup rclk" {0.119 MET} \
        "hold rclk" {0.147 MET} crossings {0.231 MET} recovery {5.423 MET} removal {1.222 MET}]
    foreach {title value} $args { dict set slacks $title $value }
    set text "=== counts\ncells 23613\nflops 4069\nreset_tree_buffers 197\n"
    dict for {title value} $slacks {
        if {$value eq "drop"} { continue }
        append text [section_text $title {*}$value]
    }
    return "$text=== end\n"
}

# FIGURES
test figures-1 {every section gives its slack and the counts} -body {
    set figures [summary::figures [report]]
    list [dict get $figures setup_slack_ctl_ns] [dict get $figures hold_slack_rclk_ns] \
        [dict get $figures setup_slack_crossings_ns] [dict get $figures flops] [dict get $figures cells]
} -result {0.412 0.147 0.231 4069 23613}

test figures-2 {a negative slack reads as negative} -body {
    dict get [summary::figures [report "setup ctl_clk" {-3.783 VIOLATED}]] setup_slack_ctl_ns
} -result {-3.783}

# FAILURES
test missing-1 {a missing section fails} -body {
    summary::figures [report "hold rclk" drop]
} -returnCodes error -result {section 'hold rclk' is missing}

test missing-2 {a report cut before its end marker fails} -body {
    summary::figures [string map {"=== end\n" ""} [report]]
} -returnCodes error -result {section 'end' is missing}

test garbled-1 {an unparsed slack line fails} -body {
    summary::figures [report "setup rclk" {nan MET}]
} -returnCodes error -match glob -result {section 'setup rclk': unparsed slack line*}

test garbled-2 {a slack whose sign disagrees with its verdict fails} -body {
    summary::figures [report "setup rclk" {-0.200 MET}]
} -returnCodes error -result {section 'setup rclk': slack -0.200 marked MET}

test garbled-3 {a section without a path fails} -body {
    summary::figures [string map {"=== removal\n" "=== removal\nNo paths found.\n"} [report]]
} -returnCodes error -result {section 'removal' has no path}

test garbled-4 {a count that can't be read fails} -body {
    summary::figures [string map {"flops 4069" "flops many"} [report]]
} -returnCodes error -result {counts: unparsed line 'flops many'}

test garbled-5 {a missing count fails} -body {
    summary::figures [string map {"cells 23613\n" ""} [report]]
} -returnCodes error -result {counts: 'cells' is missing}

# MISSES
test misses-1 {negative setup figures are listed, hold is not} -body {
    summary::misses [summary::figures [report "setup ctl_clk" {-3.783 VIOLATED} "hold rclk" {-0.100 VIOLATED}]]
} -result {setup_slack_ctl_ns}

cleanupTests
