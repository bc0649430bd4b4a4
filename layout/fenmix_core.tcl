# Fenmix core layout

# device sizes as in the schematics (w and l in um, w is the total width)
set pair_size   {w 150  l 0.15 nf 30}
set degen_size  {w 5.73 l 0.55 units 5}
set tail_size   {w 330  l 0.5  nf 44}
set quad_size   {w 60   l 0.18 nf 12}
set load_size   {w 5.73 l 11.3}
set cap_size    {w 10   l 10}
set switch_size {w 20   l 0.15 nf 4}
set logic_size  {wn 1   wp 2   l 0.35}
set inject_size {w 600  l 0.7  nf 60}
set source_size {w 1.41 l 12.1 units 10}

# matched parts of each device, dummy fingers, and the core's half width in um
set pair_parts   2
set quad_parts   2
set inject_parts 4
set dummy_fingers 2
set core_half_width 60.0

# filter switch clearances in um: plate edge to switch box, MIM to foreign metal3 (capm.11)
set switch_margin 0.5
set mim_clearance 1.4

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# bounds of a placed MIM's bottom plate, which reaches past the device box on the right
proc plate {dev} {
    set def [instance list celldef [dict get $dev name]]
    lassign [cellname property $def FIXED_BBOX] fx1 fy1
    set dx [expr {[dict get $dev x1] - $fx1}]
    set dy [expr {[dict get $dev y1] - $fy1}]
    set rects [shift [shapes $def metal3] $dx $dy]
    set x1 [lindex [lsort -integer -index 0 $rects] 0 0]
    set y1 [lindex [lsort -integer -index 1 $rects] 0 1]
    set x2 [lindex [lsort -integer -index 2 $rects] end 2]
    set y2 [lindex [lsort -integer -index 3 $rects] end 3]
    list $x1 $y1 $x2 $y2
}

lassign [parts_of pair_size $pair_parts] pair_w pair_fingers
lassign [parts_of quad_size $quad_parts] quad_w quad_fingers
lassign [parts_of inject_size $inject_parts] inject_w inject_fingers
lassign [parts_of tail_size 1] tail_w

set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set res sky130_fd_pr__res_high_po_5p73
set res_narrow sky130_fd_pr__res_high_po_1p41
set mim sky130_fd_pr__cap_mim_m3_1

# the drain fingers of the pair and the quad carry metal1 only in the upper part, where
# their straps are, against their coupling to the source fingers (the kit counts a
# negative coverage from the top); the li left in series is small against the
# output resistance of the pair and against the loads
set pair_unit  [list w $pair_w l [size pair_size l] nf $pair_fingers viasrc -45]
set pair_dummy [list w $pair_w l [size pair_size l] nf $dummy_fingers]
set quad_unit  [list w $quad_w l [size quad_size l] nf $quad_fingers viasrc -45]
set quad_dummy [list w $quad_w l [size quad_size l] nf $dummy_fingers]
set inject_unit  [list w $inject_w l [size inject_size l] nf $inject_fingers]
set inject_dummy [list w $inject_w l [size inject_size l] nf $dummy_fingers]

open_layout fenmix_core

set left  [u -$core_half_width]
set right [u $core_half_width]
set rail_left  [expr {$left + [u 1]}]
set rail_right [expr {$right - [u 1]}]

# tail and degeneration band
set y_band [u 8.5]
lassign [width_of $nfet w $tail_w l [size tail_size l] nf [size tail_size nf]] tail_width tail_height
set tail [device tail $nfet [expr {-$tail_width / 2}] $y_band w $tail_w l [size tail_size l] \
    nf [size tail_size nf] viagl 100 viagr 100]
set degen [list w [size degen_size w] l [size degen_size l] nx [size degen_size units] viagl 100 viagr 100]
lassign [width_of $res {*}$degen] degen_width degen_height
set degen_gap [u 1.5]
set degp [device degp $res [expr {-$tail_width / 2 - $degen_gap - $degen_width}] $y_band {*}$degen]
set degn [device degn $res [expr {$tail_width / 2 + $degen_gap}] $y_band {*}$degen]

# pair row
set y_pair [expr {$y_band + max($tail_height, $degen_height) + [u 15.5]}]
set kinds {D A B B A D}
lassign [width_of $nfet_lvt {*}$pair_unit] unit_width
lassign [width_of $nfet_lvt {*}$pair_dummy] dummy_width
set row [expr {4 * $unit_width + 2 * $dummy_width}]
set pair [mos_row pair $nfet_lvt [expr {-$row / 2}] $y_pair $kinds [list main $pair_unit D $pair_dummy]]

# quad row
set y_quad [expr {[dict get [lindex $pair 0] y2] + [u 1.6]}]
set kinds {D 1 2 3 4 4 3 2 1 D}
lassign [width_of $nfet_lvt {*}$quad_unit] unit_width
lassign [width_of $nfet_lvt {*}$quad_dummy] dummy_width
set row [expr {8 * $unit_width + 2 * $dummy_width}]
set quad [mos_row quad $nfet_lvt [expr {-$row / 2}] $y_quad $kinds [list main $quad_unit D $quad_dummy]]

# load band: units P and N alternate, mirrored about the centre, dummies at the ends
set y_load [expr {[dict get [lindex $quad 0] y2] + [u 9.0]}]
set load_units {RD1 R1 R3 R2 R4 R8 R6 R7 R5 RD2}
set load [list w [size load_size w] l [size load_size l] nx [llength $load_units] viagl 100 viagr 100]
lassign [width_of $res {*}$load] load_width load_height
set loads [device loads $res [u -43] $y_load {*}$load]

set cap [list w [size cap_size w] l [size cap_size l]]
lassign [width_of $mim {*}$cap] cap_width cap_height
set cap_y [expr {$y_load + [u 2.5]}]
set cap_p [device cap_outp $mim [expr {[dict get $loads x2] + [u 3]}] $cap_y {*}$cap]

# filter switches between the caps, mirrored about the gap's centre line
set plate_p [plate $cap_p]
set switch_unit [list w [lindex [parts_of switch_size 1] 0] l [size switch_size l] nf [size switch_size nf] \
    viagl 100 viagr 100]
