# Fenmix bias layout

# device sizes as in the schematic (w and l in um, w is the total width)
set reference_size {w 2    l 1    nf 1}
set mirror_size    {w 20   l 1    nf 10}
set pmirror_size   {w 40   l 0.5  nf 8}
set icm_size       {w 80   l 0.5  nf 16}
set tail_size      {w 15   l 0.5  nf 2}
set sink_size      {w 10   l 0.5  nf 2}
set inject_size    {w 180  l 0.7  nf 18}
set degen_size     {w 1.41 l 12.1 units 3}
set series_size    {w 4    l 0.5  nf 1}
set inverter_p     {w 4    l 0.15 nf 1}
set inverter_n     {w 2    l 0.15 nf 1}
set switch_size    {w 1    l 0.15 nf 1}

# dummy fingers at the row ends
set reference_dummies 1
set pmirror_dummies 2
set diode_dummies 1

source [file join [file dirname [file normalize [info script]]] devices.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set res sky130_fd_pr__res_high_po_1p41

proc unit_of {group args} {
    lassign [parts_of $group 1] w
    concat [list w $w l [size $group l]] $args
}

# split each mirror of the reference into halves of five fingers, one each side
set mirror_unit  [unit_of mirror_size nf [expr {[size mirror_size nf] / 2}]]
set reference_unit [unit_of reference_size nf 1]
set reference_dummy [unit_of reference_size nf $reference_dummies]
set pmirror_fingers [expr {3 * [size pmirror_size nf] + [size icm_size nf]}]
set pmirror_unit  [unit_of pmirror_size nf $pmirror_fingers]
set pmirror_dummy [unit_of pmirror_size nf $pmirror_dummies]
set tail_unit  [unit_of tail_size nf [size tail_size nf]]
set tail_dummy [unit_of tail_size nf $diode_dummies]
set sink_unit  [unit_of sink_size nf [size sink_size nf]]
set sink_dummy [unit_of sink_size nf $diode_dummies]
set inject_unit  [unit_of inject_size nf [size inject_size nf]]
set inject_dummy [unit_of inject_size nf $diode_dummies]
set degen [list w [size degen_size w] l [size degen_size l] nx [expr {[size degen_size units] + 2}]]

open_layout fenmix_bias

lassign [width_of $nfet {*}$mirror_unit] mirror_width row_height
lassign [width_of $nfet {*}$reference_unit] reference_width
lassign [width_of $nfet {*}$reference_dummy] reference_dummy_width
lassign [width_of $pfet {*}$pmirror_unit] pmirror_width pmirror_height
lassign [width_of $pfet {*}$pmirror_dummy] pmirror_dummy_width
lassign [width_of $pfet_lvt {*}$inject_unit] inject_width inject_height
lassign [width_of $pfet_lvt {*}$inject_dummy] inject_dummy_width
lassign [width_of $res {*}$degen] degen_width degen_height
set pmirror_row [expr {$pmirror_width + 2 * $pmirror_dummy_width}]
set reference_row [expr {4 * $mirror_width + $reference_width + 2 * $reference_dummy_width}]

# via1 on the listed stripes of a device between y1 and y2
proc stripe_vias {net dev indices y1 y2} {
    set stripes [dict get $dev stripes]
    foreach i $indices {
        set x [lindex $stripes $i]
        via $net via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
    }
}

proc stripes_of {dev parity} {
    set picked {}
    for {set i $parity} {$i < [llength [dict get $dev stripes]]} {incr i 2} { lappend picked $i }
    return $picked
}

proc stripe_x {dev index} { lindex [dict get $dev stripes] $index }

# via1 and via2 on a gate bar at x, where a metal3 track meets the gate
proc bar_tap {net bar x} {
    lassign $bar x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    via $net via1 [expr {$x - 32}] [expr {$yc - 26}] [expr {$x + 32}] [expr {$yc + 26}]
    via $net via2 [expr {$x - 32}] [expr {$yc - 28}] [expr {$x + 32}] [expr {$yc + 28}]
}

proc bar_y {bar} { expr {([lindex $bar 1] + [lindex $bar 3]) / 2} }

# via2 where a metal3 track at x crosses a metal2 band
proc band_tap {net x span} {
    via $net via2 [expr {$x - 32}] [lindex $span 0] [expr {$x + 32}] [lindex $span 1]
}

proc track {net x y1 y2} { vertical $net $x 0.4 $y1 $y2 }

# via3 from a metal3 track into a metal4 rail
proc rail_tap {net x rail} {
    via $net via3 [expr {$x - 32}] [expr {[lindex $rail 0] + [u 0.3]}] [expr {$x + 32}] [expr {[lindex $rail 1] - [u 0.3]}]
}

# metal1 from a source stripe across to the ring side at the cell edge
proc ring_bridge {net dev index edge} {
    set x [stripe_x $dev $index]
    set ring [dict get $dev $edge]
    wire $net metal1 [expr {min($x, $ring) - 23}] [dict get $dev sy1] [expr {max($x, $ring) + 23}] [dict get $dev sy2]
}

# via1 at the lower end of a ring side, with metal2 down to a line below
proc ring_drop {net dev edge line_top} {
    set x [dict get $dev $edge]
    set y [dict get $dev y1]
    via $net via1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    wire $net metal2 [expr {$x - 32}] $line_top [expr {$x + 32}] [expr {$y + 26}]
}

# grow a lone gate contact's metal1 away from the fingers to the minimum area
proc pad_bar {net bar direction} {
    lassign $bar x1 y1 x2 y2
    if {$direction > 0} { incr y2 24 } else { incr y1 -24 }
    wire $net metal1 $x1 $y1 $x2 $y2
}

# set the columns, the rows on the left and the degeneration on the right
set left 0
set column_x1 [u 0.5]
set column_x2 [expr {$column_x1 + max($pmirror_row, $reference_row)}]
set center [expr {($column_x1 + $column_x2) / 2}]
set degen_x [expr {$column_x2 + [u 1.0]}]
set right [expr {$degen_x + $degen_width + [u 0.5]}]

# stack the bands from the bottom up
set vss_rail [list 0 [u 2.5]]
set y_reference [u 3.0]
set y_nfet [expr {$y_reference + $row_height + [u 1.6]}]
lassign [width_of $nfet {*}$tail_unit] tail_width tail_height
set y_pmirror [expr {$y_nfet + $tail_height + [u 1.5]}]
set y_inject [expr {$y_pmirror + $pmirror_height + [u 1.4]}]
set vdd_rail [list [expr {$y_inject + $inject_height + [u 0.45]}] [expr {$y_inject + $inject_height + [u 2.95]}]]
set top_edge [lindex $vdd_rail 1]

# choose the metal3 tracks that run up the cell (x in um)
set x_iref [u 1.0]
set x_en   [u 2.0]
set x_enb  [u 3.0]
set x_nref [u 4.2]
set x_pg   [u 9.0]
set x_pb   [u 30.0]
set vss_drops {6.5 16.5 24.5 34.5}

# place the reference row: the reference in the middle, each mirror split about it
puts "fenmix_bias: placing the reference row"
set units [list D $reference_dummy A $mirror_unit B $mirror_unit C $reference_unit]
set reference [mos_row ref $nfet [expr {$center - $reference_row / 2}] $y_reference {D A B C B A D} $units]

# place the pfet mirror as one row of fingers with dummies at both ends
puts "fenmix_bias: placing the pfet mirror"
set units [list D $pmirror_dummy M $pmirror_unit]
set pmirror [mos_row pmirror $pfet [expr {$center - $pmirror_row / 2}] $y_pmirror {D M D} $units]

# place the injector diode at the right of its band, next to its degeneration
puts "fenmix_bias: placing the diodes and the degeneration"
set units [list D $inject_dummy M $inject_unit]
set inject_row [expr {$inject_width + 2 * $inject_dummy_width}]
set inject [mos_row inject $pfet_lvt [expr {$column_x2 - $inject_row}] $y_inject {D M D} $units]
# drop the degeneration below the diode's top so that its lower heads clear the pfet mirror's
# upper band; its upper heads then reach PB_S on metal2
set degen_drop [u 2.2]
set degen_y [expr {$y_inject + $inject_height - $degen_height - $degen_drop}]
set degen_cell [device degen $res $degen_x $degen_y {*}$degen viagl 100 viagr 100]

# place the series switch, the power-down nfets and the tail and buffer diodes in the nfet band
set gap [u 0.6]
set series [device series $nfet_lvt [expr {$x_en - [u 0.965]}] $y_nfet {*}[unit_of series_size viagl 100]]
set down_nref [device down_nref $nfet [u 4.6] $y_nfet {*}[unit_of switch_size viagr 100]]
set inverter_low [device inverter_n $nfet [expr {[dict get $down_nref x2] + [u 0.7]}] $y_nfet \
    {*}[unit_of inverter_n viagl 100]]
set down_tail [device down_tail $nfet [expr {[dict get $inverter_low x2] + $gap}] $y_nfet \
    {*}[unit_of switch_size viagl 100]]
set units [list D $tail_dummy M $tail_unit]
set tail [mos_row tail $nfet [expr {[dict get $down_tail x2] + $gap}] $y_nfet {D M D} $units]
set units [list D $sink_dummy M $sink_unit]
set sink [mos_row sink $nfet [expr {[dict get [lindex $tail end] x2] + [u 0.8]}] $y_nfet {D M D} $units]
set down_buf [device down_buf $nfet [expr {[dict get [lindex $sink end] x2] + $gap}] $y_nfet \
    {*}[unit_of switch_size viagr 100]]
set x_tail [center [lindex $tail 1]]
set x_buf [center [lindex $sink 1]]

# place the enable inverter's pfet and the pfet power-down switches left of the injector diode
set y_small [u 31.3]
set inverter_high [device inverter_p $pfet [u 3.6] $y_small {*}[unit_of inverter_p viagr 100]]
set up_pg [device up_pg $pfet [expr {$x_pg - [u 1.01]}] $y_small {*}[unit_of switch_size viagl 100]]
set up_pb [device up_pb $pfet [u 11.4] $y_small {*}[unit_of switch_size viagl 100]]

# join the pfet wells into one
box values [expr {$column_x1 - [u 0.3]}] [expr {$y_pmirror - [u 0.3]}] [expr {$column_x2 + [u 0.3]}] [expr {$y_inject + $inject_height + [u 0.3]}]
paint nwell

# draw the rails
wire VSS metal4 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
wire VDD metal4 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]

