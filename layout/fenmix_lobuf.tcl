# Fenmix LO buffer layout

# device sizes of one side as in the schematic (w and l in um, w of a MOS is its finger width)
set first_n  {w 2 l 0.15 nf 2}
set first_p  {w 4 l 0.35 nf 4}
set limit_n  {w 2 l 0.15 nf 4}
set limit_p  {w 4 l 0.35 nf 8}
set driver_n {w 2 l 0.15 nf 4}
set driver_p {w 4 l 0.35 nf 8}
set pull_n   {w 2 l 4 nf 1}
set hold_n   {w 1 l 0.5 nf 1}
set input_cap    {w 12 l 12}
set coupling_cap {w 11.5 l 11.5}

# each feedback resistor of the schematic is two of these in series
set feedback_res {w 0.35 l 10}
set termination  {w 5.73 l 0.52}

# headers and footers are shared by both sides, so each side holds half of their fingers: one
# pair feeds the first two stages, the other the drivers, whose header half is two units
set front_header {w 4 l 0.35 nf 24}
set front_footer {w 2 l 0.35 nf 6}
set driver_header {w 4 l 0.35 nf 8}
set driver_footer {w 2 l 0.35 nf 8}

# enable gates
set nand_p {w 2 l 0.35 nf 1}
set nand_n {w 2 l 0.35 nf 2}
set inv_p  {w 2 l 0.35 nf 2}
set inv_n  {w 2 l 0.35 nf 1}

source [file join [file dirname [file normalize [info script]]] devices.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1
set res_narrow sky130_fd_pr__res_high_po_0p35
set res_wide sky130_fd_pr__res_high_po_5p73

# place a MIM with its box lower left at x y, flipped on request, and read its plates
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
    set plate {}
    foreach r [shapes $def mimcapcontact] {
        lassign $r px1 py1 px2 py2
        set plate [list $px1 $py1 $px2 $py2]
    }
    set m3 {}
    foreach r [shapes $def metal3] { lappend m3 $r }
    set mx1 [lindex [lsort -integer -index 0 $m3] 0 0]
    set my1 [lindex [lsort -integer -index 1 $m3] 0 1]
    set mx2 [lindex [lsort -integer -index 2 $m3] end 2]
    lassign $plate px1 py1 px2 py2
    if {$flip} {
        set plate [list [expr {$x1 + $mx2 - $px2}] [expr {$y1 + $py1 - $my1}] [expr {$x1 + $mx2 - $px1}] [expr {$y1 + $py2 - $my1}]]
    } else {
        set plate [list [expr {$x1 + $px1 - $mx1}] [expr {$y1 + $py1 - $my1}] [expr {$x1 + $px2 - $mx1}] [expr {$y1 + $py2 - $my1}]]
    }
    dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 plate $plate
}

# both gate bars of a device whose contacts alternate, extended to x and joined there in metal1
proc bar_link {dev x} {
    set bars [gate_bars $dev]
    set ys {}
    dict for {side bar} $bars {
        lassign $bar x1 y1 x2 y2
        wire G metal1 [expr {min($x1, $x - 30)}] $y1 [expr {max($x2, $x + 30)}] $y2
        lappend ys $y1 $y2
    }
    set ys [lsort -integer $ys]
    wire G metal1 [expr {$x - 30}] [lindex $ys 0] [expr {$x + 30}] [lindex $ys end]
    return $bars
}

# via1 centred at x y, with a metal2 pad
proc tap1 {net x y} { via $net via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}] }

# via1 and via2 centred at x y
proc tap12 {net x y} {
    via $net via1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via $net via2 [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}]
}

# metal1 from the listed stripes of a device down or up to y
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

# lower or upper head of a resistor, and its centre
proc head_of {dev which} {
    set heads [lsort -integer -index 1 [dict get $dev heads]]
    expr {$which eq "low" ? [lindex $heads 0] : [lindex $heads end]}
}
proc head_x {head} { expr {([lindex $head 0] + [lindex $head 2]) / 2} }

# ---------------------------------------------------------------- one side
# The P side is drawn above the centre line, and the cell is placed again flipped below it
# for the N side, so that the two sides match. Shared nets meet on the centre line.
open_layout fenmix_lobuf_side
puts "fenmix_lobuf: placing one side"

# rows, from the centre line out (y in um)
set y_p [u 7.6]
set x_devices [u 16.1]
set gap [u 0.45]

