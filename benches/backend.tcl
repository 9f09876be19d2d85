#!/usr/bin/env tclsh
# usage: tclsh benches/backend.tcl HEADER CELLS RUNDIR [COMMON_MV]
# Without COMMON_MV the sampler inputs of the chain deck sit at the output common mode that the ctle bench prints.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure sampling.tcl]
source [file join $here .. measure ctle.tcl]
set lane [file join $here .. analog lane.spice]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh benches/backend.tcl HEADER CELLS RUNDIR \[COMMON_MV\]"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] header cells rundir
file mkdir $rundir
set vdd [sampling::header_vdd $header]
set half [expr {$vdd / 2}]
set period 2e-9
set edge 40e-12

set benchCells ".subckt bench_inv a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends"

# Source points for a level that starts at first and changes at each listed time.
proc steps {first changes} {
    global vdd edge
    set level [expr {$first ? $vdd : 0}]
    set points [list 0 $level]
    foreach time $changes {
        lappend points $time $level
        set level [expr {$level > 0 ? 0 : $vdd}]
        lappend points [expr {$time + $edge}] $level
    }
    return [join $points " "]
}

# Clock source whose first rising edge is at first and period later ones, count in all.
proc clock_source {first count} {
    global period
    set changes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend changes [expr {$first + $k * $period}] [expr {$first + ($k + 0.5) * $period}]
    }
    return [steps 0 $changes]
}

proc write_deck {path title body wrdata stop} {
    global header cells benchCells
    set out [open $path w]
    puts $out "* $title
.include $header
.include $cells

$benchCells

vbench vdd 0 {vdd}

$body

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p $stop 0 20p
wrdata $wrdata
.endc
.end"
    close $out
}

set logicErrors 0
proc check {condition message} {
    global logicErrors
    if {![uplevel 1 [list expr $condition]]} {
        incr logicErrors
        puts stderr "logic error: $message"
    }
}

