# Fenmix LO buffer layout

# device sizes of one side as in the schematic (w and l in um, w of a MOS is its finger width)
set stage_n {{w 2 l 0.15 nf 1} {w 2 l 0.15 nf 1} {w 2 l 0.15 nf 1} {w 3 l 0.15 nf 1}}
set stage_p {{w 4 l 0.35 nf 2} {w 4 l 0.35 nf 2} {w 4 l 0.35 nf 2} {w 4 l 0.35 nf 3}}
set predriver_n {w 2 l 0.15 nf 2}
set predriver_p {w 4 l 0.15 nf 4}
set driver_n {w 2 l 0.15 nf 4}
set driver_p {w 4 l 0.15 nf 8}
set hold_drive {w 2 l 4 nf 1}
set hold_limit {w 1 l 0.5 nf 1}
set rail_header {w 4 l 0.35 nf 32}
set input_cap {w 12 l 12}
set ac_cap {w 10 l 10}
set coupling_cap {w 10.5 l 10.5}

# Each 20 um feedback resistor is one snake of two segments. Magic counts the bend, so
# segments of 12.02 um extract as 20.01 um.
set feedback {w 0.35 l 12.02 nx 2 snake 1}

# shared devices, drawn once at the cell level
set stage_header {w 4 l 0.35}
set stage_header_fingers {4 4 4 5}
set decoupling {w 5 l 5 nf 2}
set enable_cap {w 5 l 5 nf 1}
set enable_cap_n {w 5 l 5 nf 3}
set nand_p {w 2 l 0.35 nf 1}
set nand_n {w 2 l 0.35 nf 2}
set inverter_p {{w 2 l 0.35 nf 2} {w 2 l 0.35 nf 1}}
set inverter_n {{w 2 l 0.35 nf 1} {w 2 l 0.35 nf 2}}
set termination {w 5.73 l 0.52}

source [file join [file dirname [file normalize [info script]]] devices.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1
set res_narrow sky130_fd_pr__res_high_po_0p35
set res_wide sky130_fd_pr__res_high_po_5p73

# place a MIM with its box lower left at x y, flipped on request, and read its capm outline
# Unflipped, the bottom plate comes up to metal4 in a strip on the right side.
proc mim {name x y size flip} {
    set parameters [dict merge [sky130::${::mim}_defaults] $size]
    box values $x $y $x $y
    magic::gencell sky130::$::mim $name {*}$parameters
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    set m3 [shapes $def metal3]
    set mx1 [lindex [lsort -integer -index 0 $m3] 0 0]
    set my1 [lindex [lsort -integer -index 1 $m3] 0 1]
    set mx2 [lindex [lsort -integer -index 2 $m3] end 2]
    set cx1 [lindex [lsort -integer -index 0 [shapes $def mimcap]] 0 0]
    set cy1 [lindex [lsort -integer -index 1 [shapes $def mimcap]] 0 1]
    set cx2 [lindex [lsort -integer -index 2 [shapes $def mimcap]] end 2]
    set cy2 [lindex [lsort -integer -index 3 [shapes $def mimcap]] end 3]
    if {$flip} {
        set capm [list [expr {$x1 + $mx2 - $cx2}] [expr {$y1 + $cy1 - $my1}] [expr {$x1 + $mx2 - $cx1}] [expr {$y1 + $cy2 - $my1}]]
    } else {
        set capm [list [expr {$x1 + $cx1 - $mx1}] [expr {$y1 + $cy1 - $my1}] [expr {$x1 + $cx2 - $mx1}] [expr {$y1 + $cy2 - $my1}]]
    }
    dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 capm $capm
}

# via1 centred at x y, with a metal2 pad
proc tap1 {net x y} { via $net via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}] }

# via2 centred at x y
proc tap2 {net x y} { via $net via2 [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}] }

# via1 and via2 centred at x y
proc tap12 {net x y} {
    via $net via1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    tap2 $net $x $y
}