# place the nfet row on the centre line: the first stage, the front footer, the limiting stage,
# the driver, its footer and the pull-down, and the hold-down of the driver's input above and
# right of the pull-down
set n1 [device n1 $nfet_lvt $x_devices 0 {*}$first_n viagb 100]
set f12 [device f12 $nfet [expr {[dict get $n1 x2] + $gap}] 0 {*}$front_footer topc 1 botc 0 viagb 100]
set n2 [device n2 $nfet_lvt [expr {[dict get $f12 x2] + $gap}] 0 {*}$limit_n viagb 100]
set n3 [device n3 $nfet_lvt [expr {[dict get $n2 x2] + $gap}] 0 {*}$driver_n viagb 100]
set f3 [device f3 $nfet [expr {[dict get $n3 x2] + $gap}] 0 {*}$driver_footer topc 1 botc 0 viagb 100]
set pull [device pull $nfet [expr {[dict get $f3 x2] + $gap}] 0 {*}$pull_n viagb 100]
set hold [device hold $nfet [expr {[dict get $pull x2] + $gap}] [expr {[dict get $pull y2] + $gap}] {*}$hold_n topc 1 botc 0]

# place the LVT pfets above, and the header halves above them with a gap, because the rows'
# widths differ and shared ring sides would put their contacts out of line (licon.2)
set p1 [device p1 $pfet_lvt $x_devices $y_p {*}$first_p topc 0 botc 1]
set p2 [device p2 $pfet_lvt [expr {[dict get $p1 x2] + $gap}] $y_p {*}$limit_p topc 0 botc 1]
set p3 [device p3 $pfet_lvt [expr {[dict get $p2 x2] + $gap}] $y_p {*}$driver_p topc 0 botc 1]
set y_h [expr {[dict get $p1 y2] + [u 0.5]}]
set h12 [device h12 $pfet $x_devices $y_h {*}$front_header topc 0 botc 1 viagt 100]
set h3 [device h3 $pfet [expr {[dict get $h12 x2] + $gap}] $y_h {*}$driver_header topc 0 botc 1 viagt 100]
set h3b [device h3b $pfet [dict get $h3 x2] $y_h {*}$driver_header topc 0 botc 1 viagt 100]
set headers [list $h12 $h3 $h3b]
set h_top [dict get $h12 y2]

# join the pfet n-wells
box values [expr {$x_devices - [u 0.6]}] [expr {$y_p - [u 0.6]}] [expr {[dict get $h3b x2] + [u 0.3]}] [expr {$h_top + [u 0.3]}]
paint nwell

# place the input cap, the feedback resistors under it and the coupling cap over the driver
set res [concat $feedback_res viagb 100]
lassign [width_of $res_narrow {*}$res] res_width
set x_res [u 9.0]
set y_res [u 0.4]
set feedback {}
foreach k {0 1 2 3} {
    lappend feedback [device rf$k $res_narrow [expr {$x_res + $k * $res_width}] $y_res {*}$res]
}
set cin [mim cin [u 0.2] [u 6.5] $input_cap 0]
set cc [mim cc [u 32.3] [u 6.4] $coupling_cap 1]
set right [expr {[dict get $cc x2] + [u 0.25]}]

# channel tracks between the nfet row and the pfet row
# Metal3 keeps 1.2 um from the input cap's plate (capm.2b), so the tracks stay low.
set bufen_y [list [u 3.75] [u 4.0]]
set track_in [u 4.45]
set track_amp [u 4.35]
set track_lim [u 5.05]
set rise_y [u 5.05]

# bands in the nfet row (lower: stage source and footer drain, upper: stage drain)
set n_low [list [u 0.9] [u 1.5]]
set n_high [list [u 1.9] [u 2.4]]

# ---------------------------------------------------------------- stages
puts "fenmix_lobuf: routing the stages"
set p_low [list [expr {$y_p + [u 1.0]}] [expr {$y_p + [u 1.6]}]]
set p_high [list [expr {$y_p + [u 3.9]}] [expr {$y_p + [u 4.5]}]]
set h_low [list [expr {$y_h + [u 1.0]}] [expr {$y_h + [u 1.6]}]]

# join each nfet's alternating gate bars at its left end; the first two take the gate up
# there, the driver in its middle, where its pfet's bar lies
set gate_x {}
foreach n [list $n1 $n2 $n3] p [list $p1 $p2 $p3] {
    set xl [expr {[dict get $n x1] - [u 0.25]}]
    set bars [bar_link $n $xl]
    set xg [expr {$n eq $n3 ? [lindex [dict get $n top] 0 0] + 17 : $xl}]
    set pbar [dict get [gate_bars $p] bottom]
    wire G metal1 [expr {min([lindex $pbar 0], $xg - 30)}] [lindex $pbar 1] [lindex $pbar 2] [lindex $pbar 3]
    set ytop [bar_y [dict get $bars top]]
    tap1 G $xg $ytop
    tap1 G $xg [bar_y $pbar]
    wire G metal2 [expr {$xg - 32}] $ytop [expr {$xg + 32}] [bar_y $pbar]
    lappend gate_x $xg
}

