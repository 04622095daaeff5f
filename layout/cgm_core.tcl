# cgm_core layout

# Devices of the schematic: type, drain gate source body, finger width and length (um),
# fingers. Each finger is drawn as its own unit.
set devices {
    M1   {p n1   INP VDD  VDD 5.2 10 1}
    M2   {n n2   INP VSS  VSS 1.5 10 1}
    MK1  {p n1   VB3 VDD  VDD 0.3 8  1}
    MK2  {n n2   VB1 VSS  VSS 0.3 16 1}
    M3   {n n1   n1  n3   VSS 8   2  2}
    M4   {n r1   n1  n4   VSS 8   2  2}
    M5   {n n3   VB1 VSS  VSS 7   2  2}
    M6   {n n4   VB1 VSS  VSS 7   2  2}
    M11  {p n2   n2  n13  VDD 14  2  4}
    M12  {p r2   n2  n14  VDD 14  2  4}
    M13  {p n13  VB3 VDD  VDD 12  2  4}
    M14  {p n14  VB3 VDD  VDD 12  2  4}
    M7   {p r1b  r1  VDD  VDD 10  2  4}
    M9a  {p t1a  r1  VDD  VDD 10  2  4}
    M9b  {p t1b  r1  VDD  VDD 10  2  4}
    M8   {p r1   VCP r1b  VDD 10  1  4}
    M10a {p TP   VCP t1a  VDD 10  1  4}
    M10b {p TP   VCP t1b  VDD 10  1  4}
    M15  {n r2b  r2  VSS  VSS 6   2  2}
    M17a {n t2a  r2  VSS  VSS 6   2  2}
    M17b {n t2b  r2  VSS  VSS 6   2  2}
    M16  {n r2   VCN r2b  VSS 6   1  2}
    M18a {n TN   VCN t2a  VSS 6   1  2}
    M18b {n TN   VCN t2b  VSS 6   1  2}
    M19  {n DN1  INN TN   VSS 8   8  4}
    M20  {n DN2  INP TN   VSS 8   8  4}
    M21  {p DP1  INN TP   TP  14  4  4}
    M22  {p DP2  INP TP   TP  14  4  4}
}

# Neutralization capacitors of the schematic (cap_cmim): top plate, bottom plate, width and
# length (um); each pair of them lies side by side over its input pair's quad, the one whose
# bottom plate is INN on the left
set capacitors {
    CP1 {DP2 INN 16 16}
    CP2 {DP1 INP 16 16}
    CN1 {DN2 INN 18 18}
    CN2 {DN1 INP 18 18}
}

# Geometry (um)
set grid      0.005
set pitch     0.7   ;# M3 track pitch
set trunk_pitch 0.8 ;# M4 trunk pitch
set unit_gap  0.6   ;# diffusion to diffusion inside a row
set tap_gap   0.8   ;# row extent to tap strip
set pad_room  0.6   ;# diffusion edge to row edge on the gate-contact side
set group_gap [dict create vdd 7.0 tp 4.5 tn 3.5]

# Order the units of a common-centroid quad: ABBA over BAAB
proc quad_order {a b} {
    if {$a eq "" || $b eq "" || $a eq $b} {
        error "quad_order: two different devices are needed, got '$a' '$b'"
    }
    return [list [list $a $b $b $a] [list $b $a $a $b]]
}

# Interdigitate mirror units about the row centre (2 devices ABBA..., 3 devices BACCAB...)
proc centroid_order {names count} {
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        error "centroid_order: the unit count must be even and at least 2, got '$count'"
    }
    switch [llength $names] {
        2 {lassign $names a b; set block [list $a $b $b $a]}
        3 {lassign $names a b c; set block [list $b $a $c $c $a $b]}
        default {error "centroid_order: 2 or 3 devices, got '$names'"}
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "centroid_order: devices repeat in '$names'"
    }
    set order {}
    for {set i 0} {$i < $count / 2} {incr i} {lappend order {*}$block}
    return $order
}

# Put a dummy at each end of a row
proc with_dummies {units} {
    if {[llength $units] == 0} {error "with_dummies: the row has no unit"}
    return [list dummy {*}$units dummy]
}