# via3 centred at x y, on a metal3 pad large enough to stand alone
proc tap3 {net x y} {
    via $net via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    wire $net metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# drop metal1 from the listed stripes of a device to y
proc stripe_drop {net dev parity y} {
    set i 0
    foreach x [dict get $dev stripes] {
        if {$i % 2 == $parity} {
            set edge [expr {$y < [dict get $dev sy1] ? [dict get $dev sy1] : [dict get $dev sy2]}]
            wire $net metal1 [expr {$x - 23}] $y [expr {$x + 23}] $edge
        }
        incr i
    }
}

proc bar_y {bar} { expr {([lindex $bar 1] + [lindex $bar 3]) / 2} }

# extend a device's one gate bar to a tap at x
proc bar_out {net dev side x} {
    set bar [dict get [gate_bars $dev] $side]
    lassign $bar x1 y1 x2 y2
    wire $net metal1 [expr {min($x1, $x - 30)}] $y1 [expr {max($x2, $x + 30)}] $y2
    tap1 $net $x [bar_y $bar]
    return [bar_y $bar]
}

# join both gate bars of a device whose contacts alternate at x
proc bar_link {net dev x} {
    set bars [gate_bars $dev]
    set ys {}
    dict for {side bar} $bars {
        lassign $bar x1 y1 x2 y2
        wire $net metal1 [expr {min($x1, $x - 30)}] $y1 [expr {max($x2, $x + 30)}] $y2
        lappend ys $y1 $y2
    }
    set ys [lsort -integer $ys]
    wire $net metal1 [expr {$x - 30}] [lindex $ys 0] [expr {$x + 30}] [lindex $ys end]
    return $bars
}

# run horizontally at y, as tall as the via pads on it
proc run {net layer x1 x2 y} {
    set half [dict get {metal1 26 metal2 30 metal3 34 metal4 40} $layer]
    set pad [dict get {metal1 32 metal2 41 metal3 38 metal4 40} $layer]
    wire $net $layer [expr {min($x1, $x2) - $pad}] [expr {$y - $half}] [expr {max($x1, $x2) + $pad}] [expr {$y + $half}]
}

# rise vertically at x
proc rise {net layer x y1 y2} {
    set half [dict get {metal1 32 metal2 32 metal3 40 metal4 40} $layer]
    wire $net $layer [expr {$x - $half}] [expr {min($y1, $y2) - 30}] [expr {$x + $half}] [expr {max($y1, $y2) + 30}]
}

# return a narrow resistor's head x, left first, and their top
# The snake generator leaves its heads in local interconnect, so metal1 is added over them.
proc head_pair {dev} {
    set heads [lsort -integer -index 0 [dict get $dev heads]]
    set xs {}
    foreach head $heads {
        lassign $head x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        box values [expr {$xc - 17}] [expr {$y1 + 17}] [expr {$xc + 17}] [expr {$y2 - 17}]
        paint viali
        wire RES metal1 [expr {$xc - 29}] [expr {$y1 + 11}] [expr {$xc + 29}] [expr {$y2 - 11}]
        lappend xs $xc
    }
    return [list $xs [expr {[lindex $heads 0 3] - 11}]]
}

# ---------------------------------------------------------------- one side
# The side is drawn as the N side, with its outer VSS edge at y = 0 and the centre line at
# its top, and placed again flipped above the centre line for the P side. Its stages run
# from the input cap at the pin edge to the coupling cap at the output edge, so that the late
# nets stay far from the first stages.
open_layout fenmix_lobuf_side
puts "fenmix_lobuf: placing one side"

set side_height [u 16.4]
set gap [u 0.45]

# Pfets keep 0.6 um from nfets and resistors, because Magic cuts an n-well back where it meets
# another device's p-well.
set gap_well [u 0.6]
set x_front [u 11.2]

# set the rows: nfets on the outer edge, front pfets under the shared stage headers, drivers'
# pfets under their rail header
lassign [width_of $pfet_lvt {*}[lindex $stage_p 0] topc 0 botc 1] w_stage_p h_stage_p
set y_front_p [expr {$side_height - [u 2.655] - [u 0.6] - $h_stage_p}]
lassign [width_of $pfet {*}$rail_header topc 0 botc 1] w_header h_header
set y_header [expr {$side_height - $h_header}]
lassign [width_of $pfet {*}$predriver_p topc 0 botc 1] w_right_p h_right_p
set y_right_p [expr {$y_header - [u 0.5] - $h_right_p}]

# place the front stages, each with its resistor on its right
set stages {}
set x $x_front
foreach k {0 1 2 3} {
    set n [device sn$k $nfet_lvt $x 0 {*}[lindex $stage_n $k] topc 1 botc 0 viagb 100]
    set p [device sp$k $pfet_lvt $x $y_front_p {*}[lindex $stage_p $k] topc 0 botc 1]
    set r [device sr$k $res_narrow [expr {[dict get $p x2] + $gap_well}] 0 {*}$feedback viagb 100]
    lappend stages [list $n $p $r]
    set x [expr {[dict get $r x2] + $gap_well}]
}

# place the pre-driver's resistor, the rail header and the devices under it
set r4 [device sr4 $res_narrow $x 0 {*}$feedback viagb 100]
set x_rail [expr {[dict get $r4 x2] + $gap_well}]
set header [device hr $pfet $x_rail $y_header {*}$rail_header topc 0 botc 1 viagt 100]
set x [expr {$x_rail + [u 0.25]}]
set pre_p [device p4 $pfet $x $y_right_p {*}$predriver_p topc 0 botc 1]
set pre_n [device n4 $nfet_lvt $x 0 {*}$predriver_n topc 1 botc 0 viagb 100]

# The driver stands 1 um further right than the gap needs, so that its drains keep clear of the
# AC cap's bottom plate.
set x [expr {[dict get $pre_p x2] + $gap + [u 1.0]}]
set drv_p [device p5 $pfet $x $y_right_p {*}$driver_p topc 0 botc 1]
set drv_n [device n5 $nfet $x 0 {*}$driver_n topc 1 botc 0 viagb 100]
set hold_d [device hd $nfet [expr {[dict get $drv_n x2] + $gap}] 0 {*}$hold_drive topc 1 botc 0 viagb 100]
set hold_l [device hl $nfet [expr {[dict get $hold_d x2] + $gap}] 0 {*}$hold_limit topc 1 botc 0 viagb 100]
set x_lane [expr {[dict get $header x2] + [u 0.3]}]
set side_right [expr {$x_lane + [u 0.45]}]

# join the rail header's and the drivers' n-wells
box values [expr {$x_rail - [u 0.3]}] [expr {$y_right_p - [u 0.3]}] [expr {[dict get $header x2] + [u 0.27]}] [expr {$side_height + [u 0.27]}]
paint nwell

# place the caps over the rows
# The input cap's strip faces the pin edge, 0.3 um in, clear of the macro's metal4 there. The
# coupling cap keeps 2 um from the AC cap, and a VSS wall stands between them, because their
# plates side by side couple the driver output back onto the pre-driver input.
set cin [mim cin [u 0.3] [u 2.0] $input_cap 1]
set drain_x3 [lindex [dict get [lindex $stages 3 0] stripes] 1]
set cac [mim cac [expr {$drain_x3 + [u 1.5]}] [u 4.2] $ac_cap 0]
set cc [mim cc [expr {[dict get $cac x2] + [u 2.0]}] [u 3.6] $coupling_cap 1]

# ---------------------------------------------------------------- front stages
puts "fenmix_lobuf: routing the front stages"
set n_band [list [u 1.9] [u 2.4]]
set p_low [list [expr {$y_front_p + [u 1.0]}] [expr {$y_front_p + [u 1.6]}]]
set p_high [list [expr {$y_front_p + [u 3.9]}] [expr {$y_front_p + [u 4.5]}]]
set y_in [u 1.0]
set track_a [u 4.5]
set track_b [u 5.6]
set y_bridge [u 6.8]
set y_amd [u 5.1]

# join each stage's gates left of it and its drains over the nfet's drain
set gate_x {}
set drain_x {}
set heads {}
foreach column $stages k {0 1 2 3} {
    lassign $column n p r
    set xg [expr {[dict get $n x1] - [u 0.25]}]
    set y_nbar [bar_out G $n top $xg]
    set y_pbar [bar_out G $p bottom $xg]
    rise G metal2 $xg [expr {$k == 0 ? $y_in : $y_nbar}] $y_pbar
    strap OUT [list $n] 1 {*}$n_band
    strap OUT [list $p] 1 {*}$p_low
    set xo [lindex [dict get $n stripes] 1]
    rise OUT metal2 $xo [lindex $n_band 0] [lindex $p_low 1]
    stripe_drop VSS $n 0 [expr {[dict get $n y1] + 23}]
    strap VDDX [list $p] 0 {*}$p_high
    lappend gate_x $xg
    lappend drain_x $xo
    lappend heads [head_pair $r]
}
lassign $gate_x g0 g1 g2 g3
lassign $drain_x d0 d1 d2 d3
lassign [lindex $heads 0] h0
lassign [lindex $heads 1] h1
lassign [lindex $heads 2] h2
lassign [lindex $heads 3] h3
set y_head [lindex $heads 0 1]
lassign $h0 in_head0 out_head0
lassign $h1 in_head1 out_head1
lassign $h2 in_head2 out_head2
lassign $h3 in_head3 out_head3

# bring INP under the first nfet from its gate to a drop right of the input cap
# Metal3 keeps 1.34 um from a cap's capm (capm.11), so the top plate comes down past its edge.
lassign [dict get $cin capm] cx1 cy1 cx2 cy2
set x_drop [expr {$cx2 + [u 1.6]}]
run IN metal2 $g0 $x_drop $y_in
tap1 IN $in_head0 $y_in
tap2 IN $x_drop $y_in
tap3 IN $x_drop $y_in
rise IN metal4 $x_drop $y_in [expr {$cy1 + [u 0.6]}]
run IN metal4 [expr {$cx2 - [u 0.6]}] $x_drop [expr {$cy1 + [u 0.6]}]

# run AMPP on a metal1 bridge under the input cap, then on track A
rise AMP metal1 $out_head0 $y_head $y_bridge
run AMP metal1 $d0 $out_head0 $y_bridge
tap1 AMP $d0 $y_bridge
run AMP metal3 $out_head0 $in_head1 $track_a
tap12 AMP $out_head0 $track_a
tap2 AMP $g1 $track_a
rise AMP metal1 $in_head1 $y_head $track_a
tap12 AMP $in_head1 $track_a

# run AMBP on track B
run AMB metal3 $d1 $in_head2 $track_b
tap2 AMB $d1 $track_b
foreach x [list $out_head1 $in_head2] {
    rise AMB metal1 $x $y_head $track_b
    tap12 AMB $x $track_b
}
tap2 AMB $g2 $track_b

# run AMCP on track A, then on a metal1 bridge under the AC cap
run AMC metal3 $d2 $g3 $track_a
tap2 AMC $d2 $track_a
rise AMC metal1 $out_head2 $y_head $track_a
tap12 AMC $out_head2 $track_a
tap2 AMC $g3 $track_a
run AMC metal1 $g3 $in_head3 $y_bridge
tap1 AMC $g3 $y_bridge
rise AMC metal1 $in_head3 $y_head $y_bridge

# join AMDP to its resistor and the AC cap's top plate
lassign [dict get $cac capm] ax1 ay1 ax2 ay2
run AMD metal2 $d3 $out_head3 $y_amd
rise AMD metal1 $out_head3 $y_head $y_amd
tap1 AMD $out_head3 $y_amd
tap2 AMD $d3 $y_amd
tap3 AMD $d3 $y_amd
run AMD metal4 $d3 [expr {$ax1 + [u 0.6]}] $y_amd
rise AMD metal4 [expr {$ax1 + [u 0.6]}] $y_amd [expr {$ay1 + [u 0.6]}]

# ---------------------------------------------------------------- pre-driver and driver
puts "fenmix_lobuf: routing the pre-driver and driver"
set right_low [list [expr {$y_right_p + [u 1.0]}] [expr {$y_right_p + [u 1.6]}]]
set right_high [list [expr {$y_right_p + [u 3.9]}] [expr {$y_right_p + [u 4.5]}]]
set header_low [list [expr {$y_header + [u 1.0]}] [expr {$y_header + [u 1.6]}]]
set y_ac [u 3.85]
set y_lim [u 4.7]
set y_drv [u 4.2]
set n_source [list [u 0.9] [u 1.4]]
lassign [head_pair $r4] h4
lassign $h4 lim_head ac_head

# join the gates, drains and sources
# Each output rises at the nfet's last drain, so that the driver's keeps clear of the AC cap.
set stage_out {}
foreach n [list $pre_n $drv_n] p [list $pre_p $drv_p] net {AC LIM} result {LIM DRV} {
    set xg [expr {[dict get $n x1] - [u 0.25]}]
    set nbars [bar_link $net $n $xg]
    set pbars [bar_link $net $p $xg]
    tap1 $net $xg [bar_y [dict get $nbars top]]
    tap1 $net $xg [bar_y [dict get $pbars bottom]]
    rise $net metal2 $xg [bar_y [dict get $nbars top]] [bar_y [dict get $pbars bottom]]
    strap $result [list $n] 1 {*}$n_band
    strap $result [list $p] 1 {*}$right_low
    set xo [lindex [dict get $n stripes] end-1]
    rise $result metal2 $xo [lindex $n_band 0] [lindex $right_low 1]
    strap VSS [list $n] 0 {*}$n_source
    set xs [lindex [dict get $n stripes] 0]
    rise VSS metal2 $xs [lindex $n_source 1] -10
    tap1 VSS $xs -10
    strap VDD3 [list $p] 0 {*}$right_high
    lappend stage_out $xg $xo
}
lassign $stage_out g4 d4 g5 d5

# bring the AC cap's bottom plate down between the resistor and the pre-driver
set x_ac [expr {($ac_head + $g4) / 2}]
wire AC metal3 [expr {$x_ac - 50}] [expr {$y_ac - 50}] [expr {$x_ac + 50}] [expr {[dict get $cac y1] + 20}]
tap2 AC $x_ac $y_ac
run AC metal2 $ac_head $g4 $y_ac
rise AC metal1 $ac_head $y_head $y_ac
tap1 AC $ac_head $y_ac

# strap the hold-downs, drain on the left stripe
set band_hold [list [u 0.9] [u 1.3]]
strap DRV [list $hold_d] 0 {*}$n_band
strap LIM [list $hold_l] 0 {*}$band_hold
stripe_drop VSS $hold_d 1 [expr {[dict get $hold_d y1] + 23}]
stripe_drop VSS $hold_l 1 [expr {[dict get $hold_l y1] + 23}]
set x_hold_d [lindex [dict get $hold_d stripes] 0]
set x_hold_l [lindex [dict get $hold_l stripes] 0]
rise DRV metal2 $x_hold_d [lindex $n_band 0] $y_drv
rise LIM metal2 $x_hold_l [lindex $band_hold 0] $y_lim

# run LIMP through the channel
rise LIM metal1 $lim_head $y_head $y_lim
run LIM metal1 $lim_head $x_hold_l $y_lim
foreach x [list $d4 $g5 $x_hold_l] { tap1 LIM $x $y_lim }

# run DRVP to the hold-down and the coupling cap's bottom plate
set x_cc_plate [expr {[dict get $cc x1] + [u 0.9]}]
run DRV metal2 $d5 [expr {max($x_hold_d, $x_cc_plate)}] $y_drv
tap2 DRV $x_cc_plate $y_drv

# stand the VSS wall between the AC and coupling caps on metal3 and metal4, from the driver's
# source strap to the top of the caps
set x_wall [expr {([dict get $cac x2] + [dict get $cc x1]) / 2}]
set y_wall [expr {([lindex $n_source 0] + [lindex $n_source 1]) / 2}]
set y_wall_top [expr {max([dict get $cac y2], [dict get $cc y2]) + [u 0.3]}]
tap2 VSS $x_wall $y_wall
wire VSS metal2 $x_wall [lindex $n_source 0] [lindex [dict get $drv_n stripes] 0] [lindex $n_source 1]
wire VSS metal3 [expr {$x_wall - [u 0.4]}] [expr {$y_wall - 40}] [expr {$x_wall + [u 0.4]}] $y_wall_top
wire VSS metal4 [expr {$x_wall - [u 0.4]}] [dict get $cc y1] [expr {$x_wall + [u 0.4]}] $y_wall_top
tap3 VSS $x_wall [expr {[dict get $cc y1] + [u 0.5]}]

# take the hold-down gates to the BUFENB lane
set y_hold [bar_out BUFENB $hold_d top $x_lane]
set bar [dict get [gate_bars $hold_l] top]
set x_bar [expr {[lindex $bar 2] - 15}]
wire BUFENB metal1 [expr {$x_bar - 15}] [lindex $bar 1] [expr {$x_bar + 15}] $y_hold
rise BUFENB metal2 $x_lane $y_hold $side_height

# strap the rail header to the centre ring, the pfet sources and a DRVENB riser
stripe_drop VDD $header 0 [expr {[dict get $header y2] - 23}]
strap VDD3 [list $header] 1 {*}$header_low
foreach p [list $pre_p $drv_p] {
    set i 0
    foreach x [dict get $p stripes] {
        if {$i % 4 == 0} { rise VDD3 metal2 $x [lindex $right_high 0] [lindex $header_low 1] }
        incr i
    }
}
set x_drvenb [expr {$x_rail - [u 0.25]}]
set y_header_bar [bar_out DRVENB $header bottom $x_drvenb]
rise DRVENB metal2 $x_drvenb $y_header_bar $side_height

# take VDD3 to the outer edge for the decoupling
set x_decoupling [expr {[dict get $header x2] - [u 1.5]}]
rise VDD3 metal2 $x_decoupling 0 [lindex $header_low 1]

# take the coupling cap's top plate to the output edge
lassign [dict get $cc capm] ox1 oy1 ox2 oy2
set gate_pin [list [expr {($oy1 + $oy2) / 2 - [u 1.0]}] [expr {($oy1 + $oy2) / 2 + [u 1.0]}]]
wire OUT_G metal4 [expr {$ox2 - [u 0.6]}] [lindex $gate_pin 0] $side_right [lindex $gate_pin 1]

# join the outer rings
wire VSS metal1 $x_front -23 [dict get $header x2] 23

writeall force fenmix_lobuf_side

# ---------------------------------------------------------------- the cell
load fenmix_lobuf -silent
puts "fenmix_lobuf: placing both sides"
box values 0 0 0 0
getcell fenmix_lobuf_side child 0 0 parent 0 [expr {-$side_height}]
getcell fenmix_lobuf_side v child 0 0 parent 0 $side_height

# side y to cell y, N below and P above the centre line
proc at_n {y} { expr {$y - $::side_height} }
proc at_p {y} { expr {$::side_height - $y} }

# label an inner net on a painted patch, so that the flat extraction keeps its name
proc inner_label {net layer x y} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint $layer
    label $net c $layer
}

