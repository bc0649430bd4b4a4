# Fenmix IF buffer layout

# device sizes as in the schematic (w and l in um, w is the total width)
set follower_size {w 200 l 0.3  nf 20}
set header_size   {w 120 l 0.35 nf 12}
set sink_size     {w 100 l 0.5  nf 20}
set wide_size     {w 75  l 0.5  nf 15}
set pull_size     {w 1   l 0.15 nf 1}
set logic_size    {wn 1  wp 2   l 0.35}

# sink dummy fingers, and the isolated wells in um: device box to n-well ring,
# ring over the deep n-well inside and outside, ring to header box
set dummy_fingers 2
set well_gap     0.5
set well_inside  1.05
set well_outside 0.4
set header_gap   0.4

# logic gaps in um: between columns, between the rows, and the block to the well ring
set column_gap 1.0
set logic_channel 3.6
set logic_gap 0.4

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# deep n-well around a device, with its n-well ring and a VDD tap on the ring's centre line
proc isolated_well {dev} {
    set reach [u [expr {$::well_gap + $::well_inside}]]
    set inside [u $::well_inside]
    set outside [u $::well_outside]
    set x1 [expr {[dict get $dev x1] - $reach}]
    set y1 [expr {[dict get $dev y1] - $reach}]
    set x2 [expr {[dict get $dev x2] + $reach}]
    set y2 [expr {[dict get $dev y2] + $reach}]
    box values $x1 $y1 $x2 $y2
    paint dnwell

    # paint the ring sides apart, so that nothing inside is touched
    set ox1 [expr {$x1 - $outside}]
    set oy1 [expr {$y1 - $outside}]
    set ox2 [expr {$x2 + $outside}]
    set oy2 [expr {$y2 + $outside}]
    foreach r [list [list $ox1 $oy1 [expr {$x1 + $inside}] $oy2] [list [expr {$x2 - $inside}] $oy1 $ox2 $oy2] \
            [list $ox1 $oy1 $ox2 [expr {$y1 + $inside}]] [list $ox1 [expr {$y2 - $inside}] $ox2 $oy2]] {
        box values {*}$r
        paint nwell
    }

    # add tap stripes with li and metal1 all round
    set shift [expr {($inside - $outside) / 2}]
    set cx1 [expr {$x1 + $shift}]
    set cy1 [expr {$y1 + $shift}]
    set cx2 [expr {$x2 - $shift}]
    set cy2 [expr {$y2 - $shift}]
    foreach {layer half} {nsd 47 li 40 metal1 40 nsc 17 mcon 17} {
        foreach r [list [list $cx1 $cy1 $cx1 $cy2] [list $cx2 $cy1 $cx2 $cy2] \
                [list $cx1 $cy1 $cx2 $cy1] [list $cx1 $cy2 $cx2 $cy2]] {
            lassign $r a b c d
            box values [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
            paint $layer
        }
    }
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 ox1 $ox1 oy1 $oy1 ox2 $ox2 oy2 $oy2 \
        tap_x1 $cx1 tap_y1 $cy1 tap_x2 $cx2 tap_y2 $cy2]
}

# via1 on the listed stripes of a device, under one metal2 band from x1 to x2
proc stripe_strap {net dev indices y1 y2 x1 x2} {
    set stripes [dict get $dev stripes]
    foreach i $indices {
        set x [lindex $stripes $i]
        via $net via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
    }
    wire $net metal2 $x1 $y1 $x2 $y2
}

proc overlap {span lo hi} {
    list [expr {max([lindex $span 0], $lo)}] [expr {min([lindex $span 1], $hi)}]
}

# via1 on the chosen fingers' gate contacts on one side, under one metal2 bar
proc finger_gates {net dev fingers side} {
    set pads [lsort -integer -index 0 [dict get $dev $side]]
    foreach f $fingers {
        lassign [lindex $pads $f] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        via $net via1 [expr {$xc - 26}] [expr {$yc - 26}] [expr {$xc + 26}] [expr {$yc + 26}]
    }
    lassign [lindex $pads 0] x1 y1
    lassign [lindex $pads end] a b x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    list [expr {$x1 - 12}] [expr {$yc - 30}] [expr {$x2 + 12}] [expr {$yc + 30}]
}

