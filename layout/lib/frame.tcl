# Double-height cell frame: rails, NWell band, tie strips, rings and outline.
#
# Every cell is two kit rows tall. The lower row is drawn as a kit row (VSS at the bottom, VDD at
# the top) and the upper row is its mirror, so VSS lies on both outer rails and VDD on the middle
# one. The procedures take row-local coordinates in um and mirror them for row 1.

namespace eval gr {
    variable height 7.56
    variable row_height 3.78
    variable site 0.48

    # rails and wells
    variable rail_half 0.22
    variable nwell_bottom 1.75
    variable nwell_overhang 0.24

    # tie strips under the rails
    variable strip_half 0.15
    variable contact 0.16
    variable contact_offset 0.16

    # inner ring strips, row-local
    variable ptap_inner {1.12 1.42}
    variable ntap_inner {1.99 2.29}
    variable ring_inset 0.185
    variable ring_width 0.30
}

# Magic paint in um
proc gr::rect {type x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

# Row-local y to cell y
proc gr::y {row y} {
    variable height
    if {$row == 0} {
        return $y
    }
    return [expr {$height - $y}]
}

proc gr::rrect {type row x1 y1 x2 y2} {
    set ya [gr::y $row $y1]
    set yb [gr::y $row $y2]
    gr::rect $type $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# One 0.16 um contact centred at (x, y) in cell coordinates
proc gr::contact {type x y} {
    variable contact
    set h [expr {$contact / 2.0}]
    gr::rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Start from an empty cell, because a .mag left by an earlier run would be read back.
proc gr::begin {name} {
    foreach file [glob -nocomplain $name.mag] {
        file delete $file
    }
    cellname create $name
    load $name
    box 0 0 0 0
}

# Full-width strip with the kit's contact places (x = 0.16 + 0.48k)
proc gr::tie_strip {width tap tapcontact y} {
    variable strip_half
    variable contact_offset
    variable site
    variable contact

    gr::rect $tap 0 [expr {$y - $strip_half}] $width [expr {$y + $strip_half}]
    set count [expr {int(round($width / $site))}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$contact_offset + $site * $k + $contact / 2.0}]
        gr::contact $tapcontact $x $y
    }
}

# Rails, NWell band and the full-width tie strips
proc gr::frame {width} {
    variable height
    variable row_height
    variable rail_half
    variable nwell_bottom
    variable nwell_overhang
    variable site

    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "width $width is not a whole number of $site um sites"
    }

    # NWell band over both PMOS halves
    gr::rect nwell [expr {-$nwell_overhang}] $nwell_bottom \
        [expr {$width + $nwell_overhang}] [expr {$height - $nwell_bottom}]

    # tie strips
    gr::tie_strip $width psd psc 0
    gr::tie_strip $width psd psc $height
    gr::tie_strip $width nsd nsc $row_height

    # rails
    foreach y [list 0 $row_height $height] {
        gr::rect metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    }
}

# Ptap ring around a row's NMOS hole and ntap ring around its PMOS hole. The
# outer side of each ring is the full-width strip under the rail.
proc gr::rings {width row} {
    variable ptap_inner
    variable ntap_inner
    variable ring_inset
    variable ring_width
    variable row_height

    set left $ring_inset
    set right [expr {$width - $ring_inset}]

    # ptap ring
    lassign $ptap_inner bottom top
    gr::rrect psd $row $left $bottom $right $top
    gr::rrect psd $row $left 0 [expr {$left + $ring_width}] $top
    gr::rrect psd $row [expr {$right - $ring_width}] 0 $right $top

    # ntap ring
    lassign $ntap_inner bottom top
    gr::rrect nsd $row $left $bottom $right $top
    gr::rrect nsd $row $left $bottom [expr {$left + $ring_width}] $row_height
    gr::rrect nsd $row [expr {$right - $ring_width}] $bottom $right $row_height
}

# Contacts on the vertical ring segments, strapped to their rail on Metal1
proc gr::ring_side_contacts {width row} {
    variable ptap_inner
    variable ntap_inner
    variable ring_inset
    variable ring_width
    variable strip_half
    variable row_height
    variable contact

    set half [expr {$contact / 2.0}]
    foreach x [list [expr {$ring_inset + $ring_width / 2.0}] \
                   [expr {$width - $ring_inset - $ring_width / 2.0}]] {
        # ptap segment: contacts midway and on the inner strip corner
        set ymid [expr {($strip_half + [lindex $ptap_inner 0]) / 2.0}]
        set ycorner [expr {([lindex $ptap_inner 0] + [lindex $ptap_inner 1]) / 2.0}]
        gr::contact psc $x [gr::y $row $ymid]
        gr::contact psc $x [gr::y $row $ycorner]
        gr::rrect metal1 $row [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$ycorner + $half + 0.05}]

        # ntap segment
        set ymid [expr {([lindex $ntap_inner 1] + $row_height - $strip_half) / 2.0}]
        set ycorner [expr {([lindex $ntap_inner 0] + [lindex $ntap_inner 1]) / 2.0}]
        gr::contact nsc $x [gr::y $row $ymid]
        gr::contact nsc $x [gr::y $row $ycorner]
        gr::rrect metal1 $row [expr {$x - $half}] [expr {$ycorner - $half - 0.05}] \
            [expr {$x + $half}] $row_height
    }
}

# Outline for the LEF and the GDS boundary
proc gr::outline {width} {
    variable height
    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
}
