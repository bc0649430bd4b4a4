# Fenmix macro layout

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# leaf sizes in um, as each leaf's own script draws it; the buffer's origin is off centre, with
# its wide-mode logic on the left
set bias_size   {50.28 41.41}
set cm_size     {101.64 94.0}
set core_size   {120.0 108.12}
set buffer_size {77.86 27.14}
set buffer_left -44.74
set lobuf_size  {61.05 40.09}

# floorplan in um: channels between the leaves and the macro edge
set bottom_channel 4.0
set left_channel   4.0
set leaf_gap       3.0
set gate_channel   9.0
set right_strap    5.0
set top_gap        1.59

# paint and cut in um, for a script that places rather than generates
proc rect {net layer x1 y1 x2 y2} {
    wire $net $layer [u $x1] [u $y1] [u $x2] [u $y2]
}

proc cut {net kind x1 y1 x2 y2} {
    if {$kind eq "via4"} {
        box values [u $x1] [u $y1] [u $x2] [u $y2]
        paint via4
        wire $net metal5 [expr {[u $x1] - 24}] [expr {[u $y1] - 24}] [expr {[u $x2] + 24}] [expr {[u $y2] + 24}]
    } else {
        via $net $kind [u $x1] [u $y1] [u $x2] [u $y2]
    }
}

# a vertical run of cuts from metal FROM up to metal TO, centred on x y
proc riser {net x y from to} {
    set sizes {1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $sizes $level] / 2.0}]
        cut $net via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc edge_pin {net layer x1 y1 x2 y2 index} {
    pin $net $layer [u $x1] [u $y1] [u $x2] [u $y2] $index
}

proc inner_label {net layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
    label $net c $layer
}

# read the drawn leaves from their GDS, so that nothing is written back into their folders
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "$layout_root/build/layout/fenmix"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
foreach leaf {fenmix_bias fenmix_cm fenmix_core fenmix_buffer fenmix_lobuf} {
    gds read [file join $layout_root build layout $leaf.gds]
}
load fenmix -silent
catch {cellname delete (UNNAMED)}
snap internal

# place the leaves: cm over bias on the left, core and buffer on the right
puts "fenmix: placing the leaves"
lassign $bias_size bias_w bias_h
lassign $cm_size cm_w cm_h
lassign $core_size core_w core_h
lassign $buffer_size buffer_w buffer_h
set buffer_right_x [expr {$buffer_w + $buffer_left}]
lassign $lobuf_size lobuf_w lobuf_h
# the LO buffer fills the corner under the cm block, between the RF pin routes at the bottom and
# the bias VDD feed at the top, and the bias block sits right of it, past the bias control lines
# that run up between them, with the gate channel beside it
set lobuf_x [expr {$left_channel}]
set lobuf_y 22.0
set bias_x [expr {$lobuf_x + $lobuf_w + 4.1}]
set bias_y $bottom_channel
set cm_x $left_channel
set cm_y [expr {$bias_y + $bias_h + $leaf_gap + $cm_h / 2.0}]
set channel_left [expr {max($left_channel + $cm_w, $bias_x + $bias_w)}]
set core_left [expr {$channel_left + $gate_channel}]
set core_x [expr {$core_left + $core_w / 2.0}]
set core_y $bottom_channel
set core_right [expr {$core_left + $core_w}]
set width [expr {$core_right}]
set buffer_x [expr {$core_right - $right_strap - 1.0 - $buffer_right_x}]
set buffer_bottom [expr {$core_y + $core_h + $leaf_gap}]
set buffer_y [expr {$buffer_bottom + $buffer_h}]
set cm_top [expr {$cm_y + $cm_h / 2.0}]
set height [expr {$cm_top + $top_gap}]

box values 0 0 0 0
getcell fenmix_bias child 0 0 parent [u $bias_x] [u $bias_y]
getcell fenmix_cm child 0 0 parent [u $cm_x] [u $cm_y]
getcell fenmix_core child 0 0 parent [u $core_x] [u $core_y]
# the buffer is flipped so that its followers' gates face the core and the IF faces the edge
getcell fenmix_buffer v child 0 0 parent [u $buffer_x] [u $buffer_y]
getcell fenmix_lobuf child 0 0 parent [u $lobuf_x] [u $lobuf_y]

# leaf port places in macro um
proc at_bias {x y} { list [expr {$::bias_x + $x}] [expr {$::bias_y + $y}] }
proc at_cm {x y} { list [expr {$::cm_x + $x}] [expr {$::cm_y + $y}] }
proc at_core {x y} { list [expr {$::core_x + $x}] [expr {$::core_y + $y}] }
proc at_buffer {x y} { list [expr {$::buffer_x + $x}] [expr {$::buffer_y - $y}] }
proc at_lobuf {x y} { list [expr {$::lobuf_x + $x}] [expr {$::lobuf_y + $y}] }

