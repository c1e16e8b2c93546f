# grrng_ro_x1: enabled five-stage ring oscillator with a buffered output.
#
# The lower row holds the NAND2 and the first two inverters, left to right, and the upper row
# the last two inverters and the output buffer, right to left. The ring's two turns (n3 upward
# and the feedback n5 down to the NAND) run on Metal2. The ring stages use a longer gate so
# that the two-finger output stage swings fully into its stated load.

set width 8.64

# sizes
set wn 0.31
set wp 0.68
set ring_l 0.28
set buffer_l 0.13
set nand_l 0.13
set buffer_fingers 2

# Spacing between stages: a pad sits 0.07 (Gat.d) from the previous active, and its own active
# follows the pad and its gap.
set pad_room [expr {$gr::pad + $gr::pad_gap}]
set stage_gap [expr {0.07 + $pad_room}]

gr::begin grrng_ro_x1
gr::frame $width
gr::rings $width 0
gr::rings $width 1
gr::ring_side_contacts $width 0
gr::ring_side_contacts $width 1

# NAND2 placed so that the EN pad line covers the track at x = 0.96
set nand_x 1.16
set nand [gr::nand2 0 $nand_x $wn $wp $nand_l]
set nand_right [dict get [dict get $nand n] right]
lassign [dict get $nand left_n] x1 y1 x2 y2
lassign [dict get $nand left_p] px1 py1 px2 py2
gr::cross_line 0 $x1 $x2 $y1 $py2
set en_pin [list $x1 [expr {($y1 + $y2) / 2.0}] $x2 [expr {($py1 + $py2) / 2.0}]]

# Inverter 1 leaves room after the feedback pad for a ring contact bar that meets the
# Metal1 area rule.
set x [expr {$nand_right + 0.92 + $pad_room}]
set inv1 [gr::inverter 0 $x left $wn $wp $ring_l]
gr::pad_line 0 $inv1
lassign [dict get $inv1 pad_n] x1 y1 x2 y2
gr::channel 0 [lindex [lindex [dict get [dict get $nand p] columns] 1] 0] $x2
set x [expr {[dict get [dict get $inv1 n] right] + $stage_gap + $pad_room}]
set inv2 [gr::inverter 0 $x left $wn $wp $ring_l]
gr::join $inv1 $inv2

# upper row, right to left
set right [expr {$width - 0.575 - $pad_room}]
set stages {}
foreach {name l nf} [list inv3 $ring_l 1 inv4 $ring_l 1 buffer1 $buffer_l 1 buffer2 $buffer_l $buffer_fingers] {
    set x [expr {$right - [gr::active_length $l $nf]}]
    set stage [gr::inverter 1 $x right $wn $wp $l $nf]
    if {[llength $stages] > 0} {
        gr::join [lindex $stages end] $stage
    }
    lappend stages $stage
    set $name $stage
    set right [expr {$x - $stage_gap - $pad_room}]
}
gr::pad_line 1 $inv3

# n3 up to inverter 3 on Metal2
lassign [gr::out_x $inv2] x1 x2
set from_x [expr {($x1 + $x2) / 2.0}]
lassign [dict get $inv3 pad_n] x1 y1 x2 y2
set to_x [expr {($x1 + $x2) / 2.0}]
set low [gr::channel_y 0]
set high [gr::channel_y 1]
gr::via1 $from_x $low
gr::via1 $to_x $high x
gr::m2_path [list $from_x $low $from_x $high $to_x $high]

# feedback n5 down to the NAND's right pads on Metal2
lassign [gr::out_x $inv4] x1 x2
set from_x [expr {($x1 + $x2) / 2.0}]
lassign [dict get $nand right_n] x1 y1 x2 y2
set to_x [expr {($x1 + $x2) / 2.0}]
set nmos_via [gr::y 0 0.80]
set pmos_via [gr::y 0 2.95]
gr::vline [expr {$to_x - 0.105}] [expr {$to_x + 0.105}] $y1 $nmos_via
lassign [dict get $nand right_p] x1 y1 x2 y2
gr::vline [expr {$to_x - 0.105}] [expr {$to_x + 0.105}] $y2 $pmos_via
gr::via1 $from_x $high x
gr::via1 $to_x $nmos_via
gr::via1 $to_x $pmos_via
gr::m2_path [list $from_x $high $to_x $high $to_x $nmos_via]

# ring contacts between the crossing lines
gr::strip_fill 0 $width
gr::strip_fill 1 $width

# pins
gr::pin EN {*}$en_pin input signal
lassign [gr::out_x $buffer2] x1 x2
gr::pin Y $x1 [gr::column_y [dict get $buffer2 n]] $x2 [gr::column_y [dict get $buffer2 p]] output signal
gr::rail_pins $width

gr::finish grrng_ro_x1 $width $gds_dir $lef_dir