# ---------------------------------------------------------------- stage headers
# place one header a stage across the centre line, its drains in line with the stage's pfet
# sources on both sides
puts "fenmix_lobuf: placing the stage headers"
set stage_headers {}
set bufenb_bars {}
foreach column $stages nf $stage_header_fingers k {0 1 2 3} net {VDDA VDDB VDDC VDDD} {
    set p [lindex $column 1]
    lassign [width_of $pfet {*}$stage_header nf $nf topc 0 botc 1] w h
    set x [expr {[dict get $p x1] + ([dict get $p x2] - [dict get $p x1] - $w) / 2}]
    set h [device hs$k $pfet $x [expr {-$h / 2}] {*}$stage_header nf $nf topc 0 botc 1 viagt 100]
    lappend stage_headers $h
    stripe_drop VDD $h 0 [expr {[dict get $h y2] - 23}]
    set upper [band $h 0.82 0.95]
    set lower [band $h 0.05 0.18]
    strap $net [list $h] 1 {*}$upper
    strap $net [list $h] 1 {*}$lower
    set i 0
    foreach x [dict get $p stripes] {
        if {$i % 2 == 0} {
            rise $net metal2 $x [lindex $upper 0] [at_p [lindex $p_high 0]]
            rise $net metal2 $x [lindex $lower 1] [at_n [lindex $p_high 0]]
        }
        incr i
    }
    lappend bufenb_bars [dict get [gate_bars $h] bottom]
    inner_label $net metal2 [lindex [dict get $p stripes] 0] [expr {([lindex $upper 1] + [at_p [lindex $p_high 0]]) / 2}]
}
lassign $stage_headers ha hb hc hd

