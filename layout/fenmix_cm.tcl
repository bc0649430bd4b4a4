# Fenmix common-mode block layout

# device sizes as in the schematic (w and l in um, w of a MOS is its finger width)
set cap_size      {w 22.2 l 22.2}
set lo_cap_size   {w 20.8 l 22.2}
set gate_res_size {w 0.69 l 9.5}
set shift_size    {w 1.41 l 3.3}
set degen_size    {w 5.73 l 0.55}
set replica_size  {w 5 l 0.15 nf 6}
set dummy_size    {w 5 l 0.15 nf 2}
set sink_size     {w 4 l 0.15 nf 1}
set feed_size     {w 5 l 0.35 nf 8}
set pull_size     {w 1 l 0.15 nf 1}
set switch_size   {w 5 l 0.15 nf 8}
set shunt_size    {w 5 l 0.15 nf 2}
set plate_res_size {w 0.35 l 15}
set gate_size     {w 1 l 0.35 nf 1}
set hold_size     {w 2.5 l 0.35 nf 2}

# cap rows of the upper half from the pin edge, the lower half mirrored
# F flips a unit so that its bottom-plate contact is on the left. Neighbours then face
# each other with their top plates, and the via4 to a strap goes between them, because
# a via4 may not sit on the MIM contact (mimcc is not stackable).
# The LO caps form a checkerboard (LOP over LON in the first column, LON over LOP in
# the second), so that each RF row faces one LOP and one LON unit of mirrored shape and
# its leak reaches both LO gates alike.
set outer_row {C1 F C1 N C1 F C1 N}
set inner_row {C3 F C4 N C5 F}
set mirrored {C1 C2 C3 C4 C4 C3 C5 C6}
set plate_nets {C1 {RFP_G RFP} C2 {RFN_G RFN} C3 {LOP_G LOP_PLATE} C4 {LON_G LON_PLATE} C5 {RF_CM VSS} C6 {LO_CM VSS}}
set lo_caps {C3 C4}

source [file join [file dirname [file normalize [info script]]] devices.tcl]

set mim sky130_fd_pr__cap_mim_m3_1
set gate_res sky130_fd_pr__res_high_po_0p69
set shift_res sky130_fd_pr__res_high_po_1p41
set degen_res sky130_fd_pr__res_high_po_5p73
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plate_res sky130_fd_pr__res_high_po_0p35

proc box_of {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    list $x1 $y1 $x2 $y2
}

# place a MIM unit, flipped on request
# Magic flips a unit about the centre of its own box, so its plates are read back
# mirrored within the same metal3 outline.
proc mim_unit {name x y flip {size cap_size}} {
    set parameters [dict merge [sky130::${::mim}_defaults] [set ::$size]]
    box values $x $y $x $y
    magic::gencell sky130::$::mim $name {*}$parameters
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    if {$flip} {
        select cell $name
        sideways
    }
    lassign [box_of [shapes $def metal3]] mx1 my1 mx2 my2
    set unit [dict create name $name size $size flip $flip x1 $x y1 $y x2 [expr {$x + $mx2 - $mx1}] y2 [expr {$y + $my2 - $my1}]]
    foreach {key layer} {cap mimcap plate mimcapcontact} {
        lassign [box_of [shapes $def $layer]] x1 y1 x2 y2
        if {$flip} {
            set px1 [expr {$x + $mx2 - $x2}]
            set px2 [expr {$x + $mx2 - $x1}]
        } else {
            set px1 [expr {$x + $x1 - $mx1}]
            set px2 [expr {$x + $x2 - $mx1}]
        }
        dict set unit $key [list $px1 [expr {$y + $y1 - $my1}] $px2 [expr {$y + $y2 - $my1}]]
    }
    return $unit
}

# metal3 outline of a unit of one size, from a probe that is deleted again
proc mim_outline {size} {
    set parameters [dict merge [sky130::${::mim}_defaults] [set ::$size]]
    box values 0 0 0 0
    magic::gencell sky130::$::mim probe {*}$parameters
    set def [instance list celldef probe]
    if {![file exists $def.mag]} { writeall force $def }
    lassign [box_of [shapes $def metal3]] x1 y1 x2 y2
    select cell probe
    delete
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc via4 {net x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint via4
    wire $net metal5 [expr {$x1 - 24}] [expr {$y1 - 24}] [expr {$x2 + 24}] [expr {$y2 + 24}]
}

proc next_name {cap} {
    if {![dict exists $::units $cap]} { return ${cap}_0 }
    return ${cap}_[llength [dict get $::units $cap]]
}

# link facing top plates in metal4, via4 in the gap
proc plate_link {net a b y1 y2} {
    set x1 [expr {[lindex [dict get $a plate] 2] - 20}]
    set x2 [expr {[lindex [dict get $b plate] 0] + 20}]
    wire $net metal4 $x1 $y1 $x2 $y2
    set c1 [lindex [dict get $a cap] 2]
    set c2 [lindex [dict get $b cap] 0]
    set xc [expr {($c1 + $c2) / 2}]
    via4 $net [expr {$xc - 118}] [expr {$y1 + 24}] [expr {$xc + 118}] [expr {$y2 - 24}]
}

proc head_boxes {dev} {
    lsort -integer -index 1 [dict get $dev heads]
}

proc center_y {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2} }
proc center_x {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2} }

# stack vias on a resistor head
proc head_stack {net head to} {
    lassign $head x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set half [expr {min(40, ($x2 - $x1) / 2 - 30)}]
    stack $net [expr {$xc - $half}] [expr {$y1 + 40}] [expr {$xc + $half}] [expr {$y2 - 40}] 1 $to
}

open_layout fenmix_cm

# place inner cap rows beside the centre line
# The gap after the second column is at least 3.0 um, so that the LO gates can drop to
# metal1 there, 1.2 um clear of both bottom plates (capm.2b). The LO units are narrowed on
# their bottom-plate side, so that each LO pin keeps a metal3 island on the edge, 0.4 um
# clear of the unit's wide metal3 (met3.3d), while the top plates keep their places.
set gap [u 1.2]
set split [u 1.8]
set y_inner [expr {$gap / 2}]
lassign [mim_outline cap_size] unit_width unit_height
set lo_width [lindex [mim_outline lo_cap_size] 0]
set pitch [expr {$unit_width + $gap}]
set units {}
set x 0
foreach {cap orientation} $inner_row {
    set flip [expr {$orientation eq "F"}]
    if {$cap in $lo_caps} {
        set shift [expr {$flip ? $unit_width - $lo_width : 0}]
        dict lappend units $cap [mim_unit [next_name $cap] [expr {$x + $shift}] $y_inner $flip lo_cap_size]
    } else {
        dict lappend units $cap [mim_unit [next_name $cap] $x $y_inner $flip]
    }
    incr x $pitch
    if {$x == 2 * $pitch} { incr x $split }
}

# place outer rows and the mirrored half
set y_outer [expr {$y_inner + $unit_height + $gap}]
set x 0
foreach {cap orientation} $outer_row {
    dict lappend units $cap [mim_unit [next_name $cap] $x $y_outer [expr {$orientation eq "F"}]]
    incr x $pitch
    if {$x == 2 * $pitch} { incr x $split }
}
set upper_half $units
foreach {upper lower} $mirrored {
    foreach unit [dict get $upper_half $upper] {
        set y [expr {-[dict get $unit y2]}]
        dict lappend units $lower [mim_unit [next_name $lower] [dict get $unit x1] $y [dict get $unit flip] [dict get $unit size]]
    }
}
lassign [dict get $units C3] lop_upper lop_lower
lassign [dict get $units C4] lon_upper lon_lower
set left 0
set right [expr {3 * $pitch + $split + $unit_width}]
set top [expr {$y_outer + $unit_height}]
set bottom [expr {-$top}]
set x_dev [expr {3 * $pitch + $split}]
puts "fenmix_cm: 14 MIM units placed, pitch [expr {$pitch / 200.0}] um"

