# Gain, peaking and operating-point figures from ngspice AC and op data.
source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval ctle {
    variable benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
}

# READ WRDATA
# Reads a file written by ngspice wrdata with wr_singlescale and wr_vecnames set. A complex
# vector takes two columns under the same name, real part first. Returns a dict from column
# name to a list of values, or to a list of {real imaginary} pairs for a complex vector.
proc ctle::read_wrdata {path} {
    lassign [waves::rows $path] names rows
    set count [llength $names]

    set columns [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        set complex [expr {$i + 1 < $count && [lindex $names [expr {$i + 1}]] eq $name}]
        set values {}
        foreach row $rows {
            if {$complex} {
                lappend values [lrange $row $i [expr {$i + 1}]]
            } else {
                lappend values [lindex $row $i]
            }
        }
        dict set columns $name $values
        if {$complex} {
            incr i
        }
    }
    return $columns
}

# Magnitudes in dB of a list of {real imaginary} pairs.
proc ctle::decibels {pairs} {
    set result {}
    foreach pair $pairs {
        lassign $pair re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "zero gain in the sweep"
        }
        lappend result [expr {20 * log10($magnitude)}]
    }
    return $result
}

# GAIN AT ONE FREQUENCY
# Interpolates the gain in dB linearly against log frequency. The frequency must lie inside
# the sweep, and the sweep must rise strictly.
proc ctle::gain_at {frequencies gains frequency} {
    check_sweep $frequencies $gains
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "frequency $frequency is outside the sweep"
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set upper [lindex $frequencies $i]
        if {$upper >= $frequency} {
            set lower [lindex $frequencies [expr {$i - 1}]]
            set fraction [expr {log($frequency / $lower) / log($upper / $lower)}]
            set below [lindex $gains [expr {$i - 1}]]
            return [expr {$below + $fraction * ([lindex $gains $i] - $below)}]
        }
    }
}

# PEAK
# Returns {frequency gain} of the largest gain in dB, refined by a parabola through the
# largest point and its neighbours in log frequency. A maximum at either end of the sweep
# is an error, because the response has no peak inside it.
proc ctle::peak {frequencies gains} {
    check_sweep $frequencies $gains
    set best 0
    for {set i 1} {$i < [llength $gains]} {incr i} {
        if {[lindex $gains $i] > [lindex $gains $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $gains] - 1} {
        error "no gain peak inside the sweep"
    }
    set x0 [expr {log10([lindex $frequencies [expr {$best - 1}]])}]
    set x1 [expr {log10([lindex $frequencies $best])}]
    set x2 [expr {log10([lindex $frequencies [expr {$best + 1}]])}]
    set y0 [lindex $gains [expr {$best - 1}]]
    set y1 [lindex $gains $best]
    set y2 [lindex $gains [expr {$best + 1}]]

    # Vertex of the parabola through three points, which need not be evenly spaced.
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d12 - $d01) / ($x2 - $x0)}]
    set x [expr {($x0 + $x1) / 2.0 - $d01 / (2.0 * $curvature)}]
    set y [expr {$y0 + ($x - $x0) * ($d01 + $curvature * ($x - $x1))}]
    return [list [expr {10 ** $x}] $y]
}

# Real part of the first point, whose sign is the polarity of the stage at low frequency.
proc ctle::low_frequency_sign {pairs} {
    if {[llength $pairs] == 0} {
        error "empty sweep"
    }
    set re [lindex $pairs 0 0]
    if {$re == 0} {
        error "no low-frequency gain"
    }
    return [expr {$re > 0 ? 1 : -1}]
}

proc ctle::check_sweep {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 3} {
        error "frequency and gain lists must be equal and hold three points or more"
    }
    set previous 0
    foreach frequency $frequencies gain $gains {
        if {![string is double -strict $frequency] || ![string is double -strict $gain]} {
            error "non-numeric point in the sweep"
        }
        if {$frequency <= $previous} {
            error "frequencies must be positive and rise strictly"
        }
        set previous $frequency
    }
}

# SIMULATOR
# Runs one deck in batch mode. The data files are removed first, since ngspice can stop early
# and leave an old file behind, and each one must then exist.
proc ctle::simulate {deck log datafiles} {
    foreach path $datafiles {
        file delete -force $path
    }
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR)[^\n]*|simulation\(s\) aborted|Timestep too small} $text found]} {
        error "ngspice reported '$found' in $log"
    }
    foreach path $datafiles {
        if {![file exists $path]} {
            error "ngspice wrote no $path"
        }
    }
}

# PRINTED FIGURES
# Reads one "name = number" line of a bench's output. A missing, repeated or non-numeric
# figure is an error.
proc ctle::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one $name figure, found [llength $values]"
    }
    set value [lindex $values 0]
    if {![waves::number $value]} {
        error "non-numeric $name figure '$value'"
    }
    return $value
}

# COMMON MODE OF THE SAMPLER INPUT
# A level given in mV must lie between the rails. Without one, the ctle bench runs at the same
# header and cells and its out_cm_mv is taken. Returns volts.
proc ctle::common_mode {header cells rundir vdd {given {}}} {
    variable benches
    if {$given ne {}} {
        set millivolts $given
    } else {
        set bench [file join $benches ctle.tcl]
        if {[catch {exec tclsh $bench $header $cells $rundir 2>@1} text]} {
            error "ctle bench failed: $text"
        }
        set millivolts [figure $text out_cm_mv]
    }
    if {![waves::number $millivolts]} {
        error "common mode '$millivolts' is not a number of mV"
    }
    if {$millivolts <= 0 || $millivolts >= $vdd * 1e3} {
        error "common mode $millivolts mV lies outside the supply"
    }
    return [expr {$millivolts / 1e3}]
}