# nfet sources with the footer drains on the lower band, one band for the front stages
strap VSS12 [list $n1 $n2] 0 {*}$n_low
strap VSS12 [list $f12] 1 {*}$n_low
wire VSS12 metal2 [lindex [dict get $n1 stripes] 0] [lindex $n_low 0] [lindex [dict get $n2 stripes] end] [lindex $n_low 1]
strap VSS3 [list $n3] 0 {*}$n_low
strap VSS3 [list $f3] 1 {*}$n_low
wire VSS3 metal2 [lindex [dict get $n3 stripes] 0] [lindex $n_low 0] [lindex [dict get $f3 stripes] end-1] [lindex $n_low 1]

# join the stage sources to the other side across the centre line
foreach n [list $n1 $n3] net {VSS12 VSS3} {
    set xv [lindex [dict get $n stripes] 0]
    wire $net metal2 [expr {$xv - 32}] 0 [expr {$xv + 32}] [lindex $n_low 1]
}

# footers: sources down to the ring, gate bars up to the enable line
foreach f [list $f12 $f3] {
    stripe_drop VSS $f 0 0
    set fbar [dict get [gate_bars $f] top]
    wire BUFEN metal1 [lindex $fbar 0] [lindex $fbar 1] [lindex $fbar 2] [lindex $bufen_y 1]
}

# stage outputs: nfet drains on the upper band, up to the pfet drains on their lower band;
# the driver's riser stands over its footer, where the driver output line runs
set out_x {}
foreach n [list $n1 $n2 $n3] p [list $p1 $p2 $p3] {
    strap OUT [list $n] 1 {*}$n_high
    strap OUT [list $p] 1 {*}$p_low
    set xo [expr {$n eq $n3 ? [lindex [dict get $p stripes] end-1] : [lindex [dict get $n stripes] 1]}]
    wire OUT metal2 [expr {$xo - 32}] [lindex $n_high 0] [expr {$xo + 32}] [lindex $p_low 1]
    lappend out_x $xo
}

# pfet sources on the upper band, up to the header drains
strap VDD12 [list $p1] 0 {*}$p_high
strap VDD12 [list $p2] 0 {*}$p_high
strap VDD3 [list $p3] 0 {*}$p_high
strap VDD12 [list $h12] 1 {*}$h_low
strap VDD3 [list $h3 $h3b] 1 {*}$h_low
foreach p [list $p1 $p2] {
    foreach i {1 3} {
        set x [lindex [dict get $p stripes] $i]
        wire VDD12 metal2 [expr {$x - 32}] [lindex $p_high 0] [expr {$x + 32}] [lindex $h_low 1]
    }
}
set x_link3 [expr {[dict get $p3 x2] + [u 0.3]}]
wire VDD3 metal2 [lindex [dict get $p3 stripes] 0] [lindex $p_high 0] [expr {$x_link3 + 32}] [lindex $p_high 1]
wire VDD3 metal2 [expr {$x_link3 - 32}] [lindex $p_high 0] [expr {$x_link3 + 32}] [lindex $h_low 1]
wire VDD3 metal2 [expr {$x_link3 - 32}] [lindex $h_low 0] [lindex [dict get $h3 stripes] 1] [lindex $h_low 1]

# header sources up to the VDD ring
foreach h $headers { stripe_drop VDD $h 0 [expr {[dict get $h y2] + 23}] }

# take each stage supply across to the other side in metal4, clear of the coupling cap
foreach net {VDD12 VDD3} p [list $p1 $p3] {
    set xs [lindex [dict get $p stripes] 0]
    set ys [expr {([lindex $p_high 0] + [lindex $p_high 1]) / 2}]
    via $net via2 [expr {$xs - 32}] [expr {$ys - 28}] [expr {$xs + 32}] [expr {$ys + 28}]
    wire $net metal3 [expr {$xs - 52}] [expr {$ys - 52}] [expr {$xs + 52}] [expr {$ys + 52}]
    via $net via3 [expr {$xs - 32}] [expr {$ys - 32}] [expr {$xs + 32}] [expr {$ys + 32}]
    wire $net metal4 [expr {$xs - 40}] 0 [expr {$xs + 40}] [expr {$ys + 40}]
}