# join bottom plates within a row
dict for {cap list} $units {
    set net [lindex [dict get $plate_nets $cap] 1]
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        if {[dict get $a y1] != [dict get $b y1]} continue
        wire $net metal3 [dict get $a x2] [dict get $a y1] [dict get $b x1] [dict get $a y2]
    }
}
# share one VSS plate between C5 and C6
set c5 [lindex [dict get $units C5] 0]
wire VSS metal3 [dict get $c5 x1] [expr {-$y_inner}] [dict get $c5 x2] $y_inner

# shield C5 and C6 from the RF caps across the row gaps
# Without these VSS lines the RF_CM and LO_CM top plates face the RFP_G and RFN_G top
# plates across a 2 um gap. Each line hangs on the VSS bottom-plate strip of its cap.
foreach cap {C5 C6} sign {1 -1} {
    set unit [lindex [dict get $units $cap] 0]
    set edge [expr {$sign > 0 ? [dict get $unit y2] : -[dict get $unit y1]}]
    set x1 [expr {[dict get $unit x1] + 4}]
    wire VSS metal4 $x1 [expr {$sign * ($edge - 20)}] [expr {$x1 + 96}] [expr {$sign * ($edge + 60)}]
    wire VSS metal4 $x1 [expr {$sign * ($edge + 40)}] [expr {[dict get $unit x2] + [u 1.0]}] [expr {$sign * ($edge + 180)}]
}

# strap RF top plates over the outer rows
foreach cap {C1 C2} sign {1 -1} {
    set net [lindex [dict get $plate_nets $cap] 0]
    lassign [dict get $units $cap] u0 u1 u2 u3
    set yc [expr {$sign * ($y_outer + $unit_height / 2)}]
    set y1 [expr {$yc - [u 1.5]}]
    set y2 [expr {$yc + [u 1.5]}]
    plate_link $net $u0 $u1 $y1 $y2
    plate_link $net $u2 $u3 $y1 $y2
    wire $net metal5 [expr {[lindex [dict get $u0 cap] 2] + 18}] $y1 [expr {[lindex [dict get $u3 cap] 0] - 18}] $y2
}

# set the LO strap height and find the gap between the LO columns
set lo_strap [list [u 12.25] [u 15.25]]
set x_lo_gap [expr {([lindex [dict get $lop_upper cap] 2] + [lindex [dict get $lon_upper cap] 0]) / 2}]

# cross the LO top plates at the centre of the checkerboard
# LON_G joins its two plates in metal4 through the corner gap. LOP_G bridges over it in
# metal5 from a via4 in each column gap, clear of every MIM contact.
set lon_plate_upper [dict get $lon_upper plate]
set lon_plate_lower [dict get $lon_lower plate]
wire LON_G metal4 [expr {$x_lo_gap - 40}] -40 [expr {[lindex $lon_plate_upper 0] + 68}] [expr {[lindex $lon_plate_upper 1] + 50}]
wire LON_G metal4 [expr {[lindex $lon_plate_lower 2] - 68}] [expr {[lindex $lon_plate_lower 3] - 50}] [expr {$x_lo_gap + 40}] 40
set lop_plate_upper [dict get $lop_upper plate]
set lop_plate_lower [dict get $lop_lower plate]
set pad_y [u 2.2]
wire LOP_G metal4 [expr {[lindex $lop_plate_upper 2] - 20}] [expr {$pad_y - 118}] [expr {$x_lo_gap + 118}] [expr {$pad_y + 118}]
wire LOP_G metal4 [expr {$x_lo_gap - 118}] [expr {-$pad_y - 118}] [expr {[lindex $lop_plate_lower 0] + 20}] [expr {-$pad_y + 118}]
foreach y [list $pad_y [expr {-$pad_y}]] {
    via4 LOP_G [expr {$x_lo_gap - 118}] [expr {$y - 118}] [expr {$x_lo_gap + 118}] [expr {$y + 118}]
}
wire LOP_G metal5 [expr {$x_lo_gap - 160}] [expr {-$pad_y - 142}] [expr {$x_lo_gap + 160}] [expr {$pad_y + 142}]

# cross the LO bottom plates under the checkerboard in metal2
# Each net runs under its own plates and lands on them beside their contact strips,
# where the metal3 is clear of the MIM. LON_PLATE passes under the LOP_PLATE vertical in
# metal1. The crossing keeps 9 um from the centre line, where the switch control runs.
proc strip_via {net unit y} {
    lassign [dict get $unit cap] x1 y1 x2 y2
    set x [expr {[dict get $unit flip] ? $x1 - [u 0.5] : $x2 + [u 0.5]}]
    via $net via2 [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}]
    return $x
}
set y_near [u 9.0]
set y_far [u 10.0]
set line_half [u 0.2]
set x_lop [expr {$x_lo_gap - [u 0.35]}]
set x_lon [expr {$x_lo_gap + [u 0.35]}]
set x_lop_upper [strip_via LOP_PLATE $lop_upper $y_near]
set x_lop_lower [strip_via LOP_PLATE $lop_lower [expr {-$y_far}]]
wire LOP_PLATE metal2 [expr {$x_lop_upper - 40}] [expr {$y_near - $line_half}] [expr {$x_lop + $line_half}] [expr {$y_near + $line_half}]
wire LOP_PLATE metal2 [expr {$x_lop - $line_half}] [expr {-$y_far - $line_half}] [expr {$x_lop + $line_half}] [expr {$y_near + $line_half}]
wire LOP_PLATE metal2 [expr {$x_lop - $line_half}] [expr {-$y_far - $line_half}] [expr {$x_lop_lower + 40}] [expr {-$y_far + $line_half}]
set x_lon_lower [strip_via LON_PLATE $lon_lower [expr {-$y_near}]]
set x_lon_upper [strip_via LON_PLATE $lon_upper $y_far]
set x_under [expr {$x_lop - $line_half - [u 0.7]}]
wire LON_PLATE metal2 [expr {$x_lon_lower - 40}] [expr {-$y_near - $line_half}] [expr {$x_lop - $line_half - [u 0.3]}] [expr {-$y_near + $line_half}]
wire LON_PLATE metal1 [expr {$x_under - 40}] [expr {-$y_near - $line_half}] [expr {$x_lon + $line_half}] [expr {-$y_near + $line_half}]
foreach x [list $x_under $x_lon] {
    via LON_PLATE via1 [expr {$x - 26}] [expr {-$y_near - 32}] [expr {$x + 26}] [expr {-$y_near + 32}]
}
wire LON_PLATE metal2 [expr {$x_lon - $line_half}] [expr {-$y_near - $line_half}] [expr {$x_lon + $line_half}] [expr {$y_far + $line_half}]
wire LON_PLATE metal2 [expr {$x_lon - $line_half}] [expr {$y_far - $line_half}] [expr {$x_lon_upper + 40}] [expr {$y_far + $line_half}]

# place gate resistors at the core edge
set gate [concat $gate_res_size viagl 100]
lassign [width_of $gate_res {*}$gate] res_width res_height
set ring_out 17
# keep the ring's p+ implant inside the cell edge
set x_r1 [expr {$right - $res_width - [u 0.25]}]
# keep the RF and LO gate resistor rings apart, because their contacts would not line up (licon.2)
set x_r3 [expr {$x_r1 - $res_width - [u 0.5]}]
set y_r1 [expr {$y_inner + $unit_height - $res_height}]
set r1 [device r1 $gate_res $x_r1 $y_r1 {*}$gate_res_size]
set r2 [device r2 $gate_res $x_r1 [expr {-$y_r1 - $res_height}] {*}$gate_res_size]
# R4 (LON_G) stands above the centre line and R3 (LOP_G) below, where the checkerboard
# brings each gate to its drop.
set r4 [device r4 $gate_res $x_r3 $y_inner {*}$gate]
set r3 [device r3 $gate_res $x_r3 [expr {-$y_inner - $res_height}] {*}$gate]

