# Mauve core layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# Device sizes
# MOS: total width, length and fingers. Resistors: width and length. MIMs: side.
set size {
    main_pair   {w 160 l 0.15 nf 16}
    main_stop   {w 2.67 l 2.5}
    main_mim    {w 22}
    main_bias   {w 0.35 l 20.2}
    main_tail   {w 400 l 0.5 nf 40}
    main_tail_r {w 5.73 l 2.22}
    cm_r        {w 5.73 l 2.22}
    cm_mim      {w 22}
    lattice_r   {w 0.35 l 3.11}
    lattice_mim {w 2.45}
    trim_mim0   {w 2}
    trim_mim1   {w 2.8}
    trim_mim2   {w 4}
    trim_sw0    {w 0.5 l 0.15}
    trim_sw1    {w 1 l 0.15}
    trim_sw2    {w 2 l 0.15}
    keeper      {w 0.35 l 28}
    aux_pair    {w 8 l 0.15 nf 2}
    aux_r       {w 5.73 l 2.22}
    aux_tail    {w 10 l 2 nf 1}
    switch      {w 36 l 0.15 nf 6}
    load_r      {w 5.73 l 3.2}
    shunt_r     {w 5.73 l 1.6}
    shunt_mim   {w 27.5}
    shunt_sw    {w 40 l 0.15 nf 4}
    shunt_bias  {w 0.35 l 20.2}
    inv_n       {w 1 l 0.15}
    inv_p       {w 2 l 0.15}
    sink        {w 30 l 0.5 nf 2}
    sink_r      {w 1.41 l 3.2}
    sense_r     {w 0.35 l 10}
    amp_pair    {w 20 l 2 nf 2}
    amp_load    {w 40 l 2 nf 4}
    amp_tail_r  {w 0.35 l 6}
    comp_mim    {w 20}
    trim_inv_n  {w 0.42 l 0.15}
    trim_inv_p  {w 0.84 l 0.15}
}

proc size {part key} {
    dict get $::size $part $key
}

# Geometry helpers, in um on the 5 nm grid

proc grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Via of at least the minimum size, with both metals grown along one axis
array set via_rule {
    mcon {locali metal1 0.17 0.06}
    via1 {metal1 metal2 0.26 0.04}
    via2 {metal2 metal3 0.28 0.05}
    via3 {metal3 metal4 0.32 0.04}
    via4 {metal4 metal5 1.18 0.04}
}

proc via {kind x1 y1 x2 y2 {axis y}} {
    lassign $::via_rule($kind) lower upper minimum grow
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set hx [expr {max(abs($x2 - $x1), $minimum) / 2.0}]
    set hy [expr {max(abs($y2 - $y1), $minimum) / 2.0}]
    set gx [expr {$axis eq "x" ? $grow : 0.03}]
    set gy [expr {$axis eq "y" ? $grow : 0.03}]
    foreach layer [list $lower $upper] {
        set mx [expr {$hx + $gx}]
        set my [expr {$hy + $gy}]
        # Metal5 has a 1.6 um minimum width, wider than via4 itself
        if {$layer eq "metal5"} {
            set mx [expr {max($mx, 0.8)}]
            set my [expr {max($my, 0.8)}]
        }
        rect $layer [expr {$xc - $mx}] [expr {$yc - $my}] [expr {$xc + $mx}] [expr {$yc + $my}]
    }
    rect $kind [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
}

# Via stack from one metal to another, centred on a point
proc stack {x y from to {side 0.5}} {
    set order {metal1 metal2 metal3 metal4 metal5}
    set kinds {via1 via2 via3 via4}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low > $high} { lassign [list $low $high] high low }
    set half [expr {$side / 2.0}]
    for {set index $low} {$index < $high} {incr index} {
        via [lindex $kinds $index] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Wire of a given width between two points, horizontal leg first
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x2 + $h}] [expr {max($y1, $y2) + $h}]
}

proc label_port {name layer x y index} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

# Place one kit device by its lower-left corner and return its box in um
# getcell shifts a rotated or flipped MIM off the box, so the instance is moved back onto it.
set device_count 0
proc device {type parameters x y {orient 0}} {
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    load mauve_core
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orient
        move to [grid $x]um [grid $y]um
    }
    identify device[incr ::device_count]
    set values [box values]
    lmap value $values {expr {$value / 200.0}}
}

# Size of a device cell without placing it
proc extent {type parameters} {
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    load $cell
    select top cell
    set values [box values]
    load mauve_core
    lassign [lmap value $values {expr {$value / 200.0}}] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Guard ring of substrate or well taps on a centre line, in local interconnect and metal1
proc guard_ring {x1 y1 x2 y2 {well 0}} {
    lassign [expr {$well ? "nsd nsc" : "psd psc"}] tap contact
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
}

# Common-centroid orders
proc abba {a b count} {
    set order {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        lappend order [expr {($index % 4 == 0 || $index % 4 == 3) ? $a : $b}]
    }
    return $order
}

# Fingers of a split pair in ABBA order between end dummies, each {gate drain source}
proc abba_fingers {part p_nets n_nets} {
    set fingers [list dummy]
    foreach name [abba P N [size $part nf]] {
        lappend fingers [expr {$name eq "P" ? $p_nets : $n_nets}]
    }
    lappend fingers dummy
}

proc quad_order {names count} {
    set half {}
    for {set index 0} {$index < $count / 2} {incr index} {
        if {$index % 2} {
            lappend half {*}[lreverse $names]
        } else {
            lappend half {*}$names
        }
    }
    concat $half [lreverse $half]
}

# Row of single-finger transistors inside one guard ring
# Each finger is {gate drain source} or "dummy". Drains are strapped in the half of the
# finger away from the gate contact and sources in the half next to it, each net on its
# own metal3 band. Gates go to metal3 bands beyond the ring ("bands") or to metal1 bars
# over runs of one net ("bars"). A drain or source on the ring's net goes straight to the ring,
# which is VSS for NMOS and VDD, in its own n-well, for PMOS.
proc mos_row {type w l fingers x0 y0 args} {
    set options [dict merge {gate bottom mode bands gate_band 0.8 extra 0 space 0.28} $args]
    dict with options {}
    set well [string match *pfet* $type]
    set rail [expr {$well ? "VDD" : "VSS"}]
    set top [expr {$gate eq "top"}]
    set params [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    lassign [extent $type $params] cell_w cell_h
    set pitch [expr {$cell_w + $space}]
    set offset [expr {$l / 2.0 + 0.145}]

    # Rows are drawn with the gate below; a top gate mirrors every y about the diffusion
    set sign [expr {$top ? -1 : 1}]
    set ring_gate [expr {1.2 + $extra}]
    set x [expr {$x0 + 0.6}]
    set diff_bottom [expr {$top ? $y0 + 0.6 : $y0 + $ring_gate}]
    set fingers_info {}
    set index 0
    # A PMOS cell's n-well reaches 0.18 um further past the diffusion than its implant
    set margin [expr {$well ? 0.31 : 0.13}]
    foreach finger $fingers {
        set bbox [device $type $params $x [expr {$top ? $diff_bottom - $margin : $diff_bottom - ($cell_h - $margin - $w)}]]
        lassign $bbox bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}]
        lappend fingers_info [list $xc $finger]
        set x [expr {$x + $pitch}]
    }
    set yb $diff_bottom
    set yt [expr {$yb + $w}]
    set yc [expr {($yb + $yt) / 2.0}]
    set first [lindex $fingers_info 0 0]
    set last [lindex $fingers_info end 0]
    set ring_x1 [expr {$first - $cell_w / 2.0 - 0.6}]
    set ring_x2 [expr {$last + $cell_w / 2.0 + 0.6}]
    if {$top} {
        set ring_y1 [expr {$yb - 0.6}]
        set ring_y2 [expr {$yt + $ring_gate}]
        set gate_edge $yt
    } else {
        set ring_y1 [expr {$yb - $ring_gate}]
        set ring_y2 [expr {$yt + 0.6}]
        set gate_edge $yb
    }
    guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $well
    if {$well} {
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }

    # Regions for the drain and source straps
    if {$top} {
        set drain_region [list [expr {$yb + 0.1}] [expr {$yc - 0.2}]]
        set source_region [list [expr {$yc + 0.2}] [expr {$yt - 0.1}]]
        set pad_far [expr {$yt + 0.8}]
        set pad_near [expr {$yt + 0.16}]
        set ring_far $ring_y1
        set stripe_far $yb
    } else {
        set drain_region [list [expr {$yc + 0.2}] [expr {$yt - 0.1}]]
        set source_region [list [expr {$yb + 0.1}] [expr {$yc - 0.2}]]
        set pad_far [expr {$yb - 0.8}]
        set pad_near [expr {$yb - 0.16}]
        set ring_far $ring_y2
        set stripe_far $yt
    }

    # Nets of each strap
    set drain_nets {}
    set source_nets {}
    set gate_nets {}
    foreach item $fingers_info {
        set finger [lindex $item 1]
        if {$finger eq "dummy"} continue
        lassign $finger g d s
        if {$d ne $rail && $d ni $drain_nets} { lappend drain_nets $d }
        if {$s ne $rail && $s ni $source_nets} { lappend source_nets $s }
        if {$g ni $gate_nets} { lappend gate_nets $g }
    }

    # Split a region into one band per net
    set bands {}
    foreach {nets region} [list $drain_nets $drain_region $source_nets $source_region] {
        lassign $region r1 r2
        set count [llength $nets]
        if {$count == 0} continue
        set height [expr {($r2 - $r1 - 0.4 * ($count - 1)) / $count}]
        set y $r1
        foreach net $nets {
            dict set bands $net [list [expr {$y + 0.05}] [expr {$y + $height - 0.05}]]
            set y [expr {$y + $height + 0.4}]
        }
    }
    set band_x1 [expr {$first - $offset - 0.4}]
    set band_x2 [expr {$last + $offset + 0.4}]
    dict for {net band} $bands {
        lassign $band b1 b2
        rect metal3 $band_x1 $b1 $band_x2 $b2
    }

    # Gate bands beyond the ring
    set gate_bands {}
    if {$mode eq "bands"} {
        set y [expr {$top ? $ring_y2 + 0.6 : $ring_y1 - 0.6}]
        foreach net $gate_nets {
            set far [expr {$y + $sign * -1 * $gate_band}]
            dict set gate_bands $net [list [expr {min($y, $far)}] [expr {max($y, $far)}]]
            rect metal3 $band_x1 $y $band_x2 $far
            set y [expr {$far - $sign * 0.5}]
        }
    }

    # Straps of each finger
    set runs {}
    set run {}
    foreach item $fingers_info {
        lassign $item xc finger
        set dx [expr {$xc - $offset}]
        set sx [expr {$xc + $offset}]
        set pad_half [expr {max(0.16, $l / 2.0 - 0.02)}]
        if {$finger eq "dummy"} {
            rect metal1 [expr {$dx - 0.115}] [expr {$gate_edge + $sign * 0.3}] [expr {$sx + 0.115}] $pad_far
            rect metal1 [expr {$xc - 0.16}] $pad_far [expr {$xc + 0.16}] [expr {$top ? $ring_y2 : $ring_y1}]
            if {[llength $run]} { lappend runs $run; set run {} }
            continue
        }
        lassign $finger g d s
        foreach {net stripe region} [list $d $dx $drain_region $s $sx $source_region] {
            lassign $region r1 r2
            if {$net eq $rail} {
                rect metal1 [expr {$stripe - 0.115}] $stripe_far [expr {$stripe + 0.115}] $ring_far
                continue
            }
            via via1 [expr {$stripe - 0.13}] $r1 [expr {$stripe + 0.13}] $r2
            rect metal2 [expr {$stripe - 0.2}] $r1 [expr {$stripe + 0.2}] $r2
            lassign [dict get $bands $net] b1 b2
            via via2 [expr {$stripe - 0.2}] [expr {$b1 + 0.03}] [expr {$stripe + 0.2}] [expr {$b2 - 0.03}]
        }
        if {$mode eq "bands"} {
            rect metal1 [expr {$xc - 0.16}] $pad_near [expr {$xc + 0.16}] $pad_far
            set via_y [expr {$pad_far + $sign * 0.16}]
            via via1 [expr {$xc - 0.13}] [expr {$via_y - 0.13}] [expr {$xc + 0.13}] [expr {$via_y + 0.13}]
            lassign [dict get $gate_bands $g] b1 b2
            set band_far [expr {$top ? $b2 - 0.03 : $b1 + 0.03}]
            rect metal2 [expr {$xc - 0.2}] $via_y [expr {$xc + 0.2}] $band_far
            via via2 [expr {$xc - 0.2}] [expr {$b1 + 0.03}] [expr {$xc + 0.2}] [expr {$b2 - 0.03}]
        } else {
            if {[llength $run] && [lindex $run 0] ne $g} { lappend runs $run; set run {} }
            if {[llength $run]} {
                lset run 2 [expr {$xc + $pad_half}]
            } else {
                set run [list $g [expr {$xc - $pad_half}] [expr {$xc + $pad_half}]]
            }
        }
    }
    if {[llength $run]} { lappend runs $run }
    set bars {}
    set bar_y1 [expr {$top ? $yt + 0.16 : $yb - 0.39}]
    set bar_y2 [expr {$top ? $yt + 0.39 : $yb - 0.16}]
    foreach run $runs {
        lassign $run net a b
        rect metal1 $a $bar_y1 $b $bar_y2
        lappend bars [list $net $a $bar_y1 $b $bar_y2]
    }

    dict create ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] bands $bands \
        gate_bands $gate_bands bars $bars band_x [list $band_x1 $band_x2] \
        diff [list $yb $yt] fingers $fingers_info
}

