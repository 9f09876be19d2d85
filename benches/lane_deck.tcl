# Stimulus and deck of the transistor lane, shared by the lane benches.

namespace eval lane_deck {
    variable edge 0.04
    variable preamble_cycles 12    ;# toggling strobe cycles ahead of the first data bit
    variable postamble_cycles 5
    variable blocks {mux2 lvstl_drv phy_pad ctle strobe_rx dly_line dly_tapbuf dly_ref bbpd sampler clk_load ff_load retime_ff deser2 div2}
}

# PATTERNS
proc lane_deck::prbs {order tap seed count} {
    set mask [expr {(1 << $order) - 1}]
    set state [expr {$seed & $mask}]
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set top [expr {($state >> ($order - 1)) & 1}]
        lappend bits $top
        set new [expr {$top ^ (($state >> ($tap - 1)) & 1)}]
        set state [expr {(($state << 1) | $new) & $mask}]
    }
    return $bits
}

# Half-rate data for a 2:1 mux: even bits are held while the clock is high, odd bits while it is low,
# and each changes in the middle of the other half period.
proc lane_deck::halfrate {stream idle start} {
    set even [list [list 0 $idle]]
    set odd [list [list 0 $idle]]
    set k 0
    foreach {b0 b1} $stream {
        if {$b1 eq ""} { set b1 $idle }
        lappend even [list [expr {$start + 2 * $k - 0.5}] $b0]
        lappend odd [list [expr {$start + 2 * $k + 0.5}] $b1]
        incr k
    }
    return [list $even $odd]
}

proc lane_deck::pwl {events high shift} {
    variable edge
    set level [lindex $events 0 1]
    set points [list 0 [expr {$level ? $high : 0}]]
    foreach event [lrange $events 1 end] {
        lassign $event time value
        if {$value == $level} continue
        set time [expr {$time + $shift}]
        lappend points [format %.4fn [expr {$time - $edge / 2}]] [expr {$level ? $high : 0}]
        lappend points [format %.4fn [expr {$time + $edge / 2}]] [expr {$value ? $high : 0}]
        set level $value
    }
    set lines {}
    set text "pwl("
    foreach {t v} $points {
        append text " $t $v"
        if {[string length $text] > 100} { lappend lines $text; set text "+" }
    }
    lappend lines "$text )"
    return [join $lines "\n"]
}

# One bit line of a code that the logic changes over time; schedule is a list of {time_ns code}.
proc lane_deck::code_bit {schedule bit} {
    set events {}
    foreach step $schedule {
        lassign $step time code
        lappend events [list $time [expr {($code >> $bit) & 1}]]
    }
    return [pwl $events "{vdd}" 0]
}

# DELAY-LINE CODES AFTER TRAINING
# The lock loop keeps stepping after training, with the noise and jitter of the model. The delay-line
# code of the lane takes the codes at equal quantiles of the loop's codes before its check reads, one a
# burst (16 bits) across the eye window, so the bbpd share weighs the transistor flip against the spread
# of codes that the logic settled into.
proc lane_deck::quantile_codes {trace count} {
    if {[llength $trace] == 0 || ![string is integer -strict $count] || $count < 1} {
        error "quantiles need a code trace and a count, got [llength $trace] codes and '$count'"
    }
    set sorted [lsort -integer $trace]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend codes [lindex $sorted [expr {int(($k + 0.5) / $count * [llength $sorted])}]]
    }
    # alternate from both ends, so no code is held for long
    set order {}
    while {[llength $codes]} {
        lappend order [lindex $codes 0]
        set codes [lrange $codes 1 end]
        if {[llength $codes]} {
            lappend order [lindex $codes end]
            set codes [lrange $codes 0 end-1]
        }
    }
    return $order
}

# BURST TIMELINE (ns, one UI a ns)
proc lane_deck::data_start {t_strobe} {
    variable preamble_cycles
    return [expr {$t_strobe + 2.0 * $preamble_cycles}]
}

# Toggling strobe cycles of a lone read of 16 bits, and the rclk edges that they give, one on every
# second fall. The logic closes the gate on the last rclk edge.
proc lane_deck::burst_cycles {} {
    variable preamble_cycles
    variable postamble_cycles
    return [expr {$preamble_cycles + 8 + $postamble_cycles}]
}

proc lane_deck::burst_rclk {} {
    return [expr {([burst_cycles] + 1) / 2}]
}

