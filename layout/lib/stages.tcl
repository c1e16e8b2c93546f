# Logic stages on the frame and the ring contacts between their wires.
#
# A stage is an NMOS in the row's ptap ring and a PMOS in its ntap ring at the same x. Their
# gates cannot share poly across the rings, so each gate has a pad in each ring and the two are
# joined on Metal1 by a line crossing both inner strips. Every line that crosses a strip is
# recorded, and the strip's contacts are placed afterwards in the gaps between those lines.

namespace eval gr {
    variable crossings {}
    variable straps {}
    variable metal1_space 0.18
    variable strip_pitch 0.48
    variable contact_pitch_min 0.34
    variable metal1_area 0.09
    variable ring_contact_gap 1.0
    variable grid 0.005
}

# Record a Metal1 line that crosses a row's inner ptap strip (n) or ntap strip (p)
proc gr::crossing {row kinds x1 x2} {
    variable crossings
    foreach kind $kinds {
        dict lappend crossings $row,$kind [list $x1 $x2]
    }
}

# Record a source column that reaches a strip, so the strip's bar joins it
proc gr::strap {row kind x1 x2} {
    variable straps
    dict lappend straps $row,$kind [list $x1 $x2]
}

# Vertical line from the NMOS part to the PMOS part, across both strips
proc gr::cross_line {row x1 x2 y_nmos y_pmos} {
    gr::vline $x1 $x2 $y_nmos $y_pmos
    gr::crossing $row {n p} $x1 $x2
}

# Column from its device into the row's channel, across one strip
proc gr::column_to_channel {dev k} {
    set row [dict get $dev row]
    lassign [lindex [dict get $dev columns] $k] x1 x2
    gr::column_to $dev $k [gr::channel_y $row]
    gr::crossing $row [dict get $dev kind] $x1 $x2
}

# Centre of a column's Metal1 in y
proc gr::column_y {dev} {
    return [expr {([dict get $dev column_bottom] + [dict get $dev column_top]) / 2.0}]
}

# Inverter of one or two fingers a device, with its active's left edge at x. The input pad is
# on `side`, and the output is the column farthest from it (the middle one for two fingers).
# With out_line 0 the output columns are left for the caller to join.
proc gr::inverter {row x side wn wp l {nf 1} {out_line 1}} {
    set n [gr::mos $row n $x $wn $l $nf]
    set p [gr::mos $row p $x $wp $l $nf]
    set pad_n [gr::gate_pad $n $side]
    set pad_p [gr::gate_pad $p $side]

    # outputs and rails by finger count
    switch $nf {
        1 {
            set out [expr {$side eq "left" ? 1 : 0}]
            set rails [expr {$side eq "left" ? 0 : 1}]
        }
        2 {
            set out 1
            set rails {0 2}
        }
        default {
            error "inverter with $nf fingers is not drawn"
        }
    }

    # rails and ring straps
    foreach k $rails {
        gr::column_to_rail $n $k
        gr::column_to_strip $n $k
        gr::column_to_rail $p $k
        gr::column_to_strip $p $k
    }

    # output line across both strips
    if {$out_line} {
        lassign [lindex [dict get $n columns] $out] x1 x2
        gr::cross_line $row $x1 $x2 [gr::column_y $n] [gr::column_y $p]
    }

    return [dict create n $n p $p pad_n $pad_n pad_p $pad_p out $out]
}