# LARGE-SIGNAL GAIN
# Output change over input change between two named levels of dicts from level name to volts.
proc ctle::large_gain {inputs outputs from to} {
    foreach name [list $from $to] {
        foreach table {inputs outputs} {
            if {![dict exists [set $table] $name] || ![waves::number [dict get [set $table] $name]]} {
                error "no $table value at level $name"
            }
        }
    }
    set span [expr {[dict get $inputs $to] - [dict get $inputs $from]}]
    if {abs($span) < 1e-3} {
        error "levels $from and $to lie less than 1 mV apart"
    }
    return [expr {([dict get $outputs $to] - [dict get $outputs $from]) / $span}]
}

# Least value of the named columns over every level of a dict from level to column to value.
proc ctle::least {points columns} {
    set values {}
    dict for {level row} $points {
        foreach column $columns {
            if {![dict exists $row $column] || ![waves::number [dict get $row $column]]} {
                error "no $column at level $level"
            }
            lappend values [dict get $row $column]
        }
    }
    if {[llength $values] == 0} {
        error "no levels"
    }
    return [tcl::mathfunc::min {*}$values]
}

# STEP RESPONSE
# A disturbance applied at start moves the level at once, and the loop pulls it back towards a
# final level, the mean of the last 2 ns before stop. Returns jump (largest deviation from the
# level before start), final, overshoot (the farthest swing past final, in % of jump - final) and
# settle (time from start until the deviation stays within 10 % of jump - final around final).
proc ctle::step_settling {times values start stop} {
    if {$start - 2e-9 < [lindex $times 0] || $stop > [lindex $times end] || $stop - $start < 4e-9} {
        error "step window lies outside the waveform or is too short"
    }
    set before [waves::average $times $values [expr {$start - 2e-9}] $start]
    set final [expr {[waves::average $times $values [expr {$stop - 2e-9}] $stop] - $before}]
    set jump 0.0
    set peakTime $start
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {abs($value - $before) > abs($jump)} {
            set jump [expr {$value - $before}]
            set peakTime $time
        }
    }
    set span [expr {$jump - $final}]
    if {abs($span) < 1e-6} {
        error "the step moved the level by less than 1 uV"
    }
    set past 0.0
    set settle 0.0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        set deviation [expr {$value - $before - $final}]
        if {$time > $peakTime} {
            set past [expr {max($past, -$deviation / $span)}]
        }
        if {abs($deviation) > 0.1 * abs($span)} {
            set settle [expr {$time - $start}]
        }
    }
    return [dict create jump $jump final $final overshoot [expr {100 * $past}] settle $settle]
}

# Largest distance from the mean over the reference window, between from and to.
proc ctle::largest_excursion {times values referenceFrom referenceTo from to} {
    set reference [waves::average $times $values $referenceFrom $referenceTo]
    set largest 0.0
    set seen 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set largest [expr {max($largest, abs($value - $reference))}]
            incr seen
        }
    }
    if {$seen < 2} {
        error "no samples between $from and $to"
    }
    return $largest
}

# MISMATCH RUNS
# A header that leaves mismatch off would give every seed the same zero offset, so it is refused.
proc ctle::require_mismatch {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $text]} {
        error "$header does not switch mismatch on"
    }
    if {[llength [regexp -all -inline -line {^\s*\.option\s+seed\s*=\s*\d+\s*$} $text]] != 1} {
        error "$header does not set exactly one seed"
    }
}

# Output offset outp - outn from an operating point, and the DC gain from a one-point AC sweep
# taken at the same code. Returns {offset gain} in volts and V/V.
proc ctle::offset_point {point sweep} {
    foreach name {v(outp) v(outn)} {
        if {![dict exists $point $name] || [llength [dict get $point $name]] != 1} {
            error "no single $name in the operating point"
        }
    }
    if {![dict exists $sweep gain] || [llength [dict get $sweep gain]] != 1} {
        error "no single gain point in the AC data"
    }
    lassign [lindex [dict get $sweep gain] 0] re im
    if {$im eq {}} {
        error "the AC gain is not complex"
    }
    if {$re <= 0} {
        error "outp - outn falls as inp rises"
    }
    return [list [expr {[dict get $point v(outp)] - [dict get $point v(outn)]}] [expr {hypot($re, $im)}]]
}

# Mean and sample standard deviation of a list of numbers. Returns {mean sigma}.
proc ctle::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two values or more"
    }
    foreach value $values {
        if {![waves::number $value]} {
            error "non-numeric value '$value'"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ([llength $values] - 1))}]]
}

# The corner's header text with mismatch switched on and one seed.
proc ctle::seeded_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a positive whole number"
    }
    if {[regsub -all -line {^\s*\.param\s+MC_MM_SWITCH\s*=.*$} $text {.param MC_MM_SWITCH=1} text] == 0} {
        error "the header sets no MC_MM_SWITCH to turn mismatch on"
    }
    regsub -all -line {^\s*\.option\s+seed\s*=.*\n?} $text {} text
    return "[string trimright $text \n]\n.option seed=$seed\n"
}

# Code, mean and sigma of the code with the largest sigma, from a dict of code to {mean sigma}.
proc ctle::largest_sigma {spreads} {
    if {[dict size $spreads] == 0} {
        error "no codes"
    }
    set best {}
    dict for {code spread} $spreads {
        lassign $spread mean sigma
        if {![waves::number $mean] || ![waves::number $sigma]} {
            error "code $code has no numeric mean and sigma"
        }
        if {$best eq {} || $sigma > [lindex $best 2]} {
            set best [list $code $mean $sigma]
        }
    }
    return $best
}
