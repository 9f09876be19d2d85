#!/usr/bin/env tclsh
# usage: tclsh benches/vref.tcl HEADER CELLS RUNDIR [VOH_MV VOL_MV]
# Without VOH_MV and VOL_MV the DQ levels come from the driver bench at the same corner, and VREF
# is their mid-level.

source [file join [file dirname [file normalize [info script]]] vref_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh benches/vref.tcl HEADER CELLS RUNDIR \[VOH_MV VOL_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir

if {[catch {
    set vdd [sampling::header_vdd $header]
    ctle_deck::require_cells $cells {ctle sampler lvstl_drv vref_buf}
} message]} {
    puts stderr $message
    exit 2
}

# LIMITS
# The output common mode window is the CTLE's own target of about 0.65 V with the spread that
# its bench shows over the corners. With DQ at VREF the differential output must stay inside
# the CTLE's offset budget at its output.
set shiftLimit 5e-3
set cmLow 0.60
set cmHigh 0.75
set differenceLimit 20e-3
set settleBand 1e-3

# DQ LEVELS
if {[catch {
    lassign [ctle_deck::dq_levels $header $cells [file join $rundir driver] [lrange $argv 3 4]] high low
    set middle [expr {($high + $low) / 2}]
} message]} {
    puts stderr "vref bench failed: $message"
    exit 1
}

# OPERATING POINT DECKS
# high starts the buffered byte from a nodeset of the line at 1.1 V, where a trial lane once sat, and
# must end at the same point as buffered.
set decks [dict create buffered 1 direct 0 high 1]
dict for {name buffered} $decks {
    set deck [file join $rundir op_$name.spice]
    set start ""
    if {$name eq "high"} {
        set start ".nodeset v(vref_line)=1.1"
        for {set k 0} {$k < $vref_deck::slices} {incr k} {
            append start " v(vref$k)=1.1"
        }
    }
    set out [open $deck w]
    puts $out "[vref_deck::byte "byte VREF testbench, $name" $header $cells $middle $buffered]
* DQ AT THE MID-LEVEL
vdq dq_source 0 dc $middle
$start

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
[vref_deck::op_lines [file join $rundir op_$name.dat] $buffered].endc
.end"
    close $out
}

# STEP DECK
# Every DQ of the byte moves together: a long low, a rise, a long high, a fall, then a 1010
# pattern at 1 Gb/s, the pattern that kicks VREF hardest through the CTLE inputs.
set edge 100e-12
set steps [list 20e-9 $high 50e-9 $low]
for {set bit 0} {$bit < 20} {incr bit} {
    lappend steps [expr {80e-9 + $bit * 1e-9}] [expr {$bit % 2 == 0 ? $high : $low}]
}
set stop 130e-9
set windows [list rise 20e-9 50e-9 fall 50e-9 80e-9 pattern 80e-9 $stop]
set dqPoints [list 0 $low]
foreach {time level} $steps {
    lappend dqPoints $time [lindex $dqPoints end] [expr {$time + $edge}] $level
}
set stepDeck [file join $rundir step.spice]
set stepData [file join $rundir step.dat]
set out [open $stepDeck w]
puts $out "[vref_deck::byte "byte VREF testbench, DQ steps" $header $cells $middle 1]
* DQ OF THE WHOLE BYTE
vdq dq_source 0 pwl ([join $dqPoints { }])

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* As in the CTLE step deck, Gear avoids a stall at the fast DQ edges.
option method=gear
tran 10p $stop 0 20p
wrdata $stepData v(vref_line) v(vref0) v(vref7) v(inp0)
.endc
.end"
close $out

# OPERATING POINTS
set misses {}
if {[catch {
    set points [dict create]
    dict for {name buffered} $decks {
        dict set points $name [vref_deck::run_op [file join $rundir op_$name.spice] \
            [file join $rundir op_$name.log] [file join $rundir op_$name.dat]]
    }
    set point [dict get $points buffered]
    set slices [vref::slices $point $vref_deck::slices]
    set taps {}
    for {set k 0} {$k < $vref_deck::slices} {incr k} {
        dict set taps $k [dict create shift [expr {[vref::point_value $point vref$k] - $middle}]]
    }
    set shift [expr {[vref::point_value $point v(vref_line)] - $middle}]
    lassign [vref::worst $taps shift abs] worstSlice worstShift
    set directShift [expr {[vref::point_value [dict get $points direct] v(vref_line)] - $middle}]
    set highShift [expr {[vref::point_value [dict get $points high] v(vref_line)] - $middle}]
    set supply [expr {-[vref::point_value $point i(vbuffer)]}]
    set sink [vref::point_value $point sink_current]
    set pull [vref::point_value $point pull_current]
    set ctleSupply [expr {-[vref::point_value $point i(vctle)]}]
    set bufferMargins [dict create]
    foreach device [vref_deck::buffer_devices] {
        dict set bufferMargins $device margin [vref::point_value $point buffer_$device]
    }
    lassign [vref::worst $bufferMargins margin min] bufferDevice bufferMargin
    lassign [vref::worst $slices cm min] cmLowSlice cmLeast
    lassign [vref::worst $slices cm max] cmHighSlice cmMost
    lassign [vref::worst $slices tail min] tailSlice tailMargin
    lassign [vref::worst $slices pair min] pairSlice pairMargin
    lassign [vref::worst $slices difference abs] differenceSlice difference

    set misses [vref::slice_misses $slices $cmLow $cmHigh $differenceLimit]
    dict for {device figures} $bufferMargins {
        if {[dict get $figures margin] <= 0} {
            lappend misses [format "buffer %s out of saturation by %.1f mV" $device \
                [expr {-[dict get $figures margin] * 1e3}]]
        }
    }
    if {abs($shift) > $shiftLimit} {
        lappend misses [format "VREF shift %.2f mV beyond %.0f mV" [expr {$shift * 1e3}] [expr {$shiftLimit * 1e3}]]
    }
    if {abs($highShift - $shift) > 1e-3} {
        lappend misses [format "VREF started at 1.1 V ends %.2f mV from the plain operating point" \
            [expr {($highShift - $shift) * 1e3}]]
    }
    if {abs($worstShift) > $shiftLimit} {
        lappend misses [format "VREF at slice %s %.2f mV beyond %.0f mV" $worstSlice [expr {$worstShift * 1e3}] \
            [expr {$shiftLimit * 1e3}]]
    }
} message]} {
    puts stderr "vref bench failed: $message"
    exit 1
}

# STEPS
if {[catch {
    ctle::simulate $stepDeck [file join $rundir step.log] [list $stepData]
    set waves [ctle::read_wrdata $stepData]
    foreach column {time v(vref_line) v(vref0) v(vref7)} {
        if {![dict exists $waves $column]} {
            error "step data lacks $column"
        }
    }
    set times [dict get $waves time]
    set stepFigures [dict create]
    foreach {window from to} $windows {
        set worst {}
        foreach column {v(vref_line) v(vref0) v(vref7)} {
            set values [dict get $waves $column]
            set reference [waves::average $times $values 18e-9 20e-9]
            set final [waves::average $times $values [expr {$to - 2e-9}] $to]
            set excursion [vref::excursion $times $values $reference $from $to]
            if {$worst eq {} || abs($excursion) > abs([dict get $worst excursion])} {
                set worst [dict create excursion $excursion node $column \
                    final [expr {$final - $reference}] \
                    settle [vref::settling $times $values $final $settleBand $from $to]]
            }
        }
        dict set stepFigures $window $worst
    }
} message]} {
    puts stderr "vref bench failed: $message"
    exit 1
}

# REPORT
puts [format "vref_set_mv = %.1f" [expr {$middle * 1e3}]]
puts [format "voh_mv = %.1f" [expr {$high * 1e3}]]
puts [format "vol_mv = %.1f" [expr {$low * 1e3}]]
puts [format "vref_shift_mv = %.2f" [expr {$shift * 1e3}]]
puts [format "vref_slice_shift_mv = %.2f" [expr {$worstShift * 1e3}]]
puts "vref_slice = $worstSlice"
puts [format "vref_shift_unbuffered_mv = %.1f" [expr {$directShift * 1e3}]]
puts [format "vref_shift_from_high_mv = %.2f" [expr {$highShift * 1e3}]]
puts [format "buffer_supply_ua = %.1f" [expr {$supply * 1e6}]]
puts [format "buffer_power_mw = %.3f" [expr {$supply * $vdd * 1e3}]]
puts [format "buffer_sink_ua = %.1f" [expr {$sink * 1e6}]]
puts [format "buffer_pullup_ua = %.1f" [expr {$pull * 1e6}]]
puts [format "vref_load_ua = %.1f" [expr {($sink - $pull) * 1e6}]]
puts [format "ctle_supply_ma = %.3f" [expr {$ctleSupply * 1e3}]]
puts [format "buffer_margin_mv = %.1f" [expr {$bufferMargin * 1e3}]]
puts "buffer_margin_device = $bufferDevice"
puts [format "out_cm_min_mv = %.1f" [expr {$cmLeast * 1e3}]]
puts [format "out_cm_max_mv = %.1f" [expr {$cmMost * 1e3}]]
puts [format "tail_margin_mv = %.1f" [expr {$tailMargin * 1e3}]]
puts [format "pair_margin_mv = %.1f" [expr {$pairMargin * 1e3}]]
puts [format "out_difference_mv = %.2f" [expr {$difference * 1e3}]]
dict for {window figures} $stepFigures {
    puts [format "%s_excursion_mv = %.2f" $window [expr {[dict get $figures excursion] * 1e3}]]
    puts "${window}_excursion_node = [dict get $figures node]"
    puts [format "%s_final_mv = %.2f" $window [expr {[dict get $figures final] * 1e3}]]
    puts [format "%s_settle_ns = %.2f" $window [expr {[dict get $figures settle] * 1e9}]]
}
foreach miss $misses {
    puts "miss: $miss"
}
puts "operating_point_misses = [llength $misses]"
exit [expr {[llength $misses] > 0}]