# rclk edges whose words the logic drops: the static preamble's and the toggling preamble's but its
# last four cycles.
proc lane_deck::skipped_rclk {} {
    variable preamble_cycles
    return [expr {$preamble_cycles / 2 - 1}]
}

# BURST STREAMS
# Every stream is on one UI grid that starts at t_grid, which must share the bench clock's phase.
# The strobe is static low from t_grid to t_strobe, toggles until t_strobe_end, then returns low.
proc lane_deck::streams {t_grid t_strobe t_data t_strobe_end bits} {
    set static [expr {int(round($t_strobe - $t_grid))}]
    set cycles [expr {int(round(($t_strobe_end - $t_strobe) / 2.0))}]
    set lead [expr {int(round($t_data - $t_grid))}]
    set length [expr {max($static + 2 * $cycles, $lead + [llength $bits]) + 2}]
    set strobe {}
    for {set k 0} {$k < $length} {incr k} {
        set toggling [expr {$k >= $static && $k < $static + 2 * $cycles}]
        lappend strobe [expr {$toggling && ($k - $static) % 2 == 0}]
    }
    set dq [concat [lrepeat $lead 0] $bits]
    set dq [concat $dq [lrepeat [expr {$length - [llength $dq]}] 0]]
    return [list $dq $strobe]
}

# DECK
# cfg keys: title header cells bringup real dir dq aggressor strobe t_grid shift enable open close rst
# pu_code ctle_code dly_schedule duty_code vref vectors t_stop tmax_ps window_start options
# With the optional key duty_schedule ({time_ns code} pairs) the duty code follows it instead of duty_code.
# With the optional key gate_fine (0 to 15) the open events are the logic's gate_open pulse, which reaches
# the lane's open through gate_dly at that code.
# BENCH SOURCE IMPEDANCE
# Kit poly resistors: res_generic_po at 48.2 ohm a square for the data
# and clock sources, res_high_po about 1 kohm at w=1.41 l=3.3 for the static controls.
proc lane_deck::source_resistor {ohms} {
    switch -- $ohms {
        100 { return "sky130_fd_pr__res_generic_po w=1 l=2.05" }
        200 { return "sky130_fd_pr__res_generic_po w=1 l=4.1" }
        1000 { return "0 sky130_fd_pr__res_high_po w=1.41 l=3.3" }
    }
    error "no kit resistor set up for $ohms ohm"
}