# merge each header's n-well with its pfets'
foreach column $stages {
    set p [lindex $column 1]
    box values [expr {[dict get $p x1] - [u 0.27]}] [at_n [expr {[dict get $p y2] - [u 0.3]}]] [expr {[dict get $p x2] + [u 0.27]}] [at_p [expr {[dict get $p y2] - [u 0.3]}]]
    paint nwell
}
set y_bufenb_bar [bar_y [lindex $bufenb_bars 0]]
set y_vdd_ring [expr {[dict get $ha y2] - 23}]

# ---------------------------------------------------------------- termination
# place the termination and bring its heads up to the input caps' bottom plates
puts "fenmix_lobuf: placing the termination and the enable gates"
set term [concat $termination viagl 100]
lassign [width_of $res_wide {*}$term] w_term h_term
set r1 [device r1 $res_wide [u 0.45] [expr {-$h_term / 2}] {*}$term]
set x_plate [expr {[dict get $cin x1] + [u 1.0]}]
foreach head [lsort -integer -index 1 [dict get $r1 heads]] net {LOBN LOBP} side {-1 1} {
    set y_head [expr {([lindex $head 1] + [lindex $head 3]) / 2}]
    set y_plate [expr {$side * ($side_height - [dict get $cin y2]) + $side * [u 0.45]}]
    via $net via1 [expr {$x_plate - 26}] [expr {$y_head - 26}] [expr {$x_plate + 26}] [expr {$y_head + 26}]
    rise $net metal2 $x_plate $y_head $y_plate
    tap2 $net $x_plate $y_plate
}