# supply straps on metal5: VSS along the bottom and right edges, VDD along the top and left
puts "fenmix: supply straps"
set vss_top [expr {$core_y + 3.0}]
set strap_x1 [expr {$width - $right_strap}]
rect VSS metal5 0 0 $width $vss_top
rect VSS metal5 $strap_x1 0 $width $height
set vdd_bottom [expr {$height - 3.0}]
rect VDD metal5 0 $vdd_bottom [expr {$strap_x1 - 1.6}] $height
rect VDD metal5 0 [expr {$vss_top + 1.6}] 3.0 $height

# tie the bias and core VSS rails to the bottom strap, and join them across the gate channel
rect VSS metal4 [expr {$bias_x + $bias_w}] $core_y $core_left [expr {$core_y + 2.5}]
foreach x [list [expr {$bias_x + 3}] [expr {$bias_x + 25}] [expr {$bias_x + 45}]] {
    cut VSS via4 [expr {$x - 0.59}] [expr {$bias_y + 0.66}] [expr {$x + 0.59}] [expr {$bias_y + 1.84}]
}
for {set x [expr {$core_left + 6}]} {$x < $core_right - 2} {set x [expr {$x + 12}]} {
    cut VSS via4 [expr {$x - 0.59}] [expr {$core_y + 0.91}] [expr {$x + 0.59}] [expr {$core_y + 2.09}]
}

# tie the flipped buffer's VSS rail, now on top, to the right strap
set buffer_right [expr {$buffer_x + $buffer_right_x}]
set rail_low [expr {$buffer_y - 2.4}]
set rail_high [expr {$buffer_y - 0.1}]
rect VSS metal4 $buffer_right $rail_low [expr {$width - 0.3}] $rail_high
cut VSS via4 [expr {$strap_x1 + 1.0}] [expr {$rail_low + 0.56}] [expr {$strap_x1 + 2.18}] [expr {$rail_low + 1.74}]

# drop VDD from the top strap onto the core's VDD plane and the flipped buffer's VDD rail
foreach offset {10.36 30.36 50.36} {
    set x [expr {$core_left + $offset}]
    rect VDD metal5 [expr {$x - 1.0}] [expr {$core_y + 74.0}] [expr {$x + 1.0}] $vdd_bottom
    for {set y [expr {$core_y + 75.0}]} {$y < $core_y + 98.0} {set y [expr {$y + 4.0}]} {
        cut VDD via4 [expr {$x - 0.59}] $y [expr {$x + 0.59}] [expr {$y + 1.18}]
    }
}
set buffer_vdd [expr {$buffer_bottom + 0.97}]
foreach offset {-9.5 9.5} {
    set x [expr {$buffer_x + $offset}]
    rect VDD metal5 [expr {$x - 1.0}] [expr {$buffer_vdd - 0.8}] [expr {$x + 1.0}] $vdd_bottom
    cut VDD via4 [expr {$x - 0.59}] [expr {$buffer_vdd - 0.59}] [expr {$x + 0.59}] [expr {$buffer_vdd + 0.59}]
}

# take the bias VDD rail out to the left strap, over the LO buffer's VDD pin
set bias_vdd [list [expr {$bias_y + 38.91}] [expr {$bias_y + 41.41}]]
rect VDD metal4 4.2 [lindex $bias_vdd 0] $bias_x [lindex $bias_vdd 1]

# feed that rail from the left strap on metal5, because metal4 left of it carries the LO buffer's
# control lines up to the gap under the cm block
set feed_x2 [expr {$lobuf_x + 21.6}]
rect VDD metal5 0 [expr {[lindex $bias_vdd 0] + 0.1}] $feed_x2 [expr {[lindex $bias_vdd 1] - 0.1}]
foreach x {8.0 16.0} {
    cut VDD via4 [expr {$x - 0.59}] [expr {[lindex $bias_vdd 0] + 0.66}] [expr {$x + 0.59}] [expr {[lindex $bias_vdd 0] + 1.84}]
}

# feed the cm block's VDD lane from the bias VDD rail below it, on the lane's left side, because
# metal3 in the gap above the cm block would sit within the MIM spacing of its top row. The stack
# stands high in the gap to clear the bias block's NB_TAIL pin under it.
lassign [at_cm 79.98 -47.0] lane_x lane_bottom
set stack_y [expr {$lane_bottom - 1.5}]
rect VDD metal2 [expr {$lane_x - 0.2}] [expr {$stack_y - 0.3}] [expr {$lane_x + 0.2}] $lane_bottom
rect VDD metal3 [expr {$lane_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$lane_x + 0.3}] [expr {$stack_y + 0.3}]
riser VDD $lane_x $stack_y 2 4
rect VDD metal4 [expr {$lane_x - 0.3}] [expr {$bias_y + $bias_h - 0.5}] [expr {$lane_x + 0.3}] [expr {$stack_y + 0.3}]

