# grpuf_sram_x1: power-up PUF bit, a cross-coupled pair with a three-state read of node a.

set width 11.04

# sizes
set wn 0.31
set wp 0.68
set l 0.13
set storage_length [gr::active_length $l 2]
set reader_length [gr::active_length $l 4]
set enable_length [gr::active_length $l 1]
set pad_room [expr {$gr::pad + $gr::pad_gap}]

# Left-half positions; the right half is their mirror image. The storage inverter sits as close
# to the ring as pSD.d and Act.b allow, which puts the diffusions of a and b farthest apart. The
# reader's outer data pads keep M1.b from the ring side's contact strap, and between the reader
# and the enable inverter lie two PMOS pads, Gat.b apart.
set storage_x 0.695
set reader_x 1.015
set enable_x [expr {$reader_x + $reader_length + 2 * $pad_room + 0.18}]

# row-local heights of the vias beside the pads, and of the re_b jog between the PMOS pads and
# the VDD rail
set nmos_via 0.80
set pmos_via 2.95
set jog_y 3.45

# Heights in row 0 of the two lanes of the crossing runs, and of the via where each storage
# output rises to row 1. The via sits at the top of the PMOS column to leave room for the upper
# lane below it.
set runs {2.125 2.585}
set rise_via 3.085

# track that the Z pin reaches through the channel
set z_track 2.88

namespace eval puf {
    variable mirror 0
}

# x in the half being drawn, from x in the left half
proc puf::x {x} {
    variable mirror
    return [expr {$mirror ? $::width - $x : $x}]
}

# Left edge of a device that spans x .. x + length in the left half
proc puf::at {x length} {
    variable mirror
    return [expr {$mirror ? $::width - $x - $length : $x}]
}

proc puf::side {side} {
    variable mirror
    if {!$mirror} {
        return $side
    }
    return [expr {$side eq "left" ? "right" : "left"}]
}

# Finger and column k of a device of nf fingers, counted from the left in the left half
proc puf::finger {k {nf 2}} {
    variable mirror
    return [expr {$mirror ? $nf - 1 - $k : $k}]
}

proc puf::column {k {nf 2}} {
    variable mirror
    return [expr {$mirror ? $nf - $k : $k}]
}