# ---------------------------------------------------------------- enable gates
# place the pfets above the termination and the nfets below it
lassign [width_of $pfet {*}$nand_p topc 0 botc 1] w_en_p h_en_p
lassign [width_of $nfet {*}$nand_n topc 1 botc 0] w_en_n h_en_n
set y_en_p [u 3.55]
set y_en_n [expr {[u -3.55] - $h_en_n}]
set m_en_p [device p_en $pfet [u 0.6] $y_en_p {*}$nand_p topc 0 botc 1 viagt 100]
set m_lobuf_p [device p_lobuf $pfet [expr {[dict get $m_en_p x2] + [u 0.5]}] $y_en_p {*}$nand_p topc 0 botc 1 viagt 100]
set m_inv1_p [device p_inv1 $pfet [expr {[dict get $m_lobuf_p x2] + [u 0.5]}] $y_en_p {*}[lindex $inverter_p 0] topc 0 botc 1 viagt 100]
set m_inv2_p [device p_inv2 $pfet [expr {[dict get $m_inv1_p x2] + [u 0.5]}] $y_en_p {*}[lindex $inverter_p 1] topc 0 botc 1 viagt 100]
set m_en_n [device n_en $nfet [u 0.6] $y_en_n {*}$nand_n topc 1 botc 0 viagb 100]
set m_lobuf_n [device n_lobuf $nfet [dict get $m_en_n x2] $y_en_n {*}$nand_n topc 1 botc 0 viagb 100]
set m_inv1_n [device n_inv1 $nfet [dict get $m_lobuf_n x2] $y_en_n {*}[lindex $inverter_n 0] topc 1 botc 0 viagb 100]
set m_inv2_n [device n_inv2 $nfet [dict get $m_inv1_n x2] $y_en_n {*}[lindex $inverter_n 1] topc 1 botc 0 viagb 100]