# Terminal pads of a vertical resistor cell, bottom and top, in its box
proc res_pads {bbox} {
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    list [list $xc [expr {$y1 + 0.1}] [expr {$y1 + 2.0}]] [list $xc [expr {$y2 - 2.0}] [expr {$y2 - 0.1}]]
}

proc res_pad_center {bbox end} {
    lassign [lindex [res_pads $bbox] [expr {$end eq "top"}]] xc p1 p2
    list $xc [expr {($p1 + $p2) / 2.0}]
}

proc res_params {part {kind high}} {
    set w [size $part w]
    set name [string map {. p} [format %.2f $w]]
    list sky130_fd_pr__res_${kind}_po_$name [list w $w l [size $part l] guard 0]
}

proc mim_params {part} {
    set side [size $part w]
    list w $side l $side
}

# Top plate and bottom-plate strip of a MIM cell (metal4), unflipped
proc mim_top {bbox} {
    lassign $bbox x1 y1 x2 y2
    list [expr {$x1 + 0.45}] [expr {$y1 + 0.45}] [expr {$x2 - 1.9}] [expr {$y2 - 0.45}]
}

proc mim_bottom {bbox} {
    lassign $bbox x1 y1 x2 y2
    list [expr {$x2 - 0.48}] [expr {$y1 + 0.2}] [expr {$x2 - 0.02}] [expr {$y2 - 0.2}]
}

cellname create mauve_core
load mauve_core

proc row_width {type w l count} {
    lassign [extent $type [list w $w l $l nf 1 guard 0 topc 0 botc 1]] cell_w
    expr {$count * ($cell_w + 0.28) - 0.28 + 1.2}
}

proc finger_w {part} {
    expr {[size $part w] / [size $part nf]}
}

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

# Tail resistors, interdigitated with end dummies
lassign [res_params main_tail_r] res_type res_p
lassign [extent $res_type $res_p] res_w res_h
set order {dummy TSP TSN TSN TSP TSP TSN dummy}
set x [expr {-([llength $order] * $res_w + ([llength $order] - 1) * 1.0) / 2.0}]
set y_res 4.0
set tail_res {}
foreach net $order {
    lappend tail_res [list $net [device $res_type $res_p $x $y_res]]
    set x [expr {$x + $res_w + 1.0}]
}
set vss_x1 [expr {[lindex $tail_res 0 1 0]}]
set vss_x2 [expr {[lindex $tail_res end 1 2]}]
rect metal1 $vss_x1 [expr {$y_res + 0.1}] $vss_x2 [expr {$y_res + 1.9}]
foreach item $tail_res {
    lassign $item net bbox
    if {$net eq "dummy"} {
        lassign [res_pad_center $bbox top] px py
        via via1 [expr {$px - 1.0}] [expr {$py - 0.5}] [expr {$px + 1.0}] [expr {$py + 0.5}]
        rect metal2 [expr {$px - 1.0}] [expr {$y_res + 0.5}] [expr {$px + 1.0}] $py
        via via1 [expr {$px - 1.0}] [expr {$y_res + 0.5}] [expr {$px + 1.0}] [expr {$y_res + 1.5}]
    }
}

# Main tails, interdigitated with end dummies
set fingers [abba_fingers main_tail {VTM DEG_P TSP} {VTM DEG_N TSN}]
set width [row_width $nfet [finger_w main_tail] [size main_tail l] [llength $fingers]]
set tail [mos_row $nfet [finger_w main_tail] [size main_tail l] $fingers \
    [expr {-$width / 2.0}] [expr {$y_res + $res_h + 1.5}] mode bars]
lassign [dict get $tail ring] tail_x1 tail_y1 tail_x2 tail_y2

# Tail resistors up to the tail sources
foreach item $tail_res {
    lassign $item net bbox
    if {$net eq "dummy"} continue
    lassign [res_pad_center $bbox top] px py
    stack $px $py metal1 metal4 0.6
    lassign [dict get $tail bands $net] b1 b2
    rect metal4 [expr {$px - 0.4}] $py [expr {$px + 0.4}] $b2
    via via3 [expr {$px - 0.4}] [expr {$b1 + 0.05}] [expr {$px + 0.4}] [expr {$b2 - 0.05}]
}

# Tail gate out to VTM on metal2
lassign [lindex [dict get $tail bars] 0] net bar_x1 bar_y1 bar_x2 bar_y2
set via_y [expr {$bar_y1 - 0.37}]
rect metal1 $bar_x1 [expr {$via_y - 0.16}] [expr {$bar_x1 + 0.32}] $bar_y2
via via1 [expr {$bar_x1 + 0.03}] [expr {$via_y - 0.13}] [expr {$bar_x1 + 0.29}] [expr {$via_y + 0.13}]
rect metal2 [expr {$bar_x1 - 3.0}] [expr {$via_y - 0.2}] [expr {$bar_x1 + 0.32}] [expr {$via_y + 0.2}]
label_port VTM metal2 [expr {$bar_x1 - 2.8}] $via_y 14

# Main pair, ABBA with end dummies, gates up to the G bands
set fingers [abba_fingers main_pair {G_P DEG_P SUM_P} {G_N DEG_N SUM_N}]
set width [row_width $nfet [finger_w main_pair] [size main_pair l] [llength $fingers]]
set main [mos_row $nfet [finger_w main_pair] [size main_pair l] $fingers \
    [expr {-$width / 2.0}] [expr {$tail_y2 + 2.5}] gate top gate_band 1.0]
lassign [dict get $main ring] main_x1 main_y1 main_x2 main_y2

# Sources down to the tail drains, the left half on DEG_P and the right on DEG_N
lassign [dict get $main band_x] main_bx1 main_bx2
set columns 4
set column_pitch [expr {($main_bx2 - $main_bx1) / (2 * $columns)}]
for {set index 0} {$index < 2 * $columns} {incr index} {
    set net [expr {$index < $columns ? "DEG_P" : "DEG_N"}]
    set cx [expr {$main_bx1 + ($index + 0.5) * $column_pitch}]
    lassign [dict get $main bands $net] m1 m2
    lassign [dict get $tail bands $net] t1 t2
    rect metal4 [expr {$cx - 0.8}] $t1 [expr {$cx + 0.8}] $m2
    via via3 [expr {$cx - 0.8}] [expr {$m1 + 0.05}] [expr {$cx + 0.8}] [expr {$m2 - 0.05}]
    via via3 [expr {$cx - 0.8}] [expr {$t1 + 0.05}] [expr {$cx + 0.8}] [expr {$t2 - 0.05}]
}

# DEG ports on wide metal3 at the core's edges
set core_x1 [expr {$tail_x1 - 14.0}]
set core_x2 [expr {$tail_x2 + 14.0}]
lassign [dict get $tail band_x] tail_bx1 tail_bx2
lassign [dict get $tail bands DEG_P] b1 b2
rect metal3 $core_x1 $b1 $tail_bx1 $b2
label_port DEG_P metal3 [expr {$core_x1 + 0.5}] [expr {($b1 + $b2) / 2.0}] 3
lassign [dict get $tail bands DEG_N] b1 b2
rect metal3 $tail_bx2 $b1 $core_x2 $b2
label_port DEG_N metal3 [expr {$core_x2 - 0.5}] [expr {($b1 + $b2) / 2.0}] 4

# Gate-source MIMs, bottom plate down to the tail drains, top plate to the RF bands
set mim_y [expr {$tail_y2 + 2.5}]
set mim_p [mim_params main_mim]
lassign [extent sky130_fd_pr__cap_mim_m3_1 $mim_p] mim_w mim_h
set spine_gap 8.0
foreach net {P N} side {-1 1} {
    if {$side < 0} {
        set x [expr {$main_x1 - $spine_gap - $mim_h}]
    } else {
        set x [expr {$main_x2 + $spine_gap}]
    }
    set bbox [device sky130_fd_pr__cap_mim_m3_1 $mim_p $x $mim_y 90]
    lassign $bbox c1 c2 c3 c4
    set mim($net) $bbox
    lassign [dict get $tail bands DEG_$net] t1 t2
    foreach cx [list [expr {$c1 + 4.0}] [expr {($c1 + $c3) / 2.0}] [expr {$c3 - 4.0}]] {
        rect metal4 [expr {$cx - 1.0}] $t1 [expr {$cx + 1.0}] [expr {$c2 + 0.3}]
        via via3 [expr {$cx - 1.0}] [expr {$t1 + 0.05}] [expr {$cx + 1.0}] [expr {$t2 - 0.05}]
    }
}