# tie the cm block's VSS lane to a metal5 strap over the bias, down to the bottom strap, its stack
# above the NB_TAIL bar
lassign [at_cm 78.78 -47.0] lane_x lane_bottom
set stack_y [expr {$lane_bottom - 1.7}]
rect VSS metal2 [expr {$lane_x - 0.5}] [expr {$stack_y - 0.4}] [expr {$lane_x + 0.5}] $lane_bottom
rect VSS metal3 [expr {$lane_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$lane_x + 0.3}] [expr {$stack_y + 0.3}]
riser VSS $lane_x $stack_y 2 4
cut VSS via4 [expr {$lane_x - 0.59}] [expr {$stack_y - 0.59}] [expr {$lane_x + 0.59}] [expr {$stack_y + 0.59}]
rect VSS metal5 [expr {$lane_x - 0.9}] 0 [expr {$lane_x + 0.9}] [expr {$stack_y + 0.9}]

# gate channel tracks in metal3, from the cm side: control lines, shield, LO, shield, RF
# The RF tracks sit beside each other and apart from the LO tracks, with grounded shields
# between, and every stub that crosses a track crosses its partner too, so that each RF gate
# net couples alike to LOP_G and LON_G.
set channel_x $core_left
set track_x [dict create]
foreach net {PB_LOAD NB_BUF SHIELD_LO LOP_G LON_G SHIELD_RF RFN_G RFP_G} index {0 1 2 3 4 5 6 7} {
    dict set track_x $net [expr {$channel_left + 0.76 + 0.8 * $index}]
}
proc track {net y1 y2} {
    set x [dict get $::track_x $net]
    set layer_net [expr {[string match SHIELD* $net] ? "VSS" : $net}]
    rect $layer_net metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# gate pins of the cm block and of the core, macro um
lassign [at_cm 101.64 21.555] cm_edge cm_rfp
set cm_rfn [expr {$cm_y - 21.555}]
set cm_lop [expr {$cm_y - 13.745}]
set cm_lon [expr {$cm_y + 13.745}]
lassign [at_core -60 31.27] core_edge core_rfp
set core_rfn [expr {$core_y + 30.07}]
set core_lop [expr {$core_y + 48.71}]
set core_lon [expr {$core_y + 49.91}]

# RF gates: metal4 stubs from the cm block down metal3 tracks to metal2 stubs at the core
puts "fenmix: gate routes"
foreach net {RFP_G RFN_G} from [list $cm_rfp $cm_rfn] to [list $core_rfp $core_rfn] {
    set x [dict get $track_x $net]
    rect $net metal4 [expr {$cm_edge - 0.3}] [expr {$from - 0.65}] [expr {$x + 0.2}] [expr {$from + 0.65}]
    cut $net via3 [expr {$x - 0.16}] [expr {$from - 0.16}] [expr {$x + 0.16}] [expr {$from + 0.16}]
    track $net [expr {$to - 0.3}] [expr {$from + 0.3}]
    cut $net via2 [expr {$x - 0.14}] [expr {$to - 0.2}] [expr {$x + 0.14}] [expr {$to + 0.2}]
    rect $net metal2 [expr {$x - 0.2}] [expr {$to - 0.3}] [expr {$core_edge + 0.5}] [expr {$to + 0.3}]
}

# LO gates: metal5 stubs from the cm block, down through via4 and via3 to their tracks
foreach net {LOP_G LON_G} from [list $cm_lop $cm_lon] to [list $core_lop $core_lon] {
    set x [dict get $track_x $net]
    rect $net metal5 [expr {$cm_edge - 0.5}] [expr {$from - 0.8}] [expr {$x + 0.71}] [expr {$from + 0.8}]
    cut $net via4 [expr {$x - 0.59}] [expr {$from - 0.59}] [expr {$x + 0.59}] [expr {$from + 0.59}]
    cut $net via3 [expr {$x - 0.16}] [expr {$from - 0.16}] [expr {$x + 0.16}] [expr {$from + 0.16}]
    track $net [expr {$to - 0.3}] [expr {$from + 0.3}]
    cut $net via2 [expr {$x - 0.14}] [expr {$to - 0.2}] [expr {$x + 0.14}] [expr {$to + 0.2}]
    rect $net metal2 [expr {$x - 0.2}] [expr {$to - 0.3}] [expr {$core_edge + 0.5}] [expr {$to + 0.3}]
}

# grounded shields, tied at the bottom to the metal4 VSS bar across the channel
track SHIELD_LO [expr {$core_y + 0.5}] [expr {$cm_rfp + 2.0}]
track SHIELD_RF [expr {$core_y + 0.5}] [expr {$cm_lon + 2.0}]
foreach net {SHIELD_LO SHIELD_RF} {
    set x [dict get $track_x $net]
    cut VSS via3 [expr {$x - 0.16}] [expr {$core_y + 1.09}] [expr {$x + 0.16}] [expr {$core_y + 1.41}]
}

# PB_LOAD: from the bias top, right through the gap under the cm block, up the channel, over to the core top
puts "fenmix: bias lines"
lassign [at_bias 30.0 41.41] pb_x bias_top
set gap_mid [expr {$bias_top + 0.6}]
set x [dict get $track_x PB_LOAD]
rect PB_LOAD metal3 [expr {$pb_x - 0.2}] [expr {$bias_top - 0.5}] [expr {$pb_x + 0.2}] [expr {$gap_mid + 0.2}]
rect PB_LOAD metal3 [expr {$pb_x - 0.2}] [expr {$gap_mid - 0.2}] [expr {$x + 0.2}] [expr {$gap_mid + 0.2}]
lassign [at_core -54.9 108.12] core_pb core_top
set pb_line [expr {$core_top + 1.3}]
track PB_LOAD [expr {$gap_mid - 0.2}] [expr {$pb_line + 0.3}]
cut PB_LOAD via2 [expr {$x - 0.14}] [expr {$pb_line - 0.14}] [expr {$x + 0.14}] [expr {$pb_line + 0.14}]
rect PB_LOAD metal2 [expr {$x - 0.2}] [expr {$pb_line - 0.2}] [expr {$core_pb + 0.2}] [expr {$pb_line + 0.2}]
cut PB_LOAD via2 [expr {$core_pb - 0.14}] [expr {$pb_line - 0.14}] [expr {$core_pb + 0.14}] [expr {$pb_line + 0.14}]
rect PB_LOAD metal3 [expr {$core_pb - 0.2}] [expr {$core_top - 0.5}] [expr {$core_pb + 0.2}] [expr {$pb_line + 0.2}]

# NB_BUF: from the bias's right edge up the channel and over the core to the buffer's left edge
lassign [at_bias 50.28 21.895] bias_right nb_y
lassign [at_buffer $buffer_left 3.51] buffer_edge nb_buffer
set x [dict get $track_x NB_BUF]
rect NB_BUF metal2 [expr {$bias_right - 0.5}] [expr {$nb_y - 0.3}] [expr {$x + 0.2}] [expr {$nb_y + 0.3}]
cut NB_BUF via2 [expr {$x - 0.14}] [expr {$nb_y - 0.14}] [expr {$x + 0.14}] [expr {$nb_y + 0.14}]
track NB_BUF [expr {$nb_y - 0.3}] [expr {$nb_buffer + 0.2}]
cut NB_BUF via2 [expr {$x - 0.14}] [expr {$nb_buffer - 0.14}] [expr {$x + 0.14}] [expr {$nb_buffer + 0.14}]
rect NB_BUF metal2 [expr {$x - 0.2}] [expr {$nb_buffer - 0.2}] [expr {$buffer_edge + 0.5}] [expr {$nb_buffer + 0.2}]

# ENB: up the cm block's lane, along the gap above it and down to the buffer's left edge
lassign [at_cm 82.53 47.0] enb_lane lane_top
lassign [at_buffer $buffer_left 10.47] buffer_edge enb_buffer
set enb_line [expr {$lane_top + 0.8}]
set enb_x [expr {$buffer_edge - 1.6}]
rect ENB metal2 [expr {$enb_lane - 0.25}] [expr {$lane_top - 0.2}] [expr {$enb_lane + 0.25}] [expr {$enb_line + 0.2}]
rect ENB metal2 [expr {$enb_lane - 0.25}] [expr {$enb_line - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_line + 0.2}]
cut ENB via2 [expr {$enb_x - 0.14}] [expr {$enb_line - 0.14}] [expr {$enb_x + 0.14}] [expr {$enb_line + 0.14}]
rect ENB metal3 [expr {$enb_x - 0.2}] [expr {$enb_buffer - 0.3}] [expr {$enb_x + 0.2}] [expr {$enb_line + 0.2}]
cut ENB via2 [expr {$enb_x - 0.14}] [expr {$enb_buffer - 0.14}] [expr {$enb_x + 0.14}] [expr {$enb_buffer + 0.14}]
rect ENB metal2 [expr {$enb_x - 0.2}] [expr {$enb_buffer - 0.3}] [expr {$buffer_edge + 0.5}] [expr {$enb_buffer + 0.3}]

# IFW: from its pin beside EN along the bottom channel to the core's edge line at its right end,
# which carries it up through the core, then over the core top to the buffer's left edge. The
# route keeps out of the gate channel, where it would run beside RFP_G alone.
set ifw_pin [lindex [at_bias 4.0 0] 0]
set ifw_run 1.8
lassign [at_core 59.5 108.12] core_ifw core_top
set ifw_line [expr {$core_top + 2.3}]
lassign [at_buffer $buffer_left 14.44] buffer_edge ifw_buffer
set ifw_x [expr {$buffer_edge - 0.8}]
rect IFW metal3 [expr {$ifw_pin - 0.2}] 0 [expr {$ifw_pin + 0.2}] [expr {$ifw_run + 0.2}]
cut IFW via2 [expr {$ifw_pin - 0.14}] [expr {$ifw_run - 0.14}] [expr {$ifw_pin + 0.14}] [expr {$ifw_run + 0.14}]
rect IFW metal2 [expr {$ifw_pin - 0.2}] [expr {$ifw_run - 0.2}] [expr {$core_ifw + 0.2}] [expr {$ifw_run + 0.2}]
rect IFW metal2 [expr {$core_ifw - 0.2}] [expr {$ifw_run - 0.2}] [expr {$core_ifw + 0.2}] [expr {$core_y + 0.5}]
rect IFW metal2 [expr {$core_ifw - 0.2}] [expr {$core_top - 0.5}] [expr {$core_ifw + 0.2}] [expr {$ifw_line + 0.2}]
rect IFW metal2 [expr {$ifw_x - 0.2}] [expr {$ifw_line - 0.2}] [expr {$core_ifw + 0.2}] [expr {$ifw_line + 0.2}]
cut IFW via2 [expr {$ifw_x - 0.14}] [expr {$ifw_line - 0.14}] [expr {$ifw_x + 0.14}] [expr {$ifw_line + 0.14}]
rect IFW metal3 [expr {$ifw_x - 0.2}] [expr {$ifw_line - 0.2}] [expr {$ifw_x + 0.2}] [expr {$ifw_buffer + 0.2}]
cut IFW via2 [expr {$ifw_x - 0.14}] [expr {$ifw_buffer - 0.14}] [expr {$ifw_x + 0.14}] [expr {$ifw_buffer + 0.14}]
rect IFW metal2 [expr {$ifw_x - 0.2}] [expr {$ifw_buffer - 0.2}] [expr {$buffer_edge + 0.5}] [expr {$ifw_buffer + 0.2}]

# bias bottom pins: IREF and EN straight to the edge, EN and ENB also round the bias to the cm lanes
set lines [dict create EN 51.96 ENB 52.76 ICM 53.56 NB_TAIL 54.36]
foreach net {EN ENB ICM NB_TAIL} { dict set lines $net [expr {$bias_x - 55.36 + [dict get $lines $net]}] }
foreach net {IREF EN ENB} local {1.0 2.0 3.0} branch {{} 2.2 3.2} {
    lassign [at_bias $local 0] x
    set low [expr {$net eq "ENB" ? 3.0 : 0.0}]
    rect $net metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$bias_y + 0.5}]
    if {$branch eq ""} continue
    set line [dict get $lines $net]
    cut $net via2 [expr {$x - 0.14}] [expr {$branch - 0.14}] [expr {$x + 0.14}] [expr {$branch + 0.14}]
    rect $net metal2 [expr {$line - 0.2}] [expr {$branch - 0.2}] [expr {$x + 0.2}] [expr {$branch + 0.2}]
    cut $net via2 [expr {$line - 0.14}] [expr {$branch - 0.14}] [expr {$line + 0.14}] [expr {$branch + 0.14}]
}