# metal2 from a stripe of a logic device at y1 y2 out to x, with its via1
proc stub {net dev index y1 y2 x} {
    set stripe [lindex [dict get $dev stripes] $index]
    via $net via1 [expr {$stripe - 26}] $y1 [expr {$stripe + 26}] $y2
    wire $net metal2 [expr {$stripe - 32}] $y1 [expr {$stripe + 32}] $y2
    wire $net metal2 $stripe $y1 $x $y2
}

# metal1 from a stripe of a logic device to its ring on that side
proc ring_tie {net dev index} {
    set stripe [lindex [dict get $dev stripes] $index]
    set edge [dict get $dev [expr {$index == 0 ? "x1" : "x2"}]]
    wire $net metal1 [expr {$stripe + ($index == 0 ? 23 : -23)}] [dict get $dev sy1] [expr {$edge + ($index == 0 ? -23 : 23)}] \
        [dict get $dev sy2]
}

# metal3 riser from a logic device's outer gate bar to y_end, with via1 and via2 on the bar;
# the inner bar gets metal1 enough for its area
proc logic_gate {net dev side y_end} {
    set bars [gate_bars $dev]
    set bar [dict get $bars $side]
    set inner [dict get $bars [expr {$side eq "top" ? "bottom" : "top"}]]
    set xc [expr {([lindex $inner 0] + [lindex $inner 2]) / 2}]
    set yc [expr {([lindex $inner 1] + [lindex $inner 3]) / 2}]
    wire $net metal1 [expr {$xc - 38}] [expr {$yc - 26}] [expr {$xc + 38}] [expr {$yc + 26}]
    set pad [lindex [dict get $dev $side] 0]
    set x [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
    set yc [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
    via $net via1 [expr {$x - 32}] [expr {$yc - 26}] [expr {$x + 32}] [expr {$yc + 26}]
    via $net via2 [expr {$x - 32}] [expr {$yc - 28}] [expr {$x + 32}] [expr {$yc + 28}]
    vertical $net $x 0.4 [expr {min($yc - 33, $y_end)}] [expr {max($yc + 33, $y_end)}]
    return $x
}

# via2 centred at x y, for a metal3 line crossing a metal2 track
proc tap2 {net x y} {
    via $net via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

lassign [parts_of follower_size 1] follower_w
lassign [parts_of header_size 1] header_w
lassign [parts_of sink_size 1] sink_w
if {[lindex [parts_of wide_size 1] 0] != $sink_w} { error "wide sinks need the sinks' finger width" }

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set follower_unit [list w $follower_w l [size follower_size l] nf [size follower_size nf] viagl 100 viagr 100]
set header_unit [list w $header_w l [size header_size l] nf [size header_size nf] viagl 100 viagr 100]
# the four sinks share one row of fingers: the drain stripes take turns between IFP and IFN,
# and each finger's gate goes to NB_BUF below or NB_WIDE above
set sink_fingers [expr {2 * [size sink_size nf] + 2 * [size wide_size nf]}]
set sink_unit [list w $sink_w l [size sink_size l] nf $sink_fingers]
set sink_dummy [list w $sink_w l [size sink_size l] nf $dummy_fingers]
set pull_unit [list w [size pull_size w] l [size pull_size l] nf [size pull_size nf]]

open_layout fenmix_buffer

lassign [width_of $nfet {*}$follower_unit] follower_width follower_height
lassign [width_of $pfet {*}$header_unit] header_width
lassign [width_of $nfet {*}$sink_unit] sink_width
lassign [width_of $nfet {*}$sink_dummy] dummy_width
lassign [width_of $nfet {*}$pull_unit] pull_width pull_height
set well_reach [u [expr {$well_gap + $well_inside + $well_outside}]]

# place the sink row above the VSS rail, dummies at both ends
puts "fenmix_buffer: placing the sinks and pull-downs"
set vss_rail [list 0 [u 2.5]]
set y_sink [u 3.0]
set row [expr {$sink_width + 2 * $dummy_width}]
set sinks [mos_row sink $nfet [expr {-$row / 2}] $y_sink {D S D} [list main $sink_unit D $sink_dummy]]
set sink [lindex $sinks 1]
set sink_vss [band $sink 0.02 0.30]
set sink_ifn [band $sink 0.36 0.64]
set sink_ifp [band $sink 0.70 0.98]

# place a pull-down at each row end, centred on its own output strap
set row_left [dict get [lindex $sinks 0] x1]
set row_right [dict get [lindex $sinks end] x2]
set pull_y {}
foreach span [list $sink_ifp $sink_ifn] {
    set mid [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
    lappend pull_y [expr {$mid - $pull_height / 2}]
}
set pull_p [device pull_p $nfet [expr {$row_left - $pull_width}] [lindex $pull_y 0] {*}$pull_unit viagl 100]
set pull_n [device pull_n $nfet $row_right [lindex $pull_y 1] {*}$pull_unit viagr 100]

# place the followers in isolated wells, mirrored, with the headers between them
puts "fenmix_buffer: placing the followers and headers"
set enb_line [list [expr {[dict get $sink y2] + [u 0.6]}] [expr {[dict get $sink y2] + [u 1.2]}]]
set y_follower [expr {[dict get $sink y2] + [u 1.6] + $well_reach}]
set header_m [device header_m $pfet [expr {-$header_width}] $y_follower {*}$header_unit]
set header_p [device header_p $pfet 0 $y_follower {*}$header_unit]
set x_follower [expr {$header_width + [u $header_gap] + $well_reach}]
set follower_p [device follower_p $nfet [expr {-$x_follower - $follower_width}] $y_follower {*}$follower_unit]
set follower_n [device follower_n $nfet $x_follower $y_follower {*}$follower_unit]
set well_p [isolated_well $follower_p]
set well_n [isolated_well $follower_n]
box values [dict get $well_p ox2] [dict get $well_p oy1] [dict get $well_n ox1] [dict get $well_p oy2]
paint nwell

# place the wide-mode logic left of the P follower's well in two rows, nfets over the ENB line
# and pfets above, one gate to a column: IFW inverter, NOR on ENB and IFWB, IFWE inverter,
# hold-down, transmission gate
puts "fenmix_buffer: placing the wide-mode logic"
set logic_n_unit [list w [size logic_size wn] l [size logic_size l] nf 1]
set logic_p_unit [list w [size logic_size wp] l [size logic_size l] nf 1]
lassign [width_of $nfet {*}$logic_n_unit] logic_width logic_n_height
set pitch [expr {$logic_width + [u $column_gap]}]
set columns 6
set logic_x1 [expr {[dict get $well_p ox1] - [u $logic_gap] - $columns * $pitch}]
set y_logic_n [expr {[lindex $enb_line 1] + [u 0.6]}]
set y_logic_p [expr {$y_logic_n + $logic_n_height + [u $logic_channel]}]
set logic {}
foreach name {M15 M18 M19 M21 M13 M11} ring {viagl viagl viagr viagl viagl {}} c {0 1 2 3 4 5} {
    set x [expr {$logic_x1 + $c * $pitch}]
    set extra [expr {$ring eq "" ? {} : [list $ring 100]}]
    dict set logic $name [device logic_$name $nfet $x $y_logic_n {*}$logic_n_unit {*}$extra]
}
foreach name {M14 M16 M17 M20 M12} ring {viagl viagl {} viagl {}} c {0 1 2 3 5} {
    set x [expr {$logic_x1 + $c * $pitch}]
    set extra [expr {$ring eq "" ? {} : [list $ring 100]}]
    dict set logic $name [device logic_$name $pfet $x $y_logic_p {*}$logic_p_unit {*}$extra]
}
# one n-well over the pfets, joined to the follower's ring so that no well edge stands near its
# deep n-well
set p_row [dict get $logic M14]
box values [expr {$logic_x1 - [u 0.27]}] [expr {$y_logic_p - [u 0.27]}] [dict get $well_p ox1] \
    [expr {[dict get $p_row y2] + [u 0.27]}]
paint nwell
proc gap_x {c} { expr {$::logic_x1 + $c * $::pitch + $::logic_width + [u $::column_gap] / 2} }

# set the cell edges and draw the rails
set left [expr {min($logic_x1 - [u $column_gap], [dict get $pull_p x1]) - [u 0.6]}]
set right [expr {max([dict get $well_n ox2], [dict get $pull_n x2]) + [u 0.6]}]
set top_edge [expr {[dict get $well_p oy2] + [u 0.5]}]
set vdd_rail [list [expr {[dict get $follower_p y2] + [u 0.5]}] $top_edge]
wire VSS metal4 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
wire VDD metal4 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]

# strap the follower sources and their own well below, the drains above
puts "fenmix_buffer: routing"
set follower_if [band $follower_p 0.02 0.42]
set follower_drain [band $follower_p 0.50 0.70]
set header_vdd [band $header_m 0.78 0.98]
foreach dev [list $follower_p $follower_n] net {IFP IFN} {
    strap $net [list $dev] 0 {*}$follower_if
    foreach x [list [dict get $dev x1] [dict get $dev x2]] {
        via $net via1 [expr {$x - 26}] [lindex $follower_if 0] [expr {$x + 26}] [lindex $follower_if 1]
    }
    wire $net metal2 [dict get $dev x1] [lindex $follower_if 0] [dict get $dev x2] [lindex $follower_if 1]
}

# run the drains straight across to the header drains at the same height
foreach follower [list $follower_p $follower_n] header [list $header_m $header_p] net {DRAINP DRAINN} {
    strap $net [list $follower] 1 {*}$follower_drain
    strap $net [list $header] 1 {*}$follower_drain
    wire $net metal2 [expr {[lindex [dict get $follower stripes] 1] - 32}] [lindex $follower_drain 0] \
        [expr {[lindex [dict get $header stripes] end-1] + 32}] [lindex $follower_drain 1]
}

# take the header sources and n-tap rings up to the VDD rail
strap VDD [list $header_m $header_p] 0 {*}$header_vdd
foreach x [list [dict get $header_m x1] 0 [dict get $header_p x2]] {
    via VDD via1 [expr {$x - 26}] [lindex $header_vdd 0] [expr {$x + 26}] [lindex $header_vdd 1]
}
wire VDD metal2 [dict get $header_m x1] [lindex $header_vdd 0] [dict get $header_p x2] [lindex $header_vdd 1]
foreach x {-5.5 -3.0 -1.3 1.3 3.0 5.5} {
    set x [u $x]
    via VDD via2 [expr {$x - [u 0.5]}] [lindex $header_vdd 0] [expr {$x + [u 0.5]}] [lindex $header_vdd 1]
    wire VDD metal3 [expr {$x - [u 0.5]}] [lindex $header_vdd 0] [expr {$x + [u 0.5]}] [lindex $vdd_rail 1]
    via VDD via3 [expr {$x - [u 0.4]}] [expr {[lindex $vdd_rail 0] + [u 0.3]}] [expr {$x + [u 0.4]}] [expr {[lindex $vdd_rail 1] - [u 0.3]}]
}

# tie the n-well rings to the VDD rail along their top sides, clear of the gate risers
foreach well [list $well_p $well_n] sign {-1 1} {
    set y [dict get $well tap_y2]
    foreach x {1.17 4.17 7.17 10.17} {
        set x [expr {$sign * ($x_follower + [u $x])}]
        stack VDD [expr {$x - [u 0.3]}] [expr {$y - 40}] [expr {$x + [u 0.3]}] [expr {$y + 40}] 1 4
    }
}

# raise the follower gates to the top edge
foreach dev [list $follower_p $follower_n] net {OUTP OUTN} {
    set x [riser_x $dev]
    gate_riser $net $dev $x $top_edge
    lappend gate_x $x
}

# drop the follower sources to the sink drains, one of them on to the bottom edge
foreach net {IFP IFN} sign {-1 1} span [list $sink_ifp $sink_ifn] {
    foreach x {1.17 4.17 6.67} {
        set through [expr {$x == 4.17}]
        set x [expr {$sign * ($x_follower + [u $x])}]
        set x1 [expr {$x - [u 0.75]}]
        set x2 [expr {$x + [u 0.75]}]
        set y_end [expr {$through ? 0 : [lindex $span 0]}]
        via $net via2 [expr {$x1 + [u 0.1]}] [lindex $follower_if 0] [expr {$x2 - [u 0.1]}] [lindex $follower_if 1]
        via $net via2 [expr {$x1 + [u 0.1]}] [lindex $span 0] [expr {$x2 - [u 0.1]}] [lindex $span 1]
        wire $net metal3 $x1 $y_end $x2 [lindex $follower_if 1]
    }
}

# alternate the sink drains, IFP on every other drain stripe and IFN on the rest
# Both sides have an odd finger count, so the drains take the even stripes and both row ends.
set count [llength [dict get $sink stripes]]
set ifp_stripes {}
set ifn_stripes {}
for {set i 0} {$i < $count} {incr i 2} {
    if {($i / 2) % 2 == 0} { lappend ifp_stripes $i } else { lappend ifn_stripes $i }
}

# spread M9's fingers evenly over the IFP fingers, and M10's on their mirror images
set ifp_fingers {}
for {set f 0} {$f < $sink_fingers} {incr f} {
    set drain [expr {$f % 2 == 0 ? $f : $f + 1}]
    if {[lsearch -exact $ifp_stripes $drain] >= 0} { lappend ifp_fingers $f }
}
set wide_count [size wide_size nf]
set side_count [llength $ifp_fingers]
set wide_fingers {}
for {set k 0} {$k < $wide_count} {incr k} {
    set f [lindex $ifp_fingers [expr {int(round(($k + 0.5) * $side_count / double($wide_count) - 0.5))}]]
    lappend wide_fingers $f [expr {$sink_fingers - 1 - $f}]
}
set buf_fingers {}
for {set f 0} {$f < $sink_fingers} {incr f} {
    if {[lsearch -exact $wide_fingers $f] < 0} { lappend buf_fingers $f }
}
set pull_p_drain [lindex [dict get $pull_p stripes] 1]
set pull_n_drain [lindex [dict get $pull_n stripes] 0]
set sink_x1 [expr {[lindex [dict get $sink stripes] 0] - 32}]
set sink_x2 [expr {[lindex [dict get $sink stripes] end] + 32}]
stripe_strap IFP $sink $ifp_stripes {*}$sink_ifp [dict get $pull_p x2] $sink_x2
stripe_strap IFN $sink $ifn_stripes {*}$sink_ifn $sink_x1 [dict get $pull_n x1]

# join the pull-down drains to the output straps, narrowed over the drain stripe so that
# they keep 0.14 um from the gate vias, whose metal2 Magic writes 0.28 um tall
foreach dev [list $pull_p $pull_n] net {IFP IFN} drain [list $pull_p_drain $pull_n_drain] span [list $sink_ifp $sink_ifn] edge {x2 x1} {
    set low [lindex [dict get $dev bottom] 0]
    set high [lindex [dict get $dev top] 0]
    set clear_low [expr {([lindex $low 1] + [lindex $low 3]) / 2 + 58}]
    set clear_high [expr {([lindex $high 1] + [lindex $high 3]) / 2 - 58}]
    lassign [overlap $span $clear_low $clear_high] y1 y2
    via $net via1 [expr {$drain - 26}] $y1 [expr {$drain + 26}] $y2
    wire $net metal2 $drain $y1 [dict get $dev $edge] $y2
}
set source [lindex [dict get $pull_p stripes] 0]
wire VSS metal1 [expr {[dict get $pull_p x1] - 23}] [dict get $pull_p sy1] [expr {$source + 23}] [dict get $pull_p sy2]
set source [lindex [dict get $pull_n stripes] 1]
wire VSS metal1 [expr {$source - 23}] [dict get $pull_n sy1] [expr {[dict get $pull_n x2] + 23}] [dict get $pull_n sy2]

# tie the sink sources and dummies to the VSS rail
strap VSS [list $sink] 1 {*}$sink_vss
wire VSS metal2 $row_left [lindex $sink_vss 0] $row_right [lindex $sink_vss 1]
foreach dev [list [lindex $sinks 0] [lindex $sinks end]] {
    dummy_tie VSS $dev
    set x [center $dev]
    via VSS via1 [expr {$x - [u 0.4]}] [lindex $sink_vss 0] [expr {$x + [u 0.4]}] [lindex $sink_vss 1]
}
foreach x {-25.0 -22.0 -8.5 -5.5 -3.0 0 3.0 5.5 8.5 22.0 25.0} {
    set x [u $x]
    via VSS via2 [expr {$x - [u 0.5]}] [lindex $sink_vss 0] [expr {$x + [u 0.5]}] [lindex $sink_vss 1]
    wire VSS metal3 [expr {$x - [u 0.5]}] [u 0.3] [expr {$x + [u 0.5]}] [lindex $sink_vss 1]
    via VSS via3 [expr {$x - [u 0.4]}] [u 0.5] [expr {$x + [u 0.4]}] [expr {[lindex $vss_rail 1] - [u 0.3]}]
}

# join the sinks' gates: M5 and M6 to NB_BUF from the left edge below the row, M9 and M10 to
# NB_WIDE above it, carried past the row end to the logic's drop
set nb_bar [finger_gates NB_BUF $sink $buf_fingers bottom]
set nb_line [list [lindex $nb_bar 1] [lindex $nb_bar 3]]
wire NB_BUF metal2 $left [lindex $nb_line 0] [lindex $nb_bar 2] [lindex $nb_line 1]
set wide_bar [finger_gates NB_WIDE $sink $wide_fingers top]
set wide_line [list [lindex $wide_bar 1] [lindex $wide_bar 3]]
set wide_x [gap_x 4]
wire NB_WIDE metal2 [expr {min($wide_x - [u 0.2], [lindex $wide_bar 0])}] [lindex $wide_line 0] [lindex $wide_bar 2] \
    [lindex $wide_line 1]

# join the header and pull-down gates on the ENB line from the left edge
foreach dev [list $header_m $header_p $pull_p $pull_n] {
    set x [riser_x $dev]
    gate_riser ENB $dev $x [lindex $enb_line 0]
    via ENB via2 [expr {$x - 32}] [lindex $enb_line 0] [expr {$x + 32}] [lindex $enb_line 1]
    lappend enb_x $x
}
wire ENB metal2 $left [lindex $enb_line 0] [expr {[lindex $enb_x end] + 32}] [lindex $enb_line 1]

# wire the wide-mode logic: sources to their rings, drains out to the gaps between the columns,
# metal3 in the gaps and the gate risers, metal2 tracks in the channel between the rows
puts "fenmix_buffer: wiring the wide-mode logic"
# a left stripe's stub runs low and a right stripe's high, so that their vias stand apart
set stub_bands [list n0 [band [dict get $logic M15] 0.05 0.40] n1 [band [dict get $logic M15] 0.60 0.95] \
    p0 [band [dict get $logic M14] 0.20 0.45] p1 [band [dict get $logic M14] 0.55 0.80]]
set n_top [dict get [dict get $logic M15] y2]
foreach net {IFW IFWB IFWE IFWEB} i {0 1 2 3} {
    dict set track $net [expr {$n_top + [u 0.5] + $i * [u 0.7]}]
}
foreach {name index net} {M15 0 VSS M18 0 VSS M19 1 VSS M21 0 VSS M13 0 VSS M14 0 VDD M16 0 VDD M20 0 VDD} {
    ring_tie $net [dict get $logic $name] $index
}
foreach {name index net c} {
    M15 1 IFWB 0  M14 1 IFWB 0  M18 1 IFWE 1  M19 0 IFWE 1  M16 1 NOR_MID 1  M17 0 NOR_MID 1
    M17 1 IFWE 2  M21 1 IFWEB 3  M20 1 IFWEB 3  M13 1 NB_WIDE 4  M11 0 NB_WIDE 4  M12 0 NB_WIDE 4
    M11 1 NB_BUF 5  M12 1 NB_BUF 5
} {
    set dev [dict get $logic $name]
    set span [dict get $stub_bands [expr {[dict get $dev y1] == $y_logic_n ? "n" : "p"}]$index]
    stub $net $dev $index {*}$span [gap_x $c]
    dict lappend stub_y $net,$c [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
    dict lappend stub_span $net,$c $span
}
set x [gap_x 1]
lassign [lsort -integer -index 0 [dict get $stub_span NOR_MID,1]] low high
wire NOR_MID metal2 [expr {$x - [u 0.16]}] [lindex $low 0] [expr {$x + [u 0.16]}] [lindex $high 1]

# metal3 in the gaps, with a via2 on every stub and track it meets
foreach {net c end} [list IFWB 0 [dict get $track IFWB] IFWE 1 [dict get $track IFWE] IFWE 2 [dict get $track IFWE] \
    IFWEB 3 [dict get $track IFWEB] NB_WIDE 4 [expr {([lindex $wide_line 0] + [lindex $wide_line 1]) / 2}] \
    NB_BUF 5 [expr {([lindex $nb_line 0] + [lindex $nb_line 1]) / 2}]] {
    set x [gap_x $c]
    set taps [lsort -integer [concat [dict get $stub_y $net,$c] $end]]
    vertical $net $x 0.4 [expr {[lindex $taps 0] - 40}] [expr {[lindex $taps end] + 40}]
    foreach y $taps { tap2 $net $x $y }
}

# gates: each column's risers meet their track, ENB's the ENB line below the rows
foreach {net n_name p_name y} [list \
    IFW M15 M14 [dict get $track IFW] \
    ENB M18 M16 [expr {([lindex $enb_line 0] + [lindex $enb_line 1]) / 2}] \
    IFWB M19 M17 [dict get $track IFWB] \
    IFWE M21 M20 [dict get $track IFWE] \
    IFWEB M13 {} [dict get $track IFWEB] \
    IFWE M11 {} [dict get $track IFWE] \
    IFWEB {} M12 [dict get $track IFWEB]] {
    if {$n_name ne ""} { set x [logic_gate $net [dict get $logic $n_name] bottom $y] }
    if {$p_name ne ""} { set x [logic_gate $net [dict get $logic $p_name] top $y] }
    tap2 $net $x $y
    dict lappend gate_at $net $x
}
set ifw_line [list [expr {[dict get $track IFW] - 37}] [expr {[dict get $track IFW] + 37}]]
wire IFW metal2 $left [lindex $ifw_line 0] [expr {[lindex [dict get $gate_at IFW] 0] + 37}] [lindex $ifw_line 1]
foreach {net from} [list IFWB [gap_x 0] IFWE [gap_x 1] IFWEB [gap_x 3]] {
    set y [dict get $track $net]
    set to [lindex [lsort -integer [dict get $gate_at $net]] end]
    wire $net metal2 [expr {$from - 37}] [expr {$y - 37}] [expr {$to + 37}] [expr {$y + 37}]
}

# rings: the nfets' bottom sides down to the VSS rail, the pfets' top sides up to the VDD rail
set x [gap_x -1]
set logic_right [dict get [dict get $logic M11] x2]
set y [dict get [dict get $logic M15] y1]
wire VSS metal1 [expr {$x - [u 0.25]}] [expr {$y - 23}] $logic_right [expr {$y + 23}]
wire VSS metal1 [expr {$x - [u 0.25]}] [expr {$y - [u 0.25]}] [expr {$logic_x1 + 23}] [expr {$y + [u 0.25]}]
stack VSS [expr {$x - [u 0.16]}] [expr {$y - [u 0.16]}] [expr {$x + [u 0.16]}] [expr {$y + [u 0.16]}] 1 3
vertical VSS $x 0.6 [u 0.3] [expr {$y + [u 0.3]}]
via VSS via3 [expr {$x - [u 0.2]}] [expr {[lindex $vss_rail 0] + [u 0.3]}] [expr {$x + [u 0.2]}] \
    [expr {[lindex $vss_rail 1] - [u 0.3]}]
set y [dict get [dict get $logic M14] y2]
wire VDD metal1 [expr {$x - [u 0.25]}] [expr {$y - 23}] [dict get [dict get $logic M12] x2] [expr {$y + 23}]
wire VDD metal1 [expr {$x - [u 0.25]}] [expr {$y - [u 0.25]}] [expr {$logic_x1 + 23}] [expr {$y + [u 0.25]}]
stack VDD [expr {$x - [u 0.16]}] [expr {$y - [u 0.16]}] [expr {$x + [u 0.16]}] [expr {$y + [u 0.16]}] 1 4
wire VDD metal3 [expr {$x - [u 0.3]}] [expr {$y - [u 0.3]}] [expr {$x + [u 0.3]}] [expr {$y + [u 0.3]}]
wire VDD metal4 [expr {$x - [u 0.3]}] [expr {$y - [u 0.3]}] [expr {$x + [u 0.3]}] [lindex $vdd_rail 1]

# label the ports at the edges, in the order of the schematic
set if_x [expr {$x_follower + [u 4.17]}]
pin VDD metal4 $left [lindex $vdd_rail 0] [expr {$left + [u 1]}] [lindex $vdd_rail 1] 1
pin VSS metal4 $left [lindex $vss_rail 0] [expr {$left + [u 1]}] [lindex $vss_rail 1] 2
pin OUTP metal3 [expr {[lindex $gate_x 0] - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {[lindex $gate_x 0] + [u 0.2]}] $top_edge 3
pin OUTN metal3 [expr {[lindex $gate_x 1] - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {[lindex $gate_x 1] + [u 0.2]}] $top_edge 4
pin IFP metal3 [expr {-$if_x - [u 0.75]}] 0 [expr {-$if_x + [u 0.75]}] [u 1] 5
pin IFN metal3 [expr {$if_x - [u 0.75]}] 0 [expr {$if_x + [u 0.75]}] [u 1] 6
pin NB_BUF metal2 $left [lindex $nb_line 0] [expr {$left + [u 1]}] [lindex $nb_line 1] 7
pin ENB metal2 $left [lindex $enb_line 0] [expr {$left + [u 1]}] [lindex $enb_line 1] 8
pin IFW metal2 $left [lindex $ifw_line 0] [expr {$left + [u 1]}] [lindex $ifw_line 1] 9

# write the layout and its GDS
select top cell
writeall force
gds write fenmix_buffer.gds
puts "fenmix_buffer: [expr {($right - $left) / 200.0}] x [expr {$top_edge / 200.0}] um from x = [expr {$left / 200.0}],\
    gates at [expr {[lindex $gate_x 0] / 200.0}] and [expr {[lindex $gate_x 1] / 200.0}],\
    NB_BUF at [expr {([lindex $nb_line 0] + [lindex $nb_line 1]) / 400.0}],\
    ENB at [expr {([lindex $enb_line 0] + [lindex $enb_line 1]) / 400.0}],\
    IFW at [expr {([lindex $ifw_line 0] + [lindex $ifw_line 1]) / 400.0}], IF at [expr {$if_x / 200.0}],\
    written to $out"
quit -noprompt
