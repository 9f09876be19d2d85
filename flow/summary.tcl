# Reads the report of flow/sta.tcl and prints one line per figure. Every section must be present and
# hold exactly one slack line, or the summary fails.

namespace eval summary {
    variable sections {
        {counts        {}}
        {"setup ctl_clk" setup_slack_ctl_ns}
        {"hold ctl_clk"  hold_slack_ctl_ns}
        {"setup rclk"    setup_slack_rclk_ns}
        {"hold rclk"     hold_slack_rclk_ns}
        {crossings       setup_slack_crossings_ns}
        {recovery        recovery_slack_ns}
        {removal         removal_slack_ns}
        {end             {}}
    }
    variable counts {cells flops reset_tree_buffers}
}

# Splits the report into a dict of section title to its lines.
proc summary::split_sections {text} {
    set result {}
    set title {}
    foreach line [split $text \n] {
        if {[regexp {^=== (.+)$} $line -> name]} {
            if {[dict exists $result $name]} { error "section '$name' appears twice" }
            set title $name
            dict set result $title {}
        } elseif {$title ne {}} {
            dict lappend result $title $line
        }
    }
    return $result
}

# The slack of a section's one path, in ns.
proc summary::slack_of {title lines} {
    set found {}
    foreach line $lines {
        if {[regexp {No paths found} $line]} { error "section '$title' has no path" }
        if {![regexp {slack} $line]} { continue }
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "section '$title': unparsed slack line '$line'"
        }
        if {($value < 0) != ($verdict eq "VIOLATED")} {
            error "section '$title': slack $value marked $verdict"
        }
        lappend found $value
    }
    if {[llength $found] != 1} { error "section '$title' holds [llength $found] slack lines, not one" }
    return [lindex $found 0]
}

# Returns the figures as an ordered dict of name to value.
proc summary::figures {text} {
    variable sections
    variable counts
    set parts [split_sections $text]
    set result {}
    foreach entry $sections {
        lassign $entry title name
        if {![dict exists $parts $title]} { error "section '$title' is missing" }
        if {$name ne {}} { dict set result $name [slack_of $title [dict get $parts $title]] }
    }
    foreach line [dict get $parts counts] {
        if {[string trim $line] eq {}} { continue }
        if {![regexp {^(\w+) ([0-9]+)$} $line -> name value] || $name ni $counts} {
            error "counts: unparsed line '$line'"
        }
        dict set result $name $value
    }
    foreach name $counts {
        if {![dict exists $result $name]} { error "counts: '$name' is missing" }
    }
    return $result
}

# The setup figures that must not be negative.
proc summary::misses {figures} {
    set result {}
    foreach name {setup_slack_ctl_ns setup_slack_rclk_ns setup_slack_crossings_ns recovery_slack_ns} {
        if {[dict get $figures $name] < 0} { lappend result $name }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/summary.tcl REPORT"
        exit 2
    }
    set file [open [lindex $argv 0]]
    set text [read $file]
    close $file
    if {[catch {summary::figures $text} figures]} {
        puts "sta summary failed: $figures"
        exit 1
    }
    dict for {name value} $figures { puts "$name = $value" }
    set misses [summary::misses $figures]
    foreach name $misses { puts "miss: $name is negative" }
    puts "setup_misses = [llength $misses]"
}
