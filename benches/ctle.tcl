#!/usr/bin/env tclsh
# usage: tclsh benches/ctle.tcl HEADER CELLS RUNDIR

set ::benchInverter [file join [file dirname [file normalize [info script]]] bench_inv.spice]
source [file join [file dirname [file normalize [info script]]] .. measure ctle.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure sampling.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/ctle.tcl HEADER CELLS RUNDIR"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] header cells rundir
file mkdir $rundir

if {[catch {sampling::header_vdd $header} vdd]} {
    puts stderr $vdd
    exit 2
}
set channel [open $cells r]
set text [read $channel]
close $channel
if {![regexp -line -nocase {^\.subckt\s+ctle\s} $text]} {
    puts stderr "no ctle subcircuit in $cells"
    exit 2
}
set samplers [regexp -line -nocase {^\.subckt\s+sampler\s} $text]

# STIMULUS
set common 0.3
set probe 500e6
set codes {0 1 2 3 4 5 6 7}
set top 7

# OUTPUT LOAD
# In the lane each tap and its complement clock one sampler each, so three samplers evaluate
# while the other three precharge at every instant. The operating point holds that mix.
if {$samplers} {
    set load "vclock clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
vclockb clockb_source 0 pulse({vdd} 0 0.5n 40p 40p 0.96n 2n)
xclock1 clock_source clock1 vdd 0 bench_inv wn=0.5 wp=1
xclock2 clock1 clock2 vdd 0 bench_inv wn=1.5 wp=3
xclock3 clock2 clk vdd 0 bench_inv wn=5 wp=10
xclockb1 clockb_source clockb1 vdd 0 bench_inv wn=0.5 wp=1
xclockb2 clockb1 clockb2 vdd 0 bench_inv wn=1.5 wp=3
xclockb3 clockb2 clkb vdd 0 bench_inv wn=5 wp=10"
    foreach k {0 1 2} {
        append load "\nxsampler$k outp outn clk q$k qb$k vdd 0 sampler"
    }
    foreach k {3 4 5} {
        append load "\nxsampler$k outp outn clkb q$k qb$k vdd 0 sampler"
    }
    set loadName "six samplers"
} else {
    set load "xgatep 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xgaten 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6"
    set loadName "six sampler input gates"
}

# DECK
set deck [file join $rundir ctle.spice]
set log [file join $rundir ctle.log]
set operating [file join $rundir operating.dat]
set datafiles [list $operating]
set analyses {}
foreach code $codes {
    foreach bit {0 1 2} {
        set level [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        append analyses "alter vcode$bit dc = $level\n"
    }
    set data [file join $rundir code$code.dat]
    lappend datafiles $data
    append analyses "ac dec 50 1k 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(vref))
wrdata $data gain
"
}

set out [open $deck w]
puts $out "* ctle testbench, $loadName
.include $header
.include $cells

.include $::benchInverter

* SUPPLIES
vbench vdd 0 {vdd}
vctle vdd_ctle 0 {vdd}

* DQ AND VREF THROUGH ABOUT 40 OHM
vdq dq_source 0 dc $common ac 1
vvref vref_source 0 dc $common
xrdq dq_source inp sky130_fd_pr__res_generic_po w=2 l=1.6
xrvref vref_source vref sky130_fd_pr__res_generic_po w=2 l=1.6

* CODE FROM LOGIC
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
xcode0 code0_source c0 vdd 0 bench_inv
xcode1 code1_source c1 vdd 0 bench_inv
xcode2 code2_source c2 vdd 0 bench_inv

* DEVICE UNDER TEST AND LOAD
xdut inp vref c0 c1 c2 outp outn vdd_ctle 0 ctle
cwoutp outp 0 20f $ estimated wire load, CTLE to six samplers
cwoutn outn 0 20f $ estimated wire load, CTLE to six samplers
$load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
${analyses}op
wrdata $operating v(outp) v(outn) v(inp) v(vref) i(vctle)
.endc
.end"
close $out

# RUN AND MEASURE
if {[catch {
    ctle::simulate $deck $log $datafiles

    set point [ctle::read_wrdata $operating]
    foreach name {v(outp) v(outn) i(vctle)} {
        if {![dict exists $point $name]} {
            error "no $name in the operating point"
        }
    }
    set outputCommon [expr {([dict get $point v(outp)] + [dict get $point v(outn)]) / 2}]
    set outputOffset [expr {[dict get $point v(outp)] - [dict get $point v(outn)]}]
    set power [expr {-[dict get $point i(vctle)] * $vdd}]

    set peaking [dict create]
    foreach code $codes {
        set sweep [ctle::read_wrdata [file join $rundir code$code.dat]]
        if {![dict exists $sweep frequency] || ![dict exists $sweep gain]} {
            error "sweep of code $code lacks frequency or gain"
        }
        set frequencies [dict get $sweep frequency]
        set pairs [dict get $sweep gain]
        if {[ctle::low_frequency_sign $pairs] < 0} {
            error "outp - outn falls as inp rises at code $code"
        }
        set gains [ctle::decibels $pairs]
        set low [ctle::gain_at $frequencies $gains 1e6]
        set high [ctle::gain_at $frequencies $gains $probe]
        dict set peaking $code [expr {$high - $low}]
        dict set lowGain $code $low
        # The input divider's DC path and its capacitors take over from each other near 50 kHz.
        dict set dividerStep $code [expr {$low - [ctle::gain_at $frequencies $gains 1e3]}]
        # A response with no peak still has its peaking figure, which the row then judges.
        if {$code == $top && [catch {ctle::peak $frequencies $gains} found]} {
            if {$found ne "no gain peak inside the sweep"} {
                error $found
            }
            set peakFrequency ""
        } elseif {$code == $top} {
            lassign $found peakFrequency peakGain
        }
    }
} message]} {
    puts stderr "ctle bench failed: $message"
    exit 1
}

# REPORT
puts [format "peaking_db = %.2f" [dict get $peaking $top]]
puts [format "dc_gain_db = %.2f" [dict get $lowGain $top]]
if {$peakFrequency eq ""} {
    puts "note: code $top has no gain peak inside the sweep"
} else {
    puts [format "peak_freq_mhz = %.0f" [expr {$peakFrequency / 1e6}]]
    puts [format "peak_gain_db = %.2f" $peakGain]
}
puts [format "out_cm_mv = %.1f" [expr {$outputCommon * 1e3}]]
puts [format "out_offset_mv = %.2f" [expr {$outputOffset * 1e3}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "divider_step_db = %.3f" [lindex [ctle::largest_magnitude $dividerStep] 1]]
foreach code $codes {
    puts [format "code%d_peaking_db = %.2f" $code [dict get $peaking $code]]
}
foreach code $codes {
    puts [format "code%d_dc_gain_db = %.2f" $code [dict get $lowGain $code]]
}
