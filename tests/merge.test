package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout merge.tcl]

proc devices {text} {
    lmap line [split $text \n] { if {[string match X* $line]} { set line } else { continue } }
}

# CASES
set fingers {* cell
.subckt cell a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=4 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X3 a bottom sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 a bottom sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X5 bottom a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a b 1e-15
C1 b a 2e-15
C2 a vss 4e-15
.ends cell}

test fingers-with-swapped-ends {two fingers of one size become one device, areas kept on their own nets} {
    set lines [devices [merge_netlist $fingers]]
    lsearch -inline -glob $lines "* w=4 *"
} {X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=2.5 ps=7 w=4 l=0.15 m=2}

test other-width-stays {a finger of another width is not merged} {
    lsearch -inline -glob [devices [merge_netlist $fingers]] "* w=2 *"
} {X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15 m=1}

test mim-units {units on the same plates add their m, a unit turned over stays apart} {
    lsearch -all -inline -glob [devices [merge_netlist $fingers]] "*cap_mim*"
} {{X3 a bottom sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=3} {X4 bottom a sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=1}}

test capacitors-summed {capacitors between the same nets add, either order} {
    lsearch -all -inline -glob [split [merge_netlist $fingers] \n] C*
} {{C1 a b 3e-15} {C2 a vss 4e-15}}

test ends-kept {the subcircuit lines stay} {
    set lines [split [merge_netlist $fingers] \n]
    list [lindex $lines 1] [lindex $lines end]
} {{.subckt cell a b vdd vss} {.ends cell}}

test resistor-fails {an element it does not know stops the merge} -body {
    merge_netlist ".subckt c a b\nR0 a b 10\n.ends c"
} -returnCodes error -match glob -result {*not handled*}

test missing-area-fails {a MOS without its junction areas stops the merge} -body {
    merge_netlist ".subckt c a b\nX0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends c"
} -returnCodes error -match glob -result {*ad missing*}

test garbled-capacitor-fails {a capacitor value that is not a number stops the merge} -body {
    merge_netlist ".subckt c a b\nC0 a b 1f\n.ends c"
} -returnCodes error -match glob -result {*capacitor value*}

cleanupTests