# Gate stoppers across the gap beside the main pair, G on the inner pad and RF on the outer
set stop_p [list w [size main_stop w] l [size main_stop l] guard 0]
lassign [extent sky130_fd_pr__res_generic_po $stop_p] stop_h stop_w
set spine(P) [expr {$main_x1 - 6.0}]
set spine(N) [expr {$main_x2 + 6.0}]
set riser(P) [expr {$main_x1 - 1.9}]
set riser(N) [expr {$main_x2 + 1.9}]
set pad_inset 1.07
set stop_y [expr {[lindex [dict get $main gate_bands G_P] 0] - 0.48}]
foreach net {P N} side {-1 1} {
    lassign [dict get $main gate_bands G_$net] g1 g2
    set gy [expr {($g1 + $g2) / 2.0}]
    set outer $spine($net)
    set inner [expr {$outer - $side * ($stop_w - 2 * $pad_inset)}]
    set sx [expr {min($outer, $inner) - $pad_inset}]
    set stop($net) [device sky130_fd_pr__res_generic_po $stop_p $sx $stop_y 90]

    # Inner pad to the G band and to the MIM top plate
    stack $inner $gy metal1 metal4 0.5
    if {$net eq "P"} {
        rect metal3 [expr {$inner - 0.3}] $g1 $main_bx1 $g2
    } else {
        rect metal3 $main_bx2 $g1 [expr {$inner + 0.3}] $g2
    }
    lassign $mim($net) c1 c2 c3 c4
    set plate_x [expr {$net eq "P" ? $c3 - 1.0 : $c1 + 1.0}]
    rect metal4 $plate_x [expr {$gy - 0.6}] [expr {$inner - $side * 0.3}] [expr {$gy + 0.6}]

    # Outer pad up the RF spine
    set rf_y($net) [expr {$stop_y + [lindex $stop($net) 3] - [lindex $stop($net) 1] - 1.1}]
    stack $outer $rf_y($net) metal1 metal3 0.5
    rect metal3 [expr {$outer - 0.4}] [expr {$rf_y($net) - 0.3}] [expr {$outer + 0.4}] [expr {$c4 + 2.0}]
}

# SUM risers on metal5 from the main pair's drains
foreach net {P N} {
    lassign [dict get $main bands SUM_$net] s1 s2
    if {$net eq "P"} {
        rect metal3 [expr {$riser($net) - 0.7}] $s1 $main_bx1 $s2
    } else {
        rect metal3 $main_bx2 $s1 [expr {$riser($net) + 0.7}] $s2
    }
    set sy [expr {($s1 + $s2) / 2.0}]
    stack $riser($net) $sy metal3 metal5 1.3
    set riser_y($net) $sy
    rect metal5 [expr {$riser($net) - 0.8}] [expr {$sy - 0.8}] [expr {$riser($net) + 0.8}] [lindex $mim($net) 3]
}

# Lattice and auxiliary pair above the main pair, between the spines
# From the G bands up: two RF feeds, an RF bar under the row of MIM A, the switch band, the row
# of MIMs on GA, the GA node line and the pair. Each side has four columns from the axis out: the
# fixed cross arm, then the segments of bits 2, 1 and 0. The node line clears the fixed MIMs by
# 1.45 um because the GA via stacks put unrelated metal3 there (capm.11).
set g_top [lindex [dict get $main gate_bands G_N] 1]
set feed_y(P) [expr {$g_top + 0.62}]
set feed_y(N) [expr {$feed_y(P) + 0.7}]
set lattice_y [expr {$feed_y(N) + 0.4}]

# Columns of one side: part, trim bit, inner and outer edge
# The MIMs are turned with the bottom-plate strip down, so a column is the side plus 0.4 um wide.
# Columns 1.2 um apart keep each plate 1.34 um from the next one's capm (capm.11).
set lattice_cols {}
set x 1.1
set tallest 0.0
foreach part {lattice_mim trim_mim2 trim_mim1 trim_mim0} bit {"" 2 1 0} {
    set plate [size $part w]
    lappend lattice_cols [list $part $bit $x [expr {$x + $plate + 0.4}]]
    set x [expr {$x + $plate + 1.6}]
    if {$bit ne ""} { set tallest [expr {max($tallest, $plate + 1.86)}] }
}
set fixed_h [expr {[size lattice_mim w] + 1.86}]
set bar_y [expr {$lattice_y + 0.5}]
set a_top [expr {$bar_y + $tallest}]
set b_bottom [expr {$a_top + 2.15}]
set node_y [expr {$b_bottom + max($fixed_h + 1.45, $tallest + 0.5)}]
set aux_y [expr {$node_y + 1.3}]

# Auxiliary pair, a VSS dummy between the two gate nets
set fingers [list dummy {GA_P SUM_N S_P} {GA_P SUM_N S_P} dummy {GA_N SUM_P S_N} {GA_N SUM_P S_N} dummy]
set aux_fw [finger_w aux_pair]
set width [row_width $nfet $aux_fw [size aux_pair l] [llength $fingers]]
set aux [mos_row $nfet $aux_fw [size aux_pair l] $fingers [expr {-$width / 2.0}] $aux_y mode bars]
lassign [dict get $aux ring] aux_x1 aux_y1 aux_x2 aux_y2
lassign [dict get $aux band_x] aux_bx1 aux_bx2

# Gate bars down across the ring to the lattice nodes
# Each node sits 1.8 um off the axis, under its gate bar and over its MIM's top plate.
array set ga_x {P -1.8 N 1.8}
foreach bar [dict get $aux bars] {
    lassign $bar net a y1 b y2
    set side [expr {$net eq "GA_P" ? "P" : "N"}]
    set via_y [expr {$aux_y1 + 0.45}]
    rect metal1 [expr {$ga_x($side) - 0.16}] [expr {$via_y - 0.16}] [expr {$ga_x($side) + 0.16}] $y1
    via via1 [expr {$ga_x($side) - 0.13}] [expr {$via_y - 0.13}] [expr {$ga_x($side) + 0.13}] [expr {$via_y + 0.13}]
    rect metal2 [expr {$ga_x($side) - 0.2}] $node_y [expr {$ga_x($side) + 0.2}] $via_y
}

# VSS shield between the GA nodes, from the ring down between the fixed MIMs
# Its metal1 goes on down to the switch band's ring, which it ties to VSS.
rect metal1 -0.15 [expr {$b_bottom + 1.4}] 0.15 $aux_y1
rect metal2 -0.2 [expr {$node_y - 0.6}] 0.2 $aux_y1
via via1 -0.13 [expr {$aux_y1 - 0.13}] 0.13 [expr {$aux_y1 + 0.13}]
stack 0 $node_y metal2 metal4 0.44
rect metal4 -0.2 [expr {$b_bottom + 1.5}] 0.2 $node_y

# Series arms from each GA node out toward its own spine
lassign [res_params lattice_r] lat_type lat_p
lassign [extent $lat_type $lat_p] lat_h lat_len
foreach net {P N} side {-1 1} {
    set far [expr {$ga_x($net) + $side * ($lat_len - 2.16)}]
    set x1 [expr {min($ga_x($net), $far) - 1.08}]
    device $lat_type $lat_p $x1 [expr {$node_y - $lat_h / 2.0}] 90
    via via1 [expr {$ga_x($net) - 0.13}] [expr {$node_y - 0.13}] [expr {$ga_x($net) + 0.13}] [expr {$node_y + 0.13}]
    stack $ga_x($net) $node_y metal2 metal4 0.44

    # RF end from the spine on metal2
    rect metal3 [expr {$spine($net) - 0.4}] $rf_y($net) [expr {$spine($net) + 0.4}] [expr {$node_y + 0.3}]
    via via1 [expr {$far - 0.13}] [expr {$node_y - 0.13}] [expr {$far + 0.13}] [expr {$node_y + 0.13}]
    via via2 [expr {$spine($net) - 0.2}] [expr {$node_y - 0.2}] [expr {$spine($net) + 0.2}] [expr {$node_y + 0.2}]
    wire metal2 0.4 $spine($net) $node_y $far $node_y
}

# Cross-arm MIMs and trim segments, each side the mirror image of the other
# The GA row has the fixed MIM and every MIM B, bottoms in line at the band, top plates joined by
# one metal4 bar. The row of MIM A has its tops in line, and its bottom plates stand on an RF bar
# fed from the far spine, so RF_P rises across the RF_N feed at the one crossing of the lattice.
# Each switch sits under its MIM B, whose bottom plate it reaches straight up. Its other side goes
# to a metal3 island at least 1.34 um from every capm, and down on metal4 to the MIM A top plate.
set ph_y {}
foreach bit {0 1 2} {
    dict set ph_y $bit [expr {$b_bottom - 2.45 - 0.6 * $bit}]
}
set ph_x {}
set lattice_edge [lindex $lattice_cols end 3]
foreach net {P N} far {N P} sign {-1 1} {

    # RF bar and its feed
    rect metal3 [expr {$sign * 1.1}] $lattice_y [expr {$sign * $lattice_edge}] $bar_y
    set fx [expr {$sign * 1.4}]
    wire metal2 0.4 $spine($far) $feed_y($far) $fx $feed_y($far)
    via via2 [expr {$spine($far) - 0.2}] [expr {$feed_y($far) - 0.2}] [expr {$spine($far) + 0.2}] [expr {$feed_y($far) + 0.2}]
    via via2 [expr {$fx - 0.2}] [expr {$feed_y($far) - 0.2}] [expr {$fx + 0.2}] [expr {$feed_y($far) + 0.2}]
    rect metal3 [expr {$fx - 0.25}] [expr {$feed_y($far) - 0.2}] [expr {$fx + 0.25}] $bar_y

    foreach column $lattice_cols {
        lassign $column part bit inner edge
        set plate [size $part w]
        set params [list w $plate l $plate]
        set height [expr {$plate + 1.86}]
        set x1 [expr {$sign > 0 ? $inner : -$edge}]
        set x2 [expr {$sign > 0 ? $edge : -$inner}]
        set cc [expr {($x1 + $x2) / 2.0}]
        device sky130_fd_pr__cap_mim_m3_1 $params $x1 $b_bottom 90

        # Fixed MIM: GA node down to its top plate, bottom plate down to the RF bar
        if {$bit eq ""} {
            set plate_top [expr {$b_bottom + $height}]
            rect metal4 [expr {$ga_x($net) - 0.25}] [expr {$plate_top - 1.0}] [expr {$ga_x($net) + 0.25}] $node_y
            rect metal3 [expr {$cc - 0.3}] $lattice_y [expr {$cc + 0.3}] [expr {$b_bottom + 0.3}]
            continue
        }

        # MIM A on the RF bar
        set a_y [expr {$a_top - $height}]
        device sky130_fd_pr__cap_mim_m3_1 $params $x1 $a_y 90
        rect metal3 $x1 $lattice_y $x2 [expr {$a_y + 0.3}]

        # Switch, gate contact at the bottom
        set sw_w [size trim_sw$bit w]
        set cx [expr {$cc + $sign * 0.42}]
        set yd [expr {$b_bottom - 1.0}]
        device $nfet [list w $sw_w l [size trim_sw$bit l] nf 1 guard 0 topc 0 botc 1] [expr {$cx - 0.365}] [expr {$yd - 0.44}]
        dict lappend ph_x $bit $cx

        # SB up into the MIM B strip
        set sb_x [expr {$cx + $sign * 0.22}]
        if {$yd + $sw_w < $b_bottom + 0.5} {
            rect metal1 [expr {$sb_x - 0.115}] [expr {$yd + $sw_w - 0.05}] [expr {$sb_x + 0.115}] [expr {$b_bottom + 0.5}]
        }
        stack [expr {$cx + $sign * 0.25}] [expr {$b_bottom + 0.35}] metal1 metal3 0.3

        # SA over to the island and down to the MIM A top plate
        set sa_x [expr {$cx - $sign * 0.22}]
        set island [expr {$cc - $sign * 0.5}]
        dict set sa_island $net $bit $island
        rect metal1 [expr {min($island, $sa_x)}] [expr {$b_bottom - 0.9}] [expr {max($island, $sa_x)}] [expr {$b_bottom - 0.6}]
        stack $island [expr {$b_bottom - 0.75}] metal1 metal4 0.3
        rect metal3 [expr {$island - 0.25}] [expr {$b_bottom - 1.0}] [expr {$island + 0.25}] [expr {$b_bottom - 0.5}]
        rect metal4 [expr {$island - 0.2}] [expr {$a_top - 1.0}] [expr {$island + 0.2}] [expr {$b_bottom - 0.75}]

        # Gate down to its PH line
        # The via sits low on the gate pad to clear the drain and source strips above it.
        set gy [expr {$yd - 0.35}]
        set line_y [dict get $ph_y $bit]
        via via1 [expr {$cx - 0.13}] [expr {$gy - 0.13}] [expr {$cx + 0.13}] [expr {$gy + 0.13}] x
        rect metal2 [expr {$cx - 0.2}] $line_y [expr {$cx + 0.2}] $gy
        via via1 [expr {$cx - 0.13}] [expr {$line_y - 0.13}] [expr {$cx + 0.13}] [expr {$line_y + 0.13}]
    }

    # GA bar across the top plates
    set first [lindex $lattice_cols 0 2]
    rect metal4 [expr {$sign * ($first + 0.395)}] [expr {$b_bottom + 1.9}] \
        [expr {$sign * ($lattice_edge - 0.395)}] [expr {$b_bottom + 2.4}]
}