# strap the reference row: sources low, PB_LOAD in the middle, PG high, NREF on the top gate bars
puts "fenmix_bias: routing the reference row"
set ref_a [lindex $reference 1]
set ref_vss [band $ref_a 0.02 0.26]
set ref_pb  [band $ref_a 0.36 0.60]
set ref_pg  [band $ref_a 0.70 0.92]
set row_x1 [dict get [lindex $reference 0] x1]
set row_x2 [dict get [lindex $reference end] x2]
foreach dev [lrange $reference 1 end-1] {
    set side [expr {[center $dev] < $center ? "left" : "right"}]
    set kind [dict get $dev kind]
    # the right half is the mirror image of the left, so its drains are the even stripes
    set drain_parity [expr {$side eq "left" ? 1 : 0}]
    if {$kind eq "C"} { set drain_parity 1 }
    stripe_vias VSS $dev [stripes_of $dev [expr {1 - $drain_parity}]] {*}$ref_vss
    if {$kind eq "A"} { stripe_vias PB_LOAD $dev [stripes_of $dev $drain_parity] {*}$ref_pb }
    if {$kind eq "B"} { stripe_vias PG $dev [stripes_of $dev $drain_parity] {*}$ref_pg }
    set bars [gate_bars $dev]
    set bar [dict get $bars top]
    set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2}]
    via NREF via1 [expr {$x - 32}] [expr {[bar_y $bar] - 26}] [expr {$x + 32}] [expr {[bar_y $bar] + 26}]
    if {$kind eq "C"} {
        # the reference is its own diode: its drain stripe meets its top gate bar in metal1
        set xd [stripe_x $dev 1]
        wire NREF metal1 [expr {$xd - 23}] [expr {[dict get $dev sy2] - 20}] [expr {$xd + 23}] [lindex $bar 3]
        wire NREF metal1 [lindex $bar 0] [lindex $bar 1] [expr {$xd + 23}] [lindex $bar 3]
    }
}
set nref_line [list [expr {[bar_y $bar] - 32}] [expr {[bar_y $bar] + 32}]]
wire NREF metal2 [expr {$x_nref - [u 0.3]}] [lindex $nref_line 0] [expr {[dict get [lindex $reference end-1] x2] - [u 0.5]}] [lindex $nref_line 1]
wire VSS metal2 $row_x1 [lindex $ref_vss 0] $row_x2 [lindex $ref_vss 1]
wire PB_LOAD metal2 [expr {[dict get [lindex $reference 1] x1] + [u 0.3]}] [lindex $ref_pb 0] \
    [expr {[dict get [lindex $reference end-1] x2] - [u 0.3]}] [lindex $ref_pb 1]