# ICM from the bias's left edge to its line
lassign [at_bias 0 22.845] bias_left icm_y
set line [dict get $lines ICM]
rect ICM metal2 [expr {$line - 0.2}] [expr {$icm_y - 0.3}] [expr {$bias_left + 0.5}] [expr {$icm_y + 0.3}]
cut ICM via2 [expr {$line - 0.14}] [expr {$icm_y - 0.14}] [expr {$line + 0.14}] [expr {$icm_y + 0.14}]

# control lines up the free corner to metal1 bars in the gap under the cm block, each to its lane
# The lines climb under one of the cm block's bottom MIMs, so ICM takes the lowest bar and every
# line's metal3 keeps 1.34 um from the MIM (capm.11). LOBUF, which climbs in the left channel,
# takes the highest.
set bars [dict create EN 0.95 ENB 1.55 ICM 0.29]
foreach net {EN ENB ICM} lane {83.53 82.53 81.53} from [list 2.0 3.0 $icm_y] {
    set line [dict get $lines $net]
    set bar [expr {$bias_top + [dict get $bars $net]}]
    rect $net metal3 [expr {$line - 0.2}] [expr {$from - 0.2}] [expr {$line + 0.2}] [expr {$bar + 0.2}]
    riser $net $line $bar 1 3
    lassign [at_cm $lane -47.0] lane_x lane_bottom
    rect $net metal1 [expr {$line - 0.2}] [expr {$bar - 0.15}] [expr {$lane_x + 0.2}] [expr {$bar + 0.15}]
    rect $net metal2 [expr {$lane_x - 0.25}] [expr {$bar - 0.2}] [expr {$lane_x + 0.25}] [expr {$lane_bottom + 0.1}]
    cut $net via1 [expr {$lane_x - 0.13}] [expr {$bar - 0.13}] [expr {$lane_x + 0.13}] [expr {$bar + 0.13}]
}