# drop RF plates to R1 and R2
foreach cap {C1 C2} dev [list $r1 $r2] sign {1 -1} {
    set net [lindex [dict get $plate_nets $cap] 0]
    set unit [lindex [dict get $units $cap] 3]
    set plate [dict get $unit plate]
    lassign [head_boxes $dev] low high
    set head [expr {$sign > 0 ? $high : $low}]
    head_stack $net $head 4
    set hy1 [lindex $head 1]
    set hy2 [lindex $head 3]
    set edge [expr {$sign > 0 ? [lindex $plate 1] + 20 : [lindex $plate 3] - 20}]
    wire $net metal4 [expr {[lindex $plate 2] - [u 2]}] $hy1 [expr {[lindex $plate 2] - 20}] $edge
    wire $net metal4 [expr {[lindex $plate 2] - [u 2]}] $hy1 $right $hy2
    set gate_pin_$cap [list [expr {$right - [u 0.5]}] $hy1 $right $hy2]
}

# join inner resistor heads
set rf_cm_x [center_x [lindex [head_boxes $r1] 0]]
set lo_cm_x [center_x [lindex [head_boxes $r4] 0]]
foreach head [list [lindex [head_boxes $r1] 0] [lindex [head_boxes $r2] 1]] {
    head_stack RF_CM $head 2
}
wire RF_CM metal2 [expr {$rf_cm_x - 40}] [expr {[lindex [head_boxes $r2] 1 3] - 40}] [expr {$rf_cm_x + 40}] [expr {[lindex [head_boxes $r1] 0 1] + 40}]
foreach head [list [lindex [head_boxes $r4] 0] [lindex [head_boxes $r3] 1]] {
    head_stack LO_CM $head 2
}
wire LO_CM metal2 [expr {$lo_cm_x - 40}] [expr {[lindex [head_boxes $r3] 1 3] - 40}] [expr {$lo_cm_x + 40}] [expr {[lindex [head_boxes $r4] 0 1] + 40}]

# run control lanes from edge to edge
# Every lane crosses C1 as far as it crosses C2, so that RFP and RFN see the same lanes.
set lane_x [expr {$x_dev + [u 0.7]}]
foreach {net width} {VSS 1.0 VDD 1.0 ICM 0.5 ENB 0.5 EN 0.5} {
    set lane($net) [list $lane_x [expr {$lane_x + [u $width]}]]
    wire $net metal2 $lane_x $bottom [expr {$lane_x + [u $width]}] $top
    set lane_x [expr {$lane_x + [u $width] + [u 0.5]}]
}
# LOBUF takes the free track on the cap side of the lanes, because the devices and the LO gate
# risers leave no room beyond EN
set lane(LOBUF) [list [expr {$x_dev - [u 0.3]}] [expr {$x_dev + [u 0.2]}]]
wire LOBUF metal2 [lindex $lane(LOBUF) 0] $bottom [lindex $lane(LOBUF) 1] $top
proc lane_tap {net y1 y2} {
    lassign $::lane($net) x1 x2
    set yc [expr {($y1 + $y2) / 2}]
    set half [expr {max(36, ($y2 - $y1) / 2)}]
    wire $net metal1 $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
    via $net via1 [expr {$x1 + 6}] [expr {$yc - $half}] [expr {$x2 - 6}] [expr {$yc + $half}]
}
set x_devices [expr {$lane_x + [u 0.7]}]
puts "fenmix_cm: gate resistors and lanes placed"

# run LO gates under C5 and C6 to R4 and R3
# Each gate drops to metal1 in the wide gap before C5 or C6 and crosses that cap under
# its VSS bottom plate, which keeps it off the RF_CM and LO_CM top plates. Metal1 also
# passes under the lanes. Past the lanes it rises to metal5 at its resistor head height.
set x_rise [expr {$lane_x + [u 0.3]}]
foreach net {LON_G LOP_G} dev [list $r4 $r3] sign {1 -1} \
        inner [list $lop_upper $lon_lower] outer [list $lon_upper $lop_lower] {
    lassign [head_boxes $dev] low high
    set head [expr {$sign > 0 ? $high : $low}]
    set yc [center_y $head]
    set y1 [expr {$yc - [u 0.8]}]
    set y2 [expr {$yc + [u 0.8]}]

    # take the second column's plate up in the column gap and strap it to the drop
    set link_y1 [expr {$sign > 0 ? [lindex $lo_strap 0] : -[lindex $lo_strap 1]}]
    set link_y2 [expr {$sign > 0 ? [lindex $lo_strap 1] : -[lindex $lo_strap 0]}]
    wire $net metal4 [expr {$x_lo_gap - 118}] $link_y1 [expr {[lindex [dict get $outer plate] 0] + 20}] $link_y2
    via4 $net [expr {$x_lo_gap - 118}] [expr {$link_y1 + 24}] [expr {$x_lo_gap + 118}] [expr {$link_y2 - 24}]
    set x_drop [expr {[dict get $outer x2] + [u 1.5]}]
    wire $net metal5 [expr {[lindex [dict get $inner cap] 2] + 18}] $link_y1 [expr {$x_drop + 142}] $link_y2
    via4 $net [expr {$x_drop - 118}] [expr {$yc - 118}] [expr {$x_drop + 118}] [expr {$yc + 118}]
    wire $net metal3 [expr {$x_drop - [u 0.3]}] [expr {$yc - [u 0.6]}] [expr {$x_drop + [u 0.3]}] [expr {$yc + [u 0.6]}]
    stack $net [expr {$x_drop - [u 0.2]}] [expr {$yc - [u 0.4]}] [expr {$x_drop + [u 0.2]}] [expr {$yc + [u 0.4]}] 1 4

    # cross under the cap and the lanes, then rise
    wire $net metal1 [expr {$x_drop - [u 0.3]}] [expr {$yc - [u 0.6]}] [expr {$x_rise + [u 0.3]}] [expr {$yc + [u 0.6]}]
    stack $net [expr {$x_rise - [u 0.25]}] [expr {$yc - [u 0.4]}] [expr {$x_rise + [u 0.25]}] [expr {$yc + [u 0.4]}] 1 4
    via4 $net [expr {$x_rise - 118}] [expr {$yc - 118}] [expr {$x_rise + 118}] [expr {$yc + 118}]

    # strap to the head and the core edge
    head_stack $net $head 4
    set xc [center_x $head]
    via4 $net [expr {$xc - 118}] [expr {$yc - 118}] [expr {$xc + 118}] [expr {$yc + 118}]
    wire $net metal5 [expr {$x_rise - 142}] $y1 $right $y2
    set strap_$net [list $y1 $y2]
}

# lay the VSS rail on the centre line
set rail_y1 [u -0.55]
set rail_y2 [u 0.55]
wire VSS metal1 [lindex $lane(VSS) 0] $rail_y1 [expr {[dict get $r4 x1] + 23}] $rail_y2
lane_tap VSS $rail_y1 $rail_y2
wire VSS metal3 [dict get $c5 x2] [u -1.5] [lindex $lane(VSS) 1] [u 1.5]
via VSS via2 [expr {[lindex $lane(VSS) 0] + 9}] [u -1.5] [expr {[lindex $lane(VSS) 1] - 9}] [u -0.7]