wire PG metal2 [expr {$x_pg - [u 0.4]}] [lindex $ref_pg 0] [expr {[dict get [lindex $reference end-2] x2] - [u 0.3]}] [lindex $ref_pg 1]
foreach dev [list [lindex $reference 0] [lindex $reference end]] {
    dummy_tie VSS $dev
    set x [center $dev]
    via VSS via1 [expr {$x - [u 0.3]}] [lindex $ref_vss 0] [expr {$x + [u 0.3]}] [lindex $ref_vss 1]
}

# run a VSS line under the nfet band and drop it through the reference row to the rail
set vss_line [list [expr {[dict get $ref_a y2] + [u 0.3]}] [expr {$y_nfet - [u 0.75]}]]
wire VSS metal2 $column_x1 [lindex $vss_line 0] $column_x2 [lindex $vss_line 1]
foreach x $vss_drops {
    set x [u $x]
    band_tap VSS $x $vss_line
    band_tap VSS $x $ref_vss
    track VSS $x [u 0.2] [lindex $vss_line 1]
    rail_tap VSS $x $vss_rail
}

# strap the pfet mirror, its drain stripes taking turns so that every device is centred on the row
puts "fenmix_bias: routing the pfet mirror"
set mirror [lindex $pmirror 1]
set pm_pg   [band $mirror 0.02 0.15]
set pm_tail [band $mirror 0.21 0.34]
set pm_buf  [band $mirror 0.40 0.53]
set pm_icm  [band $mirror 0.59 0.72]
set pm_vdd  [band $mirror 0.80 0.98]
set half {ICM PG NB_TAIL NB_BUF ICM ICM NB_BUF NB_TAIL PG ICM}
set order [concat $half $half]
set spans [dict create PG $pm_pg NB_TAIL $pm_tail NB_BUF $pm_buf ICM $pm_icm]
set slot 0
foreach net $order {
    stripe_vias $net $mirror [list [expr {2 * $slot + 1}]] {*}[dict get $spans $net]
    incr slot
}
stripe_vias VDD $mirror [stripes_of $mirror 0] {*}$pm_vdd
set mx1 [expr {[stripe_x $mirror 0] - 32}]
set mx2 [expr {[lindex [dict get $mirror stripes] end] + 32}]
wire PG metal2 $mx1 [lindex $pm_pg 0] $mx2 [lindex $pm_pg 1]
wire NB_TAIL metal2 $mx1 [lindex $pm_tail 0] $mx2 [lindex $pm_tail 1]
wire NB_BUF metal2 $mx1 [lindex $pm_buf 0] $right [lindex $pm_buf 1]
wire ICM metal2 $left [lindex $pm_icm 0] $mx2 [lindex $pm_icm 1]
wire VDD metal2 [dict get [lindex $pmirror 0] x1] [lindex $pm_vdd 0] [dict get [lindex $pmirror end] x2] [lindex $pm_vdd 1]
foreach dev [list [lindex $pmirror 0] [lindex $pmirror end]] {
    dummy_tie VDD $dev
    set x [center $dev]
    via VDD via1 [expr {$x - [u 0.4]}] [lindex $pm_vdd 0] [expr {$x + [u 0.4]}] [lindex $pm_vdd 1]
}
set pm_bars [gate_bars $mirror]