# NAND2 on two fingers each. Gate 0 (pad on the left) is the input whose NMOS sits at VSS,
# gate 1 (pad on the right) the one whose NMOS drives the output. The PMOS output is the middle
# column and the NMOS output the right one, and they meet in the channel.
proc gr::nand2 {row x wn wp l} {
    set n [gr::mos $row n $x $wn $l 2]
    set p [gr::mos $row p $x $wp $l 2]
    set pads [dict create]
    foreach kind {n p} device [list $n $p] {
        dict set pads left_$kind [gr::gate_pad $device left 0]
        dict set pads right_$kind [gr::gate_pad $device right 1]
    }

    # rails and ring straps
    gr::column_to_rail $n 0
    gr::column_to_strip $n 0
    foreach k {0 2} {
        gr::column_to_rail $p $k
        gr::column_to_strip $p $k
    }

    # The series node's column would be under the Metal1 area rule on its own.
    set centre [gr::column_y $n]
    gr::column_to $n 1 [expr {$centre - 0.18}]
    gr::column_to $n 1 [expr {$centre + 0.18}]

    # output
    gr::column_to_channel $n 2
    gr::column_to_channel $p 1
    lassign [lindex [dict get $p columns] 1] x1 x2
    lassign [lindex [dict get $n columns] 2] a1 a2
    gr::channel $row $x1 $a2

    return [dict merge $pads [dict create n $n p $p out 2]]
}

# The stage's input pads joined by their own line across the strips
proc gr::pad_line {row stage} {
    lassign [dict get $stage pad_n] x1 y1 x2 y2
    lassign [dict get $stage pad_p] px1 py1 px2 py2
    gr::cross_line $row $x1 $x2 [expr {($y1 + $y2) / 2.0}] [expr {($py1 + $py2) / 2.0}]
}

# Previous stage's output joined to the next stage's pads on Metal1, in each ring
proc gr::join {previous next} {
    set out [dict get $previous out]
    foreach kind {n p} {
        set device [dict get $previous $kind]
        lassign [lindex [dict get $device columns] $out] cx1 cx2
        lassign [dict get $next pad_$kind] px1 py1 px2 py2
        gr::rect metal1 [expr {min($cx1, $px1)}] $py1 [expr {max($cx2, $px2)}] $py2
        gr::column_to $device $out [expr {$kind eq "n" ? $py2 : $py1}]
        gr::column_to $device $out [expr {$kind eq "n" ? $py1 : $py2}]
    }
}

# Output line's x range and the channel y of the stage's row
proc gr::out_x {stage} {
    return [lindex [dict get [dict get $stage n] columns] [dict get $stage out]]
}

# Contacts on both inner strips of a row, in the gaps between the recorded crossings, on a
# Metal1 bar that joins the straps of source columns and ring sides. With symmetric 1, a gap
# that takes one contact gets it in its middle, and every contact is snapped to the grid toward
# the centre line, so that a mirror-image row gets mirror-image contacts.
proc gr::strip_fill {row width {symmetric 0}} {
    if {![string is boolean -strict $symmetric]} {
        error "symmetric must be 0 or 1, not $symmetric"
    }
    foreach kind {n p} {
        gr::strip_fill_one $row $kind $width $symmetric
    }
}

# x on the grid, a tie going toward the centre line
proc gr::snap_to_centre {x width} {
    variable grid
    set offset [expr {$x - $width / 2.0}]
    set steps [expr {floor(abs($offset) / $grid + 0.5 - 1e-4)}]
    return [expr {$width / 2.0 + ($offset < 0 ? -$steps : $steps) * $grid}]
}