# place the replica group between the centre line and the LON_G strap
# The RF_CM and LO_CM devices keep 2 um from both LO gate straps and stay far from the
# RF caps, so that neither common mode couples more to one side of a pair.
set y_in [u 1.5]
set shift [concat $shift_size viagr 100]
set r5 [device r5 $shift_res $x_devices $y_in {*}$shift]
set replica_unit [list w [size replica_size w] l [size replica_size l] nf [size replica_size nf]]
set dummy_unit [list w [size dummy_size w] l [size dummy_size l] nf [size dummy_size nf]]
set x_replica [expr {[dict get $r5 x2] + [u 0.5]}]
set replica [mos_row m1 $nfet_lvt $x_replica $y_in {D M D} [list main $replica_unit D $dummy_unit]]
set m1 [lindex $replica 1]

# place the pull-down M5 over the left dummy
set dummy [lindex $replica 0]
set m5 [device m5 $nfet [dict get $dummy x1] [expr {[dict get $dummy y2] + [u 0.5]}] {*}$pull_size topc 1 botc 0 viagb 100]

# place the sink group beyond the LON_G strap
set y_out [expr {[lindex $strap_LON_G 1] + [u 1.05]}]
set degen [concat $degen_size viagt 100 viagb 100]
set r6 [device r6 $degen_res [expr {$x_devices + [u 2.08]}] $y_out {*}$degen]
set m2 [device m2 $nfet [expr {[dict get $r6 x2] + [u 0.5]}] $y_out {*}$sink_size topc 0 botc 1 viagl 100]

# lay the RF_CM bus at the shift resistor head
lassign [head_boxes $r5] r5_low r5_high
set r5_x [center_x $r5_low]
set r5_cm [list [expr {$r5_x - 100}] [expr {[lindex $r5_low 1] + 40}] [expr {$r5_x + 100}] [expr {[lindex $r5_low 3] - 40}]]
stack RF_CM {*}$r5_cm 1 3
set bus [list [lindex $r5_cm 1] [lindex $r5_cm 3]]
set spine_x2 [expr {[dict get $r4 x1] - $ring_out - [u 0.3]}]
set spine_x1 [expr {$spine_x2 - [u 0.6]}]
wire RF_CM metal3 [dict get $r5 x1] [lindex $bus 0] $spine_x2 [lindex $bus 1]

# strap the replica, drains under the bus, tie its dummies
set replica_drain [band $m1 0.02 0.45]
set replica_source [band $m1 0.55 0.98]
strap REPS [list $m1] 0 {*}$replica_source
strap RF_CM [list $m1] 1 {*}$replica_drain
set drains [lsort -integer [dict get $m1 stripes]]
set overlap [list [expr {max([lindex $bus 0], [lindex $replica_drain 0]) + 10}] [expr {min([lindex $bus 1], [lindex $replica_drain 1]) - 10}]]
foreach i {1 3 5} {
    set x [lindex $drains $i]
    via RF_CM via2 [expr {$x - 32}] [lindex $overlap 0] [expr {$x + 32}] [lindex $overlap 1]
}
foreach dev [pick $replica D] { dummy_tie VSS $dev }

# raise replica gates to the bus
set riser_x [expr {[lindex $drains 1] + 48}]
gate_riser RF_CM $m1 $riser_x [lindex $bus 1]

# tie the shift resistor to ICM
set icm_y [list [expr {[lindex $r5_high 1] + 40}] [expr {[lindex $r5_high 3] - 40}]]
wire ICM metal1 [lindex $lane(ICM) 0] [lindex $icm_y 0] [expr {$r5_x + 100}] [lindex $icm_y 1]
lane_tap ICM {*}$icm_y

# wire REPS and HEAD through the degeneration resistor
lassign [head_boxes $r6] r6_low r6_high
set reps_x [lindex $drains 4]
wire REPS metal2 [expr {$reps_x - 32}] [lindex $replica_source 0] [expr {$reps_x + 32}] [expr {[lindex $r6_low 3] - 40}]
via REPS via1 [expr {$reps_x - 32}] [expr {[lindex $r6_low 1] + 40}] [expr {$reps_x + 32}] [expr {[lindex $r6_low 3] - 40}]
set m2_stripes [lsort -integer [dict get $m2 stripes]]
set head_x [lindex $m2_stripes 1]
set head_y [list [expr {[lindex $r6_high 1] + 40}] [expr {[lindex $r6_high 1] + [u 1.0]}]]
via HEAD via1 [expr {[lindex $r6_high 2] - [u 1.5]}] [lindex $head_y 0] [expr {[lindex $r6_high 2] - 40}] [lindex $head_y 1]
wire HEAD metal2 [expr {[lindex $r6_high 2] - [u 1.5]}] [lindex $head_y 0] [expr {$head_x + 32}] [lindex $head_y 1]
set drain_y [list [expr {[dict get $m2 sy2] - [u 1.5]}] [dict get $m2 sy2]]
via HEAD via1 [expr {$head_x - 26}] [lindex $drain_y 0] [expr {$head_x + 26}] [lindex $drain_y 1]
wire HEAD metal2 [expr {$head_x - 32}] [lindex $drain_y 0] [expr {$head_x + 32}] [lindex $head_y 1]

# wire the sink M2 gate to the spine
# The spine runs as far below the centre line as above it, so that it crosses the
# LOP_G strap exactly as it crosses the LON_G strap on its way to the M2 gate.
set m2_bar [dict get [gate_bars $m2] bottom]
set bar_y [center_y $m2_bar]
set spine_xc [expr {($spine_x1 + $spine_x2) / 2}]
wire RF_CM metal1 [lindex $m2_bar 2] [lindex $m2_bar 1] [expr {$spine_xc + 32}] [lindex $m2_bar 3]
via RF_CM via1 [expr {$spine_xc - 32}] [expr {$bar_y - 26}] [expr {$spine_xc + 32}] [expr {$bar_y + 26}]
via RF_CM via2 [expr {$spine_xc - 32}] [expr {$bar_y - 28}] [expr {$spine_xc + 32}] [expr {$bar_y + 28}]
set spine_end [expr {$bar_y + 40}]
wire RF_CM metal3 $spine_x1 [expr {-$spine_end}] $spine_x2 $spine_end
set yc [expr {([dict get $m2 sy1] + [dict get $m2 sy2]) / 2}]
wire VSS metal1 [expr {[dict get $m2 x1] - 23}] [expr {$yc - [u 0.3]}] [expr {[lindex $m2_stripes 0] + 23}] [expr {$yc + [u 0.3]}]

# bring RF_CM from R1 to the spine
set r1_cm [lindex [head_boxes $r1] 0]
set exit_y [list [expr {[lindex $r1_cm 1] + 80}] [expr {[lindex $r1_cm 3] - 80}]]
wire RF_CM metal2 $spine_x1 [lindex $exit_y 0] [expr {$rf_cm_x + 40}] [lindex $exit_y 1]
via RF_CM via2 [expr {$spine_x1 + 20}] [lindex $exit_y 0] [expr {$spine_x2 - 20}] [lindex $exit_y 1]

# wire the pull-down M5
set m5_stripes [lsort -integer [dict get $m5 stripes]]
set m5_bar [dict get [gate_bars $m5] top]
wire ENB metal1 [lindex $lane(ENB) 0] [lindex $m5_bar 1] [lindex $m5_bar 2] [lindex $m5_bar 3]
lane_tap ENB [lindex $m5_bar 1] [lindex $m5_bar 3]
set x [lindex $m5_stripes 1]
via RF_CM via1 [expr {$x - 26}] [dict get $m5 sy1] [expr {$x + 26}] [dict get $m5 sy2]
wire RF_CM metal2 [expr {$x - 32}] [lindex $overlap 0] [expr {$x + 32}] [dict get $m5 sy2]
via RF_CM via2 [expr {$x - 32}] [lindex $overlap 0] [expr {$x + 32}] [lindex $overlap 1]