lassign [width_of $nfet {*}$switch_unit] switch_width switch_height
set switch_x1 [expr {[lindex $plate_p 2] + [u $switch_margin]}]
set switch_axis [expr {$switch_x1 + $switch_width}]
set switch_y [expr {$cap_y + ($cap_height - $switch_height) / 2}]
set switch_p [device switch_p $nfet $switch_x1 $switch_y {*}$switch_unit]
set switch_n [device switch_n $nfet $switch_axis $switch_y {*}$switch_unit]
set cap_n [device cap_outn $mim [expr {$switch_axis + $switch_width + [u $switch_margin]}] $cap_y {*}$cap]
set plate_n [plate $cap_n]

# injector pair: two rows in one n-well, each side's quarters placed ABBA and BAAB
set y_inject [expr {max([dict get $loads y2], [dict get $cap_n y2]) + [u 6.0]}]
lassign [width_of $pfet_lvt {*}$inject_unit] unit_width unit_height
lassign [width_of $pfet_lvt {*}$inject_dummy] dummy_width
set row [expr {4 * $unit_width + 2 * $dummy_width}]
set inject_gap [u 2.4]
set inject_x [expr {$left + [u 3]}]
# drain fingers carry metal1 only around their own output strap and source fingers only
# over the two source straps, against the coupling of the outputs to their neighbours
set inject_units [list P [concat $inject_unit viasrc 20 viadrn +35] N [concat $inject_unit viasrc -20 viadrn +35] \
    D $inject_dummy]
set inject_low  [mos_row inject_low $pfet_lvt $inject_x $y_inject {D P N N P D} $inject_units]
set inject_high [mos_row inject_high $pfet_lvt $inject_x [expr {$y_inject + $unit_height + $inject_gap}] \
    {D N P P N D} $inject_units]
set inject_top [dict get [lindex $inject_high 0] y2]
box values [expr {$inject_x - [u 0.2]}] $y_inject [expr {$inject_x + $row + [u 0.2]}] $inject_top
paint nwell

# source resistors: one array right of the n-well, sides P and N placed ABBA, dummies at the ends
set source_kinds [concat D [lrepeat [expr {[size source_size units] / 2}] P N N P] D]
set source [list w [size source_size w] l [size source_size l] nx [llength $source_kinds] viagr 100]
lassign [width_of $res_narrow {*}$source] source_width source_height
# keep the bottom ring clear of the load ring, and the top level with the injectors where it can be
set source_y [expr {max($inject_top - $source_height, max([dict get $loads y2], [dict get $cap_n y2]) + [u 0.7])}]
set sources [device sources $res_narrow [expr {$inject_x + $row + [u 1.2]}] $source_y {*}$source]
set top_edge [expr {max($inject_top, [dict get $sources y2]) + [u 3.0]}]

# rails and bottom bus
vertical VSS [expr {$rail_left + [u 1]}] 2.0 0 [expr {[dict get $loads y2] + [u 1]}]
vertical VSS [expr {$rail_right - [u 1]}] 2.0 0 [expr {[dict get $loads y2] + [u 1]}]
set x_rail_left [expr {$rail_left + [u 1]}]
set x_rail_right [expr {$rail_right - [u 1]}]
wire VSS metal4 $left 0 $right [u 3]
foreach x [list $x_rail_left $x_rail_right] {
    via VSS via3 [expr {$x - [u 0.8]}] [u 0.3] [expr {$x + [u 0.8]}] [u 2.7]
}

# tail: sources to the ring and down to VSS, drains to TAIL
set tail_vss [band $tail 0.02 0.46]
set tail_drain [band $tail 0.54 0.98]
strap VSS [list $tail] 0 {*}$tail_vss
foreach x [list [dict get $tail x1] [dict get $tail x2]] {
    via VSS via1 [expr {$x - 26}] [lindex $tail_vss 0] [expr {$x + 26}] [lindex $tail_vss 1]
}
wire VSS metal2 [dict get $tail x1] [lindex $tail_vss 0] [dict get $tail x2] [lindex $tail_vss 1]
strap TAIL [list $tail] 1 {*}$tail_drain
wire TAIL metal4 [expr {[dict get $tail x1] + [u 1.5]}] [u 4] [expr {[dict get $tail x2] - [u 1.5]}] [u 7]
foreach x {-15 -8 0 8 15} {
    set x [u $x]
    via TAIL via2 [expr {$x - [u 0.6]}] [lindex $tail_drain 0] [expr {$x + [u 0.6]}] [lindex $tail_drain 1]
    vertical TAIL $x 1.5 [u 4] [lindex $tail_drain 1]
    via TAIL via3 [expr {$x - [u 0.6]}] [u 4.2] [expr {$x + [u 0.6]}] [u 6.8]
}
foreach x {-12 -4 4 12} {
    set x [u $x]
    via VSS via2 [expr {$x - [u 0.6]}] [lindex $tail_vss 0] [expr {$x + [u 0.6]}] [lindex $tail_vss 1]
    vertical VSS $x 1.5 0 [lindex $tail_vss 1]
    via VSS via3 [expr {$x - [u 0.6]}] [u 0.3] [expr {$x + [u 0.6]}] [u 2.7]
}
vertical TAIL 0 4.0 0 [u 7]
set x_bias [expr {([lindex [dict get $tail bottom] 0 0] + [lindex [dict get $tail bottom] 0 2]) / 2}]
gate_riser NB_TAIL $tail $x_bias 0

