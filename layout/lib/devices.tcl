# Transistors from the kit's Magic generators, with our own gate pads.
#
# The generators draw active, gate and source/drain contacts with Metal1. We turn off their vias,
# poly contacts and guard rings, and draw each gate's poly arm, pad and contact ourselves, so that
# the pads sit where the ring leaves room and no generated via breaks M2 rules.

namespace eval gr {
    # generator geometry, measured on its output
    variable sd_length 0.34
    variable sd_inner 0.38

    # Under 0.30 um the generator widens the diffusion to 0.30 round each contact (a dogbone),
    # which lengthens the source and drain regions and puts one contact in each column.
    variable dogbone 0.30
    variable narrow_sd_length 0.37
    variable narrow_sd_inner 0.44
    variable gate_extension 0.18
    variable pmos_well_margin 0.31
    variable column_inset 0.02
    variable column_width 0.26

    # our gate pads
    variable pad 0.30
    variable pad_gap 0.14
    variable arm 0.13
    variable arm_gap 0.07
    variable nmos_pad_y 0.52
    variable pmos_pad_y 3.26

    # device centres in each hole, row-local
    variable nmos_centre 0.635
    variable pmos_centre 2.96
    variable nmos_max 0.31
    variable pmos_max 0.68

    variable count 0
}

# Place one device with its active's left edge at x. Returns a dict in cell coordinates.
# A device may sit off its hole's usual centre (row-local), where a cell needs the room.
proc gr::mos {row kind x w l {nf 1} {middle {}}} {
    variable sd_length
    variable sd_inner
    variable gate_extension
    variable pmos_well_margin
    variable column_inset
    variable column_width
    variable nmos_centre
    variable pmos_centre
    variable nmos_max
    variable pmos_max
    variable count

    if {$kind eq "n"} {
        set limit $nmos_max
        set centre $nmos_centre
        set device sg13_lv_nmos
    } else {
        set limit $pmos_max
        set centre $pmos_centre
        set device sg13_lv_pmos
    }
    if {$w > $limit + 1e-9} {
        error "$kind finger width $w exceeds the frame's $limit"
    }
    if {$middle ne {}} {
        if {abs($middle - $centre) + $w / 2.0 > $limit / 2.0 + 1e-9} {
            error "$kind device of width $w at $middle leaves the frame's band"
        }
        set centre $middle
    }

    # active box, row-local then cell
    set narrow [gr::narrow $w]
    set end_length $sd_length
    set inner_length $sd_inner
    if {$narrow} {
        variable narrow_sd_length
        variable narrow_sd_inner
        variable dogbone
        set end_length $narrow_sd_length
        set inner_length $narrow_sd_inner
    }
    set length [gr::active_length $l $nf $w]
    set bottom [expr {$centre - $w / 2.0}]
    set ya [gr::y $row $bottom]
    set yb [gr::y $row [expr {$bottom + $w}]]
    set active_bottom [expr {min($ya, $yb)}]
    set active_top [expr {max($ya, $yb)}]

    # Generator origin is its bounding box corner. A narrow PMOS's well margin is taken from
    # its dogbone, which is centred on the channel.
    if {$kind eq "n"} {
        set origin_x $x
        set origin_y [expr {$active_bottom - $gate_extension}]
    } elseif {$narrow} {
        set origin_x [expr {$x - $pmos_well_margin}]
        set origin_y [expr {($active_bottom + $active_top - $dogbone) / 2.0 - $pmos_well_margin}]
    } else {
        set origin_x [expr {$x - $pmos_well_margin}]
        set origin_y [expr {$active_bottom - $pmos_well_margin}]
    }
    incr count
    set name "${kind}dev$count"
    box [format %.3fum $origin_x] [format %.3fum $origin_y] \
        [format %.3fum $origin_x] [format %.3fum $origin_y]
    magic::gencell sg13g2::$device $name w $w l $l m 1 nf $nf \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0

    # check that the generator drew what we assume
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    if {$kind eq "n"} {
        set expect_x $length
        set expect_y [expr {$w + 2 * $gate_extension}]
    } else {
        set expect_x [expr {$length + 2 * $pmos_well_margin}]
        set expect_y [expr {($narrow ? $dogbone : $w) + 2 * $pmos_well_margin}]
    }
    if {abs(($bx2 - $bx1) - $expect_x) > 0.003 || abs(($by2 - $by1) - $expect_y) > 0.003} {
        error "generator box [list $bx1 $by1 $bx2 $by2] is not $expect_x by $expect_y"
    }

    # gates and contact columns
    set gates {}
    set columns {}
    set gx [expr {$x + $end_length}]
    lappend columns [list [expr {$x + $column_inset}] [expr {$x + $column_inset + $column_width}]]
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list $gx [expr {$gx + $l}]]
        set gx [expr {$gx + $l}]
        if {$k < $nf - 1} {
            set centre_x [expr {$gx + $inner_length / 2.0}]
            lappend columns [list [expr {$centre_x - $column_width / 2.0}] \
                                 [expr {$centre_x + $column_width / 2.0}]]
            set gx [expr {$gx + $inner_length}]
        }
    }
    set right [expr {$x + $length}]
    lappend columns [list [expr {$right - $column_inset - $column_width}] [expr {$right - $column_inset}]]

    # A narrow device's column Metal1 is its one contact's, 0.16 tall.
    if {$narrow} {
        set contact_y [expr {($active_bottom + $active_top) / 2.0}]
        set column_bottom [expr {$contact_y - 0.08}]
        set column_top [expr {$contact_y + 0.08}]
    } else {
        set column_bottom [expr {$active_bottom + 0.07}]
        set column_top [expr {$active_top - 0.07}]
    }
    return [dict create row $row kind $kind left $x right $right \
                bottom $active_bottom top $active_top w $w l $l gates $gates columns $columns \
                column_bottom $column_bottom column_top $column_top narrow $narrow]
}