# tie rings to VSS
set vss_y [list [expr {$y_out - [u 0.25]}] [expr {$y_out + [u 0.1]}]]
wire VSS metal1 [lindex $lane(VSS) 0] [lindex $vss_y 0] [expr {[dict get $m2 x1] + 23}] [lindex $vss_y 1]
lane_tap VSS {*}$vss_y
set x [lindex $m5_stripes 0]
wire VSS metal1 [expr {$x - 23}] [expr {[dict get $dummy sy2] - [u 0.5]}] [expr {$x + 23}] [dict get $m5 sy2]
wire VSS metal1 [expr {[dict get $r6 x1] + [u 0.5]}] [lindex $vss_y 0] [expr {[dict get $r6 x1] + [u 1.0]}] [expr {[dict get $r6 y1] + 10}]
wire VSS metal1 [expr {[dict get $m2 x1] - 23}] [lindex $vss_y 0] [expr {[dict get $m2 x1] + 23}] [expr {[dict get $m2 y1] + 10}]
wire VSS metal1 [expr {[dict get $r5 x2] - 23}] $rail_y2 [expr {[dict get $r5 x2] + 23}] [expr {[dict get $r5 y1] + 20}]
foreach dev [pick $replica D] {
    wire VSS metal1 [expr {[dict get $dev x1] + [u 0.1]}] $rail_y2 [expr {[dict get $dev x1] + [u 0.5]}] [dict get $dev sy1]
}
wire VSS metal1 [expr {[dict get $r4 x1] - 23}] [expr {-[dict get $r4 y1] - 20}] [expr {[dict get $r4 x1] + 23}] [expr {[dict get $r4 y1] + 20}]

# bring the C5 plate to the bus
set plate [dict get $c5 plate]
wire RF_CM metal4 [expr {[lindex $plate 2] - 20}] [lindex $bus 0] $x_replica [lindex $bus 1]
via RF_CM via3 [expr {[dict get $r5 x1] + [u 0.3]}] [expr {[lindex $bus 0] + 20}] [expr {$x_replica - [u 0.2]}] [expr {[lindex $bus 1] - 20}]

puts "fenmix_cm: replica group wired"

# lay the LO_CM line and bring the C6 plate
set lo_line [list [u -2.25] [u -0.75]]
set landing [list [expr {$x_devices + [u 2.8]}] [expr {$x_devices + [u 4.3]}]]
wire LO_CM metal2 [expr {$x_devices + [u 1.0]}] [lindex $lo_line 0] [expr {$lo_cm_x + 40}] [lindex $lo_line 1]
set plate [dict get [lindex [dict get $units C6] 0] plate]
set c6_link [list [expr {[lindex $lo_line 0] + 20}] [expr {[lindex $lo_line 1] - 80}]]
wire LO_CM metal4 [expr {[lindex $plate 2] - 20}] [lindex $c6_link 0] [lindex $landing 1] [lindex $c6_link 1]
foreach cut {via3 via2} {
    via LO_CM $cut [expr {[lindex $landing 0] + 20}] [lindex $c6_link 0] [expr {[lindex $landing 1] - 20}] [lindex $c6_link 1]
}

# place the LO switches side by side below the centre line
set pull [concat $pull_size topc 0 botc 1 viagt 100]
set pull_height [lindex [width_of $pfet {*}$pull] 1]
set lo_top [expr {[lindex $lo_line 0] - [u 0.8]}]
set m4 [device m4 $pfet [expr {$x_devices + [u 0.5]}] [expr {$lo_top - $pull_height}] {*}$pull]
set feed [list w [size feed_size w] l [size feed_size l] nf [size feed_size nf] viagt 100]
set feed_height [lindex [width_of $pfet {*}$feed] 1]
# keep the two n-wells 1.27 um apart (nwell.2a)
set m3 [device m3 $pfet [expr {[dict get $m4 x2] + [u 1.9]}] [expr {$lo_top - $feed_height}] {*}$feed]

# wire the pull-up M4
set m4_stripes [lsort -integer [dict get $m4 stripes]]
set x [lindex $m4_stripes 1]
via LO_CM via1 [expr {$x - 26}] [dict get $m4 sy1] [expr {$x + 26}] [dict get $m4 sy2]
wire LO_CM metal2 [expr {$x - 32}] [dict get $m4 sy1] [expr {$x + 32}] [lindex $lo_line 0]
set x [lindex $m4_stripes 0]
wire VDD metal1 [expr {$x - 23}] [dict get $m4 sy1] [expr {$x + 23}] [expr {[dict get $m4 y2] + 10}]
set ring_y [list [expr {$lo_top - 23}] [expr {$lo_top + 23}]]
wire VDD metal1 [lindex $lane(VDD) 0] [lindex $ring_y 0] [expr {[dict get $m3 x1] + 30}] [lindex $ring_y 1]
lane_tap VDD {*}$ring_y
set m4_bar [dict get [gate_bars $m4] bottom]
wire EN metal1 [lindex $lane(EN) 0] [lindex $m4_bar 1] [lindex $m4_bar 2] [lindex $m4_bar 3]
lane_tap EN [lindex $m4_bar 1] [lindex $m4_bar 3]