# run the header gate bars along the row as one BUFENB line
set hbars {}
foreach h $headers { lappend hbars [dict get [gate_bars $h] bottom] }
set bufenb_y [list [lindex $hbars 0 1] [lindex $hbars 0 3]]
set x_bufenb [expr {$x_devices - [u 0.6]}]
wire BUFENB metal1 [expr {$x_bufenb - 40}] [lindex $bufenb_y 0] [lindex $hbars end 2] [lindex $bufenb_y 1]

# lay the enable line over the nfet row
set x_bufen [expr {$x_devices - [u 0.9]}]
wire BUFEN metal1 [expr {$x_bufen - 40}] [lindex $bufen_y 0] [lindex [dict get $f3 top] end 2] [lindex $bufen_y 1]

# ---------------------------------------------------------------- feedback resistors
# The four units stand in a row, IN, AMP, AMP, LIM on their lower heads, joined in pairs at the top.
lassign $feedback ra rb rc rd
foreach {a b} [list $ra $rb $rc $rd] {
    set ha [head_of $a high]
    set hb [head_of $b high]
    wire MID metal1 [expr {[head_x $ha] - 25}] [expr {[lindex $ha 3] - [u 0.4]}] [expr {[head_x $hb] + 25}] [lindex $ha 3]
}
set hb [head_of $rb low]
set hc [head_of $rc low]
wire AMP metal1 [expr {[head_x $hb] - 25}] [lindex $hb 1] [expr {[head_x $hc] + 25}] [expr {[lindex $hb 1] + [u 0.4]}]

# bring the lower heads up in metal1: IN to its metal2 line, AMP and LIM above it to metal3
set x_in_head [head_x [head_of $ra low]]
wire IN metal1 [expr {$x_in_head - 25}] [lindex [head_of $ra low] 1] [expr {$x_in_head + 25}] [expr {$track_in + 40}]
tap1 IN $x_in_head $track_in
set x_amp_head [head_x $hc]
set x_lim_head [head_x [head_of $rd low]]
foreach net {AMP LIM} x [list $x_amp_head $x_lim_head] head [list $hc [head_of $rd low]] {
    wire $net metal1 [expr {$x - 25}] [lindex $head 1] [expr {$x + 25}] [expr {$rise_y + 40}]
    tap12 $net $x $rise_y
}

# connect the stage inputs: IN on metal2 from its resistor to the first gate, AMP and LIM on
# metal3 tracks that cross the gate and output risers, tapping their own
lassign $gate_x g1 g2 g3
lassign $out_x o1 o2 o3
wire IN metal2 [expr {$x_in_head - 32}] [expr {$track_in - 40}] [expr {$g1 + 32}] [expr {$track_in + 40}]
# LIM rises to a track of its own past the input cap's keep-out, clear of AMP
set x_jog [expr {$x_devices - [u 0.6]}]
set track_lim_far [u 6.2]
foreach {net track from to taps} [list AMP $track_amp $x_amp_head $g2 [list $o1 $g2] \
        LIM $track_lim $x_lim_head $x_jog {}] {
    wire $net metal3 [expr {$from - 40}] [expr {$track - 30}] [expr {$to + 40}] [expr {$track + 30}]
    wire $net metal3 [expr {$from - 40}] [expr {min($track, $rise_y) - 30}] [expr {$from + 40}] [expr {max($track, $rise_y) + 40}]
    foreach x $taps {
        via $net via2 [expr {$x - 32}] [expr {$track - 28}] [expr {$x + 32}] [expr {$track + 28}]
        wire $net metal2 [expr {$x - 32}] [expr {$track - 40}] [expr {$x + 32}] [expr {$track + 40}]
    }
}
wire LIM metal3 [expr {$x_jog - 40}] [expr {$track_lim - 30}] [expr {$x_jog + 40}] [expr {$track_lim_far + 30}]
wire LIM metal3 [expr {$x_jog - 40}] [expr {$track_lim_far - 30}] [expr {$g3 + 40}] [expr {$track_lim_far + 30}]
foreach x [list $o2 $g3] {
    via LIM via2 [expr {$x - 32}] [expr {$track_lim_far - 28}] [expr {$x + 32}] [expr {$track_lim_far + 28}]
    wire LIM metal2 [expr {$x - 32}] [expr {$track_lim_far - 40}] [expr {$x + 32}] [expr {$track_lim_far + 40}]
}