# strap the injector diode, PB_S high to meet the degeneration heads and PB_LOAD in the middle
puts "fenmix_bias: routing the injector diode and its degeneration"
set diode [lindex $inject 1]
set in_pb  [band $diode 0.40 0.60]
set in_pbs [band $diode 0.82 0.98]
set in_vdd [band $diode 0.04 0.14]
stripe_vias PB_S $diode [stripes_of $diode 0] {*}$in_pbs
stripe_vias PB_LOAD $diode [stripes_of $diode 1] {*}$in_pb
set dx2 [expr {[lindex [dict get $diode stripes] end-1] + 32}]
wire PB_LOAD metal2 [expr {[stripe_x $diode 1] - 32}] [lindex $in_pb 0] $dx2 [lindex $in_pb 1]
set in_bars [gate_bars $diode]
foreach dev [list [lindex $inject 0] [lindex $inject end]] {
    dummy_tie VDD $dev
    set x [center $dev]
    via VDD via1 [expr {$x - [u 0.4]}] [lindex $in_vdd 0] [expr {$x + [u 0.4]}] [lindex $in_vdd 1]
    wire VDD metal2 [expr {$x - [u 0.45]}] [lindex $in_vdd 0] [expr {$x + [u 0.45]}] [lindex $in_vdd 1]
    lappend vdd_risers $x
}

