#!/usr/bin/env tclsh
# Model header for one corner, the same lines that signoff hands a bench, for runs outside signoff.
# usage: tclsh benches/header.tcl CORNER [mismatch]

set corners {
    tt      {tt 1.8  27  nom  nom}
    ss_cold {ss 1.71 0   high high}
    ss_hot  {ss 1.71 100 high high}
    ff_cold {ff 1.89 0   low  low}
    ff_hot  {ff 1.89 100 low  low}
    ff_hot_lowvdd_highrc {ff 1.71 100 high high}
    ff_cold_highrc       {ff 1.89 0   high high}
    ss_cold_lowrc        {ss 1.71 0   low  low}
    ss_hot_highvdd_lowrc {ss 1.89 100 low  low}
    sf_cold {sf 1.71 0   nom  nom}
    sf_hot  {sf 1.89 100 nom  nom}
    fs_cold {fs 1.71 0   nom  nom}
    fs_hot  {fs 1.89 100 nom  nom}
}

set name [lindex $argv 0]
if {![dict exists $corners $name]} {
    puts stderr "unknown corner '$name' (known: [dict keys $corners])"
    exit 2
}
lassign [dict get $corners $name] process vdd temp res cap
set mismatch [expr {[llength $argv] > 1 ? 1 : 0}]
set root "$::env(PDK_ROOT)/sky130A/libs.tech/combined"

puts "* $name"
puts ".param MC_MM_SWITCH=$mismatch"
puts ".param MC_PR_SWITCH=0"
foreach p {corner_factor process_mc_factor mismatch_factor} {
    puts ".param $p=1"
}
puts ".include $root/continuous/parameters_fet_$process.spice"
puts ".include $root/continuous/parameters_res_$res.spice"
puts ".include $root/continuous/parameters_cap_$cap.spice"
foreach m {global fet bjt diodes resistors capacitors} {
    puts ".include $root/continuous/models_$m.spice"
}
puts ".include $root/corners/$process.spice"
puts ".include $root/corners/$process/specialized_cells.spice"
set rc [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
puts ".include $root/rescap/$rc.spice"
puts ".include $root/rescap/${rc}__lin.spice"
puts ".option seed=1"
puts ".temp $temp"
puts ".param vdd=$vdd"