# Poly arm from the listed gates to a pad beside the active, with its contact and Metal1. An
# extra gap moves the pad out, to leave room for a strip contact beside its line.
# NMOS arms run on the rail side of the active and PMOS arms on the VDD strip side, so both
# pads stay clear of the rails and the ring contacts. Returns the pad's Metal1 box.
proc gr::gate_pad {dev side {which {}} {extra 0}} {
    variable pad
    variable pad_gap
    variable nmos_pad_y
    variable pmos_pad_y
    variable contact

    set row [dict get $dev row]
    set gates [dict get $dev gates]
    if {$which eq {}} {
        for {set k 0} {$k < [llength $gates]} {incr k} {
            lappend which $k
        }
    }

    # pad x
    if {$side eq "left"} {
        set pad_x2 [expr {[dict get $dev left] - $pad_gap - $extra}]
        set pad_x1 [expr {$pad_x2 - $pad}]
    } else {
        set pad_x1 [expr {[dict get $dev right] + $pad_gap + $extra}]
        set pad_x2 [expr {$pad_x1 + $pad}]
    }

    # arm
    set xs [list $pad_x1 $pad_x2]
    foreach k $which {
        lappend xs {*}[lindex $gates $k]
    }
    gr::arm $dev [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # pad and contact
    set pad_y [expr {[dict get $dev kind] eq "n" ? $nmos_pad_y : $pmos_pad_y}]
    set half [expr {$pad / 2.0}]
    set centre_x [expr {($pad_x1 + $pad_x2) / 2.0}]
    gr::rrect poly $row $pad_x1 [expr {$pad_y - $half}] $pad_x2 [expr {$pad_y + $half}]
    gr::contact pc $centre_x [gr::y $row $pad_y]

    # Metal1 endcaps run along x, clear of the rails
    set chalf [expr {$contact / 2.0}]
    set box [list [expr {$centre_x - $chalf - 0.05}] [gr::y $row [expr {$pad_y - $chalf}]] \
                 [expr {$centre_x + $chalf + 0.05}] [gr::y $row [expr {$pad_y + $chalf}]]]
    lassign $box x1 ya x2 yb
    set box [list $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]]
    gr::rect metal1 {*}$box
    return $box
}

# Poly arm of a device from x1 to x2, on the rail side of an NMOS and the VDD strip side of a PMOS
proc gr::arm {dev x1 x2} {
    variable arm
    variable arm_gap
    variable nmos_centre
    variable pmos_centre

    # a narrow device's arm keeps its gap from the dogbone
    variable dogbone
    set w [dict get $dev w]
    if {[dict exists $dev narrow] && [dict get $dev narrow]} {
        set w $dogbone
    }
    if {[dict get $dev kind] eq "n"} {
        set edge [expr {$nmos_centre - $w / 2.0}]
        set y1 [expr {$edge - $arm_gap - $arm}]
        set y2 [expr {$edge - $arm_gap}]
    } else {
        set edge [expr {$pmos_centre + $w / 2.0}]
        set y1 [expr {$edge + $arm_gap}]
        set y2 [expr {$edge + $arm_gap + $arm}]
    }
    gr::rrect poly [dict get $dev row] $x1 $y1 $x2 $y2
}

# Arm from gate k of one device to gate j of a neighbour in the same ring, so that the second
# gate shares the first one's pad. The arm passes beside the columns between them.
proc gr::gate_link {first k second j} {
    foreach key {row kind w} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            error "gate link between devices of unequal $key"
        }
    }
    set xs [concat [lindex [dict get $first gates] $k] [lindex [dict get $second gates] $j]]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]

    # any other gate under the arm would be shorted to it
    foreach dev [list $first $second] linked [list $k $j] {
        set index 0
        foreach gate [dict get $dev gates] {
            lassign $gate g1 g2
            if {$index != $linked && $g2 > $x1 && $g1 < $x2} {
                error [format "gate link from %.3f to %.3f crosses the gate at %.3f" $x1 $x2 $g1]
            }
            incr index
        }
    }
    gr::arm $first $x1 $x2
}

# Active length of a device of nf fingers
proc gr::active_length {l nf {w 1.0}} {
    if {[gr::narrow $w]} {
        variable narrow_sd_length
        variable narrow_sd_inner
        return [expr {2 * $narrow_sd_length + $nf * $l + ($nf - 1) * $narrow_sd_inner}]
    }
    variable sd_length
    variable sd_inner
    return [expr {2 * $sd_length + $nf * $l + ($nf - 1) * $sd_inner}]
}

proc gr::narrow {w} {
    variable dogbone
    return [expr {$w < $dogbone - 1e-9}]
}
