# Fenmix IF buffer layout

# device sizes as in the schematic (w and l in um, w is the total width)
set follower_size {w 200 l 0.3  nf 20}
set header_size   {w 60  l 0.35 nf 6}
set sink_size     {w 100 l 0.5  nf 20}
set pull_size     {w 1   l 0.15 nf 1}

# sink dummy fingers, and the isolated wells in um: device box to n-well ring,
# ring over the deep n-well inside and outside, ring to header box
set dummy_fingers 2
set well_gap     0.5
set well_inside  1.05
set well_outside 0.4
set header_gap   0.4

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

lassign [parts_of follower_size 1] follower_w
lassign [parts_of header_size 1] header_w
lassign [parts_of sink_size 1] sink_w

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set follower_unit [list w $follower_w l [size follower_size l] nf [size follower_size nf] viagl 100 viagr 100]
set header_unit [list w $header_w l [size header_size l] nf [size header_size nf] viagl 100 viagr 100]
# both sinks share one row of fingers, their drain stripes taking turns
set sink_unit [list w $sink_w l [size sink_size l] nf [expr {2 * [size sink_size nf]}]]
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

# set the cell edges and draw the rails
set left [expr {min([dict get $well_p ox1], [dict get $pull_p x1]) - [u 0.6]}]
set right [expr {-$left}]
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
foreach x {-3.0 -1.3 1.3 3.0} {
    set x [u $x]
    via VDD via2 [expr {$x - [u 0.5]}] [lindex $header_vdd 0] [expr {$x + [u 0.5]}] [lindex $header_vdd 1]
    wire VDD metal3 [expr {$x - [u 0.5]}] [lindex $header_vdd 0] [expr {$x + [u 0.5]}] [lindex $vdd_rail 1]
    via VDD via3 [expr {$x - [u 0.4]}] [expr {[lindex $vdd_rail 0] + [u 0.3]}] [expr {$x + [u 0.4]}] [expr {[lindex $vdd_rail 1] - [u 0.3]}]
}

# tie the n-well rings to the VDD rail along their top sides, clear of the gate risers
foreach well [list $well_p $well_n] sign {-1 1} {
    set y [dict get $well tap_y2]
    foreach x {8.5 11.5 14.5 17.5} {
        set x [expr {$sign * [u $x]}]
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
    foreach x {8.5 11.5 14.0} {
        set x [expr {$sign * [u $x]}]
        set x1 [expr {$x - [u 0.75]}]
        set x2 [expr {$x + [u 0.75]}]
        set y_end [expr {$x == $sign * [u 11.5] ? 0 : [lindex $span 0]}]
        via $net via2 [expr {$x1 + [u 0.1]}] [lindex $follower_if 0] [expr {$x2 - [u 0.1]}] [lindex $follower_if 1]
        via $net via2 [expr {$x1 + [u 0.1]}] [lindex $span 0] [expr {$x2 - [u 0.1]}] [lindex $span 1]
        wire $net metal3 $x1 $y_end $x2 [lindex $follower_if 1]
    }
}

# alternate the sink drains, IFP on every other drain stripe and IFN on the rest
set count [llength [dict get $sink stripes]]
set ifp_stripes {}
set ifn_stripes {}
for {set i 1} {$i < $count} {incr i 2} {
    if {(($i - 1) / 2) % 2 == 0} { lappend ifp_stripes $i } else { lappend ifn_stripes $i }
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
strap VSS [list $sink] 0 {*}$sink_vss
wire VSS metal2 $row_left [lindex $sink_vss 0] $row_right [lindex $sink_vss 1]
foreach dev [list [lindex $sinks 0] [lindex $sinks end]] {
    dummy_tie VSS $dev
    set x [center $dev]
    via VSS via1 [expr {$x - [u 0.4]}] [lindex $sink_vss 0] [expr {$x + [u 0.4]}] [lindex $sink_vss 1]
}
foreach x {-5.5 -3.0 0 3.0 5.5} {
    set x [u $x]
    via VSS via2 [expr {$x - [u 0.5]}] [lindex $sink_vss 0] [expr {$x + [u 0.5]}] [lindex $sink_vss 1]
    wire VSS metal3 [expr {$x - [u 0.5]}] [u 0.3] [expr {$x + [u 0.5]}] [lindex $sink_vss 1]
    via VSS via3 [expr {$x - [u 0.4]}] [u 0.5] [expr {$x + [u 0.4]}] [expr {[lindex $vss_rail 1] - [u 0.3]}]
}

# bring the sink gates to NB_BUF on the left edge
set pad [lindex [dict get $sink bottom] 0]
set nb_x [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
set nb_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]
gate_riser NB_BUF $sink $nb_x $nb_y
set nb_line [list [expr {$nb_y - 30}] [expr {$nb_y + 30}]]
wire NB_BUF metal2 $left [lindex $nb_line 0] [expr {$nb_x + 32}] [lindex $nb_line 1]

# join the header and pull-down gates on the ENB line from the left edge
foreach dev [list $header_m $header_p $pull_p $pull_n] {
    set x [riser_x $dev]
    gate_riser ENB $dev $x [lindex $enb_line 0]
    via ENB via2 [expr {$x - 32}] [lindex $enb_line 0] [expr {$x + 32}] [lindex $enb_line 1]
    lappend enb_x $x
}
wire ENB metal2 $left [lindex $enb_line 0] [expr {[lindex $enb_x end] + 32}] [lindex $enb_line 1]

# label the ports at the edges, in the order of the schematic
set if_x [u 11.5]
pin VDD metal4 $left [lindex $vdd_rail 0] [expr {$left + [u 1]}] [lindex $vdd_rail 1] 1
pin VSS metal4 $left [lindex $vss_rail 0] [expr {$left + [u 1]}] [lindex $vss_rail 1] 2
pin OUTP metal3 [expr {[lindex $gate_x 0] - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {[lindex $gate_x 0] + [u 0.2]}] $top_edge 3
pin OUTN metal3 [expr {[lindex $gate_x 1] - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {[lindex $gate_x 1] + [u 0.2]}] $top_edge 4
pin IFP metal3 [expr {-$if_x - [u 0.75]}] 0 [expr {-$if_x + [u 0.75]}] [u 1] 5
pin IFN metal3 [expr {$if_x - [u 0.75]}] 0 [expr {$if_x + [u 0.75]}] [u 1] 6
pin NB_BUF metal2 $left [lindex $nb_line 0] [expr {$left + [u 1]}] [lindex $nb_line 1] 7
pin ENB metal2 $left [lindex $enb_line 0] [expr {$left + [u 1]}] [lindex $enb_line 1] 8

# write the layout and its GDS
select top cell
writeall force
gds write fenmix_buffer.gds
puts "fenmix_buffer: [expr {($right - $left) / 200.0}] x [expr {$top_edge / 200.0}] um, written to $out"
quit -noprompt