# degeneration: heads joined in metal1, DEGP and DEGN down to the edge, SP and SN up
foreach dev [list $degp $degn] net {DEGP DEGN} {
    set heads [dict get $dev heads]
    set low [lsort -integer -index 1 $heads]
    set bottom_heads [lrange $low 0 [expr {[llength $heads] / 2 - 1}]]
    set top_heads [lrange $low [expr {[llength $heads] / 2}] end]
    dict set dev bottom_heads [lsort -integer -index 0 $bottom_heads]
    dict set dev top_heads [lsort -integer -index 0 $top_heads]
    foreach group {bottom_heads top_heads} {
        set hs [dict get $dev $group]
        box values [expr {[lindex $hs 0 0] + 4}] [expr {[lindex $hs 0 1] + 4}] [expr {[lindex $hs end 2] - 4}] [expr {[lindex $hs 0 3] - 4}]
        paint metal1
    }
    foreach h [dict get $dev bottom_heads] {
        lassign $h x1 y1 x2 y2
        stack $net [expr {$x1 + 60}] [expr {$y1 + 40}] [expr {$x2 - 60}] [expr {$y2 - 40}] 1 3
    }
    # one metal3 plate from all heads to the pin, so that no head feeds through the metal1 bar
    set hs [dict get $dev bottom_heads]
    wire $net metal3 [expr {[lindex $hs 0 0] + 55}] 0 [expr {[lindex $hs end 2] - 55}] [expr {[lindex $hs 0 3] - 35}]
    if {$net eq "DEGP"} { set degp $dev } else { set degn $dev }
}
set ring_y1 [expr {[lindex [dict get $degp bottom_heads] 0 3] + [u 0.5]}]
rail_stub VSS [dict get $degp x1] $ring_y1 [expr {$ring_y1 + [u 1.0]}] $x_rail_left
rail_stub VSS [dict get $degn x2] $ring_y1 [expr {$ring_y1 + [u 1.0]}] $x_rail_right

# buses below the pair
set y_band_top [expr {$y_band + max($tail_height, $degen_height)}]
set sn_bus [list [expr {$y_band_top + [u 1.0]}] [expr {$y_band_top + [u 6.0]}]]
set sp_bus [list [expr {$y_band_top + [u 6.5]}] [expr {$y_band_top + [u 11.5]}]]
set rfn_line [list [expr {$y_band_top + [u 12.2]}] [expr {$y_band_top + [u 12.8]}]]
set rfp_line [list [expr {$y_band_top + [u 13.4]}] [expr {$y_band_top + [u 14.0]}]]

# pair: ABBA with dummies, SP SN below, DN DP above
set pair_sp [band [lindex $pair 1] 0.02 0.22]
set pair_sn [band [lindex $pair 1] 0.27 0.47]
set pair_dn [band [lindex $pair 1] 0.57 0.75]
set pair_dp [band [lindex $pair 1] 0.80 0.98]
set side_a [pick $pair A]
set side_b [pick $pair B]
# A1 and A2 sit at the row ends, so their straps stay over their own fingers
foreach dev $side_a {
    strap SP [list $dev] 0 {*}$pair_sp
    strap DP [list $dev] 1 {*}$pair_dp
}
strap SN $side_b 0 {*}$pair_sn
strap DN $side_b 1 {*}$pair_dn

# one wide source drop for each device, from beside its gate riser to its far edge
foreach dev [concat $side_a $side_b] {
    set net [expr {[dict get $dev kind] eq "A" ? "SP" : "SN"}]
    set span [expr {$net eq "SP" ? $pair_sp : $pair_sn}]
    set bus [expr {$net eq "SP" ? $sp_bus : $sn_bus}]
    set rx [riser_x $dev]
    if {[center $dev] < 0} {
        set x1 [expr {$rx + [u 0.85]}]
        set x2 [expr {[dict get $dev x2] - [u 0.5]}]
    } else {
        set x1 [expr {[dict get $dev x1] + [u 0.5]}]
        set x2 [expr {$rx - [u 0.85]}]
    }
    via $net via2 [expr {$x1 + [u 0.1]}] [lindex $span 0] [expr {$x2 - [u 0.1]}] [lindex $span 1]
    wire $net metal3 $x1 [lindex $bus 0] $x2 [expr {[lindex $span 1] + 5}]
    via $net via3 [expr {$x1 + [u 0.1]}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$x2 - [u 0.1]}] [expr {[lindex $bus 1] - [u 0.2]}]
}

# SP and SN buses to the degeneration heads
set degp_heads [dict get $degp top_heads]
set degn_heads [dict get $degn top_heads]
set a_right [expr {[center [lindex $side_a end]] + [u 3]}]
set b_left  [expr {[center [lindex $side_b 0]] - [u 3]}]
wire SP metal4 [expr {[lindex $degp_heads 0 0]}] [lindex $sp_bus 0] $a_right [lindex $sp_bus 1]
wire SN metal4 $b_left [lindex $sn_bus 0] [expr {[lindex $degn_heads end 2]}] [lindex $sn_bus 1]
foreach dev [list $degp $degn] net {SP SN} bus [list $sp_bus $sn_bus] {
    foreach h [dict get $dev top_heads] {
        lassign $h x1 y1 x2 y2
        stack $net [expr {$x1 + 60}] [expr {$y1 + 40}] [expr {$x2 - 60}] [expr {$y2 - 40}] 1 3
        wire $net metal3 [expr {$x1 + 55}] [expr {$y1 + 35}] [expr {$x2 - 55}] [lindex $bus 1]
        via $net via3 [expr {$x1 + 60}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$x2 - 60}] [expr {[lindex $bus 1] - [u 0.2]}]
    }
}

# RF gates to lines on the left edge
wire RFN_G metal2 $left [lindex $rfn_line 0] [dict get [lindex $side_b end] x2] [lindex $rfn_line 1]
wire RFP_G metal2 $left [lindex $rfp_line 0] [dict get [lindex $side_a end] x2] [lindex $rfp_line 1]
foreach dev $pair {
    set kind [dict get $dev kind]
    if {$kind eq "D"} continue
    set net [expr {$kind eq "A" ? "RFP_G" : "RFN_G"}]
    set line [expr {$kind eq "A" ? $rfp_line : $rfn_line}]
    set x [riser_x $dev]
    gate_riser $net $dev $x [lindex $line 0]
    via $net via2 [expr {$x - 32}] [lindex $line 0] [expr {$x + 32}] [lindex $line 1]
}

# pair and quad dummies to the rails
foreach rowset [list $pair $quad] {
    foreach dev [list [lindex $rowset 0] [lindex $rowset end]] rail [list $x_rail_left $x_rail_right] edge {x1 x2} {
        dummy_tie VSS $dev
        set yc [expr {([dict get $dev sy1] + [dict get $dev sy2]) / 2}]
        rail_stub VSS [dict get $dev $edge] [expr {$yc - [u 0.5]}] [expr {$yc + [u 0.5]}] $rail
    }
}