# Switch band ring, tied to the shield on the axis
set band_edge [expr {$lattice_edge + 0.2}]
guard_ring [expr {-$band_edge}] [expr {$b_bottom - 1.9}] $band_edge [expr {$b_bottom + 1.4}]

# PH lines below the ring, out past its right end and up on metal2 toward the buffers
# The lines pass under the MIM A tops, where they couple only to RF. The risers step out toward
# the spine so that the runs above them never cross.
foreach bit {0 1 2} {
    set line_y [dict get $ph_y $bit]
    set ph_riser($bit) [expr {$spine(N) - 3.0 + 0.8 * $bit}]
    set ph_run($bit) [expr {$node_y - 2.0 - 0.8 * $bit}]
    set left [tcl::mathfunc::min {*}[dict get $ph_x $bit]]
    rect metal1 [expr {$left - 0.2}] [expr {$line_y - 0.15}] [expr {$ph_riser($bit) + 0.2}] [expr {$line_y + 0.15}]
    via via1 [expr {$ph_riser($bit) - 0.13}] [expr {$line_y - 0.13}] [expr {$ph_riser($bit) + 0.13}] [expr {$line_y + 0.13}]
    rect metal2 [expr {$ph_riser($bit) - 0.2}] $line_y [expr {$ph_riser($bit) + 0.2}] $ph_run($bit)
}

# Keepers under the PH lines, one res_xhigh_po row per segment side
# Every row is centred on the axis with its SA end on its own side and its VSS end on the other,
# so each P row is the mirror image of the N row below it. SA runs in on metal1 to its island's
# column and rises on metal2. The VSS ends rise on metal2 to the switch band's ring.
lassign [res_params keeper xhigh] keep_type keep_p
lassign [extent $keep_type $keep_p] keep_h keep_len

# Inner edge of the end pads, and the VSS riser's column
set pad_in [expr {$keep_len / 2.0 - 2.135}]
set vss_x [expr {$pad_in + 0.45}]
set keep_y [expr {[dict get $ph_y 2] - 0.46}]
set vss_low {}
foreach bit {2 1 0} {
    foreach net {P N} sign {-1 1} {
        device $keep_type $keep_p [expr {-$keep_len / 2.0}] [expr {$keep_y - $keep_h / 2.0}] 90

        # SA end to the island
        set island [dict get $sa_island $net $bit]
        rect metal1 [expr {$island - $sign * 0.17}] [expr {$keep_y - 0.15}] [expr {$sign * $pad_in}] [expr {$keep_y + 0.15}]
        via via1 [expr {$island - 0.13}] [expr {$keep_y - 0.13}] [expr {$island + 0.13}] [expr {$keep_y + 0.13}] x
        rect metal2 [expr {$island - 0.2}] $keep_y [expr {$island + 0.2}] [expr {$b_bottom - 0.75}]

        # VSS end
        set vx [expr {-$sign * $vss_x}]
        via via1 [expr {$vx - 0.13}] [expr {$keep_y - 0.13}] [expr {$vx + 0.13}] [expr {$keep_y + 0.13}] x
        dict set vss_low $vx $keep_y
        set keep_y [expr {$keep_y - 0.83}]
    }
}
dict for {vx low} $vss_low {
    rect metal2 [expr {$vx - 0.2}] $low [expr {$vx + 0.2}] [expr {$b_bottom - 1.9}]
    via via1 [expr {$vx - 0.13}] [expr {$b_bottom - 2.03}] [expr {$vx + 0.13}] [expr {$b_bottom - 1.77}] x
}

# Switch band's ring down to the VSS trunk
# Tie the ring to the trunk here, because the shield only takes it to the auxiliary ring, which
# meets VSS through the substrate, and the keepers' VSS ends now hang on the ring.
set tie_y [expr {[dict get $ph_y 2] - 2.5}]
stack 0 $tie_y metal2 metal5 0.5
rect metal2 -0.2 $tie_y 0.2 [expr {$b_bottom - 1.9}]
via via1 -0.13 [expr {$b_bottom - 2.03}] 0.13 [expr {$b_bottom - 1.77}] x

# Auxiliary drains out to the SUM risers on metal4, the same length each side
foreach net {P N} {
    lassign [dict get $aux bands SUM_$net] s1 s2
    set sy [expr {($s1 + $s2) / 2.0}]
    if {$net eq "P"} {
        set vx [expr {$aux_bx1 + 0.35}]
        rect metal4 [expr {$riser($net) - 0.65}] $s1 [expr {$vx + 0.25}] $s2
    } else {
        set vx [expr {$aux_bx2 - 0.35}]
        rect metal4 [expr {$vx - 0.25}] $s1 [expr {$riser($net) + 0.65}] $s2
    }
    via via3 [expr {$vx - 0.2}] [expr {$s1 + 0.05}] [expr {$vx + 0.2}] [expr {$s2 - 0.05}]
    via via4 [expr {$riser($net) - 0.65}] [expr {$sy - 0.65}] [expr {$riser($net) + 0.65}] [expr {$sy + 0.65}]
}

# Auxiliary tails above the pair, gates at the top
set fingers [list dummy {VTA S_P VSS} {VTA S_N VSS} dummy]
set width [row_width $nfet [size aux_tail w] [size aux_tail l] [llength $fingers]]
set atail [mos_row $nfet [size aux_tail w] [size aux_tail l] $fingers \
    [expr {-$width / 2.0}] [expr {$aux_y2 + 0.8}] gate top mode bars]
lassign [dict get $atail ring] at_x1 at_y1 at_x2 at_y2
lassign [dict get $atail band_x] at_bx1 at_bx2

# Sources up to the tail drains
foreach net {P N} vx {-2.0 2.0} {
    lassign [dict get $aux bands S_$net] a1 a2
    lassign [dict get $atail bands S_$net] t1 t2
    rect metal4 [expr {$vx - 0.3}] $a1 [expr {$vx + 0.3}] $t2
    via via3 [expr {$vx - 0.3}] [expr {$a1 + 0.05}] [expr {$vx + 0.3}] [expr {$a2 - 0.05}]
    via via3 [expr {$vx - 0.3}] [expr {$t1 + 0.05}] [expr {$vx + 0.3}] [expr {$t2 - 0.05}]
}

# R_A segments beside the tails, each with an outboard dummy, S_P below and S_N above
lassign [res_params aux_r] ra_type ra_p
lassign [extent $ra_type $ra_p] ra_w ra_h
set ra_y [expr {$at_y1 + 0.4}]
foreach side {-1 1} {
    set edge [expr {$side < 0 ? $at_x1 : $at_x2}]
    set near [expr {$edge + $side * 1.5}]
    set x [expr {$side < 0 ? $near - $ra_w : $near}]
    set bbox [device $ra_type $ra_p $x $ra_y]
    set band_end [expr {$side < 0 ? $at_bx1 : $at_bx2}]
    lassign [res_pad_center $bbox bottom] px py
    stack $px $py metal1 metal3 0.6
    rect metal3 $band_end [expr {$py - 0.45}] [expr {$px + 0.3}] [expr {$py + 0.45}]
    lassign [dict get $atail bands S_N] n1 n2
    lassign [res_pad_center $bbox top] px py
    stack $px $py metal1 metal3 0.6
    rect metal3 $band_end [expr {$n1 + 0.5}] [expr {$px + 0.3}] [expr {$n1 + 1.4}]
    rect metal3 [expr {$px - 0.3}] [expr {$n1 + 0.5}] [expr {$px + 0.3}] $py

    # Dummy segment shorted on metal2 and tied to the tail ring
    set x [expr {$side < 0 ? $x - 1.0 - $ra_w : $x + $ra_w + 1.0}]
    set bbox [device $ra_type $ra_p $x $ra_y]
    lassign [res_pad_center $bbox bottom] px p1
    lassign [res_pad_center $bbox top] px p2
    set tie_y [expr {[lindex $bbox 3] + 0.8}]
    foreach py [list $p1 $p2] {
        via via1 [expr {$px - 1.0}] [expr {$py - 0.5}] [expr {$px + 1.0}] [expr {$py + 0.5}]
    }
    rect metal2 [expr {$px - 1.0}] $p1 [expr {$px + 1.0}] $p2
    wire metal2 0.5 $px $tie_y $edge $tie_y
    wire metal2 0.5 $px $p2 $px $tie_y
    via via1 [expr {$edge - 0.13}] [expr {$tie_y - 0.13}] [expr {$edge + 0.13}] [expr {$tie_y + 0.13}]
}

# Tail gate out to VTA on metal2 at the left edge
lassign [lindex [dict get $atail bars] 0] net bar_x1 bar_y1 bar_x2 bar_y2
set via_y [expr {$bar_y2 + 0.37}]
rect metal1 $bar_x1 $bar_y1 [expr {$bar_x1 + 0.32}] [expr {$via_y + 0.16}]
via via1 [expr {$bar_x1 + 0.03}] [expr {$via_y - 0.13}] [expr {$bar_x1 + 0.29}] [expr {$via_y + 0.13}]
rect metal2 $core_x1 [expr {$via_y - 0.2}] [expr {$bar_x1 + 0.32}] [expr {$via_y + 0.2}]
label_port VTA metal2 [expr {$core_x1 + 0.5}] $via_y 15

# Top of the main transconductor and the auxiliary group, where the quad starts
select top cell
set aux_top [expr {max([lindex [box values] 3] / 200.0, $at_y2 + 0.115)}]
foreach net {P N} {
    rect metal5 [expr {$riser($net) - 0.8}] [lindex $mim($net) 3] [expr {$riser($net) + 0.8}] $aux_top
}

