#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]

proc stop {message} {
    puts stderr "mutants: $message"
    exit 1
}

set patches [lsort [glob -nocomplain -directory [file join $here mutants] *.patch]]
if {![llength $patches]} {
    stop "no mutant patches in [file join $here mutants]"
}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    vp_mutants_[pid]]
file delete -force $scratch
file mkdir $scratch

# Copies the RTL and tb_picker into folder, applies patch when one is given, and runs tb_picker there.
# Returns pass, fail or a reason the run could not be made.
proc run_case {folder patch} {
    global root here
    file mkdir $folder
    file copy [file join $root rtl] [file join $folder rtl]
    file copy [file join $here tb_picker.sv] [file join $folder tb_picker.sv]
    if {$patch ne ""} {
        if {[catch {exec patch -p1 -s -d $folder -i $patch 2>@1} message]} {
            return "patch failed: $message"
        }
    }
    set image [file join $folder tb_picker.vvp]
    set sources [lsort [glob -directory [file join $folder rtl] *.sv]]
    if {[catch {exec iverilog -g2012 -o $image -s tb_picker {*}$sources \
            [file join $folder tb_picker.sv] 2>@1} message]} {
        # A mutant that does not compile is no test of the bench.
        return "iverilog failed: [lindex [split $message \n] 0]"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    if {![regexp -line {^picker_failures = ([0-9]+)$} $output -> failures]} {
        if {$status} {
            return fail
        }
        return "no picker_failures line"
    }
    return [expr {$status || $failures > 0 ? "fail" : "pass"}]
}

# BASELINE
set result [run_case [file join $scratch baseline] ""]
if {$result ne "pass"} {
    file delete -force $scratch
    stop "tb_picker does not pass on the unchanged RTL ($result)"
}

# MUTANTS
set caught 0
set missed 0
set broken {}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set result [run_case [file join $scratch $name] $patch]
    switch -- $result {
        fail {
            incr caught
            puts "mutant $name: caught"
        }
        pass {
            incr missed
            puts "mutant $name: missed"
        }
        default {
            lappend broken $name
            puts "mutant $name: $result"
        }
    }
}
file delete -force $scratch

puts "mutants: $caught caught, $missed missed"
if {[llength $broken]} {
    stop "could not run [join $broken {, }]"
}