# quad: DP DN below, OUTN OUTP above
set quad_dp   [band [lindex $quad 1] 0.02 0.20]
set quad_dn   [band [lindex $quad 1] 0.27 0.45]
set quad_outn [band [lindex $quad 1] 0.55 0.75]
set quad_outp [band [lindex $quad 1] 0.80 0.98]
set sw1 [pick $quad 1]
set sw2 [pick $quad 2]
set sw3 [pick $quad 3]
set sw4 [pick $quad 4]
set active [lrange $quad 1 end-1]
strap DP [lrange $quad 1 2] 0 {*}$quad_dp
strap DP [lrange $quad end-2 end-1] 0 {*}$quad_dp
strap DN [concat $sw3 $sw4] 0 {*}$quad_dn
strap OUTN [concat $sw2 $sw4] 1 {*}$quad_outn
strap OUTP [concat $sw1 $sw3] 1 {*}$quad_outp
set qx1 [expr {[lindex [dict get [lindex $active 0] stripes] 0] - 32}]
set qx2 [expr {[lindex [dict get [lindex $active end] stripes] end] + 32}]
foreach net {OUTN OUTP} span [list $quad_outn $quad_outp] {
    wire $net metal2 $qx1 [lindex $span 0] $qx2 [lindex $span 1]
}

# DP and DN straps on the unit boundaries, mirrored about the centre
set risers [lmap dev [concat [lrange $pair 1 end-1] $active] {riser_x $dev}]
set a1 [lindex $side_a 0]
set b1 [lindex $side_b 0]
set dp_x [clear_x [expr {max([dict get $a1 x1], [dict get [lindex $quad 1] x1]) + [u 0.6]}] \
    [expr {min([dict get $a1 x2], [dict get [lindex $quad 2] x2]) - [u 0.6]}] $risers]
set dn_x [clear_x [expr {max([dict get $b1 x1], [dict get [lindex $quad 3] x1]) + [u 0.6]}] \
    [u -0.6] [concat $risers $dp_x]]
foreach net {DP DN} offset [list $dp_x $dn_x] pair_span [list $pair_dp $pair_dn] quad_span [list $quad_dp $quad_dn] {
    foreach x [list $offset [expr {-$offset}]] {
        via $net via2 [expr {$x - [u 0.3]}] [lindex $pair_span 0] [expr {$x + [u 0.3]}] [lindex $pair_span 1]
        via $net via2 [expr {$x - [u 0.3]}] [lindex $quad_span 0] [expr {$x + [u 0.3]}] [lindex $quad_span 1]
        vertical $net $x 0.6 [expr {[lindex $pair_span 0] - 5}] [expr {[lindex $quad_span 1] + 5}]
    }
}

# the two DP halves meet in metal4 between the rows, far above the substrate
set link_y [expr {([dict get [lindex $pair 0] y2] + [dict get [lindex $quad 0] y1]) / 2}]
wire DP metal4 $dp_x [expr {$link_y - [u 0.2]}] [expr {-$dp_x}] [expr {$link_y + [u 0.2]}]
foreach x [list $dp_x [expr {-$dp_x}]] {
    via DP via3 [expr {$x - [u 0.16]}] [expr {$link_y - [u 0.16]}] [expr {$x + [u 0.16]}] [expr {$link_y + [u 0.16]}]
}

# LO gates to lines on the left edge
set quad_top [dict get [lindex $quad 0] y2]
set lop_line [list [expr {$quad_top + [u 0.6]}] [expr {$quad_top + [u 1.2]}]]
set lon_line [list [expr {$quad_top + [u 1.8]}] [expr {$quad_top + [u 2.4]}]]
set outp_bus [list [expr {$quad_top + [u 3.0]}] [expr {$quad_top + [u 4.8]}]]
set outn_bus [list [expr {$quad_top + [u 5.8]}] [expr {$quad_top + [u 7.6]}]]
wire LOP_G metal2 $left [lindex $lop_line 0] [dict get [lindex $quad end-1] x2] [lindex $lop_line 1]
wire LON_G metal2 $left [lindex $lon_line 0] [dict get [lindex $quad end-1] x2] [lindex $lon_line 1]
foreach dev $active {
    set kind [dict get $dev kind]
    set net [expr {$kind in {1 4} ? "LOP_G" : "LON_G"}]
    set line [expr {$kind in {1 4} ? $lop_line : $lon_line}]
    set x [riser_x $dev]
    gate_riser $net $dev $x [lindex $line 1]
    via $net via2 [expr {$x - 32}] [lindex $line 0] [expr {$x + 32}] [lindex $line 1]
}

# outputs: quad drains up to the buses, which run to the right edge
wire OUTP metal4 [expr {$left + [u 4]}] [lindex $outp_bus 0] $right [lindex $outp_bus 1]
wire OUTN metal4 [expr {$left + [u 4]}] [lindex $outn_bus 0] $right [lindex $outn_bus 1]
foreach net {OUTP OUTN} unit {1 4} span [list $quad_outp $quad_outn] bus [list $outp_bus $outn_bus] {
    set dev [lindex [pick $quad $unit] 0]
    set offset [clear_x [expr {[dict get $dev x1] + [u 0.5]}] [expr {[dict get $dev x2] - [u 0.5]}] $risers]
    foreach x [list $offset [expr {-$offset}]] {
        lappend out_xs $x
        via $net via2 [expr {$x - [u 0.3]}] [lindex $span 0] [expr {$x + [u 0.3]}] [lindex $span 1]
        vertical $net $x 0.6 [expr {[lindex $span 0] - 5}] [lindex $bus 1]
        via $net via3 [expr {$x - [u 0.3]}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$x + [u 0.3]}] [expr {[lindex $bus 1] - [u 0.2]}]
    }
}