# tie the resistor rings to the first nfet's ring along the centre line, under its gate link
set res_right [dict get $rd x2]
wire VSS metal1 $x_res 0 $res_right [expr {$y_res + 23}]
wire VSS metal1 [expr {$res_right - [u 0.3]}] 0 [expr {$x_devices + [u 0.3]}] [u 0.2]
wire VSS metal1 $x_devices 0 [dict get $pull x2] 23

# ---------------------------------------------------------------- input cap
# bring the termination's head up to the bottom plate here, in the plate's own cell, so that
# the rule decks see one bottom plate polygon (capm.2b)
set term [concat $termination viagr 100]
set probe [device term_probe $res_wide 0 0 {*}$term]
set term_height [dict get $probe y2]
lassign [lindex [lsort -integer -index 1 [dict get $probe heads]] end] head_x1 head_y1 head_x2 head_y2
set x_head [expr {[u 0.4] + $head_x1 + [u 0.4]}]
set y_head [expr {($head_y1 + $head_y2) / 2 - $term_height / 2}]
set probe_def [instance list celldef term_probe]
select cell term_probe
delete
cellname delete $probe_def
via LOBP via1 [expr {$x_head - 26}] [expr {$y_head - 32}] [expr {$x_head + 26}] [expr {$y_head + 32}]
via LOBP via2 [expr {$x_head - 32}] [expr {$y_head - 28}] [expr {$x_head + 32}] [expr {$y_head + 28}]
wire LOBP metal3 [expr {$x_head - 60}] [expr {$y_head - 60}] [expr {$x_head + 60}] [expr {[dict get $cin y1] + 60}]

# bring the top plate down to the IN track, and the bottom plate out to the pin edge
lassign [dict get $cin plate] px1 py1 px2 py2
set x_in [expr {$x_in_head + [u 0.6]}]
via IN via2 [expr {$x_in - 32}] [expr {$track_in - 28}] [expr {$x_in + 32}] [expr {$track_in + 28}]
wire IN metal3 [expr {$x_in - 50}] [expr {$track_in - 50}] [expr {$x_in + 50}] [expr {$track_in + 50}]
via IN via3 [expr {$x_in - 32}] [expr {$track_in - 32}] [expr {$x_in + 32}] [expr {$track_in + 32}]
wire IN metal4 [expr {$x_in - 40}] [expr {$track_in - 40}] [expr {$x_in + 40}] [expr {$py1 + 40}]
wire LOBP metal3 0 [dict get $cin y1] [dict get $cin x1] [dict get $cin y2]

# ---------------------------------------------------------------- driver and coupling cap
# join the pull-down's gates and take them to the BUFENB line
set pull_xg [expr {[dict get $pull x1] - [u 0.25]}]
set pbars [bar_link $pull $pull_xg]
tap1 BUFENB $pull_xg [bar_y [dict get $pbars top]]
set hbar3 [lindex $hbars end]
tap1 BUFENB $pull_xg [bar_y $hbar3]
wire BUFENB metal2 [expr {$pull_xg - 32}] [bar_y [dict get $pbars top]] [expr {$pull_xg + 32}] [bar_y $hbar3]

# pull-down: drain on the driver output line, which runs over the last footer; its source
# reaches VSS in metal2, because its lower gate bar blocks the stripe
strap DRV [list $pull] 1 {*}$n_high
strap VSS [list $pull] 0 {*}$n_low
set xv [lindex [dict get $pull stripes] 0]
wire VSS metal2 [expr {$xv - 32}] 0 [expr {$xv + 32}] [lindex $n_low 1]
wire DRV metal2 [lindex [dict get $n3 stripes] 1] [lindex $n_high 0] [lindex [dict get $pull stripes] 1] [lindex $n_high 1]

# drop the coupling cap's bottom plate to the driver output line
set x_drop [expr {[lindex [dict get $pull stripes] 1] + [u 1.2]}]
wire DRV metal2 [lindex [dict get $pull stripes] 1] [lindex $n_high 0] [expr {$x_drop + 40}] [lindex $n_high 1]
set yd [expr {([lindex $n_high 0] + [lindex $n_high 1]) / 2}]
via DRV via2 [expr {$x_drop - 32}] [expr {$yd - 28}] [expr {$x_drop + 32}] [expr {$yd + 28}]
wire DRV metal3 [expr {$x_drop - 60}] [expr {$yd - 60}] [expr {$x_drop + 60}] [expr {[dict get $cc y1] + 40}]