# NB_TAIL: from the bias top left through the gap, down the free corner and along the bottom channel
lassign [at_bias 14.53 41.41] tail_pin bias_top
set line [dict get $lines NB_TAIL]
set bar [expr {$bias_top + 0.4}]
rect NB_TAIL metal3 [expr {$tail_pin - 0.2}] [expr {$bias_top - 0.5}] [expr {$tail_pin + 0.2}] [expr {$bar + 0.2}]
cut NB_TAIL via2 [expr {$tail_pin - 0.14}] [expr {$bar - 0.14}] [expr {$tail_pin + 0.14}] [expr {$bar + 0.14}]
rect NB_TAIL metal2 [expr {$line - 0.2}] [expr {$bar - 0.2}] [expr {$tail_pin + 0.2}] [expr {$bar + 0.2}]
cut NB_TAIL via2 [expr {$line - 0.14}] [expr {$bar - 0.14}] [expr {$line + 0.14}] [expr {$bar + 0.14}]
set run_y 0.95
rect NB_TAIL metal3 [expr {$line - 0.2}] [expr {$run_y - 0.2}] [expr {$line + 0.2}] [expr {$bar + 0.2}]
riser NB_TAIL $line $run_y 1 3
lassign [at_core -16.985 0] core_tail_gate
rect NB_TAIL metal1 [expr {$line - 0.2}] [expr {$run_y - 0.15}] [expr {$core_tail_gate + 0.2}] [expr {$run_y + 0.15}]
riser NB_TAIL $core_tail_gate $run_y 1 3
rect NB_TAIL metal3 [expr {$core_tail_gate - 0.2}] [expr {$run_y - 0.2}] [expr {$core_tail_gate + 0.2}] [expr {$core_y + 0.5}]

