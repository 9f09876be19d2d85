namespace eval arbiters {}

source [file join [file dirname [file normalize [info script]]] waves.tcl]

proc arbiters::first_after {times t limit what} {
    foreach x $times {
        if {$x > $t} {
            if {$x - $t > $limit} {
                error "$what: no edge within [format %.4g $limit] s after [format %.6g $t] s"
            }
            return $x
        }
    }
    error "$what: no edge after [format %.6g $t] s"
}

proc arbiters::last_before {times t limit what} {
    set found ""
    foreach x $times {
        if {$x >= $t} break
        set found $x
    }
    if {$found eq "" || $t - $found > $limit} {
        error "$what: no edge within [format %.4g $limit] s before [format %.6g $t] s"
    }
    return $found
}

proc arbiters::nearest {times t limit what} {
    set best ""
    foreach x $times {
        if {$best eq "" || abs($x - $t) < abs($best - $t)} {
            set best $x
        }
    }
    if {$best eq "" || abs($best - $t) > $limit} {
        error "$what: no edge within [format %.4g $limit] s of [format %.6g $t] s"
    }
    return $best
}

# CYCLES
# One dict a strobe cycle whose clk rise lies in the window, in seconds:
#   high low          clk high and low time
#   delay             pad crossing (dqs_t above dqs_c) to clk rise
#   clkb_rise_skew    clkb rise after clk fall, the lock arbiter's reference edge
#   clkb_fall_skew    clkb fall after the next clk rise, the duty arbiter's reference edge
#   tap3 reference    tap3 after clk rise, reference after clkb rise
#   tap3b referenceb  tap3b after clk fall, referenceb after clkb fall
#   lock_margin       reference rise less tap3 rise, positive when tap3 is early
#   duty_margin       tap3b rise less referenceb rise, positive when the high time is long
# The columns are time, dqs_t, dqs_c, clk, clkb, tap3, reference, tap3b and referenceb.
proc arbiters::cycles {table vdd period start stop} {
    foreach name {time dqs_t dqs_c clk clkb tap3 reference tap3b referenceb} {
        if {![dict exists $table $name]} {
            error "the waveform has no $name"
        }
    }
    set times [dict get $table time]
    set middle [expr {$vdd / 2.0}]
    set input {}
    foreach t [dict get $table dqs_t] c [dict get $table dqs_c] {
        lappend input [expr {$t - $c}]
    }
    set input_rises [waves::crossings $times $input 0.0 rise]
    foreach name {clk clkb tap3 reference tap3b referenceb} {
        set rises($name) [waves::crossings $times [dict get $table $name] $middle rise]
        set falls($name) [waves::crossings $times [dict get $table $name] $middle fall]
    }

    set half [expr {$period / 2.0}]
    set result {}
    foreach rise $rises(clk) {
        if {$rise < $start || $rise >= $stop} continue
        set fall [first_after $falls(clk) $rise $period "clk fall"]
        set next [first_after $rises(clk) $fall $period "clk rise"]
        set clkb_rise [nearest $rises(clkb) $fall $half "clkb rise"]
        set clkb_fall [nearest $falls(clkb) $next $half "clkb fall"]
        set tap3 [first_after $rises(tap3) $rise $period "tap3 rise"]
        set reference [first_after $rises(reference) $clkb_rise $period "reference rise"]
        set tap3b [first_after $rises(tap3b) $fall $period "tap3b rise"]
        set referenceb [first_after $rises(referenceb) $clkb_fall $period "referenceb rise"]
        lappend result [dict create \
            rise $rise high [expr {$fall - $rise}] low [expr {$next - $fall}] \
            delay [expr {$rise - [last_before $input_rises $rise $half "pad crossing"]}] \
            clkb_rise_skew [expr {$clkb_rise - $fall}] clkb_fall_skew [expr {$clkb_fall - $next}] \
            tap3 [expr {$tap3 - $rise}] reference [expr {$reference - $clkb_rise}] \
            tap3b [expr {$tap3b - $fall}] referenceb [expr {$referenceb - $clkb_fall}] \
            lock_margin [expr {$reference - $tap3}] duty_margin [expr {$tap3b - $referenceb}]]
    }
    if {[llength $result] == 0} {
        error "no whole strobe cycle rises between [format %.4g $start] and [format %.4g $stop] s"
    }
    return $result
}

