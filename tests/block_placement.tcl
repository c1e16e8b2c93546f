# Prints our cells' placement and the double-height rows of a block database (openroad -no_init -exit)
read_db $env(BLOCK_ODB)
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]

foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[string match gr* [$master getName]]} {
    lassign [$instance getLocation] x y
    puts [format "instance %s %s %.3f %.3f %s %.3f" [$instance getName] [$master getName] \
      [expr {double($x) / $unit}] [expr {double($y) / $unit}] [$instance getOrient] \
      [expr {double([$master getWidth]) / $unit}]]
  }
}

foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "GrDoubleSite"} {
    lassign [$row getOrigin] x y
    puts [format "row %.3f" [expr {double($y) / $unit}]]
  }
}