# merge the pfets' n-well with the first stage's
set y_well_top [expr {[dict get $m_en_p y2] + [u 0.3]}]
box values [u 0.3] [expr {$y_en_p - [u 0.25]}] [expr {$x_front - [u 0.2]}] $y_well_top
paint nwell
box values [expr {[dict get $r1 x2] + [u 0.5]}] [u 2.6] [expr {$x_front - [u 0.2]}] $y_well_top
paint nwell

# join each gate's pfet and nfet across the termination
set columns {}
foreach n [list $m_en_n $m_lobuf_n $m_inv1_n $m_inv2_n] p [list $m_en_p $m_lobuf_p $m_inv1_p $m_inv2_p] net {EN LOBUF BUFENB BUFEN} {
    set nbar [dict get [gate_bars $n] top]
    set pbar [dict get [gate_bars $p] bottom]
    switch $net {
        EN { set x [expr {$x_plate + [u 0.6]}] }
        BUFEN { set x [expr {[lindex $nbar 0] + [u 0.3]}] }
        default { set x [expr {([lindex $pbar 0] + [lindex $pbar 2]) / 2}] }
    }
    foreach bar [list $nbar $pbar] {
        lassign $bar x1 y1 x2 y2
        wire $net metal1 [expr {min($x1, $x - 30)}] $y1 [expr {max($x2, $x + 30)}] $y2
        tap1 $net $x [bar_y $bar]
    }
    rise $net metal2 $x [bar_y $nbar] [bar_y $pbar]
    lappend columns $x
}
lassign $columns x_en x_lobuf x_inv1 x_inv2

# strap the nfets
set n_upper [band $m_en_n 0.62 0.92]
set n_lower [band $m_en_n 0.1 0.4]
strap ENABLE_STACK [list $m_en_n] 0 {*}$n_lower
strap ENABLE_STACK [list $m_lobuf_n] 1 {*}$n_lower
wire ENABLE_STACK metal2 [lindex [dict get $m_en_n stripes] 0] [lindex $n_lower 0] [lindex [dict get $m_lobuf_n stripes] 1] [lindex $n_lower 1]
foreach dev [list $m_lobuf_n $m_inv2_n] { stripe_drop VSS $dev 0 [expr {[dict get $dev y1] + 23}] }
stripe_drop VSS $m_inv1_n 0 [expr {[dict get $m_inv1_n y1] + 23}]
wire VSS metal1 0 [expr {[dict get $m_en_n y1] - 23}] [dict get $m_inv2_n x2] [expr {[dict get $m_en_n y1] + 23}]

# strap the pfets
set p_band [band $m_en_p 0.3 0.6]
foreach dev [list $m_en_p $m_lobuf_p $m_inv1_p $m_inv2_p] { stripe_drop VDD $dev 0 [expr {[dict get $dev y2] - 23}] }
set y_en_ring [expr {[dict get $m_en_p y2] - 23}]

# join each gate's drains across the termination
set x_nand [expr {($x_lobuf + $x_inv1) / 2}]
set x_bufen [expr {($x_inv1 + $x_inv2) / 2}]
set x_drvenb_out [lindex [dict get $m_inv2_p stripes] 1]
strap BUFENB [list $m_en_n] 1 {*}$n_upper
strap BUFENB [list $m_en_p $m_lobuf_p] 1 {*}$p_band
wire BUFENB metal2 [lindex [dict get $m_en_n stripes] 1] [lindex $n_upper 0] [expr {$x_nand + 32}] [lindex $n_upper 1]
wire BUFENB metal2 [lindex [dict get $m_lobuf_p stripes] 1] [lindex $p_band 0] [expr {$x_nand + 32}] [lindex $p_band 1]
strap BUFEN [list $m_inv1_n] 1 {*}$n_upper
strap BUFEN [list $m_inv1_p] 1 {*}$p_band
wire BUFEN metal2 [lindex [dict get $m_inv1_n stripes] 1] [lindex $n_upper 0] [expr {$x_bufen + 32}] [lindex $n_upper 1]
wire BUFEN metal2 [lindex [dict get $m_inv1_p stripes] 1] [lindex $p_band 0] [expr {$x_bufen + 32}] [lindex $p_band 1]
strap DRVENB [list $m_inv2_n] 1 {*}$n_upper
strap DRVENB [list $m_inv2_p] 1 {*}$p_band
wire DRVENB metal2 [lindex [dict get $m_inv2_n stripes] 1] [lindex $n_upper 0] [expr {$x_drvenb_out + 32}] [lindex $n_upper 1]
foreach net {BUFENB BUFEN DRVENB} x [list $x_nand $x_bufen $x_drvenb_out] {
    rise $net metal2 $x [lindex $n_upper 0] [lindex $p_band 1]
}

# tap the centre line tracks, all within the input caps' keep-out
set y_bufen [u 0.64]
set y_drvenb [u -0.64]
tap2 BUFENB $x_nand 0
tap2 BUFENB $x_inv1 0
run BUFEN metal3 $x_bufen $x_inv2 $y_bufen
tap2 BUFEN $x_bufen $y_bufen
tap2 BUFEN $x_inv2 $y_bufen
tap2 DRVENB $x_drvenb_out $y_drvenb