# coil pins straight down from the core's edge
foreach net {DEGP TAIL DEGN} center {-35.3 0 35.3} half {2.565 1.0 2.565} {
    lassign [at_core $center 0] x
    rect $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$core_y + 0.5}]
}

# IF outputs from the core's output lines over the core on metal5 to the flipped buffer's gates
puts "fenmix: IF routes"
foreach net {OUTP OUTN} local {50.81 53.61} gate {-23.245 23.245} {
    set line [expr {$core_y + $local + 0.9}]
    lassign [at_buffer $gate 27.14] x buffer_low
    cut $net via4 [expr {$x - 0.59}] [expr {$line - 0.59}] [expr {$x + 0.59}] [expr {$line + 0.59}]
    set stack_y [expr {$buffer_low - 1.3}]
    rect $net metal5 [expr {$x - 0.8}] [expr {$line - 0.71}] [expr {$x + 0.8}] [expr {$stack_y + 0.71}]
    cut $net via4 [expr {$x - 0.59}] [expr {$stack_y - 0.59}] [expr {$x + 0.59}] [expr {$stack_y + 0.59}]
    cut $net via3 [expr {$x - 0.16}] [expr {$stack_y - 0.16}] [expr {$x + 0.16}] [expr {$stack_y + 0.16}]
    rect $net metal3 [expr {$x - 0.2}] [expr {$stack_y - 0.3}] [expr {$x + 0.2}] [expr {$buffer_low + 0.5}]
    dict set if_x $net $x
}
foreach net {IFP IFN} local {-15.34 15.34} {
    lassign [at_buffer $local 0] x buffer_high
    rect $net metal3 [expr {$x - 0.75}] [expr {$buffer_high - 0.5}] [expr {$x + 0.75}] $height
}