# hold-down: gate bar out to the BUFENB riser, left stripe across to the driver's gate riser in
# metal1 above the pull-down, right stripe down to the VSS line in metal2
set hold_bar [dict get [gate_bars $hold] top]
wire BUFENB metal1 [expr {$pull_xg - 30}] [lindex $hold_bar 1] [lindex $hold_bar 2] [lindex $hold_bar 3]
tap1 BUFENB $pull_xg [bar_y $hold_bar]
lassign [dict get $hold stripes] hold_drain hold_source
set y_hold [expr {([dict get $hold sy1] + [dict get $hold sy2]) / 2}]
tap1 LIM $g3 $y_hold
wire LIM metal1 [expr {$g3 - 26}] [expr {$y_hold - 30}] [expr {$hold_drain + 23}] [expr {$y_hold + 30}]
via VSS via1 [expr {$hold_source - 26}] [expr {$y_hold - 40}] [expr {$hold_source + 26}] [expr {$y_hold + 40}]
wire VSS metal2 [expr {$hold_source - 32}] 0 [expr {$hold_source + 32}] [expr {$y_hold + 40}]

# take the top plate out to the cell edge
lassign [dict get $cc plate] px1 py1 px2 py2
set gate_pin [list [expr {($py1 + $py2) / 2 - [u 1.0]}] [expr {($py1 + $py2) / 2 + [u 1.0]}]]
wire LON_G metal4 [expr {$px2 - 20}] [lindex $gate_pin 0] $right [lindex $gate_pin 1]