# ---------------------------------------------------------------- BUFENB caps and decoupling
# place them beyond the P side's outer edge: the pfet and nfet BUFENB caps at the left end, the
# decoupling over the drivers
puts "fenmix_lobuf: placing the caps beyond the P side"
set y_row [expr {$side_height + [u 0.5]}]
set cb0 [device cb0 $pfet [u 0.6] $y_row {*}$enable_cap topc 0 botc 1 viagb 100]
set cb1 [device cb1 $pfet [dict get $cb0 x2] $y_row {*}$enable_cap topc 0 botc 1 viagb 100]
set cbn [device cbn $nfet [expr {[dict get $cb1 x2] + [u 1.0]}] $y_row {*}$enable_cap_n topc 1 botc 0 viagb 100]
lassign [width_of $nfet {*}$decoupling topc 0 botc 1] w_dc h_dc
set dc [device dc $nfet [expr {$side_right - $w_dc}] $y_row {*}$decoupling topc 0 botc 1 viagt 100 viagb 100]
set cell_top [expr {max([dict get $dc y2], [dict get $cb0 y2], [dict get $cbn y2])}]
box values [u 0.33] [expr {$y_row - [u 0.27]}] [expr {[dict get $cb1 x2] + [u 0.27]}] [expr {[dict get $cb0 y2] + [u 0.27]}]
paint nwell

# strap the BUFENB cap
set cap_band [band $cb0 0.4 0.55]
strap VDD [list $cb0 $cb1] 0 {*}$cap_band
strap VDD [list $cb0 $cb1] 1 {*}$cap_band
set cap_bar [dict get [gate_bars $cb0] bottom]
set cap_bar1 [dict get [gate_bars $cb1] bottom]
wire BUFENB metal1 [lindex $cap_bar 0] [lindex $cap_bar 1] [lindex $cap_bar1 2] [lindex $cap_bar 3]
wire VDD metal1 [dict get $cb0 x1] [expr {$y_row - 23}] [dict get $cb1 x2] [expr {$y_row + 23}]

# strap the nfet BUFENB cap's channel to the pfet caps' gate bar and its body to the P side's rail
set x_cap_link [expr {[dict get $cbn x1] - [u 0.5]}]
set cap_channel [band $cbn 0.4 0.55]
strap BUFENB [list $cbn] 0 {*}$cap_channel
strap BUFENB [list $cbn] 1 {*}$cap_channel
wire BUFENB metal1 [lindex $cap_bar1 2] [lindex $cap_bar1 1] [expr {$x_cap_link + 30}] [lindex $cap_bar1 3]
tap1 BUFENB $x_cap_link [bar_y $cap_bar1]
rise BUFENB metal2 $x_cap_link [bar_y $cap_bar1] [lindex $cap_channel 1]
wire BUFENB metal2 [expr {$x_cap_link - 32}] [lindex $cap_channel 0] [lindex [dict get $cbn stripes] 0] [lindex $cap_channel 1]
wire VSS metal1 [dict get $cbn x1] [expr {$side_height - 23}] [dict get $cbn x2] [expr {$y_row + 23}]

# strap the decoupling to VSS and its gates to the VDD3 lane
stripe_drop VSS $dc 0 [expr {[dict get $dc y2] - 23}]
stripe_drop VSS $dc 1 [expr {[dict get $dc y2] - 23}]
wire VSS metal1 [dict get $dc x1] [expr {$side_height - 23}] [dict get $dc x2] [expr {$y_row + 23}]
set y_dc_bar [bar_out VDD3 $dc bottom $x_decoupling]
rise VDD3 metal2 $x_decoupling $side_height $y_dc_bar

# ---------------------------------------------------------------- enable feeds
# feed VDD and BUFENB up the free left end to the headers and the cap
set x_vdd_feed [expr {$x_front - [u 0.8]}]
set x_vdd_drop [expr {([dict get $hd x2] + [dict get $r4 x1]) / 2 - [u 1.0]}]
set x_bufenb_feed [expr {$x_vdd_feed - [u 0.6]}]
wire VDD metal1 [dict get $m_en_p x1] [expr {$y_en_ring - 23}] [expr {$x_vdd_feed + 32}] [expr {$y_en_ring + 23}]
run VDD metal1 $x_vdd_feed $x_vdd_drop $y_vdd_ring
rise VDD metal2 $x_vdd_feed $y_vdd_ring [lindex $cap_band 1]
foreach y [list $y_vdd_ring $y_en_ring [expr {[dict get $cb0 y1] + 0}]] { tap1 VDD $x_vdd_feed $y }
wire BUFENB metal1 $x_bufenb_feed [expr {$y_bufenb_bar - 25}] [lindex [lindex $bufenb_bars end] 2] [expr {$y_bufenb_bar + 25}]
rise BUFENB metal2 $x_bufenb_feed $y_bufenb_bar [bar_y $cap_bar]
tap1 BUFENB $x_bufenb_feed $y_bufenb_bar
tap2 BUFENB $x_bufenb_feed 0
tap1 BUFENB $x_bufenb_feed [bar_y $cap_bar]

# run BUFENB along the centre line to the hold-down lanes
run BUFENB metal3 $x_nand $x_lane 0
tap2 BUFENB $x_lane 0

# run DRVENB to the rail headers, in metal2 where the AC caps keep metal3 out
set x_drvenb_down [expr {[lindex [dict get $cac capm] 0] - [u 1.34] - [u 0.45]}]
run DRVENB metal3 $x_drvenb_out $x_drvenb_down $y_drvenb
tap2 DRVENB $x_drvenb_down $y_drvenb
run DRVENB metal2 $x_drvenb_down $x_drvenb $y_drvenb

# join the stage headers' ring to the rail headers'
rise VDD metal1 $x_vdd_drop $y_vdd_ring 0
run VDD metal1 $x_vdd_drop $x_rail 0