# Rows from top to bottom: name, group, flipped, dummy net, units
proc core_rows {} {
    lassign [quad_order M21 M22] p_top p_bottom
    lassign [quad_order M19 M20] n_top n_bottom
    return [list \
        [list p13 vdd 0 VDD [concat [with_dummies [centroid_order {M13 M14} 4]] MK1]] \
        [list p11 vdd 0 VDD [with_dummies [centroid_order {M11 M12} 4]]] \
        [list p7  vdd 0 VDD [with_dummies [centroid_order {M7 M9a M9b} 4]]] \
        [list p8  vdd 0 VDD [concat [with_dummies [centroid_order {M8 M10a M10b} 4]] M1]] \
        [list pp1 tp  0 TP  [with_dummies $p_top]] \
        [list pp2 tp  1 TP  [with_dummies $p_bottom]] \
        [list np1 tn  0 VSS [with_dummies $n_top]] \
        [list np2 tn  1 VSS [with_dummies $n_bottom]] \
        [list n16 vss 0 VSS [concat [with_dummies [centroid_order {M16 M18a M18b} 2]] M2]] \
        [list n15 vss 0 VSS [with_dummies [centroid_order {M15 M17a M17b} 2]]] \
        [list n3  vss 0 VSS [with_dummies [centroid_order {M3 M4} 2]]] \
        [list n5  vss 0 VSS [concat [with_dummies [centroid_order {M5 M6} 2]] MK2]]]
}

# Count the units and the drawn width of each device over all rows
proc unit_counts {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach unit [lindex $row 4] {
            if {$unit ne "dummy"} {dict incr counts $unit}
        }
    }
    return $counts
}

# Nets of one unit: drain gate source; a dummy has its row's dummy net on all three
proc unit_nets {unit dummy_net} {
    global devices
    if {$unit eq "dummy"} {return [list $dummy_net $dummy_net $dummy_net]}
    if {![dict exists $devices $unit]} {error "unit_nets: no device '$unit'"}
    lassign [dict get $devices $unit] type drain gate source
    return [list $drain $gate $source]
}