# LO buffer: its outputs on metal4 over the bias block to the LO tracks, which come down the
# gate channel to meet them; both outputs cross the same nets on the way, so they load alike
puts "fenmix: LO buffer"
foreach net {LOP_G LON_G} local {7.35 -7.35} {
    lassign [at_lobuf $lobuf_w $local] lobuf_right y
    set x [dict get $track_x $net]
    rect $net metal4 [expr {$lobuf_right - 1.0}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    cut $net via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    set to [expr {$net eq "LOP_G" ? $core_lop : $core_lon}]
    track $net [expr {$y - 0.3}] [expr {$to - 0.3}]
}

# LO buffer VSS: its metal2 port in the lower left corner up to the bottom strap
lassign [at_lobuf 0.16 -15.9] vss_x vss_y
rect VSS metal3 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.3}]
riser VSS $vss_x $vss_y 2 4
rect VSS metal4 [expr {$vss_x - 0.8}] [expr {$vss_y - 0.8}] [expr {$vss_x + 0.8}] [expr {$vss_y + 0.8}]
cut VSS via4 [expr {$vss_x - 0.59}] [expr {$vss_y - 0.59}] [expr {$vss_x + 0.59}] [expr {$vss_y + 0.59}]

# LO buffer inputs: LOBP, LOBN and LOBUF straight out to the left edge on metal3
foreach net {LOBP LOBN} local {8.2 -8.2} {
    lassign [at_lobuf 0 $local] x y
    rect $net metal3 0 [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    dict set pin_y $net [list [expr {$y - 0.5}] [expr {$y + 0.5}]]
}
lassign [at_lobuf 0 -0.35] x lobuf_select
rect LOBUF metal3 0 [expr {$lobuf_select - 0.15}] [expr {$x + 0.5}] [expr {$lobuf_select + 0.15}]
dict set pin_y LOBUF [list [expr {$lobuf_select - 0.15}] [expr {$lobuf_select + 0.15}]]

# LOBUF and EN up the left channel on metal4, then on metal1 bars through the gap under the cm
# block: LOBUF on the highest bar to its lane in the cm block, EN to the EN line beside the bias
# block
set gap_bars [dict create LOBUF [expr {$bias_y + $bias_h + 2.15}] EN [expr {$bias_y + $bias_h + 0.95}]]
lassign [at_lobuf 0 0.35] x lobuf_enable
foreach net {LOBUF EN} column {3.7 0.6} from [list $lobuf_select $lobuf_enable] {
    set bar [dict get $gap_bars $net]
    cut $net via3 [expr {$column - 0.16}] [expr {$from - 0.16}] [expr {$column + 0.16}] [expr {$from + 0.16}]
    rect $net metal4 [expr {$column - 0.2}] [expr {$from - 0.2}] [expr {$column + 0.2}] [expr {$bar + 0.2}]
    riser $net $column $bar 1 4
    rect $net metal3 [expr {$column - 0.3}] [expr {$bar - 0.25}] [expr {$column + 0.3}] [expr {$bar + 0.25}]
    if {$net eq "EN"} {
        rect EN metal3 [expr {$column - 0.2}] [expr {$from - 0.165}] [expr {$x + 0.5}] [expr {$from + 0.165}]
    }
}
lassign [at_cm 77.53 -47.0] lobuf_lane lane_bottom
set bar [dict get $gap_bars LOBUF]
rect LOBUF metal1 3.5 [expr {$bar - 0.15}] [expr {$lobuf_lane + 0.2}] [expr {$bar + 0.15}]
riser LOBUF $lobuf_lane $bar 1 2
rect LOBUF metal2 [expr {$lobuf_lane - 0.25}] [expr {$bar - 0.2}] [expr {$lobuf_lane + 0.25}] [expr {$lane_bottom + 0.1}]
set bar [dict get $gap_bars EN]
rect EN metal1 0.4 [expr {$bar - 0.15}] [dict get $lines EN] [expr {$bar + 0.15}]

# RF and LO pins on the left: LO straight out, RF down the left channel to the bottom edge
puts "fenmix: RF and LO pins"
foreach net {LOP LON} low {12.25 -15.25} high {13.145 -14.345} {
    lassign [at_cm 0 $low] x y1
    lassign [at_cm 0 $high] x y2
    rect $net metal3 0 $y1 [expr {$x + 0.5}] $y2
    dict set pin_y $net [list $y1 $y2]
}
foreach net {RFP RFN} local {35.7 -35.7} column {1.4 2.8} turn {1.4 2.6} pin_x {14.0 24.0} {
    lassign [at_cm 0 $local] x y
    rect $net metal3 [expr {$column - 0.4}] [expr {$y - 1.5}] [expr {$x + 0.5}] [expr {$y + 1.5}]
    cut $net via2 [expr {$column - 0.3}] [expr {$y - 0.6}] [expr {$column + 0.3}] [expr {$y + 0.6}]
    rect $net metal2 [expr {$column - 0.4}] [expr {$turn - 0.4}] [expr {$column + 0.4}] [expr {$y + 1.0}]
    rect $net metal2 [expr {$column - 0.4}] [expr {$turn - 0.4}] [expr {$pin_x + 1.5}] [expr {$turn + 0.4}]
    cut $net via2 [expr {$pin_x - 1.0}] [expr {$turn - 0.3}] [expr {$pin_x + 1.0}] [expr {$turn + 0.3}]
    rect $net metal3 [expr {$pin_x - 1.5}] 0 [expr {$pin_x + 1.5}] [expr {$turn + 0.4}]
}

# label the pins on the edges, in the order of the macro's subcircuit
puts "fenmix: pins and labels"
# the supply pins cover the longest strap pieces that hold no via, which is what Magic writes as
# a pin's shape in the LEF
edge_pin VDD metal5 0 $vdd_bottom [expr {$strap_x1 - 1.6}] $height 1
edge_pin VSS metal5 $strap_x1 [expr {$vss_top + 1.0}] $width [expr {$rail_low - 1.0}] 2
edge_pin RFP metal3 12.5 0 15.5 0.5 3
edge_pin RFN metal3 22.5 0 25.5 0.5 4
foreach net {LOP LON} index {5 6} {
    lassign [dict get $pin_y $net] y1 y2
    edge_pin $net metal3 0 $y1 0.5 $y2 $index
}
foreach net {LOBP LOBN LOBUF} index {14 15 16} {
    lassign [dict get $pin_y $net] y1 y2
    edge_pin $net metal3 0 $y1 0.5 $y2 $index
}
foreach net {IREF EN} local {1.0 2.0} index {7 8} {
    lassign [at_bias $local 0] x
    edge_pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5 $index
}
foreach net {IFP IFN} local {-15.34 15.34} index {9 10} {
    lassign [at_buffer $local 0] x
    edge_pin $net metal3 [expr {$x - 0.75}] [expr {$height - 0.5}] [expr {$x + 0.75}] $height $index
}
foreach net {DEGP DEGN TAIL} center {-35.3 35.3 0} half {2.565 2.565 1.0} index {11 12 13} {
    lassign [at_core $center 0] x
    edge_pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5 $index
}
edge_pin IFW metal3 [expr {$ifw_pin - 0.2}] 0 [expr {$ifw_pin + 0.2}] 0.5 17

# label the nets that the testbenches probe, and the other routes, in the top cell
foreach net {LOP_G LON_G RFP_G RFN_G} to [list $core_lop $core_lon $core_rfp $core_rfn] {
    set x [dict get $track_x $net]
    inner_label $net metal3 [expr {$x - 0.2}] [expr {$to + 0.5}] [expr {$x + 0.2}] [expr {$to + 1.0}]
}
foreach net {OUTP OUTN} {
    set x [dict get $if_x $net]
    inner_label $net metal5 [expr {$x - 0.8}] [expr {$core_y + 65.0}] [expr {$x + 0.8}] [expr {$core_y + 66.0}]
}
foreach net {PB_LOAD NB_BUF} {
    set x [dict get $track_x $net]
    inner_label $net metal3 [expr {$x - 0.2}] [expr {$core_y + 60.0}] [expr {$x + 0.2}] [expr {$core_y + 60.5}]
}
foreach net {ENB ICM NB_TAIL} {
    set x [dict get $lines $net]
    inner_label $net metal3 [expr {$x - 0.2}] [expr {$bias_y + 30.0}] [expr {$x + 0.2}] [expr {$bias_y + 30.5}]
}

# the pair's drains inside the core: DP on its metal4 link between the rows, DN on its metal3 strap
lassign [at_core -5.0 40.24] x1 y1
lassign [at_core -4.6 40.64] x2 y2
inner_label DP metal4 $x1 $y1 $x2 $y2
lassign [at_core -0.84 38.0] x1 y1
lassign [at_core -0.44 39.0] x2 y2
inner_label DN metal3 $x1 $y1 $x2 $y2

# report what Magic refused while painting
for {set i 0} {$i < [feedback count]} {incr i} {
    puts "fenmix: feedback [feedback find $i]"
}

select top cell
save fenmix
gds write fenmix.gds
puts "fenmix: [format %.2f $width] x [format %.2f $height] um, written to $out"
quit -noprompt