# tie the dummy units to the ring, the bottom heads to VDD and the top heads to PB_S
set heads [lsort -integer -index 1 [dict get $degen_cell heads]]
set count [expr {[llength $heads] / 2}]
set low [lsort -integer -index 0 [lrange $heads 0 [expr {$count - 1}]]]
set high [lsort -integer -index 0 [lrange $heads $count end]]
foreach h [concat [lrange $low 0 0] [lrange $high 0 0]] {
    lassign $h hx1 hy1 hx2 hy2
    wire VSS metal1 [expr {[dict get $degen_cell x1] - 23}] [expr {$hy1 + 4}] [expr {$hx2 - 4}] [expr {$hy2 - 4}]
}
foreach h [concat [lrange $low end end] [lrange $high end end]] {
    lassign $h hx1 hy1 hx2 hy2
    wire VSS metal1 [expr {$hx1 + 4}] [expr {$hy1 + 4}] [expr {[dict get $degen_cell x2] + 23}] [expr {$hy2 - 4}]
}
foreach h [lrange $low 1 end-1] {
    lassign $h hx1 hy1 hx2 hy2
    stack VDD [expr {$hx1 + 60}] [expr {$hy1 + 40}] [expr {$hx2 - 60}] [expr {$hy2 - 40}] 1 3
    wire VDD metal3 [expr {$hx1 + 55}] [expr {$hy1 + 35}] [expr {$hx2 - 55}] [lindex $vdd_rail 1]
    rail_tap VDD [expr {($hx1 + $hx2) / 2}] $vdd_rail
}
foreach h [lrange $high 1 end-1] {
    lassign $h hx1 hy1 hx2 hy2
    via PB_S via1 [expr {$hx1 + 60}] [expr {$hy1 + 40}] [expr {$hx2 - 60}] [expr {$hy2 - 40}]
    wire PB_S metal2 [expr {$hx1 + 54}] [expr {$hy1 + 35}] [expr {$hx2 - 54}] [lindex $in_pbs 1]
    set pbs_x2 [expr {$hx2 - 54}]
}
wire PB_S metal2 [expr {[stripe_x $diode 0] - 32}] [lindex $in_pbs 0] $pbs_x2 [lindex $in_pbs 1]

