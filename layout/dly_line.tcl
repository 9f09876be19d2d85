set out_path $::env(GDS_OUT)
drc off
snap internal
tech unlock *

# GEOMETRY
# Microns on the 5 nm grid. A row runs vss rail, NMOS, gate strap, PMOS and vdd rail upwards.
set pitch 0.48                 ;# finger pitch of the kit's MOS generator at l = 0.15
set rail_vss 0.8
set rail_vdd 15.5
set y_n 4.6
set y_g 8.0
set y_p 12.0
set row_top 16.6
set row_main 17.4              ;# base of the segment row; the tap row sits below it at 0
set y_bar [expr {$row_main + 17.5}]
set y_top [expr {$y_bar + 29.5}] ;# top of every MIM column
set bank_pitch 37.5
set column_pitch 5.0                 ;# closer, a bottom plate comes within 1.34 um of the next MIM (capm.11)
set track_s 4.8
set track_y 5.65
set track_in 9.85
set track_inbuf 10.7

# PAINT
proc g {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.38 0.38
    pad metal2 $x $y 0.38 0.38
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.46 0.46
    pad metal3 $x $y 0.5 0.5
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.5 0.5
    pad metal4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

proc mcon {x y} {
    pad locali $x $y 0.33 0.33
    pad metal1 $x $y 0.3 0.3
    pad mcon $x $y 0.17 0.17
}

# Substrate and well ties sit under a rail centred at y, their licon below the mcon.
proc tie {kind x y} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.55}] [expr {$x + 0.25}] [expr {$y + 0.05}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.415}] [expr {$x + 0.165}] [expr {$y + 0.415}]
    pad $contact $x [expr {$y - 0.25}] 0.17 0.17
    mcon $x [expr {$y + 0.25}]
}