proc puf::gate_span {dev fingers} {
    set xs {}
    foreach k $fingers {
        lappend xs {*}[lindex [dict get $dev gates] $k]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Metal1 box from left-half x and row-local y; returns it in cell coordinates
proc puf::m1 {row x1 y1 x2 y2} {
    lassign [lsort -real [list [puf::x $x1] [puf::x $x2]]] xa xb
    lassign [lsort -real [list [gr::y $row $y1] [gr::y $row $y2]]] ya yb
    gr::rect metal1 $xa $ya $xb $yb
    return [list $xa $ya $xb $yb]
}

proc puf::column_centre {dev k} {
    lassign [lindex [dict get $dev columns] $k] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

gr::begin grpuf_sram_x1
gr::frame $width
foreach row {0 1} {
    gr::rings $width $row
    gr::ring_side_contacts $width $row
}

set halves {}
foreach mirror {0 1} node {a b} {
    set puf::mirror $mirror

    # storage inverter, two fingers, pads toward the centre
    set storage [gr::inverter 0 [puf::at $storage_x $storage_length] [puf::side right] \
                     $wn $wp $l 2]
    gr::pad_line 0 $storage

    # Reader: two data fingers on either side of the rail column, then two enable fingers on
    # either side of the Z column, so that each device of the series pair is two fingers wide.
    # The three columns between data and enable fingers are joined on Metal2. The data pads face
    # the cell edge, so that a and b rise to them at the outer ends and no Metal2 of either
    # lies over the crossing runs below, which would load one node more than the other.
    set reader_n [gr::mos 1 n [puf::at $reader_x $reader_length] $wn $l 4]
    set reader_p [gr::mos 1 p [puf::at $reader_x $reader_length] $wp $l 4]
    set data_fingers [list [puf::finger 0 4] [puf::finger 1 4]]
    set enable_fingers [list [puf::finger 2 4] [puf::finger 3 4]]
    set data_n [gr::gate_pad $reader_n [puf::side left] $data_fingers]
    set data_p [gr::gate_pad $reader_p [puf::side left] $data_fingers]
    set enable_pad [gr::gate_pad $reader_p [puf::side right] $enable_fingers]
    foreach device [list $reader_n $reader_p] {
        gr::column_to_rail $device [puf::column 1 4]
        gr::column_to_strip $device [puf::column 1 4]
    }

    # Series node columns, joined on Metal2. The NMOS columns would be under the Metal1 area
    # rule on their own.
    foreach device [list $reader_n $reader_p] {
        set centre [gr::column_y $device]
        set points {}
        foreach k {0 2 4} {
            set column [puf::column $k 4]
            if {[dict get $device kind] eq "n"} {
                gr::column_to $device $column [expr {$centre - 0.18}]
                gr::column_to $device $column [expr {$centre + 0.18}]
            }
            set x [puf::column_centre $device $column]
            gr::via1 $x $centre
            lappend points $x $centre
        }
        gr::m2_path [list {*}[lrange $points 0 1] {*}[lrange $points end-1 end]]
    }

    # Z line, with a stub in the channel out to the pin's track
    lassign [lindex [dict get $reader_n columns] [puf::column 3 4]] x1 x2
    set line [list $x1 [gr::column_y $reader_p] $x2 [gr::column_y $reader_n]]
    gr::cross_line 1 $x1 $x2 [gr::column_y $reader_n] [gr::column_y $reader_p]
    set z_x [expr {$reader_x + $gr::sd_length + 3 * $l + 2.5 * $gr::sd_inner}]
    lassign $gr::channel y1 y2
    set stub [puf::m1 1 $z_x $y1 [expr {$z_track + 0.13}] $y2]

    # Enable inverter, input pads toward the reader. Its NMOS gate arm runs on to the reader's
    # NMOS enable gate, so RE needs no Metal1 between the two.
    set enable [gr::inverter 1 [puf::at $enable_x $enable_length] [puf::side left] \
                    $wn $wp $l 1 0]
    gr::gate_link [dict get $enable n] 0 $reader_n [puf::finger 3 4]
    gr::arm $reader_n {*}[puf::gate_span $reader_n $enable_fingers]

    # RE from the NMOS pad to the PMOS pad on Metal2. The NMOS pad's Metal1 widens toward the
    # reader into the pin, which covers a track there.
    set pin_left [expr {$reader_x + $reader_length - $gr::column_inset + $gr::metal1_space}]
    set pin_right [expr {$enable_x - $gr::pad_gap - 0.02}]
    set pin [puf::m1 1 $pin_left [expr {$gr::nmos_pad_y - $gr::contact / 2.0}] \
                 $pin_right [expr {$nmos_via + 0.145}]]
    lassign [gr::pad_via 1 [dict get $enable pad_n] $nmos_via] x y_n
    lassign [gr::pad_via 1 [dict get $enable pad_p] $pmos_via] x y_p
    gr::m2_path [list $x $y_n $x $y_p]

    # re_b from the inverter's output columns to the reader's PMOS enable pad on Metal2. The
    # jog runs between the PMOS pads and the VDD rail, clear of the RE via.
    set out [dict get $enable out]
    set out_x [puf::column_centre [dict get $enable n] $out]
    set out_n [gr::column_y [dict get $enable n]]
    set out_p [gr::column_y [dict get $enable p]]
    gr::column_to [dict get $enable n] $out [expr {$out_n - 0.18}]
    gr::column_to [dict get $enable n] $out [expr {$out_n + 0.18}]
    gr::via1 $out_x $out_n
    gr::via1 $out_x $out_p
    lassign [gr::pad_via 1 $enable_pad $pmos_via] x y
    set jog [gr::y 1 $jog_y]
    gr::m2_path [list $out_x $out_n $out_x $jog $x $jog $x $y]

    # storage output up to the reader's data pads, across the VDD rail on Metal2
    set storage_out [puf::column_centre [dict get $storage n] [dict get $storage out]]
    lassign [gr::pad_via 1 $data_n $nmos_via] x y_n
    gr::pad_via 1 $data_p $pmos_via
    gr::via1 $storage_out $rise_via
    gr::m2_path [list $storage_out $rise_via $x $rise_via $x $y_n]

    dict set halves $node [dict create storage $storage enable $enable pin $pin \
                               output [list $line $stub]]
}

# Cross-coupling, twisted at the centre line so that each node's run spends the same length on
# each of the two lanes and sees the same neighbours. Each storage output leaves on the lower
# lane and reaches the other inverter's pad line on the upper one. At the twist a's run bridges
# over b's on Metal3.
lassign $runs low_run high_run
set centre [expr {$width / 2.0}]
set twist 0.50
foreach node {a b} other {b a} {
    set from [dict get $halves $node storage]
    set to [dict get $halves $other storage]
    set from_x($node) [puf::column_centre [dict get $from n] [dict get $from out]]
    lassign [dict get $to pad_n] x1 y1 x2 y2
    set to_x($node) [expr {($x1 + $x2) / 2.0}]
    gr::via1 $from_x($node) $low_run
    gr::via1 $to_x($node) $high_run
}
gr::m2_path [list $from_x(a) $low_run [expr {$centre - $twist}] $low_run]
gr::via2 [expr {$centre - $twist}] $low_run x
gr::m3_path [list [expr {$centre - $twist}] $low_run [expr {$centre - $twist}] $high_run \
                 [expr {$centre + $twist}] $high_run]
gr::via2 [expr {$centre + $twist}] $high_run x
gr::m2_path [list [expr {$centre + $twist}] $high_run $to_x(a) $high_run]
gr::m2_path [list $from_x(b) $low_run $centre $low_run $centre $high_run $to_x(b) $high_run]

# the dummy's enable input, tied to the upper VSS rail
lassign [dict get $halves b enable pad_n] x1 y1 x2 y2
gr::rect metal1 $x1 $y2 $x2 $gr::height

# ring contacts between the crossing lines
gr::strip_fill 0 $width 1
gr::strip_fill 1 $width 1

# pins
gr::pin RE {*}[dict get $halves a pin] input signal
foreach box [dict get $halves a output] {
    gr::pin Z {*}$box output signal
}
gr::rail_pins $width

gr::finish grpuf_sram_x1 $width $gds_dir $lef_dir
