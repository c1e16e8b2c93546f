# grrng_mlatch_x1: metastable-latch entropy bit with a ten-bit offset trim.
#
# The lower row holds the latch in the middle (footer on the centre line, the pairs, precharge and
# output inverters to either side) and the fine trim of each node toward the cell's edges. The
# upper row holds the coarse trim of each node at the edges and the trim drivers and the release
# inverter between them. Node a is the left half and node b its mirror image, down to the dummy
# lanes that stand in for a's trim wiring on b. Only the drivers in the upper row's middle have
# no mirror image. Nets that change rows cross the VDD rail on Metal3.

set width 94.08
set centre [expr {$width / 2.0}]

# sizes
set narrow_w 0.15
set l 0.13
# Two lines cross the strips in each gap between units, and a strip contact fits between them.
set unit_gap 1.50
set pad_room [expr {$gr::pad + $gr::pad_gap}]
set pad_offset [expr {$gr::pad_gap + $gr::pad / 2.0}]

# Metal2 lanes, row-local, on the platform's 0.42 um track grid. The lowest lane is the spine of
# the island (lower row) or free (upper row); the highest carries node a or b.
set lanes {0.84 1.26 1.68 2.10 2.52 2.94}
set spine_lane 0.555
set tail_lane 0.80
set reset_lane 1.26
set reset_top 1.83
set node_lane 2.94

# fine switches sit low in the NMOS hole, under the comb that joins their unit columns
set switch_middle 0.555
set comb {0.84 1.00}
set comb_y 0.84

# coarse units from the cell edge, and the Metal3 drops of a and b just inside them
set coarse_order {4 3 2 1 0}
set coarse_left 1.02
set coarse_end $coarse_left
foreach k $coarse_order {
    set coarse_end [expr {$coarse_end + [gr::active_length $l [expr {1 << $k}] $narrow_w] + $unit_gap}]
}
set coarse_end [expr {$coarse_end - $unit_gap}]
set node_drop [expr {$coarse_end + 1.10}]

# coarse bar between the ntap strip and a narrow PMOS, row-local
set bar {2.40 2.56}

# row-local heights where narrow columns start and end their Metal1 extensions
set low_extension 0.40
set tail_top 0.905
set pmos_column_top 3.38


namespace eval ml {
    variable mirror 0
    variable lanes_used {}
}

# x in the half being drawn, from x in the left half
proc ml::x {x} {
    variable mirror
    return [expr {$mirror ? $::width - $x : $x}]
}

# Left edge of a device that spans x .. x + length in the left half
proc ml::at {x length} {
    variable mirror
    return [expr {$mirror ? $::width - $x - $length : $x}]
}

proc ml::side {side} {
    variable mirror
    if {!$mirror} {
        return $side
    }
    return [expr {$side eq "left" ? "right" : "left"}]
}

# Column index of a device from its index counted from the cell's outer edge
proc ml::column {dev k} {
    variable mirror
    if {!$mirror} {
        return $k
    }
    return [expr {[llength [dict get $dev columns]] - 1 - $k}]
}