proc hline {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vline {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# DEVICES
# Places a kit MOS with its centre at (cx, cy). w is the width of one finger.
proc device {kind name w nf cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l 0.15 nf $nf guard 0 viagate 0
    snap internal
    centre $name $cx $cy
}

proc centre {name cx cy} {
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[g $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[g $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

proc stripes {nf cx} {
    if {$nf == 1} { return [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * $::pitch}] }
    return $xs
}

proc fingers {nf cx} {
    set xs {}
    for {set j 0} {$j < $nf} {incr j} { lappend xs [expr {$cx + ($j - ($nf - 1) / 2.0) * $::pitch}] }
    return $xs
}

proc half_width {nf} { expr {$nf * 0.24 + 0.145} }

# The generator alternates gate contacts above and below the fingers at this length, so a poly
# strap on the contact side joins every finger. Returns the met1 pad of the gate.
proc gate {kind nf cx cy w side} {
    set li [expr {$kind eq "n" ? 0.19 : 0.235}]
    set xs [fingers $nf $cx]
    if {$nf > 1} {
        set y1 [expr {$cy + $side * ($w / 2.0 + 0.11)}]
        rect poly [expr {[lindex $xs 0] - 0.165}] $y1 [expr {[lindex $xs end] + 0.165}] [expr {$y1 + $side * 0.16}]
    }
    set gx [lindex $xs [expr {$nf > 1 && $side > 0 ? 1 : 0}]]
    set y1 [expr {$cy + $side * ($w / 2.0 + $li)}]
    rect locali [expr {$gx - 0.165}] $y1 [expr {$gx + 0.165}] [expr {$y1 + $side * 0.6}]
    set gy [expr {$y1 + $side * 0.435}]
    mcon $gx $gy
    return [list $gx $gy]
}

proc drain_vias {nf cx cy} {
    set xs {}
    foreach x [stripes $nf $cx] i [lseq_count [expr {$nf + 1}]] {
        if {$i % 2} {
            pad metal1 $x $cy 0.32 0.38
            pad metal2 $x $cy 0.32 0.38
            pad via1 $x $cy 0.26 0.26
            lappend xs $x
        }
    }
    return $xs
}

proc lseq_count {n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} { lappend list $i }
    return $list
}

proc sources_to {nf cx cy w y_rail} {
    foreach x [stripes $nf $cx] i [lseq_count [expr {$nf + 1}]] {
        if {$i % 2 == 0} {
            set edge [expr {$y_rail < $cy ? $cy - $w / 2.0 : $cy + $w / 2.0}]
            rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y_rail
        }
    }
}

# STAGES
proc rails {x1 x2 base} {
    hline metal1 $x1 $x2 [expr {$base + $::rail_vss}] 1.0
    hline metal1 $x1 $x2 [expr {$base + $::rail_vdd}] 1.0
    rect nwell $x1 [expr {$base + 8.7}] $x2 [expr {$base + $::row_top}]
}

# An inverter with NMOS below and PMOS above. Returns x of its input column, output column and right end.
proc inverter {name x0 base nw nnf pw pnf} {
    set hw [expr {max([half_width $nnf], [half_width $pnf])}]
    set x_in [expr {$x0 + 0.3}]
    set cx [expr {$x0 + 1.0 + $hw}]
    set x_out [expr {$cx + $hw + 0.55}]
    set yn [expr {$base + $::y_n}]
    set yp [expr {$base + $::y_p}]
    set yg [expr {$base + $::y_g}]
    set wn [expr {$nw / double($nnf)}]
    set wp [expr {$pw / double($pnf)}]
    device n ${name}n $wn $nnf $cx $yn
    device p ${name}p $wp $pnf $cx $yp
    sources_to $nnf $cx $yn $wn [expr {$base + $::rail_vss + 0.5}]
    sources_to $pnf $cx $yp $wp [expr {$base + $::rail_vdd - 0.5}]
    foreach y [list $yn $yp] nf [list $nnf $pnf] {
        set xs [drain_vias $nf $cx $y]
        hline metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$x_out + 0.19}] $y 0.38
    }
    vline metal2 $x_out [expr {$yn - 0.19}] [expr {$yp + 0.19}] 0.38
    lassign [gate n $nnf $cx $yn $wn 1] gxn gyn
    lassign [gate p $pnf $cx $yp $wp -1] gxp gyp
    vline metal1 $gxn $gyn $yg 0.3
    vline metal1 $gxp $yg $gyp 0.3
    hline metal1 [expr {$x_in - 0.19}] [expr {max($gxn, $gxp) + 0.15}] $yg 0.3
    via1 $x_in $yg
    tie p $x_in [expr {$base + $::rail_vss}]
    tie n $x_in [expr {$base + $::rail_vdd}]
    return [list $x_in $x_out [expr {$x_out + 0.45}]]
}

# Pass gate of the tap buffer: NMOS gate on vdd, PMOS gate on vss, both between the left and right columns.
proc pass_gate {name x0 base nw pw} {
    set yn [expr {$base + $::y_n}]
    set yp [expr {$base + $::y_p}]
    set cxn [expr {$x0 + 1.2}]
    set cxp [expr {$cxn + 1.7}]
    set x_left [expr {$x0 + 0.3}]
    set x_right [expr {$cxp + 0.9}]
    device n ${name}n $nw 1 $cxn $yn
    device p ${name}p $pw 1 $cxp $yp
    lassign [gate n 1 $cxn $yn $nw 1] gxn gyn
    lassign [gate p 1 $cxp $yp $pw -1] gxp gyp
    vline metal1 $gxn $gyn [expr {$base + $::rail_vdd - 0.5}] 0.3
    vline metal1 $gxp $gyp [expr {$base + $::rail_vss + 0.5}] 0.3
    # the two vias of a single finger are staggered, since side by side their pads are too close
    set ynl [expr {$yn + 0.36}]
    set ynr [expr {$yn - 0.36}]
    set ypl [expr {$yp + 0.5}]
    set ypr [expr {$yp - 0.5}]
    foreach {x y} [list [expr {$cxn - 0.22}] $ynl [expr {$cxn + 0.22}] $ynr [expr {$cxp - 0.22}] $ypl [expr {$cxp + 0.22}] $ypr] {
        pad metal1 $x $y 0.32 0.38
        pad metal2 $x $y 0.32 0.38
        pad via1 $x $y 0.26 0.26
    }
    hline metal2 [expr {$x_left - 0.19}] [expr {$cxn - 0.06}] $ynl 0.38
    hline metal2 [expr {$x_left - 0.19}] [expr {$cxp - 0.06}] $ypl 0.38
    hline metal2 [expr {$cxn + 0.06}] [expr {$x_right + 0.19}] $ynr 0.38
    hline metal2 [expr {$cxp + 0.06}] [expr {$x_right + 0.19}] $ypr 0.38
    vline metal2 $x_left [expr {$ynl - 0.19}] [expr {$ypl + 0.19}] 0.38
    vline metal2 $x_right [expr {$ynr - 0.19}] [expr {$ypr + 0.19}] 0.38
    tie p $x_left [expr {$base + $::rail_vss}]
    tie n $x_left [expr {$base + $::rail_vdd}]
    return [list $x_left $x_right [expr {$x_right + 0.45}]]
}

# Joins the pins (x, column top or bottom) of one net along a met3 track at y.
proc track {y pins} {
    set xs {}
    foreach {x from} $pins {
        vline metal2 $x $from $y 0.38
        via2 $x $y
        lappend xs $x
    }
    hline metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.5
}

# TAP BUFFER
proc tap_buffer {} {
    load dly_tapbuf
    snap internal
    set base 0.0
    set yg $::y_g
    set x 0.0
    set stages {
        in    inverter 2    1 4.5  2
        tg    pass     1.5  1 3.4  1
        split inverter 1.6  1 3.6  1
        keept inverter 0.42 1 0.84 1
        keepc inverter 0.42 1 0.84 1
        true1 inverter 3    1 6.6  2
        comp1 inverter 3    1 6.6  2
        true2 inverter 8    2 16   4
        comp2 inverter 8    2 16   4
        out   inverter 24   6 41   10
        outb  inverter 24   6 41   10
    }
    foreach {name kind nw nnf pw pnf} $stages {
        if {$kind eq "pass"} {
            lassign [pass_gate x$name $x $base $nw $pw] a b x
        } else {
            lassign [inverter x$name $x $base $nw $nnf $pw $pnf] a b x
        }
        set pin($name) [list $a $b]
    }
    set width [expr {$x + 0.3}]
    rails -0.5 $width $base

    # nets on met3; an input column starts at the gate strap, an output column is tapped where the track runs
    set y_mid 9.0
    set y_true 9.85
    set y_comp 10.7
    track $y_mid [list [lindex $pin(in) 1] $y_mid [lindex $pin(tg) 0] $y_mid [lindex $pin(split) 0] $yg]
    track $y_true [list [lindex $pin(tg) 1] $y_true [lindex $pin(keept) 0] $yg [lindex $pin(keepc) 1] $y_true [lindex $pin(true1) 0] $yg]
    track $y_comp [list [lindex $pin(split) 1] $y_comp [lindex $pin(keept) 1] $y_comp [lindex $pin(keepc) 0] $yg [lindex $pin(comp1) 0] $yg]
    track 4.8 [list [lindex $pin(true1) 1] 4.8 [lindex $pin(true2) 0] $yg]
    track 5.65 [list [lindex $pin(comp1) 1] 5.65 [lindex $pin(comp2) 0] $yg]
    track 6.5 [list [lindex $pin(true2) 1] 6.5 [lindex $pin(out) 0] $yg]
    track 11.75 [list [lindex $pin(comp2) 1] 11.75 [lindex $pin(outb) 0] $yg]

    # input rises to the top edge, both outputs drop to the bottom edge, so true and complement run alike
    set x_in [lindex $pin(in) 0]
    vline metal2 $x_in $yg $::row_top 0.38
    foreach name {out outb} {
        vline metal2 [lindex $pin($name) 1] 0 [expr {$::y_n - 0.19}] 0.38
    }
    label_at in $x_in [expr {$::row_top - 0.3}] metal2
    label_at out [lindex $pin(out) 1] 0.3 metal2
    label_at outb [lindex $pin(outb) 1] 0.3 metal2
    label_at vdd 0.6 $::rail_vdd metal1
    label_at vss 0.6 $::rail_vss metal1
    set ::tapbuf(in) $x_in
    set ::tapbuf(out) [lindex $pin(out) 1]
    set ::tapbuf(outb) [lindex $pin(outb) 1]
    set ::tapbuf(width) $width
    set ::tapbuf(ll) [lower_left]
    save dly_tapbuf
}

proc label_at {text x y layer} {
    pad $layer $x $y 0.3 0.3
    box values [g $x] [g $y] [g $x] [g $y]
    label $text center $layer
}

# BANK COLUMN
# One column of n MIM units on a bank node, with its switch under the top unit. The switch's gate
# runs up to code line bit (or to vss for the idle twin). Only a full column takes its top plates down
# to the bank's met4 strap. Returns the x span of its drain strap.
proc column {name cx n bit} {
    set yt $::y_top
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}c w 2 l 2 nx 1 ny $n
    snap internal
    centre ${name}c $cx [expr {$yt - 1.8 * $n}]
    if {$n == 8} {
        rect metal4 [expr {$cx - 0.99}] [expr {$::y_bar - 0.3}] [expr {$cx - 0.47}] [expr {$yt - 28.8 + 1.5}]
    }

    set xs [expr {$cx + 0.2}]
    set ys [expr {$yt - 1.9}]
    device n ${name}s 0.42 $n $xs $ys
    sources_to $n $xs $ys 0.42 [expr {$yt - 3.0}]
    set drains [drain_vias $n $xs $ys]
    set left [expr {[lindex $drains 0] - 0.16}]
    set right [expr {max($cx + 1.06, [lindex $drains end] + 0.16)}]
    hline metal2 $left $right $ys 0.46

    # The bottom plate is reached over its met4 strap from above the column, because met3 within
    # 1.34 um of the MIM counts as unrelated to it (capm.11).
    set yv [expr {$yt + 0.85}]
    # the generator strings its plates together only for two units or more, so the strap starts in the top unit
    rect metal4 [expr {$cx + 1.41}] [expr {$yt - 1.0}] [expr {$cx + 1.93}] [expr {$yv + 0.25}]
    via3 [expr {$cx + 1.67}] $yv
    hline metal3 [expr {$cx + 0.87}] [expr {$cx + 1.67}] $yv 0.5
    via2 [expr {$cx + 0.87}] $yv
    vline metal2 [expr {$cx + 0.87}] $ys $yv 0.38
    if {$bit eq "vss"} {
        lassign [gate n $n $xs $ys 0.42 -1] gx gy
        vline metal1 $gx $gy [expr {$yt - 3.0}] 0.3
    } else {
        lassign [gate n $n $xs $ys 0.42 1] gx gy
        set yc [code_y $bit]
        vline metal1 $gx $gy $yc 0.3
        via1 $gx $yc
    }
    tie p [expr {$cx - 2.3}] [expr {$yt - 3.3}]
    return [list $left $right]
}