# take the degeneration ring to the VSS rail at its lower right corner
set ring_x [dict get $degen_cell x2]
set ring_y [expr {[dict get $degen_cell y1] + [u 0.6]}]
stack VSS [expr {$ring_x - 32}] $ring_y [expr {$ring_x + 32}] [expr {$ring_y + [u 0.4]}] 1 3
track VSS $ring_x [u 0.2] [expr {$ring_y + [u 0.4]}]
rail_tap VSS $ring_x $vss_rail

# raise the pfet mirror's sources and the diode's dummies to the VDD rail
foreach x [list [u 23.0] [u 34.0] {*}$vdd_risers] {
    band_tap VDD $x $pm_vdd
    track VDD $x [lindex $pm_vdd 0] [lindex $vdd_rail 1]
    rail_tap VDD $x $vdd_rail
}
foreach x $vdd_risers { band_tap VDD $x $in_vdd }

# strap the tail and buffer diodes, their power-down switches on their drain bands
puts "fenmix_bias: routing the nfet band"
set tail_m [lindex $tail 1]
set sink_m [lindex $sink 1]
set tail_drain [band $tail_m 0.02 0.12]
set sink_drain [band $sink_m 0.03 0.17]
foreach row [list $tail $sink] net {NB_TAIL NB_BUF} span [list $tail_drain $sink_drain] {
    set dev [lindex $row 1]
    stripe_vias $net $dev {1} {*}$span
    ring_bridge VSS $dev 0 x1
    ring_bridge VSS $dev 2 x2
    foreach d [list [lindex $row 0] [lindex $row end]] edge {x1 x2} {
        dummy_tie VSS $d
        ring_drop VSS $d $edge [lindex $vss_line 1]
    }
}
stripe_vias NB_TAIL $down_tail {1} {*}$tail_drain
wire NB_TAIL metal2 [expr {[stripe_x $down_tail 1] - 32}] [lindex $tail_drain 0] [expr {[stripe_x $tail_m 1] + 32}] [lindex $tail_drain 1]
stripe_vias NB_BUF $down_buf {0} {*}$sink_drain
wire NB_BUF metal2 [expr {[stripe_x $sink_m 1] - 32}] [lindex $sink_drain 0] [expr {[stripe_x $down_buf 0] + 32}] [lindex $sink_drain 1]
ring_bridge VSS $down_tail 0 x1
ring_bridge VSS $down_buf 1 x2
ring_bridge VSS $down_nref 1 x2
ring_bridge VSS $inverter_low 0 x1
foreach dev [list $series $down_nref $inverter_low $down_tail $down_buf] edge {x1 x2 x1 x1 x2} {
    ring_drop VSS $dev $edge [lindex $vss_line 1]
}

# tie the diode gates to the tracks that carry their nets up
foreach dev [list $tail_m $sink_m] net {NB_TAIL NB_BUF} x [list $x_tail $x_buf] span [list $tail_drain $sink_drain] {
    dict for {side bar} [gate_bars $dev] { bar_tap $net $bar $x }
    band_tap $net $x $span
}
set tail_low [bar_y [dict get [gate_bars $tail_m] bottom]]
set sink_low [bar_y [dict get [gate_bars $sink_m] bottom]]
track NB_TAIL $x_tail [expr {$tail_low - 33}] $top_edge
band_tap NB_TAIL $x_tail $pm_tail
track NB_BUF $x_buf [expr {$sink_low - 33}] [lindex $pm_buf 1]
band_tap NB_BUF $x_buf $pm_buf