proc ml::column_centre {dev k} {
    lassign [lindex [dict get $dev columns] $k] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc ml::pad_centre {pad} {
    lassign $pad x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal1 line 0.21 wide about x between two row-local heights, crossing whatever strips lie
# between them
proc ml::line {row x y1 y2} {
    set ya [gr::y $row $y1]
    set yb [gr::y $row $y2]
    gr::vline [expr {$x - 0.105}] [expr {$x + 0.105}] $ya $yb
    ml::cross $row [expr {$x - 0.105}] [expr {$x + 0.105}] $y1 $y2
}

# Record a vertical Metal1 span that comes within Metal1 spacing of a strip's contact bar
proc ml::cross {row x1 x2 y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set reach [expr {$gr::contact / 2.0 + $gr::metal1_space}]
    foreach kind {n p} strip [list $gr::ptap_inner $gr::ntap_inner] {
        set middle [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
        if {$high > $middle - $reach + 1e-6 && $low < $middle + $reach - 1e-6} {
            gr::crossing $row $kind $x1 $x2
        }
    }
}

# Column k of a device stretched to a row-local height, recording any strip it crosses
proc ml::column_to {dev k y} {
    set row [dict get $dev row]
    gr::column_to $dev $k [gr::y $row $y]
    lassign [lindex [dict get $dev columns] $k] x1 x2
    set ys [list $y [expr {[dict get $dev kind] eq "n" ? $gr::nmos_centre : $gr::pmos_centre}]]
    ml::cross $row $x1 $x2 {*}$ys
}

# Via1 on a column or line at row-local y. By default its Metal1 endcap runs along the line
# and its Metal2 endcap along the lane, so neither reaches a neighbour 0.42 away.
proc ml::via {row x y {along lane}} {
    set yc [gr::y $row $y]
    if {$along ne "lane"} {
        gr::via1 $x $yc $along
        return
    }
    ml::cut via1 $x $yc
    gr::rect metal1 [expr {$x - 0.105}] [expr {$yc - 0.145}] [expr {$x + 0.105}] [expr {$yc + 0.145}]
    gr::rect metal2 [expr {$x - 0.145}] [expr {$yc - 0.105}] [expr {$x + 0.145}] [expr {$yc + 0.105}]
}

proc ml::cut {type x y} {
    set h [expr {$gr::via / 2.0}]
    gr::rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal2 lane from x1 to x2 at row-local y
proc ml::lane {row x1 x2 y} {
    set yc [gr::y $row $y]
    gr::m2_path [list $x1 $yc $x2 $yc]
}

# Stack from Metal1 to Metal3 at (x, cell y), its Metal2 long enough for the area rule. The
# Metal1 endcap runs along the line below, the Metal2 one along the lanes.
proc ml::stack {x y} {
    ml::cut via1 $x $y
    ml::cut via2 $x $y
    gr::rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    gr::rect metal2 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
    gr::rect metal3 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
}

# Fine unit k of one node: an NMOS switch from the island, 2^k narrow fingers, under a PMOS gate
# load of as many fingers. The switch sits low in its hole, so that its unit columns meet on a
# comb above it and the island's columns on the spine below, and only one line per unit crosses
# the strips to the load's pad. The switch's gate arm runs above it to a pad facing the cell
# edge, which carries the trim line (node a) or the tie to VDD (node b).
proc ml::fine_unit {x nf lane} {
    variable mirror
    set length [gr::active_length $::l $nf $::narrow_w]
    set left [ml::at $x $length]
    set switch [gr::mos 0 n $left $::narrow_w $::l $nf $::switch_middle]
    set load [gr::mos 0 p $left $::narrow_w $::l $nf]
    set load_pad [gr::gate_pad $load [ml::side right]]

    # switch gate arm above the dogbone, and its pad
    set side [ml::side left]
    if {$side eq "left"} {
        set pad_x2 [expr {$left - $gr::pad_gap}]
        set pad_x1 [expr {$pad_x2 - $gr::pad}]
    } else {
        set pad_x1 [expr {$left + $length + $gr::pad_gap}]
        set pad_x2 [expr {$pad_x1 + $gr::pad}]
    }
    set xs [list $pad_x1 $pad_x2]
    foreach gate [dict get $switch gates] {
        lappend xs {*}$gate
    }
    set arm_bottom [expr {$::switch_middle + $gr::dogbone / 2.0 + $gr::arm_gap}]
    gr::rrect poly 0 [tcl::mathfunc::min {*}$xs] $arm_bottom [tcl::mathfunc::max {*}$xs] \
        [expr {$arm_bottom + $gr::arm}]
    set gate_x [expr {($pad_x1 + $pad_x2) / 2.0}]
    set half [expr {$gr::pad / 2.0}]
    gr::rrect poly 0 $pad_x1 [expr {$::comb_y - $half}] $pad_x2 [expr {$::comb_y + $half}]
    gr::contact pc $gate_x [gr::y 0 $::comb_y]
    gr::m1 0 [expr {$gate_x - 0.13}] [expr {$::comb_y - 0.08}] [expr {$gate_x + 0.13}] \
        [expr {$::comb_y + 0.08}]

    # island columns to the spine, unit columns up to the comb
    set far {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [ml::column $switch $k]
        set cx [ml::column_centre $switch $column]
        if {$k % 2 == 0} {
            # Widened rather than taller, which the comb above does not allow, for the area rule.
            # An end column widens inward only, away from the pad lines.
            set x1 [expr {$cx - 0.195}]
            set x2 [expr {$cx + 0.195}]
            if {$k == 0} {
                if {$side eq "left"} { set x1 [expr {$cx - 0.13}]; set x2 [expr {$cx + 0.26}] } else { set x1 [expr {$cx - 0.26}]; set x2 [expr {$cx + 0.13}] }
            } elseif {$k == $nf} {
                if {$side eq "left"} { set x1 [expr {$cx - 0.26}]; set x2 [expr {$cx + 0.13}] } else { set x1 [expr {$cx - 0.13}]; set x2 [expr {$cx + 0.26}] }
            }
            gr::m1 0 $x1 $::low_extension $x2 0.66
            ml::via 0 $cx $::spine_lane x
        } else {
            ml::column_to $switch $column [lindex $::comb 1]
            lappend far $column
        }
    }

    # load columns to VDD
    for {set k 0} {$k <= $nf} {incr k} {
        gr::column_to_rail $load $k
    }

    # comb from the unit columns to the load's pad line
    set pad_x [ml::pad_centre $load_pad]
    set xs [list [expr {$pad_x - 0.105}] [expr {$pad_x + 0.105}]]
    foreach column $far {
        lappend xs {*}[lindex [dict get $switch columns] $column]
    }
    gr::m1 0 [tcl::mathfunc::min {*}$xs] [lindex $::comb 0] [tcl::mathfunc::max {*}$xs] \
        [lindex $::comb 1]
    ml::line 0 $pad_x $gr::pmos_pad_y [lindex $::comb 0]

    # Switch gate line. On b it runs to VDD; on a it stops short of the rail, so that both nodes'
    # unit nets see the same neighbours.
    if {$mirror} {
        ml::line 0 $gate_x $::comb_y $gr::row_height
    } else {
        ml::line 0 $gate_x $::comb_y $::pmos_column_top
    }
    if {$lane ne {}} {
        ml::via 0 $gate_x $lane
    }

    return [dict create left $left right [expr {$left + $length}] switch $switch load $load \
                gate_x $gate_x]
}

# Coarse unit k of one node: a PMOS switch from the node, 2^k narrow fingers, over an NMOS gate
# load of as many fingers. The load's pad faces the cell edge and rises to the bar under the
# switch; the switch's pad faces the middle and carries the trim line (node a) or a tie (node b).
proc ml::coarse_unit {x nf lane tie} {
    variable mirror
    set length [gr::active_length $::l $nf $::narrow_w]
    set left [ml::at $x $length]
    set switch [gr::mos 1 p $left $::narrow_w $::l $nf]
    set load [gr::mos 1 n $left $::narrow_w $::l $nf]
    set switch_pad [gr::gate_pad $switch [ml::side right]]
    set load_pad [gr::gate_pad $load [ml::side left]]

    # node columns to the node's lane, unit columns down to the bar
    set near {}
    set node_columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [ml::column $switch $k]
        set cx [ml::column_centre $switch $column]
        if {$k % 2 == 0} {
            ml::column_to $switch $column $::pmos_column_top
            ml::via 1 $cx $::node_lane x
            lappend node_columns $cx
        } else {
            ml::column_to $switch $column [lindex $::bar 0]
            lappend near $column
        }
    }

    # load columns to VSS
    for {set k 0} {$k <= $nf} {incr k} {
        gr::column_to_rail $load $k
    }

    # bar from the load's pad line to the unit columns
    set pad_x [ml::pad_centre $load_pad]
    set xs [list [expr {$pad_x - 0.105}] [expr {$pad_x + 0.105}]]
    foreach column $near {
        lappend xs {*}[lindex [dict get $switch columns] $column]
    }
    gr::m1 1 [tcl::mathfunc::min {*}$xs] [lindex $::bar 0] [tcl::mathfunc::max {*}$xs] \
        [lindex $::bar 1]
    ml::line 1 $pad_x $gr::nmos_pad_y [lindex $::bar 1]

    # Switch gate line, down past the lanes on both nodes. On b it is tied to VSS, or for the
    # largest unit to VDD.
    set gate_x [ml::pad_centre $switch_pad]
    if {$mirror && $tie eq "VSS"} {
        ml::line 1 $gate_x $gr::pmos_pad_y 0
    } elseif {$mirror} {
        ml::line 1 $gate_x $gr::row_height 0.44
    } else {
        ml::line 1 $gate_x $gr::pmos_pad_y 0.44
    }
    ml::via 1 $gate_x $lane

    return [dict create left $left right [expr {$left + $length}] gate_x $gate_x \
                node_columns $node_columns]
}

# Inverter of separate NMOS and PMOS widths and finger counts, input pads on the left. Sources
# are the even columns, the output the odd ones, joined by column 1's line and the channel.
proc ml::driver {row x wn nfn wp nfp} {
    set n [gr::mos $row n $x $wn $::l $nfn]
    set p [gr::mos $row p $x $wp $::l $nfp]
    set pad_n [gr::gate_pad $n left]
    set pad_p [gr::gate_pad $p left]

    foreach device [list $n $p] count [list $nfn $nfp] {
        for {set k 0} {$k <= $count} {incr k 2} {
            gr::column_to_rail $device $k
        }
    }

    # output line and the other output columns through the channel
    lassign [lindex [dict get $n columns] 1] x1 x2
    gr::cross_line $row $x1 $x2 [gr::column_y $n] [gr::column_y $p]
    set xs [list $x1 $x2]
    foreach device [list $n $p] count [list $nfn $nfp] {
        for {set k 3} {$k <= $count} {incr k 2} {
            ml::column_to $device $k [expr {([lindex $gr::channel 0] + [lindex $gr::channel 1]) / 2.0}]
            lappend xs {*}[lindex [dict get $device columns] $k]
        }
    }
    if {[llength $xs] > 2} {
        gr::channel $row [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    set length [expr {max([dict get $n right], [dict get $p right]) - $x}]
    return [dict create n $n p $p pad_n $pad_n pad_p $pad_p out 1 \
                out_x [expr {($x1 + $x2) / 2.0}] right [expr {$x + $length}] \
                out_last [expr {$nfn == 1}]]
}

# The input pads of a driver joined across the strips; returns the line's box
proc ml::pad_line {row stage} {
    lassign [dict get $stage pad_n] x1 y1 x2 y2
    lassign [dict get $stage pad_p] px1 py1 px2 py2
    set x [expr {($x1 + $x2) / 2.0}]
    set ya [expr {($y1 + $y2) / 2.0}]
    set yb [expr {($py1 + $py2) / 2.0}]
    gr::cross_line $row [expr {$x - 0.105}] [expr {$x + 0.105}] $ya $yb
    return [list [expr {$x - 0.105}] [expr {min($ya, $yb)}] [expr {$x + 0.105}] [expr {max($ya, $yb)}]]
}

gr::begin grrng_mlatch_x1
gr::frame $width
foreach row {0 1} {
    gr::rings $width $row
    gr::ring_side_contacts $width $row
}

# ---------------------------------------------------------------------------------------------
# Lower row: fine units toward the edges
set fine_order {4 3 2 1 0}
# The lane beside node a's lane carries TRIM[4]'s line, from the strongest driver, which leaves
# it soonest. TRIM[0]'s line comes down on Metal3 straight to its unit, the innermost.
# The lowest lane, nearest the island's spine, carries TRIM[1]'s line, the shortest of them.
set fine_lanes [dict create 4 2.52 0 {} 1 1.26 2 1.68 3 2.10]
set fine_left 2.63
set fine_units {}
foreach mirror {0 1} node {a b} {
    set ml::mirror $mirror
    set x $fine_left
    foreach k $fine_order {
        set lane [dict get $fine_lanes $k]
        set unit [ml::fine_unit $x [expr {1 << $k}] $lane]
        dict set fine_units $node $k $unit
        set x [expr {$x + [gr::active_length $l [expr {1 << $k}] $narrow_w] + $unit_gap}]
    }
}

# ---------------------------------------------------------------------------------------------
# Lower row: latch, output inverters, coupling devices and island resets, mirrored about the
# centre line. Positions are the left half's, measured from the centre.
set wn 0.31
set wp 0.68
set footer_length [gr::active_length $l 8]
set pair_length [gr::active_length $l 4]
set pair_left [expr {$centre - $footer_length / 2.0 - 2 * $pad_offset - $pair_length}]
# The cross pad stands off its pair, and the output inverter off the cross pad, so that a strip
# contact fits between each two lines that cross the strips here.
set cross_extra 0.0
set contact_room [expr {2 * $gr::metal1_space + 0.32}]
set cross_line_x [expr {$pair_left - $pad_offset - $cross_extra}]
set output_right [expr {$cross_line_x - 0.105 - $contact_room - 0.13 + 0.15}]
set output_left [expr {$output_right - [gr::active_length $l 1]}]
set coupling_l 0.17
set coupling_length [gr::active_length $coupling_l 3]
set coupling_left [expr {$output_left - 2 * $pad_offset - $coupling_length}]
set island_length [gr::active_length $l 1 $narrow_w]
# The island reset stands 0.15 off the coupling device, which puts its RESET pin on a track.
set island_left [expr {$coupling_left - 0.36 - $island_length}]

# footer, tail columns on the spine and the middle one up to the tail precharge
set footer [gr::mos 0 n [expr {$centre - $footer_length / 2.0}] $wn $l 8]
set footer_pads [list [gr::gate_pad $footer left] [gr::gate_pad $footer right]]
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0} {
        ml::column_to $footer $k $tail_top
        ml::via 0 [ml::column_centre $footer $k] $tail_lane
    } else {
        gr::column_to_rail $footer $k
    }
}
set tail_length [gr::active_length $l 2]
set tail_pmos [gr::mos 0 p [expr {$centre - $tail_length / 2.0}] 0.34 $l 2]
set tail_pads [list [gr::gate_pad $tail_pmos left] [gr::gate_pad $tail_pmos right]]
gr::column_to_rail $tail_pmos 0
gr::column_to_rail $tail_pmos 2
lassign [lindex [dict get $footer columns] 4] x1 x2
gr::cross_line 0 $x1 $x2 [gr::column_y $footer] [gr::column_y $tail_pmos]

set halves {}
foreach mirror {0 1} node {a b} other {b a} {
    set ml::mirror $mirror

    # pair NMOS and, above it, the pair PMOS and precharge in one four-finger device
    set left [ml::at $pair_left $pair_length]
    set pair_n [gr::mos 0 n $left $wn $l 4]
    set pair_p [gr::mos 0 p $left $wp $l 4]
    set outer_gates [expr {$mirror ? {2 3} : {0 1}}]
    set inner_gates [expr {$mirror ? {0 1} : {2 3}}]
    set cross_n [gr::gate_pad $pair_n [ml::side left] {} $cross_extra]
    set cross_p [gr::gate_pad $pair_p [ml::side left] $outer_gates $cross_extra]
    set release_p [gr::gate_pad $pair_p [ml::side right] $inner_gates]
    set node_x {}
    for {set k 0} {$k <= 4} {incr k} {
        set column [ml::column $pair_n $k]
        if {$k % 2 == 0} {
            ml::column_to $pair_n $column $tail_top
            ml::via 0 [ml::column_centre $pair_n $column] $tail_lane
            gr::column_to_rail $pair_p $column
        } else {
            lassign [lindex [dict get $pair_n columns] $column] x1 x2
            gr::cross_line 0 $x1 $x2 [gr::column_y $pair_n] [gr::column_y $pair_p]
            lappend node_x [expr {($x1 + $x2) / 2.0}]
        }
    }
    set cross_x [ml::pad_centre $cross_n]
    ml::line 0 $cross_x $gr::nmos_pad_y $gr::pmos_pad_y
    set release_x [ml::pad_centre $release_p]
    ml::line 0 $release_x $gr::nmos_pad_y $gr::pmos_pad_y

    # precharge pad to the tail precharge's pad at pad height
    set tail_pad [lindex $tail_pads $mirror]
    set tail_x [ml::pad_centre $tail_pad]
    lassign $release_p px1 py1 px2 py2
    gr::rect metal1 [expr {min($release_x, $tail_x)}] $py1 [expr {max($release_x, $tail_x)}] $py2

    # output inverter on the node, input pads toward the coupling device
    set output [gr::inverter 0 [ml::at $output_left [gr::active_length $l 1]] [ml::side left] \
                    $wn $wn $l 1]
    set input_line [ml::pad_line 0 $output]
    set input_x [expr {([lindex $input_line 0] + [lindex $input_line 2]) / 2.0}]

    # coupling device to the island, its pad shared with the output inverter's
    set coupling [gr::mos 0 n [ml::at $coupling_left $coupling_length] $wn $coupling_l 3]
    gr::gate_pad $coupling [ml::side right]
    set island_x {}
    for {set k 0} {$k <= 3} {incr k} {
        ml::column_to $coupling $k $low_extension
        ml::column_to $coupling $k 0.76
        lappend island_x [ml::column_centre $coupling $k]
        ml::via 0 [lindex $island_x end] $spine_lane
    }

    # island reset, its pad line up past the RESET lane
    set island [gr::mos 0 n [ml::at $island_left $island_length] $narrow_w $l 1]
    set island_pad [gr::gate_pad $island [ml::side left]]
    gr::column_to_rail $island [ml::column $island 0]
    set column [ml::column $island 1]
    ml::column_to $island $column $low_extension
    ml::column_to $island $column 0.75
    ml::via 0 [ml::column_centre $island $column] $spine_lane x
    set reset_x [ml::pad_centre $island_pad]
    ml::line 0 $reset_x $gr::nmos_pad_y $reset_top
    ml::via 0 $reset_x $reset_lane

    # island spine from the outermost fine unit to the coupling device
    set outer_unit [dict get $fine_units $node 4]
    set outer_column [ml::column [dict get $outer_unit switch] 0]
    set spine_end [ml::column_centre [dict get $outer_unit switch] $outer_column]
    set ends [concat $spine_end $island_x]
    ml::lane 0 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $spine_lane

    dict set halves $node [dict create node_x $node_x cross_x $cross_x release_x $release_x \
                               input_x $input_x output $output reset_x $reset_x]
}

# tail spine across the footer
set tail_ends {}
foreach node {a b} {
    lappend tail_ends [dict get $halves $node node_x]
}
set pair_a [dict get $halves a node_x]
set pair_b [dict get $halves b node_x]
ml::lane 0 [expr {[lindex $pair_a 0] - 0.51}] [expr {[lindex $pair_b 0] + 0.51}] $tail_lane

# RESET lane between the island resets
ml::lane 0 [dict get $halves a reset_x] [dict get $halves b reset_x] $reset_lane

# Cross-coupling runs, twisted at the centre line so that each node's run spends the same length
# on each of the two lanes and sees the same neighbours. Each run leaves its node's inner column
# line on the lower lane and reaches the other half's gate line on the upper one. At the twist
# a's run bridges over b's on Metal3.
set low_run 1.68
set high_run 2.10
set a_from [lindex [dict get $halves a node_x] 1]
set b_from [lindex [dict get $halves b node_x] 1]
set a_to [dict get $halves b cross_x]
set b_to [dict get $halves a cross_x]
foreach x [list $a_from $b_from] {
    ml::via 0 $x $low_run
}
foreach x [list $a_to $b_to] {
    ml::via 0 $x $high_run
}
set twist 0.50
ml::lane 0 $a_from [expr {$centre - $twist}] $low_run
gr::via2 [expr {$centre - $twist}] $low_run x
gr::m3_path [list [expr {$centre - $twist}] $low_run [expr {$centre - $twist}] $high_run \
                 [expr {$centre + $twist}] $high_run]
gr::via2 [expr {$centre + $twist}] $high_run x
ml::lane 0 [expr {$centre + $twist}] $a_to $high_run
gr::m2_path [list $b_from $low_run $centre $low_run $centre $high_run $b_to $high_run]

# Node lanes from the Metal3 drop through the output inverter's input to both column lines
foreach mirror {0 1} node {a b} {
    set ml::mirror $mirror
    set drop [ml::x $node_drop]
    set ends [list $drop]
    ml::via 0 [dict get $halves $node input_x] $node_lane
    foreach x [dict get $halves $node node_x] {
        ml::via 0 $x $node_lane
        lappend ends $x
    }
    ml::lane 0 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $node_lane
    gr::via2 $drop $node_lane x
}

# ---------------------------------------------------------------------------------------------
# Upper row: coarse units toward the edges, with the node's spine over the switches
# The line beside the node's spine is the innermost unit's, which runs along it least.
set coarse_lanes [dict create 4 0.84 3 1.26 2 1.68 1 2.10 0 2.52]
set coarse_ties [dict create 4 VDD 3 VSS 2 VSS 1 VSS 0 VSS]
set coarse_units {}

foreach mirror {0 1} node {a b} {
    set ml::mirror $mirror
    set x $coarse_left
    set node_columns {}
    foreach k $coarse_order {
        set nf [expr {1 << $k}]
        set unit [ml::coarse_unit $x $nf [dict get $coarse_lanes $k] [dict get $coarse_ties $k]]
        dict set coarse_units $node $k $unit
        lappend node_columns {*}[dict get $unit node_columns]
        set x [expr {$x + [gr::active_length $l $nf $narrow_w] + $unit_gap}]
    }
    set drop [ml::x $node_drop]
    lappend node_columns $drop
    ml::lane 1 [tcl::mathfunc::min {*}$node_columns] [tcl::mathfunc::max {*}$node_columns] $node_lane
    gr::via2 $drop [gr::y 1 $node_lane] x
    gr::m3_path [list $drop [gr::y 1 $node_lane] $drop [gr::y 0 $node_lane]]

    # Node b's coarse lanes stop at its drop, as a's would if the drivers were not beyond it.
    if {$mirror} {
        foreach k $coarse_order {
            ml::lane 1 [dict get $coarse_units b $k gate_x] $drop [dict get $coarse_lanes $k]
        }
    }
}
set ml::mirror 0

# Upper row middle: fine drivers, the first coarse driver, the release inverter and the other
# coarse drivers. Each driver's input pad line is its TRIM pin.
set stack_lane 2.94

# Smallest left edge from x whose input pad line covers a routing track (x = 0.48k)
proc on_track {x} {
    set line [expr {$x - $::pad_offset}]
    set track [expr {ceil(($line - 0.10) / $gr::site - 1e-9) * $gr::site}]
    return [expr {max($x, $track - 0.10 + $::pad_offset)}]
}

# A driver whose output is its last column needs room for a strip contact before the next pad line.
proc driver_gap {driver} {
    if {[dict get $driver out_last]} {
        return 1.10
    }
    return 0.58
}
set fine_sizes [dict create \
    4 {0.30 8 0.60 4} 3 {0.30 4 0.60 2} 2 {0.30 2 0.60 1} 1 {0.30 1 0.30 1} 0 {0.15 1 0.15 1}]
set coarse_sizes $fine_sizes
set pins {}
set x [expr {$node_drop + 1.00}]
set fine_drivers {}
foreach k {4 0 1 2 3} {
    set x [on_track $x]
    set driver [ml::driver 1 $x {*}[dict get $fine_sizes $k]]
    dict set fine_drivers $k $driver
    dict set pins TRIM\[$k\] [ml::pad_line 1 $driver]
    set out_x [dict get $driver out_x]
    ml::stack $out_x [gr::y 1 $stack_lane]
    set x [expr {[dict get $driver right] + [driver_gap $driver]}]
}

proc coarse_driver {x k} {
    set x [on_track $x]
    set first [gr::inverter 1 $x left $::narrow_w $::narrow_w $::l 1]
    dict set ::pins TRIM\[[expr {$k + 5}]\] [ml::pad_line 1 $first]
    set second_x [expr {[dict get [dict get $first n] right] + 0.07 + $::pad_room}]
    set second [ml::driver 1 $second_x {*}[dict get $::coarse_sizes $k]]
    gr::join $first $second

    # output onto its lane and the lane to node a's switch
    set out_x [dict get $second out_x]
    set lane [dict get $::coarse_lanes $k]
    ml::via 1 $out_x $lane
    ml::lane 1 [dict get $::coarse_units a $k gate_x] $out_x $lane
    return [list [dict get $second right] [driver_gap $second]]
}

lassign [coarse_driver $x 0] right gap

# release inverter, input pads on the centre line
set release_length [gr::active_length $l 2]
set release_left [expr {$centre - $pad_offset - $release_length}]
if {$release_left < $right + 0.45} {
    error [format "release inverter at %.3f overlaps the driver ending at %.3f" $release_left $right]
}
set release [gr::inverter 1 $release_left right $wn $wp $l 2]
set release_line [ml::pad_line 1 $release]
set release_out [ml::column_centre [dict get $release n] 1]

set x [expr {$centre + 1.25}]
foreach k {1 2 3 4} {
    lassign [coarse_driver $x $k] right gap
    set x [expr {$right + $gap}]
}
set limit [expr {$width - $node_drop - 0.60}]
if {$right > $limit} {
    error [format "coarse drivers end at %.3f, past %.3f" $right $limit]
}

# ---------------------------------------------------------------------------------------------
# Metal3 between the rows. TRIM[4]'s line drops onto its lane. TRIM[1] to TRIM[3] step down to
# landings just inside the island reset, each at its own height, ordered so that no line crosses
# another.
set row_stack [gr::y 1 $stack_lane]
set out_x [dict get $fine_drivers 4 out_x]
gr::m3_path [list $out_x $row_stack $out_x [dict get $fine_lanes 4]]
gr::via2 $out_x [dict get $fine_lanes 4] x
ml::lane 0 [dict get $fine_units a 4 gate_x] $out_x [dict get $fine_lanes 4]

# Node b's copy of that lane runs on past its mirror image by the balance length. That adds to b
# the static load that a's trim wiring puts on a beyond its mirror image (the drivers' Metal3 and
# their lines' ends), as the extracted netlist showed it.
set balance 4.60
set ml::mirror 1
ml::lane 0 [dict get $fine_units b 4 gate_x] [ml::x [expr {$out_x + $balance}]] [dict get $fine_lanes 4]
set ml::mirror 0

# TRIM[0] passes over the other drivers' stacks and clear of node a's drop
set unit_x [dict get $fine_units a 0 gate_x]
set out_x [dict get $fine_drivers 0 out_x]
set over [expr {$row_stack + 0.48}]
set landing_y 3.20
gr::m3_path [list $out_x $row_stack $out_x $over $unit_x $over $unit_x $landing_y]
ml::cut via1 $unit_x $landing_y
ml::cut via2 $unit_x $landing_y
gr::rect metal1 [expr {$unit_x - 0.105}] [expr {$landing_y - 0.145}] [expr {$unit_x + 0.105}] [expr {$landing_y + 0.145}]
gr::rect metal2 [expr {$unit_x - 0.55}] [expr {$landing_y - 0.105}] [expr {$unit_x + 0.15}] [expr {$landing_y + 0.105}]
gr::rect metal3 [expr {$unit_x - 0.105}] [expr {$landing_y - 0.145}] [expr {$unit_x + 0.105}] [expr {$landing_y + 0.145}]

set landing [expr {[dict get $fine_drivers 4 out_x] + 0.60}]
foreach k {1 2 3} jog {4.14 3.70 2.10} {
    set out_x [dict get $fine_drivers $k out_x]
    set lane [dict get $fine_lanes $k]
    gr::m3_path [list $out_x $row_stack $out_x $jog $landing $jog $landing $lane]
    gr::via2 $landing $lane x
    ml::lane 0 [dict get $fine_units a $k gate_x] $landing $lane
    set ml::mirror 1
    ml::lane 0 [dict get $fine_units b $k gate_x] [ml::x $landing] $lane
    set ml::mirror 0
    set landing [expr {$landing + 0.60}]
}
set island_pad_x [dict get $halves a reset_x]
if {$landing - 0.60 > $island_pad_x - 0.50} {
    error [format "fine landing at %.3f reaches the island reset at %.3f" [expr {$landing - 0.60}] $island_pad_x]
}

# RESET down to its lane just beside the runs' twist, crossing one run of each node on the way
set reset_drop [expr {$centre + 1.10}]
ml::stack $centre $row_stack
gr::m3_path [list $centre $row_stack $reset_drop $row_stack $reset_drop $reset_lane]
gr::via2 $reset_drop $reset_lane x
# The release line lands on the bars between the precharge pads on both sides of the centre,
# clear of the tail precharge's columns and of the rail. It crosses over the RESET stack.
ml::stack $release_out $row_stack
set release_jog [expr {$row_stack + 0.48}]
gr::m3_path [list $release_out $row_stack $release_out $release_jog]
foreach side {-1 1} {
    set landing_x [expr {$centre + $side * 1.70}]
    gr::m3_path [list $release_out $release_jog $landing_x $release_jog $landing_x $gr::pmos_pad_y]
    gr::via1 $landing_x $gr::pmos_pad_y x
    gr::via2 $landing_x $gr::pmos_pad_y x
    gr::rect metal2 [expr {$landing_x - 0.35}] [expr {$gr::pmos_pad_y - 0.105}] \
        [expr {$landing_x + 0.35}] [expr {$gr::pmos_pad_y + 0.105}]
}

# ---------------------------------------------------------------------------------------------
# ring contacts between the crossing lines
gr::strip_fill 0 $width 1
gr::strip_fill 1 $width 0

# pins
dict for {name box} $pins {
    gr::pin $name {*}$box input signal
}
set reset_x [dict get $halves a reset_x]
gr::pin RESET [expr {$reset_x - 0.105}] [gr::y 0 $gr::nmos_pad_y] [expr {$reset_x + 0.105}] $reset_top input signal
lassign [gr::out_x [dict get $halves a output]] x1 x2
set output_n [dict get [dict get $halves a output] n]
set output_p [dict get [dict get $halves a output] p]
gr::pin Q $x1 [gr::column_y $output_n] $x2 [gr::column_y $output_p] output signal
gr::rail_pins $width

gr::finish grrng_mlatch_x1 $width $gds_dir $lef_dir