# Gate bias resistors beside the gate MIMs, RF at the top and VGM at the bottom
lassign [res_params main_bias] bias_type bias_p
lassign [extent $bias_type $bias_p] bias_w bias_h
foreach net {P N} {
    lassign $mim($net) c1 c2 c3 c4
    set bx [expr {$net eq "P" ? $tail_x1 - 4.0 - $bias_w : $tail_x2 + 4.0}]
    set bbox [device $bias_type $bias_p $bx [expr {$c4 - $bias_h}]]
    lassign [res_pad_center $bbox top] px py
    stack $px $py metal1 metal3 0.5
    set over_y [expr {$c4 + 1.6}]
    wire metal3 0.6 $px $py $px $over_y
    wire metal3 0.6 $px $over_y $spine($net) $over_y
    lassign [res_pad_center $bbox bottom] px py
    via via1 [expr {$px - 0.13}] [expr {$py - 0.5}] [expr {$px + 0.13}] [expr {$py + 0.5}]
    wire metal2 0.5 $px $py $px 0.0
    set vgm_x($net) $px
}
rect metal2 [expr {$vgm_x(P) - 0.25}] -0.4 [expr {$vgm_x(N) + 0.25}] 0.4
label_port VGM metal2 [expr {$vgm_x(P)}] 0.0 13
label_port RF_P metal3 $spine(P) [expr {[lindex $mim(P) 3] + 1.6}] 1
label_port RF_N metal3 $spine(N) [expr {[lindex $mim(N) 3] + 1.6}] 2

# Common-mode damping below the tail resistors
# Two MIMs from the RF pins to CM_G, joined by a metal3 bridge, and two segments from CM_G to VSS
lassign [res_params cm_r] cm_type cm_p
set res_left [lindex $tail_res 0 1 0]
set res_right [lindex $tail_res end 1 2]
set order {dummy CM_G CM_G dummy}
set x [expr {-([llength $order] * $res_w + ([llength $order] - 1) * 1.0) / 2.0}]
set cm_y [expr {$y_res - 11.4}]
set bridge_y [expr {$cm_y + 1.05}]
set rail_y [expr {$y_res + 0.1}]
foreach net $order {
    set bbox [device $cm_type $cm_p $x $cm_y]
    set x [expr {$x + $res_w + 1.0}]
    lassign [res_pad_center $bbox top] px top_y
    rect metal1 [expr {$px - 0.5}] $top_y [expr {$px + 0.5}] [expr {$rail_y + 0.5}]
    lassign [res_pad_center $bbox bottom] px py
    if {$net eq "dummy"} {
        foreach vy [list $py $top_y] {
            via via1 [expr {$px - 1.0}] [expr {$vy - 0.5}] [expr {$px + 1.0}] [expr {$vy + 0.5}]
        }
        rect metal2 [expr {$px - 1.0}] $py [expr {$px + 1.0}] $top_y
    } else {
        stack $px $py metal1 metal3 0.6
    }
}

# CM MIMs either side, strips toward the axis
set cm_mim [mim_params cm_mim]
lassign [extent sky130_fd_pr__cap_mim_m3_1 $cm_mim] cmim_w cmim_h
set cmim_y [expr {$tail_y1 - 1.5 - $cmim_h}]
set cmim(P) [device sky130_fd_pr__cap_mim_m3_1 $cm_mim [expr {$res_left - 2.0 - $cmim_w}] $cmim_y]
set cmim(N) [device sky130_fd_pr__cap_mim_m3_1 $cm_mim [expr {$res_right + 2.0}] $cmim_y h]
rect metal3 [lindex $cmim(P) 2] [expr {$bridge_y - 0.6}] [lindex $cmim(N) 0] [expr {$bridge_y + 0.6}]

# RF pins down to the CM MIM top plates on metal5, from the bias resistor wires
foreach net {P N} side {-1 1} {
    lassign $mim($net) c1 c2 c3 c4
    set dx [expr {$net eq "P" ? $c1 - 2.0 : $c3 + 2.0}]
    set over_y [expr {$c4 + 1.6}]
    stack $dx $over_y metal3 metal5 1.3
    lassign $cmim($net) m1 m2 m3 m4
    set dy [expr {($m2 + $m4) / 2.0}]
    rect metal5 [expr {$dx - 0.8}] $dy [expr {$dx + 0.8}] $over_y
    via via4 [expr {$dx - 0.65}] [expr {$dy - 0.65}] [expr {$dx + 0.65}] [expr {$dy + 0.65}]
}

# Tail resistor rail to the tail ring
foreach x [list $vss_x1 [expr {$vss_x2 - 0.5}]] {
    rect metal1 $x [expr {$y_res + 0.1}] [expr {$x + 0.5}] $tail_y1
}
label_port VSS metal1 [expr {$vss_x1 + 0.25}] [expr {$y_res + 3.0}] 17

# Switching quad and loads
set quad_y0 [expr {$aux_top + 3.0}]

# Switches as a cross-quad, one row in palindromic order with end dummies
set switch_nets {
    S1 {LOQ_P IF_P SUM_P}
    S2 {LOQ_N IF_N SUM_P}
    S3 {LOQ_P IF_N SUM_N}
    S4 {LOQ_N IF_P SUM_N}
}
set fingers [list dummy]
foreach name [quad_order {S1 S2 S3 S4} [size switch nf]] {
    lappend fingers [dict get $switch_nets $name]
}
lappend fingers dummy
set width [row_width $lvt [finger_w switch] [size switch l] [llength $fingers]]
set quad [mos_row $lvt [finger_w switch] [size switch l] $fingers \
    [expr {-$width / 2.0}] [expr {$quad_y0 + 2.7}] mode bars]
lassign [dict get $quad ring] quad_x1 quad_y1 quad_x2 quad_y2
lassign [dict get $quad band_x] quad_bx1 quad_bx2
lassign [dict get $quad diff] quad_yb quad_yt

# LO bands below the ring, swapped at the axis so that both nets see the same wiring
set lo_near [list [expr {$quad_y1 - 1.4}] [expr {$quad_y1 - 0.6}]]
set lo_far [list [expr {$quad_y1 - 2.7}] [expr {$quad_y1 - 1.9}]]
lassign $lo_near n1 n2
lassign $lo_far f1 f2
set near_y [expr {($n1 + $n2) / 2.0}]
set far_y [expr {($f1 + $f2) / 2.0}]
rect metal3 $core_x1 $n1 -1.2 $n2
rect metal3 -0.8 $n1 $core_x2 $n2
rect metal3 $quad_bx1 $f1 0.8 $f2
rect metal3 1.2 $f1 $quad_bx2 $f2
rect metal3 -0.8 $f2 0.8 $n1
via via3 -2.2 [expr {$near_y - 0.2}] -1.8 [expr {$near_y + 0.2}]
via via3 1.8 [expr {$far_y - 0.2}] 2.2 [expr {$far_y + 0.2}]
set mid_y [expr {($f2 + $n1) / 2.0}]
rect metal4 -2.25 $mid_y -1.75 $near_y
rect metal4 -2.25 [expr {$mid_y - 0.25}] 2.25 [expr {$mid_y + 0.25}]
rect metal4 1.75 $far_y 2.25 $mid_y

# Gate pads down to the LO bands
foreach item [dict get $quad fingers] {
    lassign $item xc finger
    if {$finger eq "dummy"} continue
    set gate [lindex $finger 0]
    set left [expr {$xc < 0}]
    if {($gate eq "LOQ_P") == $left} {
        lassign $lo_near b1 b2
    } else {
        lassign $lo_far b1 b2
    }
    rect metal1 [expr {$xc - 0.16}] [expr {$quad_yb - 0.8}] [expr {$xc + 0.16}] [expr {$quad_yb - 0.16}]
    set via_y [expr {$quad_yb - 0.64}]
    via via1 [expr {$xc - 0.13}] [expr {$via_y - 0.13}] [expr {$xc + 0.13}] [expr {$via_y + 0.13}]
    rect metal2 [expr {$xc - 0.2}] [expr {$b1 + 0.03}] [expr {$xc + 0.2}] $via_y
    via via2 [expr {$xc - 0.2}] [expr {$b1 + 0.03}] [expr {$xc + 0.2}] [expr {$b2 - 0.03}]
}
label_port LOQ_P metal3 [expr {$core_x1 + 0.5}] $near_y 5
label_port LOQ_N metal3 [expr {$core_x2 - 0.5}] $near_y 6

# SUM straps out to the risers
set sum_x(P) [expr {$riser(P) - 4.5}]
set sum_x(N) [expr {$riser(N) + 4.5}]
lassign [dict get $quad bands SUM_P] p1 p2
lassign [dict get $quad bands SUM_N] q1 q2
set land_y [expr {($p1 + $p2 + $q1 + $q2) / 4.0}]
foreach net {P N} {
    lassign [dict get $quad bands SUM_$net] s1 s2
    set sy [expr {($s1 + $s2) / 2.0}]
    if {$net eq "P"} {
        rect metal3 [expr {$sum_x($net) - 0.8}] $s1 $quad_bx1 $s2
    } else {
        rect metal3 $quad_bx2 $s1 [expr {$sum_x($net) + 0.8}] $s2
    }
    via via3 [expr {$sum_x($net) - 0.5}] [expr {$s1 + 0.05}] [expr {$sum_x($net) + 0.5}] [expr {$s2 - 0.05}]
    rect metal4 [expr {$sum_x($net) - 0.5}] [expr {min($sy, $land_y)}] \
        [expr {$sum_x($net) + 0.5}] [expr {max($sy, $land_y)}]
}

# SUM risers extended outside the RF spines to the quad
foreach net {P N} {
    set top [lindex $mim($net) 3]
    set x1 [expr {min($riser($net), $sum_x($net)) - 0.8}]
    set x2 [expr {max($riser($net), $sum_x($net)) + 0.8}]
    rect metal5 $x1 [expr {$top - 1.6}] $x2 $top
    rect metal5 [expr {$sum_x($net) - 0.8}] [expr {$top - 1.6}] [expr {$sum_x($net) + 0.8}] [expr {$land_y + 0.8}]
    stack $sum_x($net) $land_y metal4 metal5 1.3
}

# Resistor row above the quad, loads in the middle and shunt arms beside them
lassign [res_params load_r] load_type load_p
lassign [res_params shunt_r] shunt_type shunt_p
lassign [extent $load_type $load_p] load_w load_h
set res_y [expr {$quad_y2 + 3.0}]
set order {dummy RSP RLP RLN RSN dummy}
set x [expr {-(6 * $load_w + 5 * 1.0) / 2.0}]
set row_res {}
foreach name $order {
    if {$name in {RSP RSN}} {
        lappend row_res [list $name [device $shunt_type $shunt_p $x $res_y]]
    } else {
        lappend row_res [list $name [device $load_type $load_p $x $res_y]]
    }
    set x [expr {$x + $load_w + 1.0}]
}
set row_x1 [lindex $row_res 0 1 0]
set row_x2 [lindex $row_res end 1 2]
foreach item $row_res {
    dict set row_box [lindex $item 0] [lindex $item 1]
}

# IF bars on the bottom pads
foreach net {P N} {
    set a [dict get $row_box RS$net]
    set b [dict get $row_box RL$net]
    set x1 [expr {min([lindex $a 0], [lindex $b 0])}]
    set x2 [expr {max([lindex $a 2], [lindex $b 2])}]
    rect metal1 $x1 [expr {$res_y + 0.1}] $x2 [expr {$res_y + 1.9}]
}

# VDD rail over the row
set rail_y1 [expr {$res_y + $load_h + 0.55}]
set rail_y2 [expr {$rail_y1 + 1.0}]
set rail_x2 [expr {$row_x2 + 14.0}]
rect metal2 $core_x1 $rail_y1 $rail_x2 $rail_y2
foreach name {RLP RLN} {
    lassign [res_pad_center [dict get $row_box $name] top] px py
    via via1 [expr {$px - 1.0}] [expr {$py - 0.5}] [expr {$px + 1.0}] [expr {$py + 0.5}]
    rect metal2 [expr {$px - 1.0}] $py [expr {$px + 1.0}] $rail_y2
}
foreach index {0 5} {
    set bbox [lindex $row_res $index 1]
    lassign [res_pad_center $bbox top] px py
    lassign [res_pad_center $bbox bottom] px by
    via via1 [expr {$px - 1.0}] [expr {$py - 0.5}] [expr {$px + 1.0}] [expr {$py + 0.5}]
    via via1 [expr {$px - 1.0}] [expr {$by - 0.5}] [expr {$px + 1.0}] [expr {$by + 0.5}]
    rect metal2 [expr {$px - 1.0}] $by [expr {$px + 1.0}] $rail_y2
}
label_port VDD metal2 [expr {$core_x1 + 0.5}] [expr {($rail_y1 + $rail_y2) / 2.0}] 16