# run ENB above the switches from the inverter's nfet
set enb_line [list [expr {$y_nfet + [u 4.1]}] [expr {$y_nfet + [u 4.45]}]]
foreach dev [list $down_nref $down_tail $down_buf] {
    set bar [dict get [gate_bars $dev] top]
    set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2}]
    via ENB via1 [expr {$x - 32}] [expr {[bar_y $bar] - 26}] [expr {$x + 32}] [expr {[bar_y $bar] + 26}]
    wire ENB metal2 [expr {$x - 32}] [expr {[bar_y $bar] - 26}] [expr {$x + 32}] [lindex $enb_line 1]
    set enb_end $x
}
set xd [stripe_x $inverter_low 1]
set drain_span [band $inverter_low 0.15 0.85]
stripe_vias ENB $inverter_low {1} {*}$drain_span
wire ENB metal2 [expr {$xd - 32}] [lindex $drain_span 0] [expr {$xd + 32}] [lindex $enb_line 1]
wire ENB metal2 [expr {$x_enb - [u 0.25]}] [lindex $enb_line 0] [expr {$enb_end + 32}] [lindex $enb_line 1]
band_tap ENB $x_enb $enb_line

# drop NREF from the series switch and its power-down switch to the reference gates
set nref_low [list [expr {[dict get $down_nref sy1] + [u 0.25]}] [expr {[dict get $down_nref sy2] - [u 0.25]}]]
stripe_vias NREF $down_nref {0} {*}$nref_low
wire NREF metal2 [expr {$x_nref - [u 0.25]}] [lindex $nref_low 0] [expr {[stripe_x $down_nref 0] + 32}] [lindex $nref_low 1]
band_tap NREF $x_nref $nref_low
set nref_high [list [expr {[lindex $enb_line 0] - [u 1.05]}] [expr {[lindex $enb_line 0] - [u 0.55]}]]
stripe_vias NREF $series {1} {*}$nref_high
wire NREF metal2 [expr {[stripe_x $series 1] - 32}] [lindex $nref_high 0] [expr {$x_nref + [u 0.25]}] [lindex $nref_high 1]
band_tap NREF $x_nref $nref_high
band_tap NREF $x_nref $nref_line
track NREF $x_nref [lindex $nref_line 0] [lindex $nref_high 1]

# drop IREF from the series switch to the bottom edge
set iref_span [list [expr {[dict get $series sy1] + [u 0.6]}] [expr {[dict get $series sy1] + [u 1.1]}]]
stripe_vias IREF $series {0} {*}$iref_span
wire IREF metal2 [expr {$x_iref - [u 0.25]}] [lindex $iref_span 0] [expr {[stripe_x $series 0] + 32}] [lindex $iref_span 1]
band_tap IREF $x_iref $iref_span
track IREF $x_iref 0 [lindex $iref_span 1]

# bring EN to the series switch, the inverter and the pfet switches
bar_tap EN [dict get [gate_bars $series] top] $x_en
set bar [dict get [gate_bars $inverter_low] bottom]
set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2}]
via EN via1 [expr {$x - 32}] [expr {[bar_y $bar] - 26}] [expr {$x + 32}] [expr {[bar_y $bar] + 26}]
set en_low [list [expr {[bar_y $bar] - 26}] [expr {[bar_y $bar] + 26}]]
wire EN metal2 [expr {$x_en - [u 0.25]}] [lindex $en_low 0] [expr {$x + 32}] [lindex $en_low 1]
via EN via2 [expr {$x_en - 32}] [expr {[bar_y $bar] - 28}] [expr {$x_en + 32}] [expr {[bar_y $bar] + 28}]
foreach dev [list $inverter_high $up_pg $up_pb] {
    set bar [dict get [gate_bars $dev] bottom]
    set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2}]
    via EN via1 [expr {$x - 32}] [expr {[bar_y $bar] - 26}] [expr {$x + 32}] [expr {[bar_y $bar] + 26}]
    set en_high [list [expr {[bar_y $bar] - 30}] [expr {[bar_y $bar] + 30}]]
    set en_end $x
}
wire EN metal2 [expr {$x_en - [u 0.25]}] [lindex $en_high 0] [expr {$en_end + 38}] [lindex $en_high 1]
band_tap EN $x_en $en_high
track EN $x_en 0 [lindex $en_high 1]

