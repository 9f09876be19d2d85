#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set build [file join $root build rtl]
set cases [file join $root tests cases]
source [file join $here compare.tcl]
source [file join $here make_samples.tcl]

# CASES
# name, expected outcome, options of make_samples.tcl
set table {
    phase_0     clean {-bits 600 -phase 0 -flips 12 -window 120 -seed 11}
    phase_333   clean {-bits 600 -phase 333 -flips 12 -window 120 -seed 12}
    phase_667   clean {-bits 600 -phase 667 -flips 12 -window 120 -seed 13}
    offset_150  clean {-bits 600 -phase 150 -flips 12 -window 160 -seed 14}
    drift_late  clean {-bits 1200 -phase 100 -drift 4000 -flips 12 -window 120 -seed 15}
    drift_early clean {-bits 1200 -phase 4100 -drift -4000 -flips 12 -window 120 -seed 16}
    dead_dq     dead  {-bits 600 -dead 1}
    runs_late   runs  {-bits 3000 -phase 200 -drift 8000 -runs 20 -flips 12 -window 120 -seed 17}
    runs_early  runs  {-bits 3000 -phase 8300 -drift -8000 -runs 20 -flips 12 -window 120 -seed 18}
    ppm_late    long  {-bits 40000 -phase 100 -drift 40000 -flips 400 -window 120 -seed 20}
    ppm_early   long  {-bits 40000 -phase 40100 -drift -40000 -flips 400 -window 120 -seed 21}
}
# A sine of 1 UI on the sampling phase at falling periods (UI). The shortest period from which every
# longer one is error-free is the picker's tracking rate; its steepest slope is 2 pi / period UI a UI.
set sine_periods {600 420 360 300 280 260 240 226 200 180 160}
foreach period $sine_periods {
    lappend table sine_$period sweep [list -bits 3000 -phase 1100 -sine 1000 -period $period -flips 12 \
        -window 120 -seed 19]
}
set tracking_floor 300    ;# a miss when a period this long or longer is not error-free

proc case_files {name} {
    global cases
    return [list [file join $cases slice_${name}_samples.txt] [file join $cases slice_${name}_sent.txt]]
}

if {[lindex $argv 0] eq "regen"} {
    foreach {name outcome options} $table {
        lassign [case_files $name] samples sent
        samples::make [concat $options [list -samples $samples -sent $sent]]
        puts "wrote $samples"
    }
    exit 0
}

file mkdir $build
set misses {}
set sine_errors [dict create]

proc figure {name value} {
    puts "$name = $value"
}

proc miss {name reason} {
    global misses
    lappend misses $name
    puts "miss: $name, $reason"
}

# Runs vvp and returns {status output}, status 0 on a clean exit.
proc simulate {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    return [list $status $output]
}

proc figures_of {output} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# BUILD
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
foreach {top bench} {tb_slice_rx tb_slice_rx.sv tb_prbs7 tb_prbs7.sv tb_picker tb_picker.sv tb_bitfifo tb_bitfifo.sv
        tb_bitalign tb_bitalign.sv} {
    set image [file join $build $top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources [file join $here $bench] 2>@1} message]} {
        puts $message
        puts stderr "iverilog failed on $bench"
        exit 1
    }
}

# SYNTHESIS
set status [catch {exec yosys -q -l [file join $build yosys.log] \
    -p "read_slang [join $sources]; hierarchy -top vp_slice_rx; synth; stat" 2>@1} message]
figure synthesis_failed $status
if {$status} {
    puts $message
    miss synthesis "yosys stopped with an error"
}

# UNIT BENCHES
set status [catch {exec tclsh [file join $here test_tools.tcl] 2>@1} output]
figure tool_failures [dict get [dict merge {tool_failures -1} [figures_of $output]] tool_failures]
if {$status} {
    puts $output
    miss tools "test_tools.tcl failed"
}
foreach {top key} {tb_prbs7 prbs7_failures tb_picker picker_failures tb_bitfifo bitfifo_failures
        tb_bitalign bitalign_failures} {
    lassign [simulate [file join $build $top.vvp]] status output
    figure $key [dict get [dict merge [list $key -1] [figures_of $output]] $key]
    if {$status} {
        puts $output
        miss $top "the testbench failed"
    }
}