# Drains up to the IF bars, and the IF pins
set if_y [expr {$quad_y2 + 1.0}]
foreach net {P N} side {-1 1} {
    lassign [dict get $quad bands IF_$net] d1 d2
    set dy [expr {($d1 + $d2) / 2.0}]
    set sx [expr {$side * ($quad_x2 + 2.0)}]
    if {$side < 0} {
        rect metal3 [expr {$sx - 0.8}] $d1 $quad_bx1 $d2
    } else {
        rect metal3 $quad_bx2 $d1 [expr {$sx + 0.8}] $d2
    }
    via via3 [expr {$sx - 0.8}] [expr {$d1 + 0.05}] [expr {$sx + 0.8}] [expr {$d2 - 0.05}]
    lassign [res_pad_center [dict get $row_box RS$net] bottom] px py
    rect metal4 [expr {$sx - 0.8}] $dy [expr {$sx + 0.8}] [expr {$py + 0.8}]
    rect metal4 [expr {min($sx, $px) - 0.8}] [expr {$py - 0.8}] [expr {max($sx, $px) + 0.8}] [expr {$py + 0.8}]
    stack $px $py metal1 metal4 1.0
    set edge [expr {$side < 0 ? $core_x1 : $core_x2}]
    rect metal4 [expr {min($sx, $edge)}] [expr {$if_y - 0.8}] [expr {max($sx, $edge)}] [expr {$if_y + 0.8}]
}
label_port IF_P metal4 [expr {$core_x1 + 0.5}] $if_y 7
label_port IF_N metal4 [expr {$core_x2 - 0.5}] $if_y 8

# Range inverter to the right of the row, above the VDD rail
# Offsets of the gate pad, the diffusion strap bottom and the ring's bottom metal in each cell
set inv_cells [list \
    $nfet [list w [size inv_n w] l [size inv_n l]] {0.505 -0.655} \
    sky130_fd_pr__pfet_01v8 [list w [size inv_p w] l [size inv_p l]] {1.025 -1.18}]
set x [expr {$row_x2 + 6.0}]
set inv_y [expr {$rail_y2 + 1.5}]
set inv_box {}
foreach {type params offsets} $inv_cells {
    lappend params nf 1 guard 1 topc 1 botc 0 viagt 0 viagb 0 viagl 100 viagr 100
    set bbox [device $type $params $x $inv_y]
    lappend inv_box [list $bbox $offsets]
    set x [expr {[lindex $bbox 2] + 1.6}]
}
set inv_top [expr {max([lindex $inv_box 0 0 3], [lindex $inv_box 1 0 3])}]
set gate_y [expr {$inv_top + 0.5}]
set drains {}
foreach item $inv_box {
    lassign $item bbox offsets
    lassign $bbox x1 y1 x2 y2
    lassign $offsets gate_off strap_off
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # Gate pad up through the open top of the ring
    rect metal1 [expr {$cx - 0.16}] [expr {$cy + $gate_off}] [expr {$cx + 0.16}] [expr {$gate_y + 0.16}]
    via via1 [expr {$cx - 0.13}] [expr {$gate_y - 0.13}] [expr {$cx + 0.13}] [expr {$gate_y + 0.13}]

    # Source strap to the ring, drain strap to metal2
    set sy [expr {$cy + $strap_off}]
    rect metal1 [expr {$cx + 0.105}] $sy [expr {$cx + 0.7}] [expr {$sy + 0.35}]
    set dy [expr {$sy + 0.25}]
    via via1 [expr {$cx - 0.35}] [expr {$dy - 0.13}] [expr {$cx - 0.09}] [expr {$dy + 0.13}]
    lappend drains [list [expr {$cx - 0.22}] $dy]
}
lassign [lindex $inv_box 0 0] n1 n2 n3 n4
lassign [lindex $inv_box 1 0] p1 p2 p3 p4
wire metal2 0.4 [expr {($n1 + $n3) / 2.0}] $gate_y $core_x2 $gate_y
label_port RANGE metal2 [expr {$core_x2 - 0.5}] $gate_y 9

# Drains joined and taken out on metal4 as RANGE_B
lassign [lindex $drains 0] dx1 dy1
lassign [lindex $drains 1] dx2 dy2
set range_b_x [expr {$n1 - 1.2}]
rect metal2 $range_b_x [expr {$dy1 - 0.2}] [expr {$dx2 + 0.2}] [expr {$dy1 + 0.2}]
rect metal2 [expr {$dx2 - 0.2}] [expr {min($dy1, $dy2) - 0.2}] [expr {$dx2 + 0.2}] [expr {max($dy1, $dy2) + 0.2}]
stack $range_b_x $dy1 metal2 metal4 0.5

# PMOS ring and source down to VDD
set px [expr {($p1 + $p3) / 2.0 + 0.79}]
set py [expr {($p2 + $p4) / 2.0 - 0.8}]
via via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
rect metal2 [expr {$px - 0.2}] $rail_y1 [expr {$px + 0.2}] $py

# IF common-mode loop
# The sinks sit beside the quad under the VDD rail, mirrored about the axis. The divider row,
# the error amplifier and its tail resistor fill a band between the rail and the shunt arrays,
# the PMOS load sits under the rail on the left, and the compensation MIM above the left array.
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set vss_y [expr {$n4 - 0.55}]
set ctl_x 20.4

# Sinks with end dummies, gates at the top
set sink_fw [finger_w sink]
set sink_l [size sink l]
set sink_w [row_width $nfet $sink_fw $sink_l 4]
set sink_x 25.5
set sink_y [expr {$rail_y1 - 0.95 - 1.8 - $sink_fw}]
lassign [res_params sink_r] sink_type sink_p
lassign [extent $sink_type $sink_p] sr_w sr_h
foreach net {P N} side {-1 1} {
    set x0 [expr {$side < 0 ? -$sink_x - $sink_w : $sink_x}]
    set finger [list CTL IF_$net SN$net]
    set row [mos_row $nfet $sink_fw $sink_l [list dummy $finger $finger dummy] $x0 $sink_y gate top mode bars]
    set sink($net) $row
    lassign [dict get $row ring] r1 r2 r3 r4
    lassign [dict get $row band_x] b1 b2

    # Drain up to the IF line on metal4
    lassign [dict get $row bands IF_$net] d1 d2
    rect metal4 [expr {$b1 + 0.1}] [expr {$d2 - 1.9}] [expr {$b2 - 0.1}] $if_y
    via via3 [expr {$b1 + 0.2}] [expr {$d2 - 1.6}] [expr {$b2 - 0.2}] [expr {$d2 - 0.2}]

    # Degeneration resistor outboard, source at the bottom and VSS at the top to the ring
    lassign [dict get $row bands SN$net] s1 s2
    set rx [expr {$side * ($sink_x + $sink_w + 1.7)}]
    set bbox [device $sink_type $sink_p [expr {$rx - $sr_w / 2.0}] [expr {$s1 + 0.3}]]
    lassign [res_pad_center $bbox bottom] px py
    stack $px $py metal1 metal3 0.6
    set band_end [expr {$side < 0 ? $b1 : $b2}]
    rect metal3 $px [expr {$py - 0.3}] $band_end [expr {$py + 0.3}]
    lassign [res_pad_center $bbox top] px py
    set ring_edge [expr {$side < 0 ? $r1 : $r3}]
    rect metal1 $px [expr {$py - 0.3}] $ring_edge [expr {$py + 0.3}]

    # Gate bar out on metal2 toward the axis, where CTL comes down on metal3
    lassign [lindex [dict get $row bars] 0] gate_net bar_x1 bar_y1 bar_x2 bar_y2
    set gx [expr {$side < 0 ? $bar_x2 - 0.16 : $bar_x1 + 0.16}]
    set via_y [expr {$bar_y2 + 0.37}]
    rect metal1 [expr {$gx - 0.16}] $bar_y1 [expr {$gx + 0.16}] [expr {$via_y + 0.16}]
    via via1 [expr {$gx - 0.13}] [expr {$via_y - 0.13}] [expr {$gx + 0.13}] [expr {$via_y + 0.13}]
    wire metal2 0.4 $gx $via_y [expr {$side * $ctl_x}] $via_y
    via via2 [expr {$side * $ctl_x - 0.2}] [expr {$via_y - 0.2}] [expr {$side * $ctl_x + 0.2}] [expr {$via_y + 0.2}]
    set sink_gate_y($net) $via_y

    # Ring to the VSS line on metal5, over the end dummy
    set tx [expr {$side < 0 ? $r1 + 1.14 : $r3 - 1.14}]
    rect metal1 [expr {$tx - 0.5}] [expr {$r4 - 0.4}] [expr {$tx + 0.5}] $r4
    stack $tx $r4 metal1 metal5 0.5
    rect metal5 [expr {$tx - 0.8}] $r4 [expr {$tx + 0.8}] $vss_y
    set sink_tap($net) $tx
}

# Divider row above the rail, sense units at the axis and reference units to the left
# RCP and RCN straddle the axis, so the row reaches twelve slots left and two right.
lassign [res_params sense_r] div_type div_p
lassign [extent $div_type $div_p] div_w div_h
set div_pitch 2.4
set div_y [expr {$rail_y2 + 1.4}]
set div_order {dummy RR7 RR6 RR5 RR4 RR3 RR2 RR1 RCB3 RCB2 RCB1 RCP RCN dummy}
set div {}
foreach name $div_order {
    set xc [expr {([llength $div] - 11.5) * $div_pitch}]
    lappend div [device $div_type $div_p [expr {$xc - $div_w / 2.0}] $div_y]
}
proc div_pad {index end} {
    res_pad_center [lindex $::div $index] $end
}

# Chains joined pad to pad on metal1
foreach {end first last} {bottom 1 2  bottom 3 4  bottom 5 6  bottom 9 10
                          top 0 1  top 2 3  top 4 5  top 6 7  top 8 9  top 10 12} {
    lassign [div_pad $first $end] x1 py
    lassign [div_pad $last $end] x2
    rect metal1 $x1 [expr {$py - 0.3}] $x2 [expr {$py + 0.3}]
}

# Dummies shorted on metal2
foreach index {0 13} {
    lassign [div_pad $index bottom] px p1
    lassign [div_pad $index top] px p2
    foreach py [list $p1 $p2] {
        via via1 [expr {$px - 0.13}] [expr {$py - 0.5}] [expr {$px + 0.13}] [expr {$py + 0.5}]
    }
    rect metal2 [expr {$px - 0.2}] $p1 [expr {$px + 0.2}] $p2
}

# RR1 down to the VDD rail
lassign [div_pad 7 bottom] px py
via via1 [expr {$px - 0.13}] [expr {$py - 0.5}] [expr {$px + 0.13}] [expr {$py + 0.5}]
rect metal2 [expr {$px - 0.2}] $rail_y1 [expr {$px + 0.2}] $py