# load array: series links at the bottom heads, VDD and outputs at the top heads
set heads [lsort -integer -index 1 [dict get $loads heads]]
set count [llength $load_units]
set low [lsort -integer -index 0 [lrange $heads 0 [expr {$count - 1}]]]
set high [lsort -integer -index 0 [lrange $heads $count end]]
set links {R1 OUTP_A R2 OUTP_A R3 OUTN_A R4 OUTN_A R5 OUTP_B R6 OUTP_B R7 OUTN_B R8 OUTN_B}
set ends {R1 VDD R3 VDD R5 VDD R7 VDD R2 OUTP R6 OUTP R4 OUTN R8 OUTN}
set vdd_bus [list [expr {[dict get $loads y2] + [u 1.8]}] [expr {[dict get $loads y2] + [u 4.8]}]]
set link_rows {OUTP_A upper OUTN_A lower OUTP_B upper OUTN_B lower}
foreach unit $load_units h_low $low h_high $high {
    lassign $h_low x1 y1 x2 y2
    lassign $h_high hx1 hy1 hx2 hy2
    if {[string match RD* $unit]} {
        set ring [expr {$unit eq "RD1" ? [dict get $loads x1] : [dict get $loads x2]}]
        foreach h [list $h_low $h_high] {
            lassign $h ax1 ay1 ax2 ay2
            box values [expr {min($ax1, $ring - 23)}] [expr {$ay1 + 4}] [expr {max($ax2, $ring + 23)}] [expr {$ay2 - 4}]
            paint metal1
        }
        continue
    }
    # bottom head into its series link
    set link [dict get $links $unit]
    set yc [expr {($y1 + $y2) / 2}]
    if {[dict get $link_rows $link] eq "upper"} {
        set span [list [expr {$yc + [u 0.1]}] [expr {$y2 - 40}]]
    } else {
        set span [list [expr {$y1 + 40}] [expr {$yc - [u 0.1]}]]
    }
    via $link via1 [expr {$x1 + 60}] [lindex $span 0] [expr {$x2 - 60}] [lindex $span 1]
    lappend link_heads($link) [list $x1 $x2 {*}$span]
    # top head
    set net [dict get $ends $unit]
    set xc [clear_x [expr {$hx1 + [u 0.8]}] [expr {$hx2 - [u 0.8]}] $out_xs]
    if {$net eq "VDD"} {
        stack VDD [expr {$hx1 + 60}] [expr {$hy1 + 40}] [expr {$hx2 - 60}] [expr {$hy2 - 40}] 1 4
        wire VDD metal4 [expr {$hx1 + 59}] [expr {$hy1 + 39}] [expr {$hx2 - 59}] [lindex $vdd_bus 1]
        lappend vdd_stubs [list [expr {$hx1 + 59}] [expr {$hy1 + 39}] [expr {$hx2 - 59}] [lindex $vdd_bus 1]]
    } else {
        stack $net [expr {$hx1 + 60}] [expr {$hy1 + 40}] [expr {$hx2 - 60}] [expr {$hy2 - 40}] 1 3
        set bus [expr {$net eq "OUTP" ? $outp_bus : $outn_bus}]
        vertical $net $xc 1.0 [lindex $bus 0] [expr {$hy2 - 35}]
        via $net via3 [expr {$xc - [u 0.35]}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$xc + [u 0.35]}] [expr {[lindex $bus 1] - [u 0.2]}]
    }
}
# fill between neighbouring VDD stubs, because a narrow slot beside the bus breaks met4.5a
foreach a [lrange $vdd_stubs 0 end-1] b [lrange $vdd_stubs 1 end] {
    if {[lindex $b 0] - [lindex $a 2] < [u 2]} {
        wire VDD metal4 [lindex $a 2] [lindex $a 1] [lindex $b 0] [lindex $a 3]
    }
}
foreach link [array names link_heads] {
    set xs {}
    foreach entry $link_heads($link) { lappend xs [lindex $entry 0] [lindex $entry 1] }
    set xs [lsort -integer $xs]
    lassign [lindex $link_heads($link) 0] a b y1 y2
    wire $link metal2 [expr {[lindex $xs 0] + 54}] $y1 [expr {[lindex $xs end] - 54}] $y2
}
set ring_y [expr {[lindex $low 0 3] + [u 1.0]}]
rail_stub VSS [dict get $loads x1] $ring_y [expr {$ring_y + [u 1.0]}] $x_rail_left

# filter caps: top plates down to the output buses, bottom plates to the right rail
foreach dev [list $cap_p $cap_n] net {OUTP OUTN} bus [list $outp_bus $outn_bus] {
    set x1 [dict get $dev x1]
    set y1 [dict get $dev y1]
    # the metal3 drop keeps 1.34 um from the MIM (capm.11)
    wire $net metal4 [expr {$x1 + [u 0.3]}] [expr {$y1 - [u 2.2]}] [expr {$x1 + [u 3]}] [expr {$y1 + [u 1]}]
    via $net via3 [expr {$x1 + [u 0.3]}] [expr {$y1 - [u 2.2]}] [expr {$x1 + [u 1.3]}] [expr {$y1 - [u 1.7]}]
    vertical $net [expr {$x1 + [u 0.8]}] 1.0 [lindex $bus 0] [expr {$y1 - [u 1.65]}]
    via $net via3 [expr {$x1 + [u 0.45]}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$x1 + [u 1.15]}] [expr {[lindex $bus 1] - [u 0.2]}]
}

# filter switches: drains to metal3 tabs on the facing plate edges, kept to the two drain stripes
set switch_drain [band $switch_p 0.55 0.95]
set switch_vss [band $switch_p 0.05 0.45]
foreach dev [list $switch_p $switch_n] net {FILTP FILTN} edge [list [lindex $plate_p 2] [lindex $plate_n 0]] sign {1 -1} {
    set tab_x [expr {$edge + $sign * [u 0.25]}]
    wire $net metal3 [expr {$edge - $sign * [u 0.1]}] [lindex $switch_drain 0] [expr {$edge + $sign * [u 0.5]}] \
        [lindex $switch_drain 1]
    via $net via2 [expr {$tab_x - 32}] [expr {[lindex $switch_drain 0] + [u 0.05]}] [expr {$tab_x + 32}] \
        [expr {[lindex $switch_drain 1] - [u 0.05]}]
    strap $net [list $dev] 1 {*}$switch_drain
    set near [lindex [dict get $dev stripes] [expr {$sign > 0 ? 0 : "end"}]]
    wire $net metal2 $tab_x [lindex $switch_drain 0] $near [lindex $switch_drain 1]
}