# tie the pfet sources to their rings and the rings to the VDD rail
ring_bridge VDD $inverter_high 1 x2
ring_bridge VDD $up_pg 0 x1
ring_bridge VDD $up_pb 0 x1
foreach dev [list $inverter_high $up_pg $up_pb] edge {x2 x1 x1} {
    set x [dict get $dev $edge]
    set y [dict get $dev y2]
    stack VDD [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}] 1 3
    track VDD $x [expr {$y - 33}] [lindex $vdd_rail 1]
    rail_tap VDD $x $vdd_rail
}

# join the inverter's pfet to ENB and the PG and PB_LOAD switches to their nets
set enb_high [band $inverter_high 0.45 0.60]
stripe_vias ENB $inverter_high {0} {*}$enb_high
wire ENB metal2 [expr {$x_enb - [u 0.25]}] [lindex $enb_high 0] [expr {[stripe_x $inverter_high 0] + 32}] [lindex $enb_high 1]
band_tap ENB $x_enb $enb_high
track ENB $x_enb 0 [lindex $enb_high 1]
set pg_span [band $up_pg 0.15 0.85]
stripe_vias PG $up_pg {1} {*}$pg_span
band_tap PG $x_pg $pg_span
set pb_stub [list [expr {[dict get $up_pb sy1] + [u 0.25]}] [expr {[dict get $up_pb sy2] - [u 0.1]}]]
stripe_vias PB_LOAD $up_pb {1} {*}$pb_stub
wire PB_LOAD metal2 [expr {[stripe_x $up_pb 1] - 32}] [lindex $pb_stub 0] [expr {[stripe_x $diode 1] + 32}] [lindex $pb_stub 1]

# raise PG from the reference row through the pfet gates to its switch
band_tap PG $x_pg $ref_pg
dict for {side bar} $pm_bars { bar_tap PG $bar $x_pg }
band_tap PG $x_pg $pm_pg
track PG $x_pg [lindex $ref_pg 0] [lindex $pg_span 1]

# raise PB_LOAD from the reference row through the diode's gates to the top edge
band_tap PB_LOAD $x_pb $ref_pb
dict for {side bar} $in_bars { bar_tap PB_LOAD $bar $x_pb }
band_tap PB_LOAD $x_pb $in_pb
track PB_LOAD $x_pb [lindex $ref_pb 0] $top_edge

# pad the gate contacts that nothing is tied to
foreach dev [list $inverter_low $inverter_high $up_pg $up_pb] { pad_bar EN [dict get [gate_bars $dev] top] 1 }
foreach dev [list $down_nref $down_tail $down_buf] { pad_bar ENB [dict get [gate_bars $dev] bottom] -1 }
pad_bar EN [dict get [gate_bars $series] bottom] -1

# label the ports at the edges, in the order of the schematic
pin VDD metal4 $left [lindex $vdd_rail 0] [expr {$left + [u 1]}] [lindex $vdd_rail 1] 1
pin VSS metal4 $left [lindex $vss_rail 0] [expr {$left + [u 1]}] [lindex $vss_rail 1] 2
foreach net {IREF EN ENB} x [list $x_iref $x_en $x_enb] index {3 4 5} {
    pin $net metal3 [expr {$x - [u 0.2]}] 0 [expr {$x + [u 0.2]}] [u 1] $index
}
pin NB_TAIL metal3 [expr {$x_tail - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {$x_tail + [u 0.2]}] $top_edge 6
pin NB_BUF metal2 [expr {$right - [u 1]}] [lindex $pm_buf 0] $right [lindex $pm_buf 1] 7
pin ICM metal2 $left [lindex $pm_icm 0] [expr {$left + [u 1]}] [lindex $pm_icm 1] 8
pin PB_LOAD metal3 [expr {$x_pb - [u 0.2]}] [expr {$top_edge - [u 1]}] [expr {$x_pb + [u 0.2]}] $top_edge 9

# write the layout and its GDS
select top cell
writeall force
gds write fenmix_bias.gds
puts "fenmix_bias: [expr {($right - $left) / 200.0}] x [expr {$top_edge / 200.0}] um, written to $out"
quit -noprompt
