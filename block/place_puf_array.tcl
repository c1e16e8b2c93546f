# PUF array at a fixed place, before the global placer puts the kit cells around it
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]

# Lower left corner in um, on a GrDoubleSite row and a site boundary. A bit has Metal2 across
# its VDD rail, which the PDN's via stack would short wherever a VDD stripe of TopMetal1 crosses
# the rail. The stack at x = 71.56 um ends at 72.48 um, over the left taps, and the next VDD
# stripe lies beyond the core.
set origin_x 71.52
set origin_y 83.16
set rows 8
set columns 4

proc array_instance {block name} {
  set instance [$block findInst $name]
  if {$instance eq "NULL"} {
    error "place_puf_array: no instance $name"
  }
  return $instance
}

# double-height rows by their origin
set double_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "GrDoubleSite"} {
    dict set double_rows [lindex [$row getOrigin] 1] $row
  }
}

set x0 [expr {round($origin_x * $unit)}]
set y [expr {round($origin_y * $unit)}]
for {set row 0} {$row < $rows} {incr row} {
  if {![dict exists $double_rows $y]} {
    error "place_puf_array: no GrDoubleSite row at y = [expr {double($y) / $unit}] um"
  }
  set site_row [dict get $double_rows $y]
  set orient [$site_row getOrient]
  set site_width [[$site_row getSite] getWidth]
  lassign [$site_row getOrigin] row_x
  set row_end [[$site_row getBBox] xMax]

  # tap, the row's bits in order, tap
  set names [list "puf_row\\\[$row\\\].tap_left"]
  for {set column 0} {$column < $columns} {incr column} {
    lappend names "puf\\\[[expr {$row * $columns + $column}]\\\].sram"
  }
  lappend names "puf_row\\\[$row\\\].tap_right"

  set x $x0
  foreach name $names {
    set instance [array_instance $block $name]
    set width [[$instance getMaster] getWidth]
    if {($x - $row_x) % $site_width != 0 || $x < $row_x || $x + $width > $row_end} {
      error "place_puf_array: $name at x = [expr {double($x) / $unit}] um is off the row's sites"
    }
    $instance setOrient $orient
    $instance setLocation $x $y
    $instance setPlacementStatus FIRM
    puts [format "puf_array %s %.3f %.3f %s" $name [expr {double($x) / $unit}] [expr {double($y) / $unit}] $orient]
    incr x $width
  }
  incr y [[$site_row getSite] getHeight]
}

# keep_taps.tcl kept the bits and their bus holders through the dead-logic removal. They lose
# dont_touch here, because the PDN step's global_connect skips dont_touch instances and would
# leave their VDD and VSS pins unconnected. No later step removes logic.
unset_dont_touch [get_cells -filter "ref_name == grpuf_sram_x1" *]
unset_dont_touch [get_cells -filter "ref_name == sg13g2_sighold" *]

# the entropy latch, by a script of its own
source [file join [file dirname [info script]] place_latch.tcl]