# sources and rings to one strap, up the centre line to a VSS bar over the caps and on to the rail
strap VSS [list $switch_p $switch_n] 0 {*}$switch_vss
foreach x [list [dict get $switch_p x1] $switch_axis [dict get $switch_n x2]] {
    via VSS via1 [expr {$x - 26}] [lindex $switch_vss 0] [expr {$x + 26}] [lindex $switch_vss 1]
}
wire VSS metal2 [dict get $switch_p x1] [lindex $switch_vss 0] [dict get $switch_n x2] [lindex $switch_vss 1]
set mim_top [expr {[dict get $cap_n y2] - [u 0.2]}]
set vss_bar [list [expr {$mim_top + [u $mim_clearance]}] [expr {$mim_top + [u $mim_clearance] + [u 1.0]}]]
via VSS via2 [expr {$switch_axis - [u 0.25]}] [lindex $switch_vss 0] [expr {$switch_axis + [u 0.25]}] [lindex $switch_vss 1]
vertical VSS $switch_axis 0.6 [lindex $switch_vss 0] [lindex $vss_bar 1]
wire VSS metal3 [expr {$switch_axis - [u 0.3]}] [lindex $vss_bar 0] $x_rail_right [lindex $vss_bar 1]

# switch gates: a riser on each centre stripe, joined by a metal2 bridge above the pair
set bridge_y [expr {[dict get $switch_p y2] + [u 0.45]}]
foreach dev [list $switch_p $switch_n] {
    set x [lindex [dict get $dev stripes] 2]
    gate_riser IFWB $dev $x $bridge_y
    via IFWB via2 [expr {$x - [u 0.16]}] [expr {$bridge_y - [u 0.15]}] [expr {$x + [u 0.16]}] [expr {$bridge_y + [u 0.15]}]
    lappend bridge_x $x
}
wire IFWB metal2 [expr {[lindex $bridge_x 0] - [u 0.2]}] [expr {$bridge_y - [u 0.15]}] [expr {[lindex $bridge_x 1] + [u 0.2]}] \
    [expr {$bridge_y + [u 0.15]}]

# IFW inverter over the OUTN cap, clear of the VSS bar, both devices bottom aligned
set y_logic [expr {[lindex $vss_bar 1] + [u 0.3]}]
set logic_n [device ifw_n $nfet [expr {[dict get $cap_n x1] + [u 3]}] $y_logic w [size logic_size wn] \
    l [size logic_size l] nf 1 viagl 100]
set logic_p [device ifw_p sky130_fd_pr__pfet_01v8 [expr {[dict get $logic_n x2] + [u 1.0]}] $y_logic \
    w [size logic_size wp] l [size logic_size l] nf 1 viagr 100]

# nfet source to its ring, the ring down to the VSS bar
set source [lindex [dict get $logic_n stripes] 0]
wire VSS metal1 [expr {[dict get $logic_n x1] - 23}] [dict get $logic_n sy1] [expr {$source + 23}] [dict get $logic_n sy2]
set x [dict get $logic_n x1]
set y [dict get $logic_n sy1]
via VSS via1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$y + 52}]
wire VSS metal2 [expr {$x - 32}] [lindex $vss_bar 0] [expr {$x + 32}] [expr {$y + 52}]
via VSS via2 [expr {$x - 32}] [expr {[lindex $vss_bar 0] + [u 0.2]}] [expr {$x + 32}] [expr {[lindex $vss_bar 1] - [u 0.2]}]

# pfet source to its ring, the ring up to the VDD bus
set source [lindex [dict get $logic_p stripes] 1]
set x [expr {[dict get $logic_p x2] + [u 0.45]}]
set y [expr {([dict get $logic_p sy1] + [dict get $logic_p sy2]) / 2}]
wire VDD metal1 [expr {$source - 23}] [dict get $logic_p sy1] [expr {[dict get $logic_p x2] + 23}] [dict get $logic_p sy2]
wire VDD metal1 [dict get $logic_p x2] [expr {$y - [u 0.2]}] [expr {$x + [u 0.2]}] [expr {$y + [u 0.2]}]
stack VDD [expr {$x - [u 0.2]}] [expr {$y - [u 0.2]}] [expr {$x + [u 0.2]}] [expr {$y + [u 0.2]}] 1 4
wire VDD metal3 [expr {$x - [u 0.3]}] [expr {$y - [u 0.3]}] [expr {$x + [u 0.3]}] [expr {$y + [u 0.3]}]
wire VDD metal4 [expr {$x - [u 0.3]}] [expr {$y - [u 0.3]}] [expr {$x + [u 0.3]}] [lindex $vdd_bus 1]

# drains to IFWB, down between the devices, under the VSS bar and along to the bridge
set drain_span [band $logic_n 0.25 0.75]
set drain_n [lindex [dict get $logic_n stripes] 1]
set drain_p [lindex [dict get $logic_p stripes] 0]
foreach x [list $drain_n $drain_p] {
    via IFWB via1 [expr {$x - 26}] [lindex $drain_span 0] [expr {$x + 26}] [lindex $drain_span 1]
}
wire IFWB metal2 [expr {$drain_n - 32}] [lindex $drain_span 0] [expr {$drain_p + 32}] [lindex $drain_span 1]
set drop_x [expr {([dict get $logic_n x2] + [dict get $logic_p x1]) / 2}]
set ifwb_y [expr {[lindex $vss_bar 0] - [u 0.6]}]
wire IFWB metal2 [expr {$drop_x - [u 0.16]}] [expr {$ifwb_y - [u 0.15]}] [expr {$drop_x + [u 0.16]}] [lindex $drain_span 1]
wire IFWB metal2 [expr {$switch_axis - [u 0.16]}] [expr {$ifwb_y - [u 0.15]}] [expr {$drop_x + [u 0.16]}] [expr {$ifwb_y + [u 0.15]}]
wire IFWB metal2 [expr {$switch_axis - [u 0.16]}] [expr {$bridge_y - [u 0.15]}] [expr {$switch_axis + [u 0.16]}] \
    [expr {$ifwb_y + [u 0.15]}]