# Tracks of a row, in order of first use (dummy, then gate, drain, source of each unit)
proc row_tracks {units dummy_net} {
    set nets {}
    foreach unit $units {
        lassign [unit_nets $unit $dummy_net] drain gate source
        foreach net [list $gate $drain $source] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Give every net its M4 trunk columns: the pairs' nets at mirror positions about x = 0, and
# a trunk on each side for each tail, so that both sides of a pair see the same neighbours
proc trunk_columns {nets pitch} {
    set columns [dict create]
    set k 0
    foreach pair {{INN INP} {DN1 DN2} {DP1 DP2}} {
        lassign $pair left right
        dict set columns $left  [list [expr {-($k + 0.5) * $pitch}]]
        dict set columns $right [list [expr {($k + 0.5) * $pitch}]]
        incr k
    }
    foreach tail {TP TN} {
        set x [expr {($k + 0.5) * $pitch}]
        dict set columns $tail [list [expr {-$x}] $x]
        incr k
    }
    set side -1
    foreach net $nets {
        if {[dict exists $columns $net] || $net in {VDD VSS}} {continue}
        dict set columns $net [list [expr {$side * ($k + 0.5) * $pitch}]]
        if {$side > 0} {incr k}
        set side [expr {-$side}]
    }
    if {$side > 0} {incr k}
    return [list $columns $k]
}

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# ---- drawing (Magic only) ------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0,$x1)}]] [snap [expr {min($y0,$y1)}]] \
        [snap [expr {max($x0,$x1)}]] [snap [expr {max($y0,$y1)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack a tie strip up to an M4 trunk
proc stack {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via3 $x $y
}

# Draw a substrate or well tie strip centred on y from x0 to x1
# The strip is 0.34 um wide, not the minimum 0.3 um, so that the thick-oxide layer that Magic
# grows 0.27 um round it is 0.88 um wide (TGO.f asks for 0.86 um).
proc tap {kind x0 x1 y} {
    if {$kind eq "n"} {set diff hvnsd; set cont hvnsc} else {set diff hvpsd; set cont hvpsc}
    rect $diff $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect $cont [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 0.13}] [expr {$x1 - 0.02}] [expr {$y + 0.13}]
}

# Draw a tie ring on the centre line of a box
proc ring {kind x0 y0 x1 y1} {
    tap $kind [expr {$x0 - 0.17}] [expr {$x1 + 0.17}] $y0
    tap $kind [expr {$x0 - 0.17}] [expr {$x1 + 0.17}] $y1
    if {$kind eq "n"} {set diff hvnsd; set cont hvnsc} else {set diff hvpsd; set cont hvpsc}
    foreach x [list $x0 $x1] {
        rect $diff [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
        rect $cont [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$y1 - 0.02}]
    }
}

# Measure a unit variant once: its diffusion box from the instance's lower left
proc unit_shape {type w l flip} {
    global shapes
    set key [list $type $w $l $flip]
    if {[info exists shapes($key)]} {return $shapes($key)}
    set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
    box values -2000 -2000 -2000 -2000
    place_unit probe $type $w $l $flip
    select cell probe
    set bbox [box values]
    select clear
    box values {*}$bbox
    select area $diff
    set dbox [select bbox]
    select clear
    select cell probe
    delete
    lassign $bbox bx by
    lassign $dbox x0 y0 x1 y1
    set shapes($key) [list [expr {$x0 - $bx}] [expr {$y0 - $by}] [expr {$x1 - $bx}] [expr {$y1 - $by}]]
    return $shapes($key)
}

proc place_unit {name type w l flip} {
    set topc [expr {$flip ? 0 : 1}]
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc [expr {1 - $topc}] viasrc 100 viadrn 100 viagate 100 doports 0
}

# Draw one row below ytop; return its extent and what the level above needs
proc draw_row {row ytop} {
    global devices pitch unit_gap pad_room
    lassign $row name group flip dummy_net units
    set tracks [row_tracks $units $dummy_net]
    set type [expr {$group in {vss tn} ? "n" : "p"}]

    # Size the units; a dummy copies its neighbour
    set sizes {}
    foreach unit $units {
        if {$unit ne "dummy"} {
            lassign [dict get $devices $unit] - - - - - w l
            lappend sizes [list $w $l]
        } else {
            lappend sizes {}
        }
    }
    for {set i 0} {$i < [llength $sizes]} {incr i} {
        if {[lindex $sizes $i] eq ""} {
            set j [expr {$i == 0 ? 1 : $i - 1}]
            lset sizes $i [lindex $sizes $j]
        }
    }

    # Frame the row: tracks run from the diffusion edge on the gate-contact side
    set wmax 0
    foreach size $sizes {set wmax [expr {max($wmax, [lindex $size 0])}]}
    set span [expr {0.45 + $pitch * ([llength $tracks] - 1) + 0.3}]
    set depth [expr {max($wmax + 0.2, $span)}]
    set height [expr {$pad_room + $depth}]
    set ybottom [expr {$ytop - $height}]
    if {!$flip} {
        set edge [expr {$ytop - $pad_room}]
        set dir -1
    } else {
        set edge [expr {$ybottom + $pad_room}]
        set dir 1
    }
    set track_y [dict create]
    set k 0
    foreach net $tracks {
        dict set track_y $net [snap [expr {$edge + $dir * (0.45 + $pitch * $k)}]]
        incr k
    }

    # Centre the row on x = 0; M1, M2 and the keep-alive devices stand 1.5 um off their row's dummy
    set widths {}
    set gaps {}
    set total 0
    foreach unit $units size $sizes {
        lassign $size w l
        lassign [unit_shape $type $w $l $flip] x0 y0 x1 y1
        lappend widths [expr {$x1 - $x0}]
        if {[llength $gaps] == 0} {
            lappend gaps 0
        } else {
            lappend gaps [expr {$unit in {M1 M2 MK1 MK2} ? 1.5 : $unit_gap}]
        }
        set total [expr {$total + [lindex $widths end] + [lindex $gaps end]}]
    }
    set x [snap [expr {-$total / 2.0}]]

    # Place the units and run their M2 stubs to the tracks
    set vias [dict create]
    set index 0
    foreach unit $units size $sizes width $widths gap $gaps {
        set x [expr {$x + $gap}]
        lassign $size w l
        lassign [unit_shape $type $w $l $flip] dx0 dy0 dx1 dy1
        if {!$flip} {
            set lly [expr {$edge - $dy1}]
        } else {
            set lly [expr {$edge - $dy0}]
        }
        set llx [expr {$x - $dx0}]
        box values [snap $llx] [snap $lly] [snap $llx] [snap $lly]
        place_unit ${name}_$index $type $w $l $flip
        set cx [expr {$x + $width / 2.0}]
        set diff_mid [expr {$edge + $dir * $w / 2.0}]
        set pad_y [expr {$edge - $dir * 0.22}]
        lassign [unit_nets $unit $dummy_net] drain gate source
        set reach [expr {$l / 2.0 + 0.19}]
        set narrow [expr {$w < 0.4}]
        set past [expr {$narrow ? 0.4 : 0.15}]
        foreach net [list $drain $source $gate] \
                sx [list [expr {$cx - $reach}] [expr {$cx + $reach}] $cx] \
                sy [list $diff_mid $diff_mid $pad_y] \
                over [list $past $past 0.15] {
            set ty [dict get $track_y $net]
            rect m2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] [expr {$ty + $dir * $over}]
            via via2 $sx $ty
            dict lappend vias $net $sx
        }

        # Pad out a narrow unit's source and drain: the generator's pads on a 0.3 um diffusion
        # are under the minimum Metal1 and Metal2 areas (M1.d, M2.d).
        if {$narrow} {
            foreach sx [list [expr {$cx - $reach}] [expr {$cx + $reach}]] {
                rect m1 [expr {$sx - 0.15}] $diff_mid [expr {$sx + 0.15}] \
                    [expr {$diff_mid + $dir * 0.45}]
            }
        }
        set x [expr {$x + $width}]
        incr index
    }
    return [list $name $group $flip $ybottom $ytop [expr {-$total / 2.0}] [expr {$total / 2.0}] \
        $track_y $vias]
}

# Draw a MIM capacitor centred on (xc, yc); return the heights where its nets meet their trunks.
# The bottom plate (Metal5) drops onto its net's trunk under the plate. The top plate's
# TopMetal1 tab runs out of the plate (up, or down for dir -1) to a Metal5 strip, which runs
# across to the top net's trunk.
proc draw_capacitor {name top bottom w l xc yc dir columns} {
    set hw [expr {$w / 2.0 + 0.6}]
    set hl [expr {$l / 2.0 + 0.6}]
    box values [snap [expr {$xc - $hw}]] [snap [expr {$yc - $hl}]] [snap [expr {$xc - $hw}]] \
        [snap [expr {$yc - $hl}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx 1 ny 1 doports 0

    # Drop the bottom plate onto its trunk, through Metal4 stubs 0.22 um in from the trunk: the
    # trunk lies under the plate's inner edge, and the vias need the plate around them
    set xb [lindex [dict get $columns $bottom] 0]
    set inward [expr {$xc > $xb ? 1 : -1}]
    set xv [expr {$xb + $inward * 0.22}]
    if {abs($xv - $xc) > $hw - 0.15} {error "draw_capacitor: $name's plate misses the $bottom trunk"}
    set bottom_ys {}
    set count [expr {int(($l - 2.0) / 2.0) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$yc + ($i - ($count - 1) / 2.0) * 2.0}]
        rect m4 $xb [expr {$y - 0.15}] [expr {$xv + $inward * 0.18}] [expr {$y + 0.15}]
        via via4 $xv $y
        lappend bottom_ys $y
    }

    # Run the top plate's tab out to the strip and the strip across to its trunk
    set xt [lindex [dict get $columns $top] 0]
    set side [expr {$xt < $xc ? -1 : 1}]
    set ys [expr {$yc + $dir * ($hl + 2.5)}]
    rect m6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$ys + $dir * 0.82}]
    rect via5 [expr {$xc - 0.31}] [expr {$ys - 0.31}] [expr {$xc + 0.31}] [expr {$ys + 0.31}]
    rect m5 [expr {$xc - $side * 0.4}] [expr {$ys - 0.4}] [expr {$xt + $side * 0.25}] [expr {$ys + 0.4}]
    via via4 $xt $ys
    return [dict create $bottom $bottom_ys $top [list $ys]]
}

# Run M3 tracks of a row to its nets' trunks; return the heights where each net meets its trunk
proc draw_tracks {placed columns} {
    lassign $placed name group flip ybottom ytop xl xr track_y vias
    set reached [dict create]
    dict for {net y} $track_y {
        dict lappend reached $net $y
        set xs [dict get $vias $net]
        foreach column [dict get $columns $net] {lappend xs $column}
        if {$net in {INN INP DN1 DN2 DP1 DP2}} {lappend xs $xl $xr}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        foreach column [dict get $columns $net] {via via3 $column $y}
    }
    return $reached
}

proc cgm_core_draw {gds} {
    global trunk_pitch tap_gap group_gap capacitors
    drc off
    load cgm_core
    box values 0 0 0 0

    # Give each net its M4 trunk column
    set rows [core_rows]
    set nets {}
    foreach row $rows {
        foreach net [row_tracks [lindex $row 4] [lindex $row 3]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    lassign [trunk_columns $nets $trunk_pitch] columns k
    set half [expr {($k + 0.5) * $trunk_pitch}]

    # Draw the rows from the top, with room for the ties between them
    set y 0
    set placed {}
    set previous ""
    foreach row $rows {
        set group [lindex $row 1]
        if {$previous ne "" && $group ne $previous} {
            set y [expr {$y - [dict get $group_gap $previous]}]
        } elseif {$previous ne "" && $group in {vdd vss}} {
            set y [expr {$y - 2 * $tap_gap - 0.3}]
        } elseif {$previous ne ""} {
            set y [expr {$y - 0.6}]
        }
        set part [draw_row $row $y]
        lappend placed $part
        set y [lindex $part 3]
        set previous $group
    }

    # Find the extent; VDD and VSS get a trunk at each side
    set xmin [expr {-$half}]
    set xmax $half
    foreach part $placed {
        set xmin [expr {min($xmin, [lindex $part 5])}]
        set xmax [expr {max($xmax, [lindex $part 6])}]
    }
    set xmin [expr {$xmin - 2.0}]
    set xmax [expr {$xmax + 2.0}]
    dict set columns VDD [list [expr {$xmin + 0.5}] [expr {$xmax - 0.5}]]
    dict set columns VSS [list [expr {$xmin + 1.3}] [expr {$xmax - 1.3}]]

    # Size the pair rings, 0.8 um clear of their rows
    set rings [dict create]
    foreach part $placed {
        lassign $part name group flip ybottom ytop xl xr
        if {$group ni {tp tn}} {continue}
        set box [list [expr {$xl - $tap_gap - 0.17}] [expr {$ybottom - $tap_gap - 0.17}] \
            [expr {$xr + $tap_gap + 0.17}] [expr {$ytop + $tap_gap + 0.17}]]
        if {[dict exists $rings $group]} {
            lassign [dict get $rings $group] x0 y0 x1 y1
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($x0, $bx0)}] [expr {min($y0, $by0)}] \
                [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}]]
        }
        dict set rings $group $box
    }

    # Draw the tracks, and a tie strip above the first and below every row of a supply group.
    # A ring is tied where its net's tracks cross its sides.
    set stacks {}
    set extent [dict create]
    set ties {}
    set reached [dict create]
    foreach part $placed {
        lassign $part name group flip ybottom ytop xl xr track_y vias
        if {[dict exists $rings $group]} {
            set net [expr {$group eq "tp" ? "TP" : "VSS"}]
            lassign [dict get $rings $group] x0 y0 x1 y1
            dict lappend vias $net $x0 $x1
            lset part 8 $vias
            set y [dict get $track_y $net]
            foreach x [list $x0 $x1] {
                via via1 $x $y
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
                via via2 $x $y
            }
        }
        dict for {net ys} [draw_tracks $part $columns] {dict lappend reached $net {*}$ys}
        if {[dict exists $extent $group]} {
            dict set extent $group [list [lindex [dict get $extent $group] 0] $ybottom]
            set lines [list [expr {$ybottom - $tap_gap - 0.15}]]
        } else {
            dict set extent $group [list $ytop $ybottom]
            set lines [list [expr {$ytop + $tap_gap + 0.15}] [expr {$ybottom - $tap_gap - 0.15}]]
        }
        if {$group ni {vdd vss}} {continue}
        set kind [expr {$group eq "vdd" ? "n" : "p"}]
        set net [expr {$group eq "vdd" ? "VDD" : "VSS"}]
        foreach ty $lines {
            tap $kind [expr {$xmin + 0.2}] [expr {$xmax - 0.2}] $ty
            foreach column [dict get $columns $net] {lappend stacks [list $column $ty]}
            dict lappend ties $group $ty
            dict lappend reached $net $ty
        }
    }
    foreach item $stacks {stack {*}$item}

    # Draw the pair rings: n taps in the p pair's well (TP), p taps round the n pair (VSS)
    foreach group {tp tn} kind {n p} {
        ring $kind {*}[dict get $rings $group]
    }

    # Draw the wells: VDD over the p rows, TP over the p pair
    set vdd_ties [dict get $ties vdd]
    set top [expr {[lindex $vdd_ties 0] + 1.0}]
    rect nwell [expr {$xmin - 0.5}] [expr {[lindex $vdd_ties end] - 1.0}] [expr {$xmax + 0.5}] $top
    lassign [dict get $rings tp] x0 y0 x1 y1
    rect nwell [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]

    # Draw the neutralization capacitors: each pair of them side by side on the centre line of
    # its quad, 0.6 um apart (the wide-metal space of their Metal5 plates), the left one with its
    # tab up and the right one with its tab down
    set bounds [dict create]
    foreach part $placed {dict set bounds [lindex $part 0] [list [lindex $part 3] [lindex $part 4]]}
    foreach {left right upper lower} {CP1 CP2 pp1 pp2 CN1 CN2 np1 np2} {
        set axis [expr {([lindex [dict get $bounds $upper] 0] + [lindex [dict get $bounds $lower] 1]) / 2.0}]
        foreach name [list $left $right] dir {1 -1} {
            lassign [dict get $capacitors $name] top bottom w l
            set xc [expr {-$dir * ($w / 2.0 + 0.6 + 0.3)}]
            set ys [draw_capacitor $name $top $bottom $w $l $xc $axis $dir $columns]
            dict for {net heights} $ys {dict lappend reached $net {*}$heights}
        }
    }

    # Run the M4 trunks from the first to the last track of a net, the pairs' nets over equal
    # spans, and label the ports at their tops
    set spans [dict create]
    dict for {net ys} $reached {
        dict set spans $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    foreach pair {{INN INP} {DN1 DN2} {DP1 DP2}} {
        lassign $pair a b
        lassign [dict get $spans $a] a0 a1
        lassign [dict get $spans $b] b0 b1
        set span [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
        dict set spans $a $span
        dict set spans $b $span
    }
    set ports {VDD VSS INP INN VB1 VB3 VCN VCP DN1 DN2 DP1 DP2 TP}
    dict for {net xs} $columns {
        lassign [dict get $spans $net] y0 y1
        foreach x $xs {
            rect m4 [expr {$x - 0.15}] [expr {$y0 - 0.3}] [expr {$x + 0.15}] [expr {$y1 + 0.3}]
        }
        if {$net in $ports} {
            set x [lindex $xs 0]
            box values [snap [expr {$x - 0.15}]] [snap [expr {$y1 - 0.1}]] \
                [snap [expr {$x + 0.15}]] [snap [expr {$y1 + 0.2}]]
            label $net c m4
        }
    }

    select top cell
    gds write $gds
}

if {[namespace exists ::sg13g2]} {
    set gds [expr {[info exists env(CGM_CORE_GDS)] ? $env(CGM_CORE_GDS) : "cgm_core.gds"}]
    if {[catch {cgm_core_draw $gds} problem]} {
        puts stderr "cgm_core.tcl: $problem"
        puts stderr $::errorInfo
        quit -noprompt
        exit 1
    }
    puts "cgm_core.tcl: wrote $gds"
    quit -noprompt
}