if {[catch {
    # LOGIC DECK
    # tap2 stand-in clocks the flop, one more inversion makes tap2b for div2. The flop output
    # feeds a deser2 on rclk, which five more deser2 load as in the lane. rst is released while
    # tap2b is high, as after a closed gate, and asserted again later while the clock runs.
    set pattern {1 0 1 1 0 0 1 0 0 0 1 1 1 0 1 0 1 1 0 1}
    set cycles [expr {[llength $pattern] + 4}]
    set dataChanges {}
    set previous 0
    set k 0
    foreach bit $pattern {
        if {$bit != $previous} {
            lappend dataChanges [expr {($k + 1) * $period}]
        }
        set previous $bit
        incr k
    }
    set releaseFirst [expr {6.4e-9}]
    set assertAgain [expr {30.2e-9}]
    set releaseAgain [expr {35.2e-9}]
    set stop [expr {$cycles * $period}]
    set deck [file join $rundir logic.spice]
    set data [file join $rundir logic.dat]
    set body "* CLOCKS
vclock clock_source 0 pwl ([clock_source 0.5e-9 $cycles])
xclock1 clock_source clock1 vdd 0 bench_inv wn=1 wp=2
xclock2 clock1 tap2 vdd 0 bench_inv wn=3 wp=6
xclock3 tap2 tap2b vdd 0 bench_inv wn=3 wp=6

* DATA AND RESET, INVERTED AT THE SOURCE
vdata data_source 0 pwl ([steps 1 $dataChanges])
xdata data_source d vdd 0 bench_inv wn=0.5 wp=1
vreset reset_source 0 pwl ([steps 0 [list $releaseFirst $assertAgain $releaseAgain]])
xreset reset_source rst vdd 0 bench_inv wn=0.5 wp=1

* DEVICES UNDER TEST
xflop d tap2 retimed vdd 0 retime_ff
xdivider tap2b rst rclk rclkb vdd 0 div2
xdeser retimed rclk q0 q1 vdd 0 deser2
xdeser1 0 rclk load0a load1a vdd 0 deser2
xdeser2 0 rclk load0b load1b vdd 0 deser2
xdeser3 0 rclk load0c load1c vdd 0 deser2
xdeser4 0 rclk load0d load1d vdd 0 deser2
xdeser5 0 rclk load0e load1e vdd 0 deser2
xloadq0 q0 q0_load vdd 0 bench_inv wn=0.5 wp=1
xloadq1 q1 q1_load vdd 0 bench_inv wn=0.5 wp=1
xloadrclkb rclkb rclkb_load vdd 0 bench_inv wn=0.5 wp=1"
    write_deck $deck "retiming logic testbench" $body "$data v(tap2) v(tap2b) v(d) v(retimed) v(rst) v(rclk) v(rclkb) v(q0) v(q1)" $stop
    sampling::simulate $deck $data
    set waves [sampling::read_wrdata $data]
    set time [dict get $waves time]
    foreach name {tap2 tap2b d retimed rst rclk rclkb q0 q1} {
        set wave($name) [dict get $waves $name]
    }
    proc level {name when} {
        upvar #0 wave wave time time half half
        return [expr {[sampling::value_at $time $wave($name) $when] > $half}]
    }

    # retime_ff: each bit is taken at the rising edge in the middle of its 2 ns slot
    set delays {}
    set k 0
    foreach bit $pattern {
        set rise [sampling::crossing $time $wave(tap2) $half rise [expr {($k + 1.25) * $period}]]
        check {[level retimed [expr {$rise + 0.8e-9}]] == $bit} "retime_ff bit $k"
        set before [level retimed [expr {$rise - 20e-12}]]
        if {$before != $bit} {
            set output [sampling::crossing $time $wave(retimed) $half [expr {$bit ? "rise" : "fall"}] $rise]
            lappend delays [expr {($output - $rise) * 1e12}]
        }
        incr k
    }
    set clockToQ [sampling::worst $delays]

    # div2: low through reset, toggling on every tap2b rise after release
    set rises [sampling::crossings $time $wave(tap2b) $half rise]
    foreach {assert release} [list 0 $releaseFirst $assertAgain $releaseAgain] {
        set settled [expr {$assert == 0 ? 0.5e-9 : [sampling::crossing $time $wave(rst) $half rise $assert] + 0.5e-9}]
        set resetFall [sampling::crossing $time $wave(rst) $half fall $release]
        set firstEdge [lindex [lmap rise $rises {expr {$rise > $resetFall ? $rise : [continue]}}] 0]
        set moves [lmap when [sampling::crossings $time $wave(rclk) $half both $settled] {
            expr {$when < $firstEdge ? $when : [continue]}
        }]
        check {[llength $moves] == 0} "div2 rclk moved before the first edge after reset release at [format %.3g $resetFall]"
    }
    set toggles 0
    set expected 0
    foreach rise $rises {
        if {$rise + 1e-9 > [lindex $time end]} {
            break
        }
        if {$rise < $releaseFirst + 0.1e-9 || ($rise > $assertAgain && $rise < $releaseAgain + 0.1e-9)} {
            check {[level rclk [expr {$rise + 0.9e-9}]] == 0} "div2 q not low in reset at [format %.3g $rise]"
            set expected 0
            continue
        }
        set expected [expr {1 - $expected}]
        check {[level rclk [expr {$rise + 0.9e-9}]] == $expected} "div2 q at [format %.3g $rise]"
        check {[level rclkb [expr {$rise + 0.9e-9}]] != $expected} "div2 qb at [format %.3g $rise]"
        incr toggles
    }
    check {$toggles > 10} "div2 toggled $toggles times"

    # deser2: q0 takes d at an rclk rise and q1 at the fall after it, and the logic reads both at the
    # next rise, before their clock-to-q
    set falls [sampling::crossings $time $wave(rclk) $half fall]
    set rclkRises [sampling::crossings $time $wave(rclk) $half rise]
    set checked 0
    foreach rise [lrange $rclkRises 0 end-1] next [lrange $rclkRises 1 end] {
        set between [lmap fall $falls {expr {$fall > $rise && $fall < $next ? $fall : [continue]}}]
        if {[llength $between] != 1} {
            continue
        }
        set sampleEarly [level retimed $rise]
        set sampleLate [level retimed [lindex $between 0]]
        check {[level q0 $next] == $sampleEarly} "deser2 q0 at [format %.3g $next]"
        check {[level q1 $next] == $sampleLate} "deser2 q1 at [format %.3g $next]"
        incr checked
    }
    check {$checked >= 5} "deser2 checked $checked edges"

    # SETUP AND HOLD DECK
    # Each copy of retime_ff sees its own data edge at a different distance from one clock edge.
    set clockEdge 3.0e-9
    set setupOffsets {}
    for {set offset -150e-12} {$offset <= 150e-12} {set offset [expr {$offset + 25e-12}]} {
        lappend setupOffsets $offset
    }
    set holdOffsets {}
    for {set offset -150e-12} {$offset <= 100e-12} {set offset [expr {$offset + 25e-12}]} {
        lappend holdOffsets $offset
    }
    set copies {}
    foreach offset $setupOffsets {
        foreach new {1 0} {
            lappend copies [list setup $new [expr {$clockEdge - $offset}]]
        }
    }
    foreach offset $holdOffsets {
        foreach new {1 0} {
            lappend copies [list hold $new [expr {$clockEdge + $offset}]]
        }
    }
    set body "vclock clock_source 0 pwl ([clock_source 1.0e-9 2])
xclock1 clock_source clock1 vdd 0 bench_inv wn=3 wp=6
xclock2 clock1 clk vdd 0 bench_inv wn=12 wp=24"
    set vectors "v(clk)"
    set index 0
    foreach copy $copies {
        lassign $copy kind new change
        append body "\nvd$index ds$index 0 pwl ([steps $new [list $change]])"
        append body "\nxd$index ds$index d$index vdd 0 bench_inv wn=0.5 wp=1"
        append body "\nxf$index d$index clk q$index vdd 0 retime_ff"
        append body "\nxl$index q$index l$index vdd 0 bench_inv wn=0.5 wp=1"
        append vectors " v(d$index) v(q$index)"
        incr index
    }
    set deck [file join $rundir window.spice]
    set data [file join $rundir window.dat]
    write_deck $deck "retime_ff setup and hold testbench" $body "$data $vectors" 4.2e-9
    sampling::simulate $deck $data
    set waves [sampling::read_wrdata $data]
    set time [dict get $waves time]
    set clk [dict get $waves clk]
    set clockRise [sampling::crossing $time $clk $half rise 2.5e-9]

    set index 0
    set results {setup {} hold {}}
    foreach copy $copies {
        lassign $copy kind new change
        set d [dict get $waves d$index]
        set q [dict get $waves q$index]
        set dataEdge [sampling::crossing $time $d $half [expr {$new ? "rise" : "fall"}] 1.8e-9]
        set outputs [sampling::crossings $time $q $half both [expr {$clockRise - 0.2e-9}]]
        if {$kind eq "setup"} {
            set delay [expr {[llength $outputs] == 1 ? [lindex $outputs 0] - $clockRise : 1.0}]
            dict lappend results setup [list $new [expr {$clockRise - $dataEdge}] $delay]
        } else {
            dict lappend results hold [list $new [expr {$dataEdge - $clockRise}] [expr {[llength $outputs] == 0}]]
        }
        incr index
    }

    # Setup passes while clock-to-q stays within 10 % of its value with a long setup; hold
    # passes while q keeps the old value.
    set setupTimes {}
    set holdTimes {}
    foreach new {1 0} {
        set rows [lsearch -all -inline -index 0 [dict get $results setup] $new]
        set nominal [lindex [lsort -real -index 1 $rows] end 2]
        set offsets {}
        set passes {}
        foreach row $rows {
            lappend offsets [lindex $row 1]
            lappend passes [expr {[lindex $row 2] <= 1.1 * $nominal}]
        }
        lappend setupTimes [sampling::pass_boundary $offsets $passes]
        set rows [lsearch -all -inline -index 0 [dict get $results hold] $new]
        set offsets {}
        set passes {}
        foreach row $rows {
            lappend offsets [lindex $row 1]
            lappend passes [lindex $row 2]
        }
        lappend holdTimes [sampling::pass_boundary $offsets $passes]
    }
    set setup [expr {[sampling::worst $setupTimes] * 1e12}]
    set hold [expr {[sampling::worst $holdTimes] * 1e12}]

    # CHAIN DECK
    # The lane's samplers, tap loads, retiming flops, divider and deserialisers are copied from
    # analog/lane.spice and clocked by three tap buffers. Each sampler gets its own 10 mV input, so
    # the six samples of a strobe cycle carry six successive bits of one PRBS7 stream.
    set common [ctle::common_mode $header $cells [file join $rundir ctle] $vdd [lindex $argv 3]]
    set channel [open $lane r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -exact $lines "* SAMPLERS"]
    set last [lsearch -regexp $lines {^\.ends}]
    if {$first < 0 || $last < $first} {
        error "no SAMPLERS section in $lane"
    }
    set backEnd [lsearch -all -inline -regexp $lines {^cwtap}]
    set samplerTaps [dict create]
    set flops [dict create]
    set words [dict create]
    foreach line [lrange $lines $first [expr {$last - 1}]] {
        if {[regexp {^(x\S+) \S+ \S+ (\S+) (\S+) (\S+) (\S+ \S+ sampler)$} $line -> name tap q qb rest]} {
            dict set samplerTaps $q $tap
            set line "$name in_$q inb_$q $tap $q $qb $rest"
        } elseif {[regexp {^x(\S+) (\S+) (\S+) (\S+) \S+ \S+ retime_ff$} $line -> name d tap q]} {
            dict set flops $name [list $d $tap $q]
        } elseif {[regexp {^x\S+ (\S+) rclk s(\d+) s(\d+) \S+ \S+ deser2$} $line -> d early late]} {
            dict set words $early [list $d 0]
            dict set words $late [list $d 1]
        }
        lappend backEnd $line
    }

    # Sample k of a strobe cycle is bit 6c + k of the stream, in the order of the logic's samples port.
    set sampleNames {r0 r1 r2 f0 f1 f2}
    if {[lsort [dict keys $samplerTaps]] ne [lsort $sampleNames] || [dict size $flops] == 0
            || [lsort -integer [dict keys $words]] ne {0 1 2 3 4 5 6 7 8 9 10 11}} {
        error "$lane: expected samplers r0 to f2, retime_ff flops and deser2 outputs s0 to s11"
    }
    set offsets [dict create]
    foreach name $sampleNames {
        if {![regexp {^tap([0-2])(b?)$} [dict get $samplerTaps $name] -> k falling]} {
            error "sampler $name is clocked by [dict get $samplerTaps $name], not a sampler tap"
        }
        dict set offsets $name [expr {$k * $period / 6 + ($falling eq "b" ? $period / 2 : 0)}]
    }

    set cycles 24
    set start 3e-9
    set stream {}
    set state 0x7f
    for {set i 0} {$i < 6 * $cycles} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend stream $bit
    }
    set release [expr {$start + 3.05 * $period}]
    set chainStop [expr {$start + $cycles * $period + 1e-9}]

    set body "vvss vss 0 0
vsamp vdd_samp 0 {vdd}
vstrobe vdd_strobe 0 {vdd}
vdig vdd_dig 0 {vdd}

* TAP BUFFERS, EACH FROM A SEGMENT STAND-IN
"
    foreach k {0 1 2} {
        append body "vline$k line${k}_source 0 pwl ([clock_source [expr {$start + $k * $period / 6}] [expr {$cycles + 1}]])
xline${k}a line${k}_source line${k}_mid vdd 0 bench_inv wn=0.5 wp=1
xline${k}b line${k}_mid line$k vdd 0 bench_inv wn=1 wp=2
xbuf$k line$k tap$k tap${k}b vdd_strobe vss dly_tapbuf
"
    }
    append body "
* RESET, RELEASED WHILE TAP2B IS HIGH
vreset reset_source 0 pwl ([steps 0 [list $release]])
xreset reset_source rst vdd 0 bench_inv wn=0.5 wp=1

* SAMPLER INPUTS THROUGH THE CTLE LOAD RESISTANCE
"
    # Each input changes 0.6 ns before its sampler's edge, in the precharge phase.
    set index 0
    foreach name $sampleNames {
        set positive [list 0 [expr {$common - 0.005}]]
        set negative [list 0 [expr {$common + 0.005}]]
        set previous 0
        for {set c 0} {$c < $cycles} {incr c} {
            set bit [lindex $stream [expr {6 * $c + $index}]]
            if {$bit != $previous} {
                set change [expr {$start + [dict get $offsets $name] + $c * $period - 0.6e-9}]
                set sign [expr {$bit ? 1 : -1}]
                lappend positive $change [expr {$common - $sign * 0.005}] [expr {$change + $edge}] [expr {$common + $sign * 0.005}]
                lappend negative $change [expr {$common + $sign * 0.005}] [expr {$change + $edge}] [expr {$common - $sign * 0.005}]
            }
            set previous $bit
        }
        append body "vin_$name in_${name}_source 0 pwl ([join $positive { }])
vinb_$name inb_${name}_source 0 pwl ([join $negative { }])
xrin_$name in_${name}_source in_$name 0 sky130_fd_pr__res_high_po w=1 l=2
xrinb_$name inb_${name}_source inb_$name 0 sky130_fd_pr__res_high_po w=1 l=2
"
        incr index
    }
    append body "
* LANE SAMPLERS TO DESERIALISERS
[join $backEnd \n]"

    set chainNodes [concat {tap0 tap0b tap1 tap1b tap2 tap2b rst rclk} $sampleNames \
        [lmap {name flop} $flops {lindex $flop 2}] [lmap k [dict keys $words] {string cat s $k}]]
    set chainNodes [lsort -unique $chainNodes]
    set deck [file join $rundir chain.spice]
    set data [file join $rundir chain.dat]
    write_deck $deck "retiming chain testbench" $body "$data [join [lmap node $chainNodes {string cat v( $node )}]]" $chainStop
    sampling::simulate $deck $data
    set waves [sampling::read_wrdata $data]
    set time [dict get $waves time]
    foreach node $chainNodes {
        set wave($node) [dict get $waves $node]
    }

    # Sampler decisions, read just before the next edge of their tap, and clock-to-q on each change
    set decisionErrors 0
    set samplerDelays {}
    set index 0
    foreach name $sampleNames {
        set tap [dict get $samplerTaps $name]
        set previous 0
        for {set c 1} {$c < $cycles - 1} {incr c} {
            set nominal [expr {$start + [dict get $offsets $name] + $c * $period}]
            set rise [sampling::crossing $time $wave($tap) $half rise [expr {$nominal - 0.3e-9}]]
            set next [sampling::crossing $time $wave($tap) $half rise [expr {$rise + $period / 2}]]
            set bit [lindex $stream [expr {6 * $c + $index}]]
            if {[level $name [expr {$next - 20e-12}]] != $bit} {
                incr decisionErrors
                puts stderr "sampler $name decided wrong in cycle $c"
            }
            if {$bit != [lindex $stream [expr {6 * ($c - 1) + $index}]]} {
                set output [sampling::crossing $time $wave($name) $half [expr {$bit ? "rise" : "fall"}] $rise]
                lappend samplerDelays [expr {($output - $rise) * 1e12}]
            }
        }
        incr index
    }
    set samplerClockToQ [sampling::worst $samplerDelays]

    # Every flop: time from each data edge to the next rising clock edge, less the flop's setup time,
    # and from the last rising clock edge, less its hold time
    set from [expr {$release + $period}]
    set setupMargins [dict create]
    set holdMargins [dict create]
    dict for {name flop} $flops {
        lassign $flop d tap q
        set clockEdges [sampling::crossings $time $wave($tap) $half rise $from]
        set setupLeast Inf
        set holdLeast Inf
        foreach dataEdge [sampling::crossings $time $wave($d) $half both $from] {
            set last [lsearch -bisect -real $clockEdges $dataEdge]
            if {$last < 0 || $last + 1 >= [llength $clockEdges]} {
                continue
            }
            set setupLeast [expr {min($setupLeast, [lindex $clockEdges [expr {$last + 1}]] - $dataEdge)}]
            set holdLeast [expr {min($holdLeast, $dataEdge - [lindex $clockEdges $last])}]
        }
        if {$setupLeast == Inf} {
            error "no data edge at flop $name"
        }
        dict set setupMargins $name [expr {$setupLeast * 1e12 - $setup}]
        dict set holdMargins $name [expr {$holdLeast * 1e12 - $hold}]
    }

    # Retimed samples after each tap2 rising edge, against the samples of the strobe cycle that many
    # cycles earlier. All six must agree on one latency.
    set tap2Edges {}
    for {set m 0} {$m < $cycles} {incr m} {
        set nominal [expr {$start + $period / 3 + $m * $period}]
        if {$nominal > $release} {
            lappend tap2Edges $m [sampling::crossing $time $wave(tap2) $half rise [expr {$nominal - 0.3e-9}]]
        }
    }
    set best {}
    for {set lag 1} {$lag <= 4} {incr lag} {
        set misses 0
        foreach k {0 1 2 3 4 5} {
            set node [lindex [dict get $words $k] 0]
            foreach {m rise} $tap2Edges {
                set c [expr {$m - $lag}]
                if {$c >= 1 && $rise + $period / 2 < [lindex $time end]} {
                    incr misses [expr {[level $node [expr {$rise + $period / 2}]] != [lindex $stream [expr {6 * $c + $k}]]}]
                }
            }
        }
        if {$best eq {} || $misses < [lindex $best 1]} {
            set best [list $lag $misses]
        }
    }
    lassign $best latency orderErrors

    # Deserialised words as the logic takes them at each rclk rise: s0 to s5 from the earlier strobe
    # cycle, s6 to s11 from the later, in sample order
    set rclkRises [sampling::crossings $time $wave(rclk) $half rise $from]
    set best {}
    for {set shift -4} {$shift <= 8} {incr shift} {
        set misses 0
        set compared 0
        set j 0
        foreach rise $rclkRises {
            set c [expr {2 * $j + $shift}]
            if {$c >= 1 && 6 * ($c + 2) <= [llength $stream]} {
                for {set k 0} {$k < 12} {incr k} {
                    incr misses [expr {[level s$k $rise] != [lindex $stream [expr {6 * $c + $k}]]}]
                }
                incr compared
            }
            incr j
        }
        if {$compared >= 4 && ($best eq {} || $misses < [lindex $best 1])} {
            set best [list $shift $misses]
        }
    }
    if {$best eq {}} {
        error "fewer than four deserialised words"
    }
    set wordErrors [lindex $best 1]

    # Retimed outputs to both rclk edges
    set rclkEdges [sampling::crossings $time $wave(rclk) $half both $from]
    set toRclk Inf
    set fromRclk Inf
    foreach k {0 1 2 3 4 5} {
        foreach dataEdge [sampling::crossings $time $wave([lindex [dict get $words $k] 0]) $half both $from] {
            set last [lsearch -bisect -real $rclkEdges $dataEdge]
            if {$last < 0 || $last + 1 >= [llength $rclkEdges]} {
                continue
            }
            set toRclk [expr {min($toRclk, [lindex $rclkEdges [expr {$last + 1}]] - $dataEdge)}]
            set fromRclk [expr {min($fromRclk, $dataEdge - [lindex $rclkEdges $last])}]
        }
    }
    if {$toRclk == Inf} {
        error "no retimed output edge between rclk edges"
    }
    set toRclk [expr {$toRclk * 1e12}]
    set fromRclk [expr {$fromRclk * 1e12}]
} message]} {
    puts stderr "backend bench failed: $message"
    exit 1
}

