# Gain, peaking and operating-point figures from ngspice AC and op data.
source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval ctle {}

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