proc code_y {bit} { expr {$::y_top + 1.6 + 0.85 * $bit} }

# SEGMENT
# Four bank inverters, each followed along the row by its bank, then the restorer and the driver.
proc segment {} {
    load dly_segment
    snap internal
    set base $::row_main
    set banks {
        a {0 2 3 4 5 6 6}
        b {vss 2 3 4 5 6 6}
        c {1 2 3 4 5 6 6}
        d {1 2 3 4 5 6 6}
    }
    set units {1 1 2 4 8 8 8}
    set i 0
    foreach {bank bits} $banks {
        lassign [inverter x$bank [expr {$i * $::bank_pitch + 0.5}] $base 11 3 24 6] x_in($i) x_out($i)
        set previous ""
        set strap {}
        foreach bit $bits n $units c [lseq_count 7] {
            set cx [expr {$i * $::bank_pitch + 3.0 + $c * $::column_pitch}]
            lassign [column $bank$c $cx $n $bit] left right
            # columns of one bit share one bottom node
            if {$bit eq $previous} {
                hline metal2 [lindex $strap 1] $left [expr {$::y_top - 1.9}] 0.46
            }
            set previous $bit
            set strap [list $left $right]
        }

        # The short columns join the first full one on met5 above their top units, because met4
        # strapped down to the bank node would load it with up to 25 um more each. The vias stand
        # clear of the MIM contact, which Magic reads back from GDS as cut where a via4 lies on it.
        set first [expr {$i * $::bank_pitch + 3.0}]
        set yu [expr {$::y_top + 0.3}]
        for {set c 0} {$c <= 4} {incr c} {
            set x [expr {$first + $c * $::column_pitch - 0.73}]
            rect metal4 [expr {$x - 0.26}] [expr {$::y_top - 1.5}] [expr {$x + 0.26}] $yu
            pad metal4 $x $yu 1.18 1.18
            pad via4 $x $yu 1.18 1.18
        }
        rect metal5 [expr {$first - 0.73 - 0.8}] [expr {$yu - 0.8}] [expr {$first + 4 * $::column_pitch - 0.73 + 0.8}] [expr {$yu + 0.8}]
        incr i
    }
    lassign [inverter xr [expr {4 * $::bank_pitch + 0.5}] $base 8 2 21 5] x_in(4) x_out(4) x
    lassign [inverter xs $x $base 12 3 26.4 6] x_in(5) x_out(5) x
    set width [expr {$x_out(5) + 3.8}]
    rails 0 $width $base

    # BANK NODES
    # met4 across the bank's top plates, reached from the driving inverter and the next gate by via stacks
    for {set i 0} {$i < 4} {incr i} {
        set j [expr {$i + 1}]
        vline metal2 $x_out($i) [expr {$base + $::y_p}] $::y_bar 0.38
        via2 $x_out($i) $::y_bar
        hline metal3 $x_out($i) [expr {$x_out($i) + 0.8}] $::y_bar 0.5
        via3 [expr {$x_out($i) + 0.8}] $::y_bar
        vline metal2 $x_in($j) [expr {$base + $::y_g}] $::y_bar 0.38
        via2 $x_in($j) $::y_bar
        hline metal3 [expr {$x_in($j) - 0.8}] $x_in($j) $::y_bar 0.5
        via3 [expr {$x_in($j) - 0.8}] $::y_bar
        hline metal4 [expr {$i * $::bank_pitch + 1.8}] [expr {$x_in($j) - 0.55}] $::y_bar 0.6
    }

    # restorer to driver, and the segment's input and output on the s track
    track [expr {$base + $::track_y}] [list $x_out(4) [expr {$base + $::track_y}] $x_in(5) [expr {$base + $::y_g}]]
    track [expr {$base + $::track_s}] [list $x_in(0) [expr {$base + $::y_g}]]
    hline metal3 0 $x_in(0) [expr {$base + $::track_s}] 0.5
    track [expr {$base + $::track_s}] [list $x_out(5) [expr {$base + $::track_s}]]
    hline metal3 $x_out(5) $width [expr {$base + $::track_s}] 0.5

    # CODE LINES AND SWITCH RAIL
    for {set bit 0} {$bit < 7} {incr bit} {
        hline metal2 0 $width [code_y $bit] 0.38
    }
    hline metal1 0 $width [expr {$::y_top - 3.3}] 0.6
    vline metal2 0.2 [expr {$base + $::rail_vss}] [expr {$::y_top - 3.3}] 0.38
    via1 0.2 [expr {$base + $::rail_vss}]
    via1 0.2 [expr {$::y_top - 3.3}]
    set ::segment(width) $width
    set ::segment(in) $x_in(0)
    set ::segment(out) $x_out(5)
    set ::segment(ll) [lower_left]
    save dly_segment
}

