# Taps at both ends of the ring, in the sites that the padding kept free
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
set ring [$block findInst ring]
set tap_width [[[$block findInst tap_left] getMaster] getWidth]
set ring_width [[$ring getMaster] getWidth]
lassign [$ring getLocation] ring_x ring_y

foreach {name x} [list tap_left [expr {$ring_x - $tap_width}] tap_right [expr {$ring_x + $ring_width}]] {
  set tap [$block findInst $name]
  $tap setOrient [$ring getOrient]
  $tap setLocation $x $ring_y
  $tap setPlacementStatus FIRM
  puts [format "%s at (%.3f, %.3f) %s" $name [expr {double($x) / $unit}] [expr {double($ring_y) / $unit}] [$ring getOrient]]
}

# FIRM keeps the later legalisation passes from parting the ring and its taps.
$ring setPlacementStatus FIRM

# check_placement stops the flow on any overlap or padding fault
set_placement_padding -instances [get_cells ring] -left 0 -right 0
check_placement -verbose