# RCB3 and the right dummy to the VSS line
foreach index {8 13} {
    lassign [div_pad $index bottom] px py
    set sy [expr {$py + 0.45}]
    stack $px $sy metal1 metal5 0.5
    rect metal5 [expr {$px - 0.8}] $sy [expr {$px + 0.8}] $vss_y
}

# IF bars up to RCP and RCN on metal3
foreach net {P N} index {11 12} {
    lassign [div_pad $index bottom] px py
    set bar_y [expr {$res_y + 1.0}]
    stack $px $bar_y metal1 metal3 0.5
    stack $px $py metal1 metal3 0.5
    rect metal3 [expr {$px - 0.3}] $bar_y [expr {$px + 0.3}] $py
}

# Error amplifier pair left of the row, ABBA with end dummies, gates at the top
set amp_fw [finger_w amp_pair]
set fingers [abba_fingers amp_pair {REF CTL TA} {CMS D1 TA}]
set width [row_width $lvt $amp_fw [size amp_pair l] [llength $fingers]]
set amp_x2 [expr {[lindex [div_pad 0 top] 0] - 2.4}]
set amp [mos_row $lvt $amp_fw [size amp_pair l] $fingers \
    [expr {$amp_x2 - $width}] [expr {$rail_y2 + 1.2}] gate top]
lassign [dict get $amp ring] amp_x1 amp_y1 amp_x2 amp_y2
lassign [dict get $amp band_x] amp_bx1 amp_bx2

# Gate bands out over the row, REF to RR3 and RR4, CMS to the sense units
foreach net {REF CMS} index {4 11} {
    lassign [dict get $amp gate_bands $net] g1 g2
    set gy [expr {($g1 + $g2) / 2.0}]
    lassign [div_pad $index top] px py
    rect metal3 $amp_bx2 $g1 [expr {$px + 0.3}] $g2
    via via2 [expr {$px - 0.2}] [expr {$gy - 0.2}] [expr {$px + 0.2}] [expr {$gy + 0.2}]
    rect metal2 [expr {$px - 0.2}] [expr {min($gy, $py)}] [expr {$px + 0.2}] [expr {max($gy, $py)}]
    via via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
}

# Left dummy and RR7 to the pair's ring
lassign [div_pad 0 bottom] px py
rect metal1 $amp_x2 [expr {$py - 0.3}] $px [expr {$py + 0.3}]

# Ring to the VSS line, beside the left sink's tap so that the two share one metal5 strap
set tx $sink_tap(P)
stack $tx $amp_y1 metal1 metal5 0.5
rect metal5 [expr {$tx - 0.8}] $amp_y1 [expr {$tx + 0.8}] $vss_y
rect metal5 [expr {$tx - 0.8}] [expr {$vss_y - 0.8}] -0.8 [expr {$vss_y + 0.8}]

# Tail resistor left of the pair, TA at the top and VSS at the bottom
lassign [res_params amp_tail_r] tail_type tail_p
lassign [extent $tail_type $tail_p] ta_w ta_h
lassign [dict get $amp bands TA] t1 t2
set px [expr {$amp_x1 - 1.7}]
set bbox [device $tail_type $tail_p [expr {$px - $ta_w / 2.0}] [expr {$t2 - 0.3 + 1.05 - $ta_h}]]
lassign [res_pad_center $bbox top] px py
stack $px $py metal1 metal3 0.5
rect metal3 $px [expr {$py - 0.3}] $amp_bx1 [expr {$py + 0.3}]
lassign [res_pad_center $bbox bottom] px py
rect metal1 $px [expr {$py - 0.3}] $amp_x1 [expr {$py + 0.3}]

# CTL across the row on metal3 and down to both sinks
# It leaves the pair's drain band to the right and crosses over the resistor bodies.
lassign [dict get $amp bands CTL] c1 c2
set jog_x [expr {$amp_x2 + 0.9}]
set cross_y [expr {$div_y + $div_h / 2.0}]
rect metal3 $amp_bx2 $c1 [expr {$jog_x + 0.3}] $c2
rect metal3 [expr {$jog_x - 0.3}] $c1 [expr {$jog_x + 0.3}] [expr {$cross_y + 0.3}]
rect metal3 [expr {$jog_x - 0.3}] [expr {$cross_y - 0.3}] [expr {$ctl_x + 0.3}] [expr {$cross_y + 0.3}]
foreach net {P N} side {-1 1} {
    set x [expr {$side * $ctl_x}]
    rect metal3 [expr {$x - 0.3}] $sink_gate_y($net) [expr {$x + 0.3}] $cross_y
}

# CTL out to the left edge as well, for the compensation MIM above the shunt arrays
set ctl_edge [expr {$core_x1 + 2.5}]
set ctl_y [expr {($c1 + $c2) / 2.0}]
rect metal3 $ctl_edge [expr {$ctl_y - 0.3}] $amp_bx1 [expr {$ctl_y + 0.3}]
via via3 [expr {$ctl_edge - 0.3}] [expr {$ctl_y - 0.3}] [expr {$ctl_edge + 0.3}] [expr {$ctl_y + 0.3}]

# PMOS load under the rail at the left edge, ABBA with end dummies, D1 on one gate bar
set load_fw [finger_w amp_load]
set fingers [abba_fingers amp_load {D1 D1 VDD} {D1 CTL VDD}]
set load_y [expr {($rail_y1 + $rail_y2) / 2.0 - 1.8 - $load_fw}]
set pmos [mos_row $pfet_lvt $load_fw [size amp_load l] $fingers [expr {$core_x1 + 0.62}] $load_y mode bars]
lassign [dict get $pmos ring] pm_x1 pm_y1 pm_x2 pm_y2
lassign [dict get $pmos band_x] pm_bx1 pm_bx2

# Ring's top bar into the rail
foreach x [list [expr {$pm_x1 + 1.0}] [expr {($pm_x1 + $pm_x2) / 2.0}] [expr {$pm_x2 - 1.0}]] {
    via via1 [expr {$x - 0.13}] [expr {$pm_y2 - 0.13}] [expr {$x + 0.13}] [expr {$pm_y2 + 0.13}]
}

# Gate bar out to the right and up to the D1 band
lassign [lindex [dict get $pmos bars] 0] net bar_x1 bar_y1 bar_x2 bar_y2
set via_y [expr {$bar_y1 - 0.37}]
set lx [expr {$pm_x2 + 0.8}]
lassign [dict get $pmos bands D1] d1 d2
rect metal1 [expr {$bar_x2 - 0.32}] [expr {$via_y - 0.16}] $bar_x2 $bar_y2
via via1 [expr {$bar_x2 - 0.29}] [expr {$via_y - 0.13}] [expr {$bar_x2 - 0.03}] [expr {$via_y + 0.13}]
rect metal2 [expr {$bar_x2 - 0.32}] [expr {$via_y - 0.2}] [expr {$lx + 0.2}] [expr {$via_y + 0.2}]
via via2 [expr {$lx - 0.2}] [expr {$via_y - 0.2}] [expr {$lx + 0.2}] [expr {$via_y + 0.2}]
rect metal3 [expr {$lx - 0.3}] [expr {$via_y - 0.2}] [expr {$lx + 0.3}] $d2
rect metal3 $pm_bx2 $d1 [expr {$lx + 0.3}] $d2

# Drains up to the pair on metal4
foreach net {D1 CTL} x [list [expr {$amp_bx1 + 2.5}] [expr {$amp_bx1 + 5.5}]] {
    lassign [dict get $pmos bands $net] l1 l2
    lassign [dict get $amp bands $net] a1 a2
    rect metal4 [expr {$x - 0.3}] $l1 [expr {$x + 0.3}] $a2
    via via3 [expr {$x - 0.3}] [expr {$l1 + 0.05}] [expr {$x + 0.3}] [expr {$l2 - 0.05}]
    via via3 [expr {$x - 0.3}] [expr {$a1 + 0.05}] [expr {$x + 0.3}] [expr {$a2 - 0.05}]
}

# Right sink's tap on the inverter's VSS line
rect metal5 0.8 [expr {$vss_y - 0.8}] [expr {$sink_tap(N) + 0.8}] [expr {$vss_y + 0.8}]

# Phase trim buffers under the VDD rail, right of the right sink
# One column per inverter, NMOS below and PMOS above with the gates joined between the rows. Each
# bit takes two columns, TRIM_PHASE<k> to PHB<k> and PHB<k> to PH<k>, the drains on the right.
set pfet sky130_fd_pr__pfet_01v8
set buf_n [list w [size trim_inv_n w] l [size trim_inv_n l] nf 1 guard 1 topc 1 botc 0 \
    viagl 0 viagb 100 viagt 0 viagr 0]
set buf_p [list w [size trim_inv_p w] l [size trim_inv_p l] nf 1 guard 1 topc 0 botc 1 \
    viagl 0 viagt 100 viagb 0 viagr 0]
lassign [extent $nfet $buf_n] buf_w buf_nh
lassign [extent $pfet $buf_p] buf_w buf_ph
set buf_x0 [expr {$sink_x + $sink_w + 1.7 + $sr_w / 2.0 + 2.4}]
set buf_pitch [expr {$buf_w + 0.8}]
set buf_py [expr {$rail_y1 - 0.6 - $buf_ph}]
set buf_ny [expr {$buf_py - 2.3 - $buf_nh}]
set buf_drain {}

# The guarded cells have their pads at fixed heights above the lower edge: the NMOS gate at
# 1.435 um and drain at 0.95 um, the PMOS gate at 0.78 um and drain at 1.52 um. Ring bars lie
# 0.265 um inside the cell.
for {set column 0} {$column < 6} {incr column} {
    set bit [expr {$column / 2}]
    set x [expr {$buf_x0 + $column * $buf_pitch}]
    lassign [device $nfet $buf_n $x $buf_ny] bn1 bn2 bn3 bn4
    lassign [device $pfet $buf_p $x $buf_py] bp1 bp2 bp3 bp4
    set cx [expr {($bn1 + $bn3) / 2.0}]
    if {$column == 0} { set buf_x1 $bn1 }

    # Gates joined across the gap
    rect metal1 [expr {$cx - 0.15}] [expr {$bn2 + 1.435}] [expr {$cx + 0.15}] [expr {$bp2 + 0.78}]

    # Sources down to the NMOS ring's bottom bar and up to the PMOS ring's top bar
    rect metal1 [expr {$cx - 0.335}] [expr {$bn2 + 0.3}] [expr {$cx - 0.105}] [expr {$bn2 + 1.0}]
    rect metal1 [expr {$cx - 0.335}] [expr {$bp2 + 1.3}] [expr {$cx - 0.105}] [expr {$bp4 - 0.3}]

    # Drains joined on metal2
    set dx [expr {$cx + 0.22}]
    foreach dy [list [expr {$bn2 + 0.95}] [expr {$bp2 + 1.52}]] {
        via via1 [expr {$dx - 0.13}] [expr {$dy - 0.13}] [expr {$dx + 0.13}] [expr {$dy + 0.13}]
    }
    rect metal2 [expr {$dx - 0.2}] [expr {$bn2 + 0.76}] [expr {$dx + 0.2}] [expr {$bp2 + 1.71}]
    lappend buf_drain $dx

    # PMOS ring up to the rail
    set ty [expr {$bp4 - 0.265}]
    via via1 [expr {$cx - 0.6}] [expr {$ty - 0.13}] [expr {$cx - 0.1}] [expr {$ty + 0.13}]
    rect metal2 [expr {$cx - 0.63}] $ty [expr {$cx - 0.07}] $rail_y1

    # Input: TRIM_PHASE<k> out to the right edge on metal3, or PHB<k> from the left column
    set tab_x [expr {$cx - 0.6}]
    if {$column % 2 == 0} {
        set tab_y [expr {$bn4 + 0.4 + 0.75 * $bit}]
        stack $tab_x $tab_y metal1 metal3 0.3
        rect metal3 [expr {$tab_x - 0.2}] [expr {$tab_y - 0.2}] $core_x2 [expr {$tab_y + 0.2}]
        label_port TRIM_PHASE$bit metal3 [expr {$core_x2 - 0.5}] $tab_y [expr {10 + $bit}]
    } else {
        set tab_y [expr {$bn4 + 1.15}]
        via via1 [expr {$tab_x - 0.13}] [expr {$tab_y - 0.13}] [expr {$tab_x + 0.13}] [expr {$tab_y + 0.13}]
        rect metal2 [expr {[lindex $buf_drain end-1] - 0.2}] [expr {$tab_y - 0.2}] [expr {$tab_x + 0.13}] [expr {$tab_y + 0.2}]

        # Output PH<k> down to the lattice's riser
        wire metal2 0.4 $ph_riser($bit) $ph_run($bit) $dx [expr {$bn2 + 0.95}]
    }
    rect metal1 [expr {$tab_x - 0.15}] [expr {$tab_y - 0.15}] $cx [expr {$tab_y + 0.15}]
}
set buf_x2 $bn3