proc lane_deck::build {cfg} {
    variable edge
    variable blocks
    set dir [dict get $cfg dir]
    set deck [list [dict get $cfg title] ".include [dict get $cfg header]"]
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[dict get $cfg bringup] ne ""} {
        # Blocks that the bring-up file does not define come from analog/, so they can be swapped in one at a time.
        set standins [read [set fd [open [dict get $cfg bringup]]]][close $fd]
        set real [dict get $cfg real]
        foreach block $real {
            if {$block ni $blocks} { error "--real names no block: $block" }
        }
        # Drop the stand-ins of blocks taken from analog/, so no subcircuit is defined twice.
        set kept {}
        set skip 0
        foreach line [split $standins \n] {
            if {[regexp {^\.subckt (\S+)} $line -> name]} { set skip [expr {$name in $real}] }
            if {!$skip} { lappend kept $line }
            if {[regexp {^\.ends} $line]} { set skip 0 }
        }
        set fd [open $dir/standins.spice w]
        puts $fd [join $kept \n]
        close $fd
        lappend deck ".include $dir/standins.spice"
        foreach block $blocks {
            if {$block in $real || ![regexp -line "^\\.subckt $block " $standins]} {
                lappend deck ".include $root/analog/$block.spice"
            }
        }
        if {![regexp -line {^\.subckt chan_net } $standins]} { lappend deck ".include $root/channel/channel.spice" }
    } else {
        lappend deck ".include [dict get $cfg cells]"
        lappend deck ".include $root/analog/phy_pad.spice"
        lappend deck ".include $root/analog/deser2.spice"
        lappend deck ".include $root/channel/channel.spice"
    }
    lappend deck ".include $root/analog/lane.spice"
    # KLU and device bypass halve the CPU time. Against a run without them the samples were the same and
    # the CTLE output moved by less than 3 mV.
    lappend deck ".option klu bypass=1 [dict get $cfg options]"
    lappend deck ""

    lappend deck "* SUPPLIES"
    foreach name {ctle samp dig strobe vref others pad drv} {
        lappend deck "vsup_$name vdd_$name 0 {vdd}"
    }
    lappend deck ""

    lappend deck "* BENCH CLOCK, DATA AND CONTROLS THROUGH SOURCE IMPEDANCE"
    set t_grid [dict get $cfg t_grid]
    set shift [dict get $cfg shift]
    set strobe [dict get $cfg strobe]
    set complement [lmap b $strobe {expr {1 - $b}}]
    lassign [halfrate [dict get $cfg dq] 0 $t_grid] dq_even dq_odd
    lassign [halfrate [dict get $cfg aggressor] 0 $t_grid] agg_even agg_odd
    lassign [halfrate $strobe 0 $t_grid] t_even t_odd
    lassign [halfrate $complement 1 $t_grid] c_even c_odd
    set first [expr {$t_grid - $edge / 2 - 2 * floor($t_grid / 2)}]
    foreach {net even odd delay} [list dq $dq_even $dq_odd $shift agg $agg_even $agg_odd 0 \
                                      dqs_t $t_even $t_odd 0 dqs_c $c_even $c_odd 0] {
        set clock "pulse(0 {vdd} [format %.4fn [expr {$first + $delay}]] ${edge}n ${edge}n [expr {1.0 - $edge}]n 2n)"
        lappend deck "vev_$net ${net}_ev_src 0 [pwl $even "{vdd}" $delay]"
        lappend deck "xrev_$net ${net}_ev_src ${net}_ev [source_resistor 200]"
        lappend deck "vod_$net ${net}_od_src 0 [pwl $odd "{vdd}" $delay]"
        lappend deck "xrod_$net ${net}_od_src ${net}_od [source_resistor 200]"
        lappend deck "vck_$net ${net}_ck_src 0 $clock"
        lappend deck "xrck_$net ${net}_ck_src ${net}_ck [source_resistor 100]"
        lappend deck "xmux_$net ${net}_ev ${net}_od ${net}_ck ${net}_a ${net}_ab vdd_drv 0 mux2"
        lappend deck "xdrv_$net ${net}_a ${net}_ab enable pu0 pu1 pu2 ${net}_dram vdd_drv 0 lvstl_drv"
    }
    set fine [expr {[dict exists $cfg gate_fine] ? [dict get $cfg gate_fine] : ""}]
    if {$fine ne "" && (![string is integer -strict $fine] || $fine < 0 || $fine > 15)} {
        error "gate_fine $fine is not a code from 0 to 15"
    }
    foreach {name events} [list enable [dict get $cfg enable] open [dict get $cfg open] \
                               close [dict get $cfg close] rst [dict get $cfg rst]] {
        set net [expr {$name eq "open" && $fine ne "" ? "gate_open" : $name}]
        lappend deck "v$name ${name}_src 0 [pwl $events "{vdd}" 0]"
        lappend deck "xr$name ${name}_src $net [source_resistor [expr {$name eq "enable" ? 200 : 1000}]]"
    }
    if {$fine ne ""} {
        for {set k 0} {$k < 4} {incr k} {
            lappend deck "vfine$k fine${k}_src 0 [expr {($fine >> $k) & 1 ? {{vdd}} : 0}]"
            lappend deck "xrfine$k fine${k}_src fine$k [source_resistor 1000]"
        }
        lappend deck "xgate gate_open fine0 fine1 fine2 fine3 open vdd_strobe 0 gate_dly"
    }
    set pu [dict get $cfg pu_code]
    set ctle [dict get $cfg ctle_code]
    foreach k {0 1 2} {
        lappend deck "vpu$k pu${k}_src 0 [expr {($pu >> $k) & 1 ? {{vdd}} : 0}]"
        lappend deck "xrpu$k pu${k}_src pu$k [source_resistor 1000]"
        lappend deck "vc$k c${k}_src 0 [expr {($ctle >> $k) & 1 ? {{vdd}} : 0}]"
        lappend deck "xrc$k c${k}_src c$k [source_resistor 1000]"
    }
    for {set k 0} {$k < 7} {incr k} {
        lappend deck "vt$k t${k}_src 0 [code_bit [dict get $cfg dly_schedule] $k]"
        lappend deck "xrt$k t${k}_src t$k [source_resistor 1000]"
    }
    # duty code 16 is no trim
    set duty [expr {[dict exists $cfg duty_code] ? [dict get $cfg duty_code] : 16}]
    set duty_schedule [expr {[dict exists $cfg duty_schedule] ? [dict get $cfg duty_schedule] : [list [list 0 $duty]]}]
    foreach step $duty_schedule {
        set duty [lindex $step 1]
        if {![string is integer -strict $duty] || $duty < 0 || $duty > 31} { error "duty code $duty is not a code from 0 to 31" }
    }
    for {set k 0} {$k < 5} {incr k} {
        if {[dict exists $cfg duty_schedule]} {
            lappend deck "vd$k d${k}_src 0 [code_bit $duty_schedule $k]"
        } else {
            lappend deck "vd$k d${k}_src 0 [expr {($duty >> $k) & 1 ? {{vdd}} : 0}]"
        }
        lappend deck "xrd$k d${k}_src d$k [source_resistor 1000]"
    }
    lappend deck ""

    if {[dict get $cfg bringup] ne ""} {
        # The bring-up stand-ins have no VREF buffer, so VREF comes from the bench through 1 kohm.
        lappend deck "vvref vref_src 0 [dict get $cfg vref]"
        lappend deck "rvref vref_src vref 1k"
        lappend deck "cvref vref 0 2p"
        lappend deck ""
    } else {
        lappend deck "* BYTE VREF"
        lappend deck "* The bench sets the buffer input through 1 kohm with 2 pF, as in the vref bench. The buffer"
        lappend deck "* output reaches this slice through 3.5 slice pitches of met3, the far end of the byte's line."
        lappend deck "vvref vref_src 0 [dict get $cfg vref]"
        lappend deck "xrvref vref_src vref_set 0 sky130_fd_pr__res_high_po w=1.41 l=3.3"
        lappend deck "xcvref vref_set 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32"
        lappend deck "xvref_buf vref_set vref_line vdd_vref 0 vref_buf"
        lappend deck "rline vref_line vref sky130_fd_pr__res_generic_m3 w=4 l=350"
        lappend deck "cwline vref_line 0 280f"
        lappend deck "cwvref vref 0 40f"
        lappend deck ""

        lappend deck "* SEVEN OTHER SLICES ON VREF"
        lappend deck "* One CTLE cell at copies=7 stands for them, their DQ held at the mid-level through their DQ resistors."
        lappend deck "vdq_others dq_others_src 0 [dict get $cfg vref]"
        lappend deck "xrdq_others dq_others_src dq_others sky130_fd_pr__res_generic_po w=2 l=1.6 m=7"
        lappend deck "xothers dq_others vref_line c0 c1 c2 outp_others outn_others vdd_others 0 ctle copies=7"
        lappend deck "cwoutp_others outp_others 0 140f"
        lappend deck "cwoutn_others outn_others 0 140f"
        lappend deck ""
    }

    lappend deck "* CHANNELS AND PADS"
    lappend deck "xch_dq dq_dram dq_pad agg_dram agg_pad 0 chan_pair"
    lappend deck "xch_t dqs_t_dram dqs_t_pad 0 chan_net"
    lappend deck "xch_c dqs_c_dram dqs_c_pad 0 chan_net"
    lappend deck "xpad_agg agg_pad vdd_pad 0 phy_pad"
    lappend deck ""

    lappend deck "* LANE"
    set samples [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {string cat s $k}]
    lappend deck "xlane dq_pad dqs_t_pad dqs_c_pad vref c0 c1 c2 t0 t1 t2 t3 t4 t5 t6 open close rst d0 d1 d2 d3 d4"
    lappend deck "+ [join $samples] rclk early0 early1 late0 late1"
    lappend deck "+ vdd_ctle vdd_samp vdd_dig vdd_strobe vdd_pad 0 lane"
    lappend deck ""

    set vectors [dict get $cfg vectors]
    set t_stop [dict get $cfg t_stop]
    set window_start [dict get $cfg window_start]
    lappend deck ".control"
    lappend deck "set num_threads=1"
    lappend deck "save [join [lmap v $vectors {string cat v( $v )}]] [join [lmap n {ctle samp dig strobe vref} {string cat i(vsup_ $n )}]]"
    lappend deck "tran 5p ${t_stop}n 0 [dict get $cfg tmax_ps]p"
    foreach name {ctle samp dig strobe vref} {
        lappend deck "meas tran current_$name avg i(vsup_$name) from=${window_start}n to=${t_stop}n"
        lappend deck "print current_$name"
    }
    lappend deck "linearize [join [lmap v $vectors {string cat v( $v )}]]"
    lappend deck "set wr_singlescale"
    lappend deck "wrdata $dir/waves.txt [join [lmap v $vectors {string cat v( $v )}]]"
    lappend deck "rusage all"
    lappend deck ".endc"
    lappend deck ".end"
    return [join $deck \n]
}