# Mean of one key over the cycles.
proc arbiters::mean {cycles key} {
    if {[llength $cycles] == 0} {
        error "no cycles to average $key over"
    }
    set sum 0.0
    foreach cycle $cycles {
        set sum [expr {$sum + [dict get $cycle $key]}]
    }
    return [expr {$sum / [llength $cycles]}]
}

# Cycles that rise inside a window.
proc arbiters::within {cycles start stop} {
    set kept {}
    foreach cycle $cycles {
        set t [dict get $cycle rise]
        if {$t >= $start && $t < $stop} {
            lappend kept $cycle
        }
    }
    return $kept
}

# DUTY STEP
# High time change a duty code, from cycles at two codes that alternate while the high time still drifts
# after the preamble. The fit takes a quadratic drift in the cycle number out, which a plain difference
# of the two codes' means would keep. numbers, highs and codes are lists of equal length; returns seconds.
proc arbiters::duty_step {numbers highs codes} {
    if {[llength $numbers] != [llength $highs] || [llength $numbers] != [llength $codes]} {
        error "duty step: the lists differ in length"
    }
    if {[llength [lsort -unique $codes]] != 2 || [llength $numbers] < 6} {
        error "duty step: needs six cycles or more at exactly two codes"
    }
    set centre [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
    set rows {}
    foreach number $numbers code $codes {
        set x [expr {$number - $centre}]
        lappend rows [list 1.0 $x [expr {$x * $x}] [expr {double($code)}]]
    }
    # normal equations, solved by elimination with partial pivoting
    set size 4
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows high $highs {
                set right [expr {$j == $size ? $high : [lindex $row $j]}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            set matrix($i,$j) $sum
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            if {abs($matrix($k,$i)) > abs($matrix($pivot,$i))} { set pivot $k }
        }
        if {abs($matrix($pivot,$i)) < 1e-30} {
            error "duty step: the codes cannot be told apart from the drift"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($i,$j)
            set matrix($i,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set k 0} {$k < $size} {incr k} {
            if {$k == $i} continue
            set factor [expr {$matrix($k,$i) / $matrix($i,$i)}]
            for {set j $i} {$j <= $size} {incr j} {
                set matrix($k,$j) [expr {$matrix($k,$j) - $factor * $matrix($i,$j)}]
            }
        }
    }
    # the code coefficient is the high time a code; a higher code shortens it
    return [expr {-$matrix(3,$size) / $matrix(3,3)}]
}

# FIGURES
# Model terms in ps from the cycles of the settled window at duty code 16. segment is the delay line's
# segment at the run's code and step the duty step, both in seconds. Each arbiter's offset is what its
# two inputs add to three segments beyond the clk and clkb edges that start them.
proc arbiters::figures {settled segment step ui} {
    if {[llength $settled] < 2} {
        error "fewer than two settled cycles"
    }
    set ps {apply {{seconds} {expr {$seconds * 1e12}}}}
    set three [expr {3 * $segment}]
    set high [mean $settled high]
    dict set figures strobe_duty_error_ps [{*}$ps [expr {$high - $ui}]]
    dict set figures duty_step_ps [{*}$ps $step]
    dict set figures delay_ps [{*}$ps [mean $settled delay]]
    dict set figures clkb_skew_ps [{*}$ps [mean $settled clkb_rise_skew]]
    dict set figures clkb_fall_skew_ps [{*}$ps [mean $settled clkb_fall_skew]]
    dict set figures lock_offset_ps [{*}$ps [expr {[mean $settled tap3] - [mean $settled reference] - $three}]]
    dict set figures duty_offset_ps [{*}$ps [expr {[mean $settled tap3b] - [mean $settled referenceb] - $three}]]
    dict set figures lock_margin_ps [{*}$ps [mean $settled lock_margin]]
    dict set figures duty_margin_ps [{*}$ps [mean $settled duty_margin]]
    dict set figures high_low_ps [{*}$ps [expr {$high - [mean $settled low]}]]
    return $figures
}