# One n-well over the PMOS row
rect nwell $buf_x1 $bp2 $buf_x2 $bp4

# VDD rail out over the row
if {$rail_x2 < $buf_x2 + 0.5} {
    rect metal2 $rail_x2 $rail_y1 [expr {$buf_x2 + 0.5}] $rail_y2
}

# NMOS rings to the VSS line on metal5, left of the row
set vss_bar [expr {$bn2 + 0.265}]
set drop_x [expr {$buf_x0 - 0.9}]
rect metal1 [expr {$drop_x - 0.3}] [expr {$vss_bar - 0.115}] [expr {$buf_x2 - 0.265}] [expr {$vss_bar + 0.115}]
stack $drop_x $vss_bar metal1 metal5 0.5
rect metal5 [expr {$drop_x - 0.8}] $vss_bar [expr {$drop_x + 0.8}] $vss_y
rect metal5 $sink_tap(N) [expr {$vss_y - 0.8}] [expr {$drop_x + 0.8}] [expr {$vss_y + 0.8}]

# Top of the loop, where the shunt arrays start
select top cell
set loop_top [expr {[lindex [box values] 3] / 200.0}]

# Shunt MIMs, one 2 x 2 array a side, mirrored about the axis
# Stub offsets from the unflipped array's left edge: top plates and bottom-plate strips
set array_p [list w [size shunt_mim w] l [size shunt_mim w] nx 2 ny 2]
lassign [extent sky130_fd_pr__cap_mim_m3_1 $array_p] array_w array_h
set top_stubs {{13.69 14.21} {44.25 44.77}}
set bottom_stubs {{28.84 29.36} {59.40 59.92}}
set array_y [expr {max($gate_y + 3.0, $loop_top + 1.6)}]

proc stub_x {bbox net stub} {
    lassign $bbox x1 y1 x2 y2
    lassign $stub a b
    if {$net eq "P"} {
        list [expr {$x1 + $a}] [expr {$x1 + $b}]
    } else {
        list [expr {$x2 - $b}] [expr {$x2 - $a}]
    }
}

# Move a placed array whose box came back shifted, and return the new box
proc move_placed {bbox x y} {
    lassign $bbox x1 y1
    select cell device$::device_count
    move [expr {round(($x - $x1) * 200)}]i [expr {round(($y - $y1) * 200)}]i
    select cell device$::device_count
    lmap value [box values] {expr {$value / 200.0}}
}

foreach net {P N} {
    if {$net eq "P"} {
        set x [expr {-2.0 - $array_w}]
        set bbox [device sky130_fd_pr__cap_mim_m3_1 $array_p $x $array_y]
    } else {
        set x 2.0
        set bbox [device sky130_fd_pr__cap_mim_m3_1 $array_p $x $array_y h]
    }
    set bbox [move_placed $bbox $x $array_y]
    set shunt($net) $bbox
    lassign $bbox a1 a2 a3 a4

    # Top plates joined below the array and down to the shunt resistor
    lassign [res_pad_center [dict get $row_box RS$net] top] rx ry
    set xs [list [expr {$rx - 0.5}] [expr {$rx + 0.5}]]
    foreach stub $top_stubs {
        lassign [stub_x $bbox $net $stub] s1 s2
        rect metal4 $s1 [expr {$a2 - 1.0}] $s2 [expr {$a2 + 0.2}]
        lappend xs $s1 $s2
    }
    rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$a2 - 1.5}] [tcl::mathfunc::max {*}$xs] [expr {$a2 - 0.5}]
    stack $rx $ry metal1 metal4 1.0
    rect metal4 [expr {$rx - 0.5}] $ry [expr {$rx + 0.5}] [expr {$a2 - 1.0}]

    # Bottom plates joined above the array
    set xs {}
    foreach stub $bottom_stubs {
        lassign [stub_x $bbox $net $stub] s1 s2
        rect metal4 $s1 [expr {$a4 - 0.2}] $s2 [expr {$a4 + 1.0}]
        lappend xs $s1 $s2
    }
    rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$a4 + 0.5}] [tcl::mathfunc::max {*}$xs] [expr {$a4 + 1.5}]
}
set array_top [expr {max([lindex $shunt(P) 3], [lindex $shunt(N) 3])}]

# Shunt switch on the axis above the arrays
set fingers [lrepeat [size shunt_sw nf] {RANGE_B SW_P SW_N}]
set width [row_width $nfet [finger_w shunt_sw] [size shunt_sw l] [llength $fingers]]
set sw [mos_row $nfet [finger_w shunt_sw] [size shunt_sw l] $fingers \
    [expr {-$width / 2.0}] [expr {$array_top + 3.0}] mode bars]
lassign [dict get $sw ring] sw_x1 sw_y1 sw_x2 sw_y2
lassign [dict get $sw band_x] sw_bx1 sw_bx2

# Bias resistors beside the switch, VSS at the bottom to the ring
lassign [res_params shunt_bias] bias_type bias_p
lassign [extent $bias_type $bias_p] bias_w bias_h
foreach net {P N} side {-1 1} band {SW_P SW_N} {
    set tx [expr {$side * ($sw_x2 + 1.5)}]
    lassign [dict get $sw bands $band] b1 b2
    if {$side < 0} {
        rect metal3 [expr {$tx - 0.8}] $b1 $sw_bx1 $b2
    } else {
        rect metal3 $sw_bx2 $b1 [expr {$tx + 0.8}] $b2
    }
    via via3 [expr {$tx - 0.4}] [expr {$b1 + 0.05}] [expr {$tx + 0.4}] [expr {$b2 - 0.05}]

    set rx [expr {$side < 0 ? $tx - 3.5 - $bias_w : $tx + 3.5}]
    set bbox [device $bias_type $bias_p $rx $sw_y1]
    lassign [res_pad_center $bbox bottom] px py
    rect metal1 [expr {min($px, $side * $sw_x2)}] [expr {$py - 0.3}] [expr {max($px, $side * $sw_x2)}] [expr {$py + 0.3}]
    lassign [res_pad_center $bbox top] px py
    stack $px $py metal1 metal4 0.5
    rect metal4 [expr {min($px, $tx) - 0.4}] [expr {$py - 0.4}] [expr {max($px, $tx) + 0.4}] [expr {$py + 0.4}]
    rect metal4 [expr {$tx - 0.4}] [expr {$array_top + 0.5}] [expr {$tx + 0.4}] $py
}

# Switch gate out to RANGE_B, which comes up the right side on metal4
lassign [lindex [dict get $sw bars] 0] net bar_x1 bar_y1 bar_x2 bar_y2
set via_y [expr {$bar_y1 - 0.37}]
set range_x [expr {$core_x2 - 4.0}]
rect metal1 [expr {$bar_x2 - 0.32}] [expr {$via_y - 0.16}] $bar_x2 $bar_y2
via via1 [expr {$bar_x2 - 0.29}] [expr {$via_y - 0.13}] [expr {$bar_x2 - 0.03}] [expr {$via_y + 0.13}]
rect metal2 [expr {$bar_x2 - 0.32}] [expr {$via_y - 0.2}] $range_x [expr {$via_y + 0.2}]
stack $range_x $via_y metal2 metal4 0.5
rect metal4 [expr {$range_b_x - 0.4}] [expr {$dy1 - 0.4}] [expr {$range_x + 0.4}] [expr {$dy1 + 0.4}]
rect metal4 [expr {$range_x - 0.4}] $dy1 [expr {$range_x + 0.4}] $via_y

# Compensation MIM above the left shunt array, top plate on CTL and bottom plate to the trunk
# Below the arrays, the LO band and the RF bias wires leave 0.2 um too little for capm.11.
set cc_p [mim_params comp_mim]
lassign [extent sky130_fd_pr__cap_mim_m3_1 $cc_p] cc_w cc_h
set cc [device sky130_fd_pr__cap_mim_m3_1 $cc_p [expr {[lindex $shunt(P) 0] + 2.0}] [expr {$array_top + 2.0}]]
lassign $cc m1 m2 m3 m4
set cc_y [expr {($m2 + $m4) / 2.0}]
rect metal4 [expr {$ctl_edge - 0.3}] $ctl_y [expr {$ctl_edge + 0.3}] [expr {$cc_y + 0.3}]
rect metal4 [expr {$ctl_edge - 0.3}] [expr {$cc_y - 0.3}] [expr {$m1 + 2.0}] [expr {$cc_y + 0.3}]
lassign [mim_bottom $cc] s1 s2 s3 s4
set sx [expr {($s1 + $s3) / 2.0}]
stack $sx $cc_y metal4 metal5 0.5
rect metal5 $sx [expr {$cc_y - 0.8}] -0.8 [expr {$cc_y + 0.8}]

# VSS trunk on metal5 up the axis
# The tail, main-pair, auxiliary-tail and switch rings are tapped on their edges at the axis, so
# that every tail and dummy reaches the VSS port through metal and not only through the
# substrate. The quad's LO straps and the auxiliary pair's shield leave no room at the axis.
set trunk_taps [list $tail_y2 $main_y1 $at_y2 $sw_y2]
rect metal5 -0.8 [expr {$tail_y2 - 0.8}] 0.8 [expr {$sw_y2 + 0.8}]
foreach y $trunk_taps {
    stack 0.0 $y metal1 metal5 0.5
}

# Range inverter's ring to the trunk
# Tap the ring's left bar above the RANGE_B strap on metal2, and rise to metal5 left of the
# RANGE_B riser, whose metal4 leaves no room at the ring.
set tap_x [expr {$n1 + 0.21}]
set tap_y [expr {$n4 - 0.55}]
set rise_x [expr {$n1 - 3.2}]
stack $tap_x $tap_y metal1 metal2 0.5
wire metal2 0.4 $tap_x $tap_y $rise_x $tap_y
stack $rise_x $tap_y metal2 metal5 0.5
rect metal5 -0.8 [expr {$tap_y - 0.8}] [expr {$rise_x + 0.8}] [expr {$tap_y + 0.8}]

# Write the layout with its device cells
load mauve_core
cd $out
writeall force
gds write mauve_core.gds
quit -noprompt