# join both rail headers' drains across the centre line
foreach p [list $pre_p $drv_p] {
    set i 0
    foreach x [dict get $p stripes] {
        if {$i % 4 == 0} { rise VDD3 metal2 $x [at_n [lindex $header_low 1]] [at_p [lindex $header_low 1]] }
        incr i
    }
}

# ---------------------------------------------------------------- VSS
# join the outer rails and the rings on a strap at the pin edge
set vss_x [list 0 [u 0.32]]
wire VSS metal2 [lindex $vss_x 0] [expr {-$side_height - 23}] [lindex $vss_x 1] [expr {$side_height + 23}]
wire VSS metal1 0 [expr {-$side_height - 23}] $x_front [expr {-$side_height + 23}]
wire VSS metal1 0 [expr {$side_height - 23}] $x_front [expr {$side_height + 23}]
set ring_y [expr {([dict get $r1 y1] + [dict get $r1 y2]) / 2}]
wire VSS metal1 [u 0.16] [expr {$ring_y - 26}] [expr {[dict get $r1 x1] + 40}] [expr {$ring_y + 26}]
foreach y [list [expr {-$side_height}] [expr {$side_height}] [dict get $m_en_n y1] $ring_y] { tap1 VSS [u 0.16] $y }

# ---------------------------------------------------------------- VDD
# take VDD up to the top edge between the second and third headers
set x_vdd_strip [expr {([dict get $hb x2] + [dict get $hc x1]) / 2}]
via VDD via1 [expr {$x_vdd_strip - 26}] [expr {$y_vdd_ring - 26}] [expr {$x_vdd_strip + 26}] [expr {$y_vdd_ring + 26}]
tap2 VDD $x_vdd_strip $y_vdd_ring
tap3 VDD $x_vdd_strip $y_vdd_ring
wire VDD metal4 [expr {$x_vdd_strip - [u 0.8]}] [expr {$y_vdd_ring - 40}] [expr {$x_vdd_strip + [u 0.8]}] $cell_top

# tie the nfet BUFENB cap's gates to the strip
set y_cap_gate [bar_out VDD $cbn top $x_vdd_strip]
tap2 VDD $x_vdd_strip $y_cap_gate
tap3 VDD $x_vdd_strip $y_cap_gate

# ---------------------------------------------------------------- pins and labels
puts "fenmix_lobuf: labelling the ports"
set en_y [u 0.35]
foreach net {EN LOBUF} x [list $x_en $x_lobuf] y [list $en_y [expr {-$en_y}]] {
    tap2 $net $x $y
    wire $net metal3 0 [expr {$y - 30}] [expr {$x + 38}] [expr {$y + 30}]
}
set cap_y [list [expr {$side_height - [dict get $cin y2] + [u 2]}] [expr {$side_height - [dict get $cin y1] - [u 2]}]]
set gate_y [list [at_p [lindex $gate_pin 1]] [at_p [lindex $gate_pin 0]]]
pin VDD metal4 [expr {$x_vdd_strip - [u 0.8]}] [expr {$cell_top - [u 1]}] [expr {$x_vdd_strip + [u 0.8]}] $cell_top 1
pin VSS metal2 0 [expr {-$side_height}] [lindex $vss_x 1] [expr {-$side_height + [u 1]}] 2
foreach side {1 -1} {
    wire LOB metal3 0 [expr {$side * ($side_height - [dict get $cin y2])}] [expr {[dict get $cin x1] + 20}] [expr {$side * ($side_height - [dict get $cin y1])}]
}
pin LOBP metal3 0 [lindex $cap_y 0] [u 0.2] [lindex $cap_y 1] 3
pin LOBN metal3 0 [expr {-[lindex $cap_y 1]}] [u 0.2] [expr {-[lindex $cap_y 0]}] 4
pin LOBUF metal3 0 [expr {-$en_y - 30}] [u 0.5] [expr {-$en_y + 30}] 5
pin EN metal3 0 [expr {$en_y - 30}] [u 0.5] [expr {$en_y + 30}] 6
pin LOP_G metal4 [expr {$side_right - [u 1]}] [lindex $gate_y 0] $side_right [lindex $gate_y 1] 7
pin LON_G metal4 [expr {$side_right - [u 1]}] [expr {-[lindex $gate_y 1]}] $side_right [expr {-[lindex $gate_y 0]}] 8

# label the inner nets
foreach {net layer x y} [list \
        IN metal2 $x_drop $y_in  AMP metal3 $g1 $track_a  AMB metal3 $g2 $track_b \
        AMC metal3 $g3 $track_a  AMD metal2 $out_head3 $y_amd  AC metal2 $g4 $y_ac \
        LIM metal1 $g5 $y_lim  DRV metal2 $x_hold_d $y_drv] {
    inner_label ${net}P $layer $x [at_p $y]
    inner_label ${net}N $layer $x [at_n $y]
}
inner_label VDD3 metal2 $x_decoupling [at_p [expr {[lindex $header_low 1] - [u 1.5]}]]
inner_label BUFENB metal3 [expr {$x_lane - [u 1.0]}] 0
inner_label DRVENB metal3 [expr {$x_drvenb_down - [u 1.0]}] $y_drvenb
inner_label BUFEN metal3 [expr {($x_bufen + $x_inv2) / 2}] $y_bufen
inner_label ENABLE_STACK metal2 [lindex [dict get $m_en_n stripes] 0] [expr {([lindex $n_lower 0] + [lindex $n_lower 1]) / 2}]

# write the layout and its GDS
select top cell
lassign [box values] x1 y1 x2 y2
writeall force
gds write fenmix_lobuf.gds
puts "fenmix_lobuf: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um, written to $out"
quit -noprompt
