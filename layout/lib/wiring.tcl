# Metal1 and Metal2 wiring inside a cell.

namespace eval gr {
    # horizontal Metal1 lane between the inner ptap and ntap strips, row-local
    variable channel {1.60 1.81}
    variable via 0.20
    variable metal2_width 0.21
}

# Metal1 box in row-local y
proc gr::m1 {row x1 y1 x2 y2} {
    gr::rrect metal1 $row $x1 $y1 $x2 $y2
}

# Column k of a device, stretched to cell y (both ends inclusive of its own Metal1)
proc gr::column_to {dev k y} {
    lassign [lindex [dict get $dev columns] $k] x1 x2
    set y1 [expr {min($y, [dict get $dev column_bottom])}]
    set y2 [expr {max($y, [dict get $dev column_top])}]
    gr::rect metal1 $x1 $y1 $x2 $y2
}

# Column to its row's rail: NMOS to VSS, PMOS to VDD
proc gr::column_to_rail {dev k} {
    variable row_height
    set row [dict get $dev row]
    if {[dict get $dev kind] eq "n"} {
        set y [gr::y $row 0]
    } else {
        set y [gr::y $row $row_height]
    }
    gr::column_to $dev $k $y
}

# Column to its ring's inner strip, where the strip's contact bar picks it up
proc gr::column_to_strip {dev k} {
    variable ptap_inner
    variable ntap_inner
    variable contact
    if {[dict get $dev kind] eq "n"} {
        set y [expr {([lindex $ptap_inner 0] + [lindex $ptap_inner 1]) / 2.0}]
    } else {
        set y [expr {([lindex $ntap_inner 0] + [lindex $ntap_inner 1]) / 2.0}]
    }
    set row [dict get $dev row]
    lassign [lindex [dict get $dev columns] $k] x1 x2
    gr::strap $row [dict get $dev kind] $x1 $x2
    gr::column_to $dev $k [gr::y $row [expr {$y - $contact / 2.0}]]
    gr::column_to $dev $k [gr::y $row [expr {$y + $contact / 2.0}]]
}

# Horizontal Metal1 in the row's channel from x1 to x2
proc gr::channel {row x1 x2} {
    variable channel
    gr::m1 $row $x1 [lindex $channel 0] $x2 [lindex $channel 1]
}

# Vertical Metal1 line over x1..x2 between two cell y values
proc gr::vline {x1 x2 y1 y2} {
    gr::rect metal1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Channel y centre of a row, in cell coordinates
proc gr::channel_y {row} {
    variable channel
    return [gr::y $row [expr {([lindex $channel 0] + [lindex $channel 1]) / 2.0}]]
}

# Via1 centred at (x, y), with Metal1 and Metal2 endcaps along the given direction
proc gr::via1 {x y {along y}} {
    gr::via_cut via1 {metal1 metal2} $x $y $along
}

# Via2 centred at (x, y), with Metal2 and Metal3 endcaps along the given direction
proc gr::via2 {x y {along y}} {
    gr::via_cut via2 {metal2 metal3} $x $y $along
}

# One cut with an endcap of each of its two metals along x or y
proc gr::via_cut {cut metals x y along} {
    variable via
    set h [expr {$via / 2.0}]
    set across 0.105
    set along_half 0.145
    gr::rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$along eq "y"} {
        set dx $across
        set dy $along_half
    } else {
        set dx $along_half
        set dy $across
    }
    foreach layer $metals {
        gr::rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# Via1 at row-local y beside a gate pad (a Metal1 box in cell coordinates), on a Metal1 line
# from the pad's centre. The via cannot sit on the pad itself, whose endcaps would come within
# M1.b of the rail or of the next column. Returns the via's centre in cell coordinates.
proc gr::pad_via {row pad y} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set via_y [gr::y $row $y]
    gr::vline [expr {$x - 0.105}] [expr {$x + 0.105}] [expr {($y1 + $y2) / 2.0}] $via_y
    gr::via1 $x $via_y
    return [list $x $via_y]
}

# Metal2 path through a list of points, as boxes of the Metal2 width
proc gr::m2_path {points} {
    variable metal2_width
    gr::path metal2 [expr {$metal2_width / 2.0}] $points
}

# Metal3 path, of the same width
proc gr::m3_path {points} {
    variable metal2_width
    gr::path metal3 [expr {$metal2_width / 2.0}] $points
}

proc gr::path {layer h points} {
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} {
            break
        }
        gr::rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
            [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