# OPERATING POINT WITHOUT DEVICE BYPASS
# With device bypass on, ngspice settled the lane with the byte's VREF buffer on a point that is no
# solution at all (the VREF line at 1.14 V at tt, the CTLE and buffer bias nodes near a rail with their
# resistor current flowing into devices that were off). The lane therefore takes its operating point
# once without bypass, and the transient starts from it through nodesets on every node.

# The lane deck with bypass off and an operating point written as an ASCII raw file in place of the run.
proc lane_deck::op_deck {deck raw} {
    set lines {}
    set found 0
    foreach line [split $deck \n] {
        if {[regexp {^\.option } $line]} {
            if {![regsub { bypass=1} $line {} line]} { error "the lane deck's options carry no bypass" }
            incr found
        }
        if {$line eq ".control"} { break }
        lappend lines $line
    }
    if {$found != 1} { error "the lane deck has $found option lines, not one" }
    lappend lines ".control" "set num_threads=1" "op" "set filetype=ascii" "write $raw all" "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# Node voltages from an ngspice ASCII raw file of one operating point, as a dict from node to volts.
# Device-internal nodes (names with #) are left out, since a nodeset can't name them.
proc lane_deck::op_voltages {text} {
    if {![regexp {No\. Points:\s+1\s} $text]} { error "the operating point file holds no single point" }
    # Split by string search, since a regexp over the whole file backtracks for minutes.
    set from [string first "Variables:\n" $text]
    set to [string first "\nValues:\n" $text]
    if {$from < 0 || $to < $from} { error "the operating point file has no variables and values" }
    set names [string range $text [expr {$from + 11}] $to]
    set values [string range $text [expr {$to + 9}] end]
    set values [lrange [string trim $values] 1 end]
    set variables [split [string trim $names \n] \n]
    if {[llength $variables] != [llength $values]} { error "[llength $values] values for [llength $variables] variables" }
    set result [dict create]
    set count 0
    foreach line $variables {
        lassign [string trim $line] index name type
        if {![string is integer -strict $index] || $index != $count} { error "unparsed variable line: $line" }
        incr count
        set value [lindex $values $index]
        if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} { error "no number for $name: '$value'" }
        if {$type eq "voltage" && [string first # $name] < 0} {
            dict set result [regsub {^v\((.*)\)$} $name {\1}] $value
        }
    }
    return $result
}

# Nodeset lines for the voltages of op_voltages.
proc lane_deck::nodesets {voltages} {
    set lines {}
    dict for {node value} $voltages {
        lappend lines ".nodeset v($node)=$value"
    }
    return [join $lines \n]
}

# Runs the operating point of a lane deck without bypass in dir and fails when VREF at the slice sits
# more than 5 mV from vref (volts), the line that make vref holds the buffer to. Returns the deck with
# nodesets on every node, VREF at the slice and the run's CPU seconds ("" when ngspice printed none).
proc lane_deck::start_from_op {text dir vref} {
    set fd [open $dir/op.spice w]
    puts $fd [op_deck $text $dir/op.raw]
    close $fd
    file delete -force $dir/op.raw
    if {[catch {exec ngspice -b $dir/op.spice > $dir/op.log 2>@1} message]} {
        error "ngspice failed on the operating point ($message), see $dir/op.log"
    }
    set log [read [set fd [open $dir/op.log]]][close $fd]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} { error "ngspice reported on the operating point: $line" }
    set cpu ""
    regexp -line {Total analysis time.*=\s*([0-9.]+)} $log -> cpu
    if {![file exists $dir/op.raw]} { error "the operating point wrote no $dir/op.raw" }
    set voltages [op_voltages [read [set fd [open $dir/op.raw]]][close $fd]]
    foreach node {vref_set vref_line vref} {
        if {![dict exists $voltages $node]} { error "the operating point holds no $node" }
    }
    set at_slice [dict get $voltages vref]
    if {abs($at_slice - $vref) > 5e-3} {
        error [format "VREF at the slice sits %.1f mV from its set value in the operating point" \
            [expr {($at_slice - $vref) * 1e3}]]
    }
    set at [string first "\n.control\n" $text]
    if {$at < 0} { error "the lane deck has no control block" }
    return [list "[string range $text 0 $at][nodesets $voltages][string range $text $at end]" $at_slice $cpu]
}