# getcell puts a cell's bounding box, not its origin, at the box
proc lower_left {} {
    select top cell
    set box [box values]
    select clear
    return [lrange $box 0 1]
}

proc instance {cell x} {
    lassign [set ::${cell}(ll)] llx lly
    box values [expr {[g $x] + $llx}] $lly [expr {[g $x] + $llx}] $lly
    getcell dly_$cell
}

# TOP CELL
tap_buffer
segment

load dly_line
snap internal
set base $::row_main
set yg [expr {$base + $::y_g}]
set ys [expr {$base + $::track_s}]

# input stage
lassign [inverter xin0 1.0 $base 8 2 21 5] in0 out0 x
lassign [inverter xin1 $x $base 12 3 26.4 6] in1 out1 x
track [expr {$base + $::track_in}] [list $in0 $yg]
hline metal3 0 $in0 [expr {$base + $::track_in}] 0.5
label_at in 0.3 [expr {$base + $::track_in}] metal3
track [expr {$base + $::track_inbuf}] [list $out0 [expr {$base + $::track_inbuf}] $in1 $yg]
track $ys [list $out1 $ys]
hline metal3 $out1 [expr {$out1 + 3.8}] $ys 0.5

# tap buffers below, each fed from its s track; segments follow one another along the row
proc tap {k x_in} {
    global base ys
    set x0 [expr {$x_in - $::tapbuf(in)}]
    instance tapbuf $x0
    vline metal2 $x_in $::row_top $ys 0.38
    via2 $x_in $ys
    # rails of the tap row meet those of the segment row
    hline metal1 [expr {$x_in - 2.2}] $x_in $::rail_vss 1.0
    hline metal1 [expr {$x_in - 2.2}] $x_in $::rail_vdd 1.0
    foreach {dx y1 y2} [list -1.0 $::rail_vss [expr {$base + $::rail_vss}] -1.8 $::rail_vdd [expr {$base + $::rail_vdd}]] {
        set x [expr {$x_in + $dx}]
        vline metal2 $x $y1 $y2 0.38
        via1 $x $y1
        via1 $x $y2
    }
    label_at tap$k [expr {$x0 + $::tapbuf(out)}] 0.3 metal2
    label_at tap${k}b [expr {$x0 + $::tapbuf(outb)}] 0.3 metal2
}