# SLICE CASES
foreach {name outcome options} $table {
    lassign [case_files $name] samples sent
    set bits_file [file join $build $name.bits]
    set select_file [file join $build $name.select]
    file delete -force $bits_file $select_file
    lassign [simulate [file join $build tb_slice_rx.vvp] +samples=$samples +bits=$bits_file \
        +select=$select_file] status output
    if {$status} {
        puts $output
        miss $name "the testbench failed"
        continue
    }
    set values [figures_of $output]
    set received [slice::read_bits $bits_file]
    set selects [slice::read_selects $select_file]
    if {$outcome eq "long"} {
        set result [slice::align_long $received [slice::read_bits $sent] 64 2000]
    } else {
        set result [slice::align $received [slice::read_bits $sent] 64]
    }

    figure $name.errors [dict get $result errors]
    figure $name.bits [dict get $result bits]
    figure $name.lag [dict get $result lag]
    figure $name.select [lindex $selects end]
    figure $name.select_changes [slice::changes $selects]
    foreach key {slips_short slips_long checker_sync checker_errors overflow latency_ns} {
        figure $name.$key [dict get $values $key]
    }

    set lines [dict get $values lines]
    if {$outcome eq "sweep"} {
        dict set sine_errors [dict get $options -period] [dict get $result errors]
        continue
    }
    if {$outcome eq "dead"} {
        # The self-synchronising rule alone predicts 0 from two zeros, so only the sent bits and the
        # checker's zero-run guard can show a dead DQ.
        if {[dict get $result errors] < [dict get $result bits] / 4} {
            miss $name "a dead DQ shows only [dict get $result errors] errors against the sent bits"
        }
        if {[dict get $values checker_sync]} {
            miss $name "the checker synchronised on a dead DQ"
        }
        continue
    }
    if {[dict get $result errors] != 0} {
        miss $name "[dict get $result errors] errors against the sent bits"
    }
    if {[dict get $result bits] < $lines * 4 - 48} {
        miss $name "only [dict get $result bits] bits compared from $lines lines"
    }
    # Runs of 15 and 31 equal bits are not PRBS7, so only the sent bits judge that case.
    if {$outcome in {clean long} && (![dict get $values checker_sync] || [dict get $values checker_errors] != 0)} {
        miss $name "checker sync [dict get $values checker_sync], errors [dict get $values checker_errors]"
    }
    if {[dict get $values overflow]} {
        miss $name "vp_bitfifo overflowed"
    }
    set drift [dict get [dict merge {-drift 0} $options] -drift]
    if {$drift == 0} {
        set phase [dict get $options -phase]
        set nearest 1000.0
        foreach select $selects {
            set nearest [expr {min($nearest, [slice::edge_distance $phase $select])}]
        }
        figure $name.edge_distance_ps [format %.0f $nearest]
        figure $name.settle_words [slice::settle $selects]
        if {$nearest < [slice::best_distance $phase] - 1.0} {
            miss $name "a word was picked [format %.0f $nearest] ps from the data edge"
        }
    } else {
        set net [expr {[dict get $values slips_long] - [dict get $values slips_short]}]
        if {$net * $drift <= 0} {
            miss $name "net slip $net does not follow a drift of $drift ps"
        }
        figure $name.slip_offset [dict get $values slip_offset]
        if {[dict get $values slip_offset] != $net} {
            miss $name "slip_offset [dict get $values slip_offset] is not the net slip $net"
        }
        if {$outcome eq "long" && abs($net - $drift / 1000.0) > 1} {
            miss $name "net slip $net against [expr {$drift / 1000}] UI of drift"
        }
    }
}

# TRACKING RATE
set shortest ""
foreach period $sine_periods {
    if {![dict exists $sine_errors $period] || [dict get $sine_errors $period] != 0} {
        break
    }
    set shortest $period
}
if {$shortest eq ""} {
    figure tracking_period_ui 0
    miss tracking "no sine period is error-free"
} else {
    figure tracking_period_ui $shortest
    figure tracking_bits_per_sample [format %.1f [expr {$shortest / (6.0 * acos(-1.0))}]]
    if {$shortest > $tracking_floor} {
        miss tracking "the shortest error-free period is $shortest UI, longer than $tracking_floor"
    }
}

# INPUT FILE CHECKS
set garbled [file join $build garbled_samples.txt]
set channel [open $garbled w]
puts $channel "010101010101\n0101010x0101\n010101010101"
close $channel
set short [file join $build short_samples.txt]
set channel [open $short w]
puts $channel "010101010101\n01010101010\n010101010101"
close $channel
foreach {name path} [list missing [file join $build no_such_file.txt] garbled $garbled short $short] {
    lassign [simulate [file join $build tb_slice_rx.vvp] +samples=$path \
        +bits=[file join $build $name.bits] +select=[file join $build $name.select]] status output
    figure input_$name.rejected $status
    if {!$status} {
        miss input_$name "the testbench accepted a $name sample file"
    }
}

figure misses [llength $misses]
if {[llength $misses]} {
    puts "missed: [join $misses {, }]"
    exit 1
}
