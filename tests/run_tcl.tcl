#!/usr/bin/env tclsh
# usage: tclsh tests/run_tcl.tcl FILE...   (tcltest files; each runs in its own tclsh)

set passed 0
set failed 0
set broken {}
foreach file $argv {
    set status [catch {exec tclsh $file 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} { lappend broken "$file skipped $skip" }
        if {$status && $fail == 0} { lappend broken "$file exited non-zero" }
    } else {
        lappend broken "$file printed no tcltest summary"
    }
}
foreach line $broken { puts "broken: $line" }
puts "tcl: $passed passed, [expr {$failed + [llength $broken]}] failed"
exit [expr {$failed + [llength $broken] > 0}]