set x_in [expr {$out1 + 3.0}]
tap 0 $x_in
set x [expr {$x_in + 0.8}]
for {set k 1} {$k <= 3} {incr k} {
    instance segment $x
    set x_in [expr {$x + $::segment(out) + 3.0}]
    set x [expr {$x + $::segment(width)}]
    if {$k < 3} { tap $k $x_in }
}
tap 3 $x_in

# segment 3 drives a copy of a segment's first inverter, so it sees the load of the others
lassign [inverter xdummy [expr {$x_in + 0.8}] $base 11 3 24 6] dummy_in dummy_out x_end
hline metal3 [expr {$x_in - 0.25}] $dummy_in $ys 0.5
track $ys [list $dummy_in $yg]
set x_end [expr {max($x_end, $x_in - $::tapbuf(in) + $::tapbuf(width))}]
rails 0 $x_end $base

# code lines run west to their ports
set x_first [expr {$out1 + 3.8}]
for {set bit 0} {$bit < 7} {incr bit} {
    hline metal2 0 $x_first [code_y $bit] 0.38
    label_at t$bit 0.3 [code_y $bit] metal2
}
label_at vdd 0.6 [expr {$base + $::rail_vdd}] metal1
label_at vss 0.6 [expr {$base + $::rail_vss}] metal1

# WRITE
select top cell
set box [box values]
puts [format "SIZE_UM %.3f %.3f" [expr {([lindex $box 2] - [lindex $box 0]) / 200.0}] [expr {([lindex $box 3] - [lindex $box 1]) / 200.0}]]
gds write $out_path
quit -noprompt
