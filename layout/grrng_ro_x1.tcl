# grrng_ro_x1: enabled five-stage ring oscillator with a buffered output.
#
# The lower row holds the NAND2 and the first two inverters, left to right; the upper row holds
# the last two inverters and the output buffer, right to left. The ring's two turns (n3 upward,
# the feedback n5 downward to the NAND) run on Metal2.

set width 7.20

# sizes
set wn 0.31
set wp 0.68
set l 0.13
set buffer_fingers 2

gr::begin grrng_ro_x1
gr::frame $width
gr::rings $width 0
gr::rings $width 1
gr::ring_side_contacts $width 0
gr::ring_side_contacts $width 1

# lower row: NAND2 with EN on the left pad, the feedback on the right pad
set nand [gr::nand2 0 1.16 $wn $wp $l]
lassign [dict get $nand left_n] x1 y1 x2 y2
lassign [dict get $nand left_p] px1 py1 px2 py2
gr::cross_line 0 $x1 $x2 $y1 $py2
set en_pin [list $x1 [expr {($y1 + $y2) / 2.0}] $x2 [expr {($py1 + $py2) / 2.0}]]

# lower row: inverters 1 and 2
set inv1 [gr::inverter 0 3.87 left $wn $wp $l]
gr::pad_line 0 $inv1
lassign [dict get $inv1 pad_n] x1 y1 x2 y2
gr::channel 0 [lindex [lindex [dict get [dict get $nand p] columns] 1] 0] $x2
set inv2 [gr::inverter 0 5.19 left $wn $wp $l]
gr::join $inv1 $inv2

# upper row, right to left: inverters 3 and 4, then the buffer
set x [expr {$width - 1.825}]
set inv3 [gr::inverter 1 $x right $wn $wp $l]
gr::pad_line 1 $inv3
set x [expr {$width - 3.145}]
set inv4 [gr::inverter 1 $x right $wn $wp $l]
gr::join $inv3 $inv4
set x [expr {$width - 4.465}]
set buffer1 [gr::inverter 1 $x right $wn $wp $l]
gr::join $inv4 $buffer1
set x [expr {$width - 4.975 - (2 * 0.34 + $buffer_fingers * $l + ($buffer_fingers - 1) * 0.38)}]
set buffer2 [gr::inverter 1 $x right $wn $wp $l $buffer_fingers]
gr::join $buffer1 $buffer2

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