# ---------------------------------------------------------------- rails
set vdd_rail [list [expr {$h_top - [u 0.25]}] [expr {$h_top + [u 0.25]}]]
wire VDD metal2 0 [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
wire VDD metal1 [dict get $h12 x1] [expr {$h_top - 23}] [dict get $h3b x2] [expr {$h_top + 23}]
foreach h $headers {
    set i 0
    foreach x [dict get $h stripes] {
        if {$i % 2 == 0} { tap1 VDD $x $h_top }
        incr i
    }
}

select top cell
lassign [box values] side_x1 side_y1 side_x2 side_y2
writeall force fenmix_lobuf_side
set side_right $right

# ---------------------------------------------------------------- the cell
load fenmix_lobuf -silent
puts "fenmix_lobuf: placing both sides"
# getcell puts an instance's box at the cursor, so each is moved until its origin sits on the
# centre line, the second one flipped
box values 0 0 0 0
getcell fenmix_lobuf_side
select cell fenmix_lobuf_side_0
move left [expr {-$side_x1}]
move down [expr {-$side_y1}]
box values 0 0 0 0
getcell fenmix_lobuf_side v
select cell fenmix_lobuf_side_1
move left [expr {-$side_x1}]
move down $side_y2

# paint a rectangle and its mirror below the centre line
proc both {net layer x1 y1 x2 y2} {
    wire $net $layer $x1 $y1 $x2 $y2
    wire $net $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}
proc both_via {net cut x1 y1 x2 y2} {
    via $net $cut $x1 $y1 $x2 $y2
    via $net $cut $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

# place the termination across the centre line and bring its heads up to the cap plates
puts "fenmix_lobuf: placing the termination and the enable gates"
set r1 [device r1 $res_wide [u 0.4] [expr {-$term_height / 2}] {*}$term]
lassign [lindex [lsort -integer -index 1 [dict get $r1 heads]] end] head_x1 head_y1 head_x2 head_y2
set head [lindex [lsort -integer -index 1 [dict get $r1 heads]] end]
if {abs(($head_y1 + $head_y2) / 2 - $y_head) > 20 || [lindex $head 0] > $x_head - 60} {
    error "fenmix_lobuf: the termination head moved from the stack drawn in the side cell"
}

# tie the termination's ring to the centre line
set ring_x [dict get $r1 x2]
wire VSS metal1 [expr {$ring_x - 23}] [u -0.2] [expr {$x_res + [u 0.2]}] [u 0.2]

# enable gates: the nfets above the termination, the pfets below it, one column each for
# EN, LOBUF and the inverter, their gates joined across the termination in metal2
set y_n [u 3.5]
set m21 [device m21 $nfet [u 0.5] $y_n {*}$nand_n topc 0 botc 1 viagt 100]
set m22 [device m22 $nfet [dict get $m21 x2] $y_n {*}$nand_n topc 0 botc 1 viagt 100]
set m24 [device m24 $nfet [dict get $m22 x2] $y_n {*}$inv_n topc 0 botc 1 viagt 100]
lassign [width_of $pfet {*}$nand_p topc 1 botc 0] w_p h_p
set y_pl [expr {[u -3.6] - $h_p}]
set m19 [device m19 $pfet [u 0.5] $y_pl {*}$nand_p topc 1 botc 0 viagb 100]
set m20 [device m20 $pfet [expr {[dict get $m19 x2] + [u 0.5]}] $y_pl {*}$nand_p topc 1 botc 0 viagb 100]
set m23 [device m23 $pfet [expr {[dict get $m20 x2] + [u 0.5]}] $y_pl {*}$inv_p topc 1 botc 0 viagb 100]
box values [u 0.1] [expr {$y_pl - [u 0.4]}] [expr {[dict get $m23 x2] + [u 0.2]}] [u -3.2]
paint nwell

# join each column's gates
set link_x [list [u 1.9] [u 3.9] [u 7.3]]
foreach n [list $m21 $m22 $m24] p [list $m19 $m20 $m23] x $link_x net {EN LOBUF BUFENB} {
    set nbar [dict get [gate_bars $n] bottom]
    set pbar [dict get [gate_bars $p] top]
    foreach bar [list $nbar $pbar] {
        lassign $bar x1 y1 x2 y2
        wire $net metal1 [expr {min($x1, $x - 30)}] $y1 [expr {max($x2, $x + 30)}] $y2
        tap1 $net $x [bar_y $bar]
    }
    wire $net metal2 [expr {$x - 32}] [bar_y $pbar] [expr {$x + 32}] [bar_y $nbar]
}

# nfet straps: BUFENB low on M23, the stack above it joining M23 and M24, sources up to the ring
set n_band_low [band $m21 0.2 0.5]
set n_band_high [band $m21 0.62 0.92]
set x_bufenb_gate [u 3.1]
strap BUFENB [list $m21] 1 {*}$n_band_low
wire BUFENB metal2 [lindex [dict get $m21 stripes] 1] [lindex $n_band_low 0] [expr {$x_bufenb_gate + 32}] [lindex $n_band_low 1]
strap STACK [list $m21] 0 {*}$n_band_high
strap STACK [list $m22] 1 {*}$n_band_high
wire STACK metal2 [lindex [dict get $m21 stripes] 0] [lindex $n_band_high 0] [lindex [dict get $m22 stripes] 1] [lindex $n_band_high 1]
foreach dev [list $m22 $m24] { stripe_drop VSS $dev 0 [expr {[dict get $dev y2] + 23}] }
strap BUFEN [list $m24] 1 {*}$n_band_low
set n_ring [dict get $m21 y2]
wire VSS metal1 [dict get $m21 x1] [expr {$n_ring - 23}] [u 8.2] [expr {$n_ring + 23}]

# pfet straps: drains on one band, sources down to the ring
set p_band [band $m19 0.1 0.4]
strap BUFENB [list $m19 $m20] 1 {*}$p_band
strap BUFEN [list $m23] 1 {*}$p_band
foreach dev [list $m19 $m20 $m23] { stripe_drop VDD $dev 0 [expr {[dict get $dev y1] - 23}] }
set p_ring [dict get $m19 y1]
wire VDD metal1 [u 0.15] [expr {$p_ring - 23}] [dict get $m23 x2] [expr {$p_ring + 23}]

# NAND output down to the pfet drains and across to the inverter gate on metal3
wire BUFENB metal2 [expr {$x_bufenb_gate - 32}] [lindex $p_band 0] [expr {$x_bufenb_gate + 32}] [lindex $n_band_low 1]
set y_enb [u -1.6]
set x_enb_feed [u 8.7]
foreach x [list $x_bufenb_gate [lindex $link_x 2] $x_enb_feed] {
    via BUFENB via2 [expr {$x - 32}] [expr {$y_enb - 28}] [expr {$x + 32}] [expr {$y_enb + 28}]
}
wire BUFENB metal3 [expr {$x_bufenb_gate - 40}] [expr {$y_enb - 30}] [expr {$x_enb_feed + 40}] [expr {$y_enb + 30}]

# inverter output down to its pfet and out to the enable line's riser on metal3
set x_out_n [lindex [dict get $m23 stripes] 1]
wire BUFEN metal2 $x_out_n [lindex $n_band_low 0] [lindex [dict get $m24 stripes] 1] [lindex $n_band_low 1]
wire BUFEN metal2 [expr {$x_out_n - 32}] [lindex $p_band 0] [expr {$x_out_n + 32}] [lindex $n_band_low 1]
set y_en_out [u 1.6]
set x_riser $x_bufen
foreach x [list $x_out_n $x_riser] {
    via BUFEN via2 [expr {$x - 32}] [expr {$y_en_out - 28}] [expr {$x + 32}] [expr {$y_en_out + 28}]
}
wire BUFEN metal3 [expr {$x_out_n - 40}] [expr {$y_en_out - 30}] [expr {$x_riser + 40}] [expr {$y_en_out + 30}]
wire BUFEN metal2 [expr {$x_riser - 32}] [expr {-[lindex $bufen_y 1]}] [expr {$x_riser + 32}] [lindex $bufen_y 1]
set y [expr {([lindex $bufen_y 0] + [lindex $bufen_y 1]) / 2}]
both_via BUFEN via1 [expr {$x_riser - 26}] [expr {$y - 32}] [expr {$x_riser + 26}] [expr {$y + 32}]

# BUFENB up and down to both header bar lines
set yb [expr {([lindex $bufenb_y 0] + [lindex $bufenb_y 1]) / 2}]
wire BUFENB metal2 [expr {$x_enb_feed - 32}] [expr {-$yb - 32}] [expr {$x_enb_feed + 32}] [expr {$yb + 32}]
both BUFENB metal2 [expr {$x_enb_feed - 32}] [expr {$yb - 32}] [expr {$x_bufenb + 32}] [expr {$yb + 32}]
both_via BUFENB via1 [expr {$x_bufenb - 26}] [expr {$yb - 32}] [expr {$x_bufenb + 26}] [expr {$yb + 32}]

# tie the enable nfets' ring to the centre line, and the pfets' ring to the lower VDD rail
set x_vss_drop [u 8.1]
wire VSS metal1 [expr {$x_vss_drop - 20}] 0 [expr {$x_vss_drop + 20}] [expr {$n_ring + 23}]
set x_vdd_drop [u 0.3]
tap1 VDD $x_vdd_drop $p_ring
wire VDD metal2 [expr {$x_vdd_drop - 32}] [expr {-[lindex $vdd_rail 1]}] [expr {$x_vdd_drop + 32}] $p_ring

# EN and LOBUF in from the pin edge on metal3, under the cap plates' keep-out
set en_y [u 0.4]
foreach net {EN LOBUF} x [lrange $link_x 0 1] y [list $en_y [expr {-$en_y}]] {
    via $net via2 [expr {$x - 32}] [expr {$y - 28}] [expr {$x + 32}] [expr {$y + 28}]
    wire $net metal3 0 [expr {$y - 30}] [expr {$x + 40}] [expr {$y + 30}]
}

# VSS out to the right edge beside the pull-downs
set pull_x1 [dict get $pull x1]
wire VSS metal2 $pull_x1 [u -0.25] $side_right [u 0.25]
wire VSS metal1 $pull_x1 [u -0.2] [dict get $pull x2] [u 0.2]
for {set x [expr {$pull_x1 + [u 0.3]}]} {$x < [dict get $pull x2] - [u 0.2]} {incr x [u 0.6]} {
    via VSS via1 [expr {$x - 26}] [u -0.13] [expr {$x + 26}] [u 0.13]
}

# label the ports at the edges, in the order of the schematic
puts "fenmix_lobuf: labelling the ports"
set cap_y [list [expr {[dict get $cin y1] + [u 3]}] [expr {[dict get $cin y2] - [u 3]}]]
pin VDD metal2 0 [lindex $vdd_rail 0] [u 1] [lindex $vdd_rail 1] 1
pin VDD metal2 0 [expr {-[lindex $vdd_rail 1]}] [u 1] [expr {-[lindex $vdd_rail 0]}] 1
pin VSS metal2 [expr {$side_right - [u 1]}] [u -0.25] $side_right [u 0.25] 2
pin LOBP metal3 0 [lindex $cap_y 0] [u 0.2] [lindex $cap_y 1] 3
pin LOBN metal3 0 [expr {-[lindex $cap_y 1]}] [u 0.2] [expr {-[lindex $cap_y 0]}] 4
pin LOBUF metal3 0 [expr {-$en_y - 30}] [u 0.5] [expr {-$en_y + 30}] 5
pin EN metal3 0 [expr {$en_y - 30}] [u 0.5] [expr {$en_y + 30}] 6
pin LOP_G metal4 [expr {$side_right - [u 1]}] [expr {-[lindex $gate_pin 1]}] $side_right [expr {-[lindex $gate_pin 0]}] 7
pin LON_G metal4 [expr {$side_right - [u 1]}] [lindex $gate_pin 0] $side_right [lindex $gate_pin 1] 8

# write the layout and its GDS
select top cell
lassign [box values] x1 y1 x2 y2
writeall force
gds write fenmix_lobuf.gds
puts "fenmix_lobuf: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um, written to $out"
quit -noprompt