proc gr::strip_fill_one {row kind width symmetric} {
    variable crossings
    variable straps
    variable metal1_space
    variable strip_pitch
    variable contact_pitch_min
    variable metal1_area
    variable ring_contact_gap
    variable ring_inset
    variable ring_width
    variable contact
    variable ptap_inner
    variable ntap_inner
    variable grid

    set side_centre [expr {$ring_inset + $ring_width / 2.0}]
    set start [expr {$side_centre - $contact / 2.0}]
    set end [expr {$width - $start}]
    set blocked {}
    if {[dict exists $crossings $row,$kind]} {
        set blocked [lsort -real -index 0 [dict get $crossings $row,$kind]]
    }

    # free intervals
    set free {}
    set a $start
    foreach line $blocked {
        lassign $line x1 x2
        set b [expr {$x1 - $metal1_space}]
        if {$b > $a} {
            lappend free [list $a $b]
        }
        set a [expr {max($a, $x2 + $metal1_space)}]
    }
    if {$end > $a} {
        lappend free [list $a $end]
    }

    # Contacts a free interval, evenly spaced. A lone contact goes as far right as the gap
    # from the previous one allows, so that it reaches the next interval best, or to the
    # middle in a symmetric row.
    set half [expr {$contact / 2.0}]
    set centres {}
    set previous $side_centre
    foreach interval $free {
        lassign $interval a b
        set first [expr {abs($a - $start) < 1e-6 ? $side_centre : $a + $half + 0.05}]
        set last [expr {abs($b - $end) < 1e-6 ? $width - $side_centre : $b - $half - 0.05}]
        if {$last < $first - 1e-6} {
            continue
        }
        set count [expr {int(ceil(($last - $first) / $strip_pitch - 1e-6)) + 1}]
        while {$count > 1 && ($last - $first) / ($count - 1) < $contact_pitch_min - 1e-6} {
            incr count -1
        }
        set here {}
        if {$count == 1} {
            if {abs($a - $start) < 1e-6} {
                lappend here $first
            } elseif {abs($b - $end) < 1e-6} {
                lappend here $last
            } elseif {$symmetric} {
                lappend here [expr {($first + $last) / 2.0}]
            } else {
                lappend here [expr {max($first, min($last, $previous + $ring_contact_gap))}]
            }
        } else {
            set step [expr {($last - $first) / ($count - 1)}]
            for {set k 0} {$k < $count} {incr k} {
                lappend here [expr {$first + $k * $step}]
            }
        }
        if {$symmetric} {
            set snapped {}
            foreach x $here {
                lappend snapped [gr::snap_to_centre $x $width]
            }
            set here $snapped
        }
        set previous [lindex $here end]
        if {$kind eq "n"} {
            set y [expr {([lindex $ptap_inner 0] + [lindex $ptap_inner 1]) / 2.0}]
            set type psc
        } else {
            set y [expr {([lindex $ntap_inner 0] + [lindex $ntap_inner 1]) / 2.0}]
            set type nsc
        }
        set bar_x1 [expr {min($a, [lindex $here 0] - $half - 0.05)}]
        set bar_x2 [expr {max($b, [lindex $here end] + $half + 0.05)}]
        set joined [expr {$bar_x1 <= $start + 1e-6 || $bar_x2 >= $end - 1e-6}]
        if {[dict exists $straps $row,$kind]} {
            foreach strap [dict get $straps $row,$kind] {
                lassign $strap s1 s2
                if {$s1 < $bar_x2 && $s2 > $bar_x1} {
                    set joined 1
                }
            }
        }
        # A short lone bar grows in height, up to the strip's own, to meet the area rule.
        set bar_half $half
        if {!$joined && ($bar_x2 - $bar_x1) * $contact < $metal1_area - 1e-9} {
            set bar_half [expr {ceil($metal1_area / ($bar_x2 - $bar_x1) / 2.0 / $grid - 1e-6) * $grid}]
            if {2 * $bar_half > $ring_width + 1e-9} {
                error [format "row %d %s ring: contact bar at %.3f is under the Metal1 area rule" \
                           $row $kind $bar_x1]
            }
        }
        gr::m1 $row $bar_x1 [expr {$y - $bar_half}] $bar_x2 [expr {$y + $bar_half}]
        foreach x $here {
            gr::contact $type $x [gr::y $row $y]
        }
        lappend centres {*}$here
    }

    # gap along the strip, ring sides included
    set previous $side_centre
    foreach x [concat [lsort -real $centres] [expr {$width - $side_centre}]] {
        if {$x - $previous > $ring_contact_gap + 1e-6} {
            error [format "row %d %s ring: contacts %.3f and %.3f are more than %.2f apart" \
                       $row $kind $previous $x $ring_contact_gap]
        }
        set previous $x
    }
}