# REPORT
puts [format "common_mode_mv = %.1f" [expr {$common * 1e3}]]
puts [format "ff_clk_to_q_ps = %.1f" $clockToQ]
puts [format "ff_setup_ps = %.1f" $setup]
puts [format "ff_hold_ps = %.1f" $hold]
puts [format "sampler_clk_to_q_ps = %.1f" $samplerClockToQ]
foreach flop [lsort [dict keys $setupMargins]] {
    puts [format "setup_margin_%s_ps = %.1f" $flop [dict get $setupMargins $flop]]
}
foreach flop [lsort [dict keys $holdMargins]] {
    puts [format "hold_margin_%s_ps = %.1f" $flop [dict get $holdMargins $flop]]
}
puts [format "setup_margin_ps = %.1f" [sampling::worst [dict values $setupMargins] min]]
puts [format "hold_margin_ps = %.1f" [sampling::worst [dict values $holdMargins] min]]
puts [format "retime_to_rclk_ps = %.1f" $toRclk]
puts [format "rclk_to_retime_ps = %.1f" $fromRclk]
puts "retime_cycles = $latency"
puts "decision_errors = $decisionErrors"
puts "order_errors = $orderErrors"
puts "word_errors = $wordErrors"
puts "logic_errors = $logicErrors"
exit [expr {$logicErrors + $decisionErrors + $orderErrors + $wordErrors > 0}]