# gates up to the IFW line, which turns down to metal2 before the rail and climbs the edge to the top
set ifw_y [expr {[dict get $logic_p y2] + [u 0.5]}]
foreach dev [list $logic_n $logic_p] {
    set pad [lindex [dict get $dev top] 0]
    set x [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
    gate_riser IFW $dev $x [expr {$ifw_y + [u 0.2]}]
    lappend ifw_x $x
}
set ifw_turn [expr {$x_rail_right - [u 1.8]}]
set ifw_edge [expr {$right - [u 0.5]}]
wire IFW metal3 [expr {[lindex $ifw_x 0] - [u 0.2]}] [expr {$ifw_y - [u 0.2]}] [expr {$ifw_turn + [u 0.2]}] [expr {$ifw_y + [u 0.2]}]
via IFW via2 [expr {$ifw_turn - [u 0.16]}] [expr {$ifw_y - [u 0.15]}] [expr {$ifw_turn + [u 0.16]}] [expr {$ifw_y + [u 0.15]}]
wire IFW metal2 [expr {$ifw_turn - [u 0.2]}] [expr {$ifw_y - [u 0.2]}] [expr {$ifw_edge + [u 0.2]}] [expr {$ifw_y + [u 0.2]}]

# injectors: sources to INJP and INJN, drains to the outputs on the left, gates to PB_LOAD
wire VDD metal4 $left [lindex $vdd_bus 0] [expr {$right - [u 4]}] [lindex $vdd_bus 1]
set inject_x1 [dict get [lindex $inject_low 0] x1]
set right_dummy [lindex $inject_low end]
set injp_x [expr {[dict get $right_dummy x1] + [u 0.9]}]
set injn_x [expr {[dict get $right_dummy x1] + [u 2.3]}]
# one drop a side, far apart, left of the load array
set outp_x [u -51.5]
set outn_x [u -44.5]
foreach rowset [list $inject_low $inject_high] {
    # narrow drain straps far apart, because the injector rows dominate the output capacitance
    set unit [lindex $rowset 1]
    set spans [list INJP [band $unit 0.02 0.14] INJN [band $unit 0.20 0.32] \
        OUTP [band $unit 0.475 0.525] OUTN [band $unit 0.835 0.885]]
    lappend inject_spans $spans
    strap INJP [pick $rowset P] 0 {*}[dict get $spans INJP]
    strap INJN [pick $rowset N] 0 {*}[dict get $spans INJN]
    strap OUTP [pick $rowset P] 1 {*}[dict get $spans OUTP]
    strap OUTN [pick $rowset N] 1 {*}[dict get $spans OUTN]

    # run the drain straps left to their drops and the source straps over the right dummy
    foreach net {OUTP OUTN} kind {P N} x [list $outp_x $outn_x] {
        lassign [dict get $spans $net] y1 y2
        set first [lindex [dict get [lindex [pick $rowset $kind] 0] stripes] 0]
        wire $net metal2 [expr {$x - [u 0.5]}] $y1 [expr {$first + 32}] $y2
    }
    foreach net {INJP INJN} kind {P N} x [list $injp_x $injn_x] {
        lassign [dict get $spans $net] y1 y2
        set last [lindex [dict get [lindex [pick $rowset $kind] end] stripes] end]
        wire $net metal2 [expr {$last - 32}] $y1 [expr {$x + [u 0.45]}] $y2
    }

    # tie both dummies to their ring, and the left one up to metal4
    foreach dev [list [lindex $rowset 0] [lindex $rowset end]] {
        dummy_tie VDD $dev
    }
    set dev [lindex $rowset 0]
    set yc [expr {([dict get $dev sy1] + [dict get $dev sy2]) / 2}]
    stack VDD [expr {[dict get $dev x1] + [u 0.4]}] [expr {$yc - [u 0.5]}] [expr {[dict get $dev x1] + [u 1.0]}] \
        [expr {$yc + [u 0.5]}] 1 4
    set vdd_top [expr {$yc + [u 0.5]}]
}
wire VDD metal4 [expr {$inject_x1 + [u 0.3]}] [lindex $vdd_bus 0] [expr {$inject_x1 + [u 1.1]}] [expr {$vdd_top + 1}]
foreach net {OUTP OUTN} x [list $outp_x $outn_x] bus [list $outp_bus $outn_bus] {
    foreach spans $inject_spans {
        set span [dict get $spans $net]
        via $net via2 [expr {$x - [u 0.4]}] [lindex $span 0] [expr {$x + [u 0.4]}] [lindex $span 1]
    }
    vertical $net $x 1.0 [lindex $bus 0] [lindex $span 1]
    via $net via3 [expr {$x - [u 0.35]}] [expr {[lindex $bus 0] + [u 0.2]}] [expr {$x + [u 0.35]}] [expr {[lindex $bus 1] - [u 0.2]}]
}
set pb_x [expr {$inject_x1 + [u 2.1]}]
foreach rowset [list $inject_low $inject_high] {
    set units [lrange $rowset 1 end-1]
    set y_line 0
    foreach dev $units {
        set bar [dict get [gate_bars $dev] top]
        lassign $bar x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        via PB_LOAD via1 [expr {$x1 + [u 0.3]}] [expr {$yc - 26}] [expr {$x2 - [u 0.3]}] [expr {$yc + 26}]
        set y_line $yc
    }
    set y1 [expr {$y_line - 26}]
    set y2 [expr {$y_line + [u 0.9]}]
    wire PB_LOAD metal2 [expr {$pb_x - [u 0.5]}] $y1 [expr {[dict get [lindex $units end] x2] - [u 0.3]}] $y2
    via PB_LOAD via2 [expr {$pb_x - [u 0.3]}] $y1 [expr {$pb_x + [u 0.3]}] $y2
}
vertical PB_LOAD $pb_x 0.8 [expr {[dict get [lindex $inject_low 0] y2] - [u 1.0]}] $top_edge

# source array: VDD at the bottom heads, INJP and INJN at the top heads, dummies to the ring in li,
# because the ring carries metal1 only on its right side, away from the source buses
set heads [lsort -integer -index 1 [dict get $sources heads]]
set count [llength $source_kinds]
set low [lsort -integer -index 0 [lrange $heads 0 [expr {$count - 1}]]]
set high [lsort -integer -index 0 [lrange $heads $count end]]
lassign [lindex $high 0] hx1 hy1 hx2 hy2
set yc [expr {($hy1 + $hy2) / 2}]
# each side takes one half of every top head, and its bus widens away from the other
set source_vias [list INJP [list [expr {$yc + [u 0.1]}] [expr {$hy2 - 40}]] INJN [list [expr {$hy1 + 40}] [expr {$yc - [u 0.1]}]]]
set source_buses [list INJP [list [expr {$yc + [u 0.1]}] [expr {[dict get $sources y2] + [u 0.2]}]] \
    INJN [list [expr {$hy1 - [u 1.0]}] [expr {$yc - [u 0.1]}]]]
set active_x {}
foreach kind $source_kinds h_low $low h_high $high {
    if {$kind eq "D"} {
        set ring [expr {$h_low eq [lindex $low 0] ? [dict get $sources x1] : [dict get $sources x2]}]
        foreach h [list $h_low $h_high] {
            lassign $h ax1 ay1 ax2 ay2
            box values [expr {min($ax1, $ring - 23)}] [expr {$ay1 + 4}] [expr {max($ax2, $ring + 23)}] [expr {$ay2 - 4}]
            paint locali
        }
        continue
    }
    lassign $h_low x1 y1 x2 y2
    stack VDD [expr {$x1 + 60}] [expr {$y1 + 40}] [expr {$x2 - 60}] [expr {$y2 - 40}] 1 4
    lappend active_x $x1 $x2
    set net [expr {$kind eq "P" ? "INJP" : "INJN"}]
    lassign $h_high x1 y1 x2 y2
    via $net via1 [expr {$x1 + 60}] [lindex [dict get $source_vias $net] 0] [expr {$x2 - 60}] [lindex [dict get $source_vias $net] 1]
    dict set source_end $net [expr {$x2 - 54}]
}
set active_x [lsort -integer $active_x]
wire VDD metal4 [expr {[lindex $active_x 0] + 59}] [expr {[lindex $low 0 1] + 39}] [expr {[lindex $active_x end] - 59}] \
    [lindex $vdd_bus 1]
foreach net {INJP INJN} x [list $injp_x $injn_x] {
    lassign [dict get $source_buses $net] y1 y2
    wire $net metal2 [expr {$x - [u 0.45]}] $y1 [dict get $source_end $net] $y2
    foreach spans $inject_spans {
        set span [dict get $spans $net]
        via $net via2 [expr {$x - [u 0.3]}] [lindex $span 0] [expr {$x + [u 0.3]}] [lindex $span 1]
    }
    via $net via2 [expr {$x - [u 0.3]}] [expr {$y1 + [u 0.1]}] [expr {$x + [u 0.3]}] [expr {$y2 - [u 0.1]}]
    vertical $net $x 0.8 [expr {[lindex [dict get [lindex $inject_spans 0] $net] 0] - 5}] $y2
}
set ring_y [expr {[dict get $sources y1] + [u 1.0]}]
vertical VSS $x_rail_right 2.0 [dict get $loads y2] [expr {$ring_y + [u 1.0]}]
rail_stub VSS [dict get $sources x2] $ring_y [expr {$ring_y + [u 1.0]}] $x_rail_right

# port labels at the edges, in the order of the schematic
pin VDD metal4 $left [lindex $vdd_bus 0] [expr {$left + [u 1]}] [lindex $vdd_bus 1] 1
pin VSS metal4 [u -30] 0 [u -28] [u 1] 2
pin RFP_G metal2 $left [lindex $rfp_line 0] [expr {$left + [u 1]}] [lindex $rfp_line 1] 3
pin RFN_G metal2 $left [lindex $rfn_line 0] [expr {$left + [u 1]}] [lindex $rfn_line 1] 4
pin LOP_G metal2 $left [lindex $lop_line 0] [expr {$left + [u 1]}] [lindex $lop_line 1] 5
pin LON_G metal2 $left [lindex $lon_line 0] [expr {$left + [u 1]}] [lindex $lon_line 1] 6
pin OUTP metal4 [expr {$right - [u 1]}] [lindex $outp_bus 0] $right [lindex $outp_bus 1] 7
pin OUTN metal4 [expr {$right - [u 1]}] [lindex $outn_bus 0] $right [lindex $outn_bus 1] 8
set h [lindex [dict get $degp bottom_heads] 2]
pin DEGP metal3 [expr {[lindex $h 0] + 60}] 0 [expr {[lindex $h 2] - 60}] [u 1] 9
set h [lindex [dict get $degn bottom_heads] 2]
pin DEGN metal3 [expr {[lindex $h 0] + 60}] 0 [expr {[lindex $h 2] - 60}] [u 1] 10
pin TAIL metal3 [u -1] 0 [u 1] [u 1] 11
pin NB_TAIL metal3 [expr {$x_bias - [u 0.2]}] 0 [expr {$x_bias + [u 0.2]}] [u 1] 12
pin PB_LOAD metal3 [expr {$pb_x - [u 0.4]}] [expr {$top_edge - [u 1]}] [expr {$pb_x + [u 0.4]}] $top_edge 13
# IFW runs the whole height of the right edge, so that the macro can feed it from the bottom
# channel, far from the RF gate tracks, and take it on from the top to the buffer
wire IFW metal2 [expr {$ifw_edge - [u 0.2]}] 0 [expr {$ifw_edge + [u 0.2]}] $top_edge
pin IFW metal2 [expr {$ifw_edge - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {$ifw_edge + [u 0.2]}] $top_edge 14

# write the layout and its GDS
select top cell
writeall force
gds write fenmix_core.gds
puts "fenmix_core: [expr {($right - $left) / 200.0}] x [expr {$top_edge / 200.0}] um, written to $out"
quit -noprompt