# wire the feed M3, gates from the lane at the bottom bar
set feed_source [band $m3 0.02 0.45]
set feed_drain [band $m3 0.55 0.98]
strap ICM [list $m3] 0 {*}$feed_source
strap LO_CM [list $m3] 1 {*}$feed_drain
set m3_stripes [lsort -integer [dict get $m3 stripes]]
foreach i {5 7} {
    set x [lindex $m3_stripes $i]
    wire LO_CM metal2 [expr {$x - 32}] [lindex $feed_drain 0] [expr {$x + 32}] [lindex $lo_line 0]
}
set x [lindex $m3_stripes 0]
wire ICM metal1 [lindex $lane(ICM) 0] [lindex $feed_source 0] [expr {$x + 23}] [lindex $feed_source 1]
lane_tap ICM {*}$feed_source
set bar [dict get [gate_bars $m3] bottom]
wire ENB metal1 [lindex $lane(ENB) 0] [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
lane_tap ENB [lindex $bar 1] [lindex $bar 3]

puts "fenmix_cm: LO switches wired"

# place the direct LO switches under the pin-side LO units, mirrored about the centre line
# Each path is a pin-side and a plate-side switch in series, with a shunt to VSS between them.
# The plate-side switch stands next to the centre line, between its unit's bottom-plate strip and
# the plate resistor. The pin-side switch stands beyond the plate crossing beside its pin, a metal3
# island on the edge, and the shunt stands past the resistor at the same height to keep the middle
# net short. DIRECT_ON joins the switches at the gate bars that face the centre line, so that the
# LO that each path couples into its gate cancels there. At L 0.15 the kit contacts the fingers
# from the top and the bottom in turn, so a link beside each pair of switches joins all four bars.
proc rect {net layer x1 y1 x2 y2} {
    wire $net $layer [u $x1] [u $y1] [u $x2] [u $y2]
}
proc cut_at {net kind x y} {
    lassign [dict get {via1 {26 26} via2 {32 28}} $kind] half_x half_y
    via $net $kind [expr {[u $x] - $half_x}] [expr {[u $y] - $half_y}] [expr {[u $x] + $half_x}] [expr {[u $y] + $half_y}]
}
proc um {value} { expr {$value / 200.0} }

# strap bands at the finger end next to the centre line and at the far end, DEPTH of the finger deep
proc inner_band {dev sign {depth 0.43}} {
    band $dev {*}[expr {$sign > 0 ? [list 0.02 [expr {0.02 + $depth}]] : [list [expr {0.98 - $depth}] 0.98]}]
}
proc outer_band {dev sign {depth 0.43}} { inner_band $dev [expr {-$sign}] $depth }
proc band_mid {band} { um [expr {([lindex $band 0] + [lindex $band 1]) / 2}] }

set switch [list w [size switch_size w] l [size switch_size l] nf [size switch_size nf] viagl 100]
set shunt [list w [size shunt_size w] l [size shunt_size l] nf [size shunt_size nf] viagr 100]
set plate_unit [list w [size plate_res_size w] l [size plate_res_size l] viagl 100]
set switch_height [lindex [width_of $nfet_lvt {*}$switch] 1]
set shunt_height [lindex [width_of $nfet {*}$shunt] 1]
set plate_res_height [lindex [width_of $plate_res {*}$plate_unit] 1]
set strip_x 2.3
set plate_y 1.9
set pin_y 9.5
set shunt_x 11.6
set bias_x 10.65
set crossing [um $y_near]
# The middle's vias stand this far either side of the crossing, clear of it in metal2 and of the
# switches' gate bars in metal1.
set hop 0.58
# The middle and pin straps are narrow, because their metal2 lies under the bottom plate and
# couples to it.
set mid_depth 0.18
set pin_depth 0.10
foreach net {LOP LON} sign {1 -1} names {{m6 m18 m20} {m7 m19 m21}} res {r7 r8} {
    lassign $names pin_name plate_name shunt_name
    set plate ${net}_PLATE
    set mid ${net}_MID
    if {$sign > 0} {
        set sw [device $plate_name $nfet_lvt [u 3.6] [u $plate_y] {*}$switch]
        set pin_sw [device $pin_name $nfet_lvt [u 3.6] [u $pin_y] {*}$switch]
        set sh [device $shunt_name $nfet [u $shunt_x] [u $pin_y] {*}$shunt]
        set rr [device $res $plate_res [u 9.4] [u 1.85] {*}$plate_unit]
        set bar [dict get [gate_bars $sw] bottom]
        lassign [head_boxes $rr] inner_head outer_head
    } else {
        set sw [device $plate_name $nfet_lvt [u 3.6] [expr {-[u $plate_y] - $switch_height}] {*}$switch]
        set pin_sw [device $pin_name $nfet_lvt [u 3.6] [expr {-[u $pin_y] - $switch_height}] {*}$switch]
        set sh [device $shunt_name $nfet [u $shunt_x] [expr {-[u $pin_y] - $shunt_height}] {*}$shunt]
        set rr [device $res $plate_res [u 9.4] [expr {-[u 1.85] - $plate_res_height}] {*}$plate_unit]
        set bar [dict get [gate_bars $sw] top]
        lassign [head_boxes $rr] outer_head inner_head
    }
    set switch_$net $sw
    set pin_switch_$net $pin_sw
    set plate_res_$net $rr
    set inner_head_$net $inner_head

    # plate-side switch: the plate on the even stripes next to the centre line, the middle on the odd ones
    set plate_band [inner_band $sw $sign]
    strap $plate [list $sw] 0 {*}$plate_band
    strap $mid [list $sw] 1 {*}[outer_band $sw $sign $mid_depth]
    set first [lindex [lsort -integer [dict get $sw stripes]] 0]
    wire $plate metal2 [u $strip_x] [lindex $plate_band 0] $first [lindex $plate_band 1]
    cut_at $plate via2 [expr {$strip_x + 0.16}] [band_mid $plate_band]

    # pin-side switch: the middle on the odd stripes next to the crossing, the pin on the even ones
    set pin_band [outer_band $pin_sw $sign $pin_depth]
    strap $mid [list $pin_sw] 1 {*}[inner_band $pin_sw $sign $mid_depth]
    strap $net [list $pin_sw] 0 {*}$pin_band
    wire $net metal2 [u 0.2] [lindex $pin_band 0] $first [lindex $pin_band 1]

    # the pin's island on the edge, reached straight from the pin strap
    rect $net metal3 0 [expr {$sign > 0 ? 11.6 : -15.9}] 1.0 [expr {$sign > 0 ? 15.9 : -11.6}]
    cut_at $net via2 0.5 [band_mid $pin_band]

    # take the middle under the plate crossing in metal1
    set hop_x [um [center $sw]]
    set near [expr {$sign * ($crossing - $hop)}]
    set far [expr {$sign * ($crossing + $hop)}]
    set from [um [lindex [outer_band $sw $sign $mid_depth] [expr {$sign > 0 ? 1 : 0}]]]
    set to [um [lindex [inner_band $pin_sw $sign $mid_depth] [expr {$sign > 0 ? 0 : 1}]]]
    rect $mid metal2 [expr {$hop_x - 0.16}] $from [expr {$hop_x + 0.16}] [expr {$near + $sign * 0.13}]
    cut_at $mid via1 $hop_x $near
    rect $mid metal1 [expr {$hop_x - 0.16}] [expr {$near - $sign * 0.13}] [expr {$hop_x + 0.16}] [expr {$far + $sign * 0.13}]
    cut_at $mid via1 $hop_x $far
    rect $mid metal2 [expr {$hop_x - 0.16}] [expr {$far - $sign * 0.13}] [expr {$hop_x + 0.16}] $to

    # shunt: the drain on the middle strap carried past the resistor, the sources to the ring
    set shunt_band [inner_band $sh $sign $mid_depth]
    strap $mid [list $sh] 1 {*}$shunt_band
    set last [lindex [lsort -integer [dict get $pin_sw stripes]] end]
    set shunt_stripes [lsort -integer [dict get $sh stripes]]
    wire $mid metal2 $last [lindex $shunt_band 0] [lindex $shunt_stripes 0] [lindex $shunt_band 1]
    set source_band [outer_band $sh $sign]
    strap VSS [list $sh] 0 {*}$source_band
    rect VSS metal1 [um [lindex $shunt_stripes end]] [um [lindex $source_band 0]] [expr {[um [dict get $sh x2]] + 0.05}] [um [lindex $source_band 1]]

    # the plate resistor's outer head to the strip past the switch, its inner head to the PLATE_BIAS rung
    set head_y [um [center_y $outer_head]]
    set head_x [um [center_x $outer_head]]
    cut_at $plate via1 $head_x $head_y
    rect $plate metal2 $strip_x [expr {$head_y - 0.2}] [expr {$head_x + 0.16}] [expr {$head_y + 0.2}]
    cut_at $plate via2 [expr {$strip_x + 0.16}] $head_y
    set inner_y [um [center_y $inner_head]]
    rect PLATE_BIAS metal1 [expr {$head_x - 0.1}] [expr {$inner_y - 0.15}] $bias_x [expr {$inner_y + 0.15}]
    cut_at PLATE_BIAS via1 $bias_x $inner_y

    # shunt gate: SHUNT_ON up the resistor and under the crossing to a link left of the shunt
    cut_at SHUNT_ON via1 $head_x $near
    set gate_ends [list [expr {$near - $sign * 0.13}]]
    foreach side {top bottom} {
        lassign [dict get [gate_bars $sh] $side] x1 y1 x2 y2
        rect SHUNT_ON metal1 [expr {$head_x - 0.16}] [um $y1] [um $x1] [um $y2]
        lappend gate_ends [um $y1] [um $y2]
    }
    rect SHUNT_ON metal1 [expr {$head_x - 0.16}] [tcl::mathfunc::min {*}$gate_ends] [expr {$head_x + 0.16}] [tcl::mathfunc::max {*}$gate_ends]

    # join the four switch gate bars beside the switches, and take the bar next to the centre line
    # to DIRECT_ON, which crosses the centre line in metal2
    set link_x [expr {[um [dict get $sw x2]] + 0.1}]
    set link_ends {}
    foreach dev [list $sw $pin_sw] {
        foreach side {top bottom} {
            lassign [dict get [gate_bars $dev] $side] x1 y1 x2 y2
            rect DIRECT_ON metal1 [um $x2] [um $y1] [expr {$link_x + 0.3}] [um $y2]
            lappend link_ends [um $y1] [um $y2]
        }
    }
    rect DIRECT_ON metal1 $link_x [tcl::mathfunc::min {*}$link_ends] [expr {$link_x + 0.3}] [tcl::mathfunc::max {*}$link_ends]
    cut_at DIRECT_ON via1 6.09 [um [center_y $bar]]

    # VSS round the outer end of the pin-side switch, across the resistor's ring to the shunt's ring
    set outer_y [expr {$sign > 0 ? [um [dict get $pin_sw y2]] - 0.07 : [um [dict get $pin_sw y1]] - 0.23}]
    rect VSS metal1 3.2 $outer_y [expr {[um [dict get $sh x2]] + 0.05}] [expr {$outer_y + 0.3}]
}
rect VSS metal1 3.2 [expr {[um [dict get $pin_switch_LON y1]] - 0.23}] [expr {[um [dict get $switch_LOP x1]] + 0.15}] \
    [expr {[um [dict get $pin_switch_LOP y2]] + 0.23}]
set bar_y [um [center_y [dict get [gate_bars $switch_LOP] bottom]]]
rect DIRECT_ON metal2 5.93 [expr {-$bar_y - 0.13}] 6.25 [expr {$bar_y + 0.13}]
cut_at DIRECT_ON via1 6.09 -0.3

# SHUNT_ON between the shunt gates, over the resistors' inner heads and down the centre line to its track
set head_x [um [center_x $inner_head_LOP]]
set shunt_end [expr {$crossing - $hop + 0.13}]
rect SHUNT_ON metal2 [expr {$head_x - 0.16}] [expr {-$shunt_end}] [expr {$head_x + 0.16}] $shunt_end
cut_at SHUNT_ON via1 $head_x 0.4

# PLATE_BIAS rung between the inner heads, beside the SHUNT_ON line, to its track
set inner_y [um [center_y $inner_head_LOP]]
rect PLATE_BIAS metal2 [expr {$bias_x - 0.16}] [expr {-$inner_y - 0.13}] [expr {$bias_x + 0.16}] [expr {$inner_y + 0.13}]
cut_at PLATE_BIAS via1 $bias_x 1.1
puts "fenmix_cm: direct LO switches placed"

# place the switch control gates between the plate resistors and the checkerboard centre
# The upper row holds n gates with their gates down, the lower row the plate shunt of LON and
# the p gates with their gates up, so that the control tracks run between the rows. Devices of
# one height abut on their rings, which take their contacts from the first device of each group.
# The shunt gate inverter has no room in the rows: M22 ends the p gates, and M23 stands on M15,
# abutted on its ring, so that both take the DIRECT_ON risers of their neighbours.
set gate_unit [list w [size gate_size w] l [size gate_size l] nf [size gate_size nf]]
set hold_unit [list w [size hold_size w] l [size hold_size l] nf [size hold_size nf]]
set x_logic 11.6
set x [u $x_logic]
foreach {name unit extra} [list m14 $gate_unit {viagt 100} m15 $gate_unit {} gap 0.7 {} \
        m16 $hold_unit {viagt 100} m10 $hold_unit {} m11 $hold_unit {}] {
    if {$name eq "gap"} {
        set x [expr {$x + [u $unit]}]
        continue
    }
    set $name [device $name $nfet $x [u 2.9] {*}$unit topc 0 botc 1 {*}$extra]
    set x [dict get [set $name] x2]
}
set m23 [device m23 $nfet [dict get $m15 x1] [dict get $m15 y2] {*}$gate_unit topc 0 botc 1 viagt 100]
set x [u $x_logic]
foreach {name type unit extra} [list m17 $nfet $hold_unit {viagb 100} gap {} 0.6 {} \
        m8 $pfet $gate_unit {viagb 100} m9 $pfet $gate_unit {} m12 $pfet $gate_unit {} m13 $pfet $gate_unit {} \
        m22 $pfet $gate_unit {}] {
    if {$name eq "gap"} {
        # keep the n-well clear of the n gate's tap
        set x [expr {$x + [u $unit]}]
        continue
    }
    set height [lindex [width_of $type {*}$unit topc 1 botc 0] 1]
    set $name [device $name $type $x [expr {-[u 2.9] - $height}] {*}$unit topc 1 botc 0 {*}$extra]
    set x [dict get [set $name] x2]
}
proc stripe {dev index} { um [lindex [lsort -integer [dict get $dev stripes]] $index] }
proc stripe_mid {dev} { um [expr {([dict get $dev sy1] + [dict get $dev sy2]) / 2}] }
proc bar_of {dev side} { dict get [gate_bars $dev] $side }
proc edge_of {dev key} { um [dict get $dev $key] }

# control tracks between the rows, and the supply tracks beyond them
set track [dict create VSS 7.3 ENB 2.4 LOBUF 1.8 PLATE_BIAS 1.1 SHUNT_ON 0.4 DIRECT_ON -0.3 ENB_LOW -1.7 LOW -7.3]
proc track {net x1 x2 {name ""}} {
    set y [dict get $::track [expr {$name eq "" ? $net : $name}]]
    rect $net metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
set x_direct_m15 [expr {[edge_of $m15 x2] + 0.2}]
set x_lobuf_m11 [expr {[edge_of $m11 x2] + 0.2}]
set x_lobuf_m9 [expr {[edge_of $m9 x1] + 0.3}]
set x_direct_m13 [expr {[edge_of $m13 x2] + 0.3}]
track VSS [expr {[edge_of $plate_res_LOP x1] - 0.1}] [um [lindex $lane(VSS) 0]]
lane_tap VSS [u 7.15] [u 7.45]
set x_link [expr {$x_logic - 0.45}]
track ENB [expr {$x_link - 0.16}] [um [lindex $lane(ENB) 0]]
lane_tap ENB [u 2.25] [u 2.55]
track LOBUF [expr {$x_lobuf_m9 - 0.16}] [um [lindex $lane(LOBUF) 0]]
lane_tap LOBUF [u 1.65] [u 1.95]
track PLATE_BIAS [expr {$bias_x - 0.16}] [expr {[stripe $m13 1] + 0.16}]
track SHUNT_ON [expr {[um [center_x $inner_head_LOP]] - 0.16}] [expr {[stripe $m22 1] + 0.16}]
track DIRECT_ON 5.93 [expr {$x_direct_m13 + 0.16}]
track ENB [expr {$x_link - 0.16}] [expr {[um [lindex [bar_of $m12 top] 0]] + 0.3}] ENB_LOW
track VSS [expr {[edge_of $plate_res_LON x1] - 0.1}] [edge_of $m17 x2] LOW
rect ENB metal2 [expr {$x_link - 0.16}] -1.83 [expr {$x_link + 0.16}] 2.53
cut_at ENB via1 $x_link [dict get $track ENB]
cut_at ENB via1 $x_link [dict get $track ENB_LOW]

# upper row: sources and ring to VSS, on M15 only up to the ring that M23 stands on
foreach name {m14 m15 m16 m10 m11} {
    set dev [set $name]
    set ring_top [edge_of $dev y2]
    rect VSS metal1 [edge_of $dev x1] [expr {$ring_top - 0.2}] [edge_of $dev x2] [expr {$name eq "m15" ? $ring_top : 7.45}]
    set i 0
    foreach x [lsort -integer [dict get $dev stripes]] {
        if {$i % 2 == 0} { rect VSS metal1 [expr {[um $x] - 0.115}] [um [dict get $dev sy2]] [expr {[um $x] + 0.115}] $ring_top }
        incr i
    }
}

# M23's source on its second stripe, up to its ring under the VSS track
set x [stripe $m23 1]
rect VSS metal1 [expr {$x - 0.115}] [um [dict get $m23 sy2]] [expr {$x + 0.115}] [edge_of $m23 y2]

# lower row: n sources and ring to VSS, p sources and the n-well ring to LO_CM
set i 0
foreach x [lsort -integer [dict get $m17 stripes]] {
    if {$i % 2 == 0} { rect VSS metal1 [expr {[um $x] - 0.115}] -7.45 [expr {[um $x] + 0.115}] [um [dict get $m17 sy1]] }
    incr i
}
rect VSS metal1 [edge_of $m17 x1] -7.45 [edge_of $m17 x2] [expr {[edge_of $m17 y1] + 0.2}]
rect LO_CM metal1 [edge_of $m8 x1] -7.45 [edge_of $m22 x2] [expr {[edge_of $m8 y1] + 0.2}]
foreach dev [list $m8 $m12 $m22] {
    set x [stripe $dev 0]
    rect LO_CM metal1 [expr {$x - 0.115}] -7.45 [expr {$x + 0.115}] [um [dict get $dev sy1]]
}

# the two stacks inside the p gates
foreach {from to net} [list $m8 $m9 DIRECT_STACK $m12 $m13 BIAS_STACK] {
    set mid [stripe_mid $from]
    rect $net metal1 [expr {[stripe $from 1] - 0.115}] [expr {$mid - 0.15}] [expr {[stripe $to 0] + 0.115}] [expr {$mid + 0.15}]
}

# gates: ENB on its tracks in metal1, the others through metal2 beside their devices
foreach {dev side track_name} [list $m14 bottom ENB $m16 bottom ENB $m10 bottom ENB \
        $m17 top ENB_LOW $m8 top ENB_LOW $m12 top ENB_LOW] {
    lassign [bar_of $dev $side] x1 y1 x2 y2
    set y [dict get $track $track_name]
    rect ENB metal1 [um $x1] [expr {min($y, [um $y1])}] [expr {[um $x1] + 0.3}] [expr {max($y, [um $y2])}]
}
foreach {dev side net x_via to} [list $m15 bottom DIRECT_ON $x_direct_m15 -0.3 $m11 bottom LOBUF $x_lobuf_m11 1.8 \
        $m9 top LOBUF $x_lobuf_m9 1.8 $m13 top DIRECT_ON $x_direct_m13 -0.3 \
        $m23 bottom DIRECT_ON $x_direct_m15 -0.3 $m22 top DIRECT_ON $x_direct_m13 -0.3] {
    lassign [bar_of $dev $side] x1 y1 x2 y2
    rect $net metal1 [expr {min([um $x1], $x_via - 0.16)}] [um $y1] [expr {max([um $x2], $x_via + 0.16)}] [um $y2]
    set bar_y [um [center_y [list $x1 $y1 $x2 $y2]]]
    cut_at $net via1 $x_via $bar_y
    rect $net metal2 [expr {$x_via - 0.16}] [expr {min($bar_y, $to) - 0.13}] [expr {$x_via + 0.16}] [expr {max($bar_y, $to) + 0.13}]
    cut_at $net via1 $x_via $to
}

# drains: PLATE_BIAS, DIRECT_ON, SHUNT_ON and the plate shunts, each through metal2 to its track or plate line
set plate_line [um [expr {$y_near + $line_half}]]
foreach {dev net to} [list $m14 PLATE_BIAS 1.1 $m15 PLATE_BIAS 1.1 $m16 LOP_PLATE $plate_line \
        $m10 DIRECT_ON -0.3 $m11 DIRECT_ON -0.3 $m17 LON_PLATE -$plate_line \
        $m9 DIRECT_ON -0.3 $m13 PLATE_BIAS 1.1 $m22 SHUNT_ON 0.4] {
    set x [stripe $dev 1]
    set mid [stripe_mid $dev]
    cut_at $net via1 $x $mid
    rect $net metal2 [expr {$x - 0.16}] [expr {min($mid, $to) - 0.13}] [expr {$x + 0.16}] [expr {max($mid, $to) + 0.13}]
    if {$net ni {LOP_PLATE LON_PLATE}} { cut_at $net via1 $x $to }
}

# M23's drain on its first stripe, because M15's drain riser holds the second
set x [stripe $m23 0]
set mid [stripe_mid $m23]
cut_at SHUNT_ON via1 $x $mid
rect SHUNT_ON metal2 [expr {$x - 0.16}] [expr {[dict get $track SHUNT_ON] - 0.13}] [expr {$x + 0.16}] [expr {$mid + 0.13}]
cut_at SHUNT_ON via1 $x [dict get $track SHUNT_ON]

# LO_CM from the pull-up M4's drain, under the lanes between M4 and the ICM strap of M3, to the
# checkerboard centre and down to the lower track
set x [lindex $m4_stripes 1]
set feed_y -5.7
wire LO_CM metal2 [expr {$x - 32}] [u [expr {$feed_y - 0.13}]] [expr {$x + 32}] [dict get $m4 sy1]
cut_at LO_CM via1 [um $x] $feed_y
rect LO_CM metal1 23.4 [expr {$feed_y - 0.15}] [expr {[um $x] + 0.16}] [expr {$feed_y + 0.15}]
rect LO_CM metal1 23.4 [expr {[dict get $track LOW] - 0.15}] 23.7 [expr {$feed_y + 0.15}]
track LO_CM [edge_of $m8 x1] 23.7 LOW
puts "fenmix_cm: switch control gates wired"

# label ports in schematic order
set rf_y [list [expr {$y_outer + $unit_height / 2 - [u 1.5]}] [expr {$y_outer + $unit_height / 2 + [u 1.5]}]]
set edge [expr {$bottom + [u 0.5]}]
pin VDD metal2 [lindex $lane(VDD) 0] $bottom [lindex $lane(VDD) 1] $edge 1
pin VSS metal2 [lindex $lane(VSS) 0] $bottom [lindex $lane(VSS) 1] $edge 2
pin RFP metal3 $left [lindex $rf_y 0] [expr {$left + [u 1]}] [lindex $rf_y 1] 3
pin RFN metal3 $left [expr {-[lindex $rf_y 1]}] [expr {$left + [u 1]}] [expr {-[lindex $rf_y 0]}] 4
pin LOP metal3 $left [lindex $lo_strap 0] [expr {$left + [u 1]}] [lindex $lo_strap 1] 5
pin LON metal3 $left [expr {-[lindex $lo_strap 1]}] [expr {$left + [u 1]}] [expr {-[lindex $lo_strap 0]}] 6
pin RFP_G metal4 {*}$gate_pin_C1 7
pin RFN_G metal4 {*}$gate_pin_C2 8
pin LOP_G metal5 [expr {$right - [u 1]}] [lindex $strap_LOP_G 0] $right [lindex $strap_LOP_G 1] 9
pin LON_G metal5 [expr {$right - [u 1]}] [lindex $strap_LON_G 0] $right [lindex $strap_LON_G 1] 10
pin ICM metal2 [lindex $lane(ICM) 0] $bottom [lindex $lane(ICM) 1] $edge 11
pin EN metal2 [lindex $lane(EN) 0] $bottom [lindex $lane(EN) 1] $edge 12
pin ENB metal2 [lindex $lane(ENB) 0] $bottom [lindex $lane(ENB) 1] $edge 13
pin LOBUF metal2 [lindex $lane(LOBUF) 0] $bottom [lindex $lane(LOBUF) 1] $edge 14

# write the layout and its GDS
select top cell
writeall force
gds write fenmix_cm.gds
puts "fenmix_cm: [expr {($right - $left) / 200.0}] x [expr {($top - $bottom) / 200.0}] um, written to $out"
quit -noprompt
