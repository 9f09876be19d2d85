package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches crossings.tcl]

# FIGURES FROM A LOG
test figures-1 {plain numbers parse, nan and words do not} -body {
    set figures [figures_of "seg_min_ps = 262.5\nflip_ps = -0.12\nstep_ps = nan\nclk load: 3, 4\nrate = 2e-3\n"]
    list [dict get $figures seg_min_ps] [dict get $figures flip_ps] [dict get $figures step_ps] \
        [dict get $figures rate] [dict exists $figures clk]
} -result {262.5 -0.12 garbled:nan 2e-3 0}

# VERDICTS
test judge-1 {a lower limit passes above and misses below} -body {
    list [judge {peaking_db 6.5} peaking_db min 6] [judge {peaking_db 5.5} peaking_db min 6]
} -result {pass miss}
test judge-2 {an upper limit passes below and misses above} -body {
    list [judge {step_ps 3.6} step_ps max 4] [judge {step_ps 7.2} step_ps max 4]
} -result {pass miss}
test judge-3 {a magnitude limit catches either sign} -body {
    list [judge {duty 7.9} duty magnitude 8] [judge {duty -8.3} duty magnitude 8] [judge {duty 11.6} duty magnitude 8]
} -result {pass miss miss}
test judge-4 {a window misses on both sides} -body {
    list [judge {voh 600} voh within {585 615}] [judge {voh 570.5} voh within {585 615}] \
        [judge {voh 687.4} voh within {585 615}]
} -result {pass miss miss}
test judge-5 {a missing or garbled figure never passes} -body {
    list [judge {} flip_ps magnitude 5] [judge {flip_ps garbled:nan} flip_ps magnitude 5] \
        [judge {} flip_ps info {}]
} -result {missing garbled missing}

# CPU TIME
test cpu-1 {user and system seconds add, after a non-zero exit line} -setup {
    set path [makeFile "Command exited with non-zero status 1\ncpu 1.5 0.5" time.txt]
} -body {
    cpu_of $path
} -cleanup { removeFile time.txt } -result 2.0
test cpu-2 {no time file gives no figure} -body {
    cpu_of /nonexistent/time.txt
} -result {}

# TABLE
test table-1 {a run without status or figures counts as a failure} -setup {
    set rundir [makeDirectory crossings_run]
    file mkdir [file join $rundir sf_cold bbpd]
} -body {
    write_table [file join $rundir table.tsv]
} -cleanup { removeDirectory crossings_run } -result 3
test table-2 {a run with its figures in range counts nothing} -setup {
    set rundir [makeDirectory crossings_run]
    set folder [file join $rundir sf_cold bbpd]
    file mkdir $folder
    spit [file join $folder status.txt] "0\n"
    spit [file join $folder bench.log] "flip_ps = 0.12\nresolve_ps = 251.0\n"
} -body {
    write_table [file join $rundir table.tsv]
} -cleanup { removeDirectory crossings_run } -result 0

cleanupTests
