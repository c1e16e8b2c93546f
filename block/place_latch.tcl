# Entropy latch and its row taps at a fixed place, before the global placer puts the kit cells around them
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]

# Lower left corner of the latch in um, on the lowest GrDoubleSite row, far from the PUF array.
# The latch has Metal2 and Metal3 within 0.21 um of its VDD rail from 26.535 to 66.895 um into
# the cell, where the via stack that the PDN puts on the rail under a VDD stripe of TopMetal1
# would break their spacing. We keep every VDD stripe off the cell but for 26.3 um at each end,
# which is conservative on the right. The rows start at 20.16 um, where the floorplan snaps the
# core's left edge, and the latch sits 56 sites from there. The stripe centred at x = 71.56 um
# then ends 0.68 um left of the keep-out, and the next one is beyond the core. The VSS stripe
# centred at 109.36 um crosses the latch, which is harmless because the cell has no Metal2 within
# 0.21 um of its VSS rails.
set latch_x 47.04
set latch_y 22.68
set latch_margin 26.3

# VDD stripes of TopMetal1 as the platform's pdn.tcl lays them out. They are 2.2 um wide, the
# first is centred 51.4 um right of the core's left edge, and one follows every 75.6 um. A VSS
# stripe comes first, at 13.6 um.
set stripe_offset 51.4
set stripe_pitch 75.6
set stripe_width 2.2

proc latch_instance {block name} {
  set instance [$block findInst $name]
  if {$instance eq "NULL"} {
    error "place_latch: no instance $name"
  }
  return $instance
}

# The hook is sourced inside a procedure of the flow, so its variables are not global.
proc latch_um {value unit} {
  return [format %.3f [expr {double($value) / $unit}]]
}

set latch [latch_instance $block latch]
set tap_left [latch_instance $block tap_latch_left]
set tap_right [latch_instance $block tap_latch_right]
set latch_width [[$latch getMaster] getWidth]
set margin [expr {round($latch_margin * $unit)}]
if {$latch_width <= 2 * $margin} {
  error "place_latch: the latch is [latch_um $latch_width $unit] um wide, not wider than its two margins of $latch_margin um"
}

# the row
set x [expr {round($latch_x * $unit)}]
set y [expr {round($latch_y * $unit)}]
set site_row ""
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "GrDoubleSite" && [lindex [$row getOrigin] 1] == $y} {
    set site_row $row
  }
}
if {$site_row eq ""} {
  error "place_latch: no GrDoubleSite row at y = [latch_um $y $unit] um"
}
set orient [$site_row getOrient]
set site_width [[$site_row getSite] getWidth]
lassign [$site_row getOrigin] row_x
set row_end [[$site_row getBBox] xMax]

# tap, latch, tap, abutted
set places {}
set left [expr {$x - [[$tap_left getMaster] getWidth]}]
foreach {name instance} [list tap_latch_left $tap_left latch $latch tap_latch_right $tap_right] {
  set width [[$instance getMaster] getWidth]
  if {($left - $row_x) % $site_width != 0} {
    error "place_latch: $name at x = [latch_um $left $unit] um is off the sites of the row at y = [latch_um $y $unit] um,\
      which start at [latch_um $row_x $unit] um every [latch_um $site_width $unit] um"
  }
  if {$left < $row_x || $left + $width > $row_end} {
    error "place_latch: $name from x = [latch_um $left $unit] to [latch_um [expr {$left + $width}] $unit] um is off the row\
      at y = [latch_um $y $unit] um, which runs from [latch_um $row_x $unit] to [latch_um $row_end $unit] um"
  }
  lappend places $name $instance $left
  incr left $width
}

# no VDD stripe over the keep-out
set core_x [[$block getCoreArea] xMin]
set pitch [expr {round($stripe_pitch * $unit)}]
set half_stripe [expr {round($stripe_width * $unit) / 2}]
set keep_out_left [expr {$x + $margin}]
set keep_out_right [expr {$x + $latch_width - $margin}]
for {set centre [expr {$core_x + round($stripe_offset * $unit)}]} {$centre - $half_stripe < $keep_out_right} \
    {incr centre $pitch} {
  if {$centre + $half_stripe > $keep_out_left} {
    error "place_latch: the VDD stripe of TopMetal1 at x = [latch_um $centre $unit] um lies over the latch's keep-out\
      for VDD vias, from [latch_um $keep_out_left $unit] to [latch_um $keep_out_right $unit] um"
  }
}

foreach {name instance left} $places {
  $instance setOrient $orient
  $instance setLocation $left $y
  $instance setPlacementStatus FIRM
  puts [format "latch_place %s %s %s %s" $name [latch_um $left $unit] [latch_um $y $unit] $orient]
}
