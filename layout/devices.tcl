# Fenmix layout procedures

set layout_root [file dirname [file dirname [file normalize [info script]]]]

# open an empty CELL in its output folder (build/layout unless LAYOUT_DIR is set)
proc open_layout {cell} {
    global env out
    set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "$::layout_root/build/layout"}]
    file mkdir $out
    cd $out

    # start from an empty cell, because load reads any layout left in the folder
    foreach old [glob -nocomplain *.mag *.gds] { file delete $old }

    # drop the empty cell that Magic starts in, so that writeall meets no unnamed cell
    load $cell -silent
    cellname delete (UNNAMED)
    snap internal
}

proc u {value} { expr {int(round($value * 200.0))} }
proc size {group key} { dict get [set ::$group] $key }

# Magic keeps generated devices at their fixed bounding box, so every
# placement and strap below works from the box and the parsed .mag.
proc shapes {def layer} {
    set file [open $def.mag]
    set on 0
    set found {}
    while {[gets $file line] >= 0} {
        if {[string match "<< * >>" $line]} {
            set on [expr {[lindex $line 1] eq $layer}]
        } elseif {$on && [lindex $line 0] eq "rect"} {
            lappend found [lrange $line 1 4]
        }
    }
    close $file
    return $found
}

proc shift {rects dx dy} {
    set moved {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return [lsort -integer -index 0 $moved]
}

# place a kit device with its box lower left at x y and read its terminals
proc device {name type x y args} {
    set parameters [dict merge [sky130::${type}_defaults] $args]
    box values $x $y $x $y
    magic::gencell sky130::$type $name {*}$parameters
    set def [instance list celldef $name]
    writeall force $def
    lassign [cellname property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    set dx [expr {$x - $fx1}]
    set dy [expr {$y - $fy1}]
    set contacts [concat [shapes $def ndiffc] [shapes $def pdiffc]]
    set stripes {}
    set sy1 0
    set sy2 0
    foreach r [shift $contacts $dx $dy] {
        lassign $r x1 y1 x2 y2
        lappend stripes [expr {($x1 + $x2) / 2}]
        set sy1 [expr {$y1 - 12}]
        set sy2 [expr {$y2 + 12}]
    }
    set top {}
    set bottom {}
    foreach r [shift [shapes $def polycont] $dx $dy] {
        if {[lindex $r 1] > $dy} { lappend top $r } else { lappend bottom $r }
    }
    return [dict create name $name x1 $x y1 $y x2 [expr {$fx2 + $dx}] y2 [expr {$fy2 + $dy}] \
        stripes $stripes sy1 $sy1 sy2 $sy2 top $top bottom $bottom \
        heads [shift [shapes $def xpolycontact] $dx $dy]]
}

proc width_of {type args} {
    set parameters [dict merge [sky130::${type}_defaults] $args]
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$parameters
    set def [instance list celldef probe]
    lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
    select cell probe
    delete
    cellname delete $def
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# paint one routed rectangle, the net names kept for the reader
proc wire {net layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# cut with its metals, sized for the kit's one-direction enclosures
proc via {net cut x1 y1 x2 y2} {
    switch $cut {
        via1 { set layers {metal1 6 0 metal2 6 0} }
        via2 { set layers {metal2 9 0 metal3 5 5} }
        via3 { set layers {metal3 6 0 metal4 1 1} }
    }
    box values $x1 $y1 $x2 $y2
    paint $cut
    foreach {layer ex ey} $layers {
        wire $net $layer [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
}

# cuts stacked from metal FROM up to metal TO
proc stack {net x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $net via$level $x1 $y1 $x2 $y2
    }
}

proc vertical {net x width y1 y2} {
    set half [expr {[u $width] / 2}]
    wire $net metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# strap the chosen stripes (even sources, odd drains) with metal2 between y1 and y2
proc strap {net devices parity y1 y2} {
    set xs {}
    foreach dev $devices {
        set i 0
        foreach x [dict get $dev stripes] {
            if {$i % 2 == $parity} {
                via $net via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
            }
            lappend xs $x
            incr i
        }
    }
    set xs [lsort -integer $xs]
    wire $net metal2 [expr {[lindex $xs 0] - 32}] $y1 [expr {[lindex $xs end] + 32}] $y2
}

# join the gate contacts above and below the fingers with metal1 bars, both
# as long as the whole row of gates so that a riser at either end meets both
proc gate_bars {dev} {
    set bars {}
    set all [lsort -integer -index 0 [concat [dict get $dev top] [dict get $dev bottom]]]
    set x1 [lindex $all 0 0]
    set x2 [lindex [lsort -integer -index 2 $all] end 2]
    foreach side {top bottom} {
        set pads [dict get $dev $side]
        if {[llength $pads] == 0} continue
        set y1 [lindex $pads 0 1]
        set y2 [lindex $pads 0 3]
        box values [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
        paint metal1
        dict set bars $side [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
    }
    return $bars
}

# take a gate up to metal3 at x on every bar, and run metal3 to y_end
proc gate_riser {net dev x y_end} {
    set ys {}
    dict for {side bar} [gate_bars $dev] {
        lassign $bar x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        via $net via1 [expr {$x - 32}] [expr {$yc - 26}] [expr {$x + 32}] [expr {$yc + 26}]
        via $net via2 [expr {$x - 32}] [expr {$yc - 28}] [expr {$x + 32}] [expr {$yc + 28}]
        lappend ys [expr {$yc - 33}] [expr {$yc + 33}]
    }
    lappend ys $y_end
    set ys [lsort -integer $ys]
    vertical $net $x 0.4 [lindex $ys 0] [lindex $ys end]
}

# tie a dummy to its rail: metal1 over the whole device and its ring sides
proc dummy_tie {net dev} {
    set y1 [dict get $dev sy1]
    set y2 [dict get $dev sy2]
    foreach bar [dict values [gate_bars $dev]] {
        set y1 [expr {min($y1, [lindex $bar 1])}]
        set y2 [expr {max($y2, [lindex $bar 3])}]
    }
    wire $net metal1 [expr {[dict get $dev x1] - 23}] $y1 [expr {[dict get $dev x2] + 23}] $y2
}

# horizontal metal2 from a ring side or plate at x to the rail at rail_x
proc rail_stub {net x y1 y2 rail_x} {
    via $net via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
    wire $net metal2 $x $y1 $rail_x $y2
    via $net via2 [expr {$rail_x - 40}] $y1 [expr {$rail_x + 40}] $y2
}

# a row of MOS devices abutted on their guard rings, left to right
proc mos_row {prefix type x y kinds units} {
    set devices {}
    set i 0
    foreach kind $kinds {
        set parameters [expr {[dict exists $units $kind] ? [dict get $units $kind] : [dict get $units main]}]
        set viag [expr {$kind eq "D" ? 100 : 0}]
        set dev [device ${prefix}_${i}_$kind $type $x $y {*}$parameters viagl $viag viagr $viag]
        dict set dev kind $kind
        lappend devices $dev
        set x [dict get $dev x2]
        incr i
    }
    return $devices
}

proc pick {devices kinds} {
    set picked {}
    foreach dev $devices {
        if {[lsearch -exact $kinds [dict get $dev kind]] >= 0} { lappend picked $dev }
    }
    return $picked
}

# gate riser at the first top contact, mirrored in the right half; the bars
# run the whole row of gates, so the mirrored place is on both bars too
proc riser_x {dev} {
    set pad [lindex [dict get $dev top] 0]
    set inset [expr {([lindex $pad 0] + [lindex $pad 2]) / 2 - [dict get $dev x1]}]
    expr {[center $dev] > 0 ? [dict get $dev x2] - $inset : [dict get $dev x1] + $inset}
}

# strap height between two fractions of the finger width
proc band {dev low high} {
    set height [expr {[dict get $dev sy2] - [dict get $dev sy1]}]
    list [expr {[dict get $dev sy1] + int(round($low * $height))}] [expr {[dict get $dev sy1] + int(round($high * $height))}]
}

# the place in lo..hi farthest from every x in avoid
proc clear_x {lo hi avoid} {
    set best $lo
    set best_gap -1
    for {set x $lo} {$x <= $hi} {incr x 10} {
        set gap [expr {1 << 30}]
        foreach a $avoid { set gap [expr {min($gap, abs($x - $a))}] }
        if {$gap > $best_gap} {
            set best $x
            set best_gap $gap
        }
    }
    return $best
}

proc center {dev} { expr {([dict get $dev x1] + [dict get $dev x2]) / 2} }

proc pin {net layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# finger width and fingers a part for every split device
proc parts_of {group parts} {
    set nf [size $group nf]
    if {$nf % $parts != 0} { error "$group: $nf fingers do not split into $parts parts" }
    list [expr {double([size $group w]) / $nf}] [expr {$nf / $parts}]
}
