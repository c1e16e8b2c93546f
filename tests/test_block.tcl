# Tests of the block's timing check, and of our cells' places and the PUF bit nets in the routed block
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl
source block/timing.tcl

set cases tests/cases/block_timing
set work build/tests/block
file delete -force $work
file mkdir $work

# judge_corner on written reports
foreach {name expected} {
  pass.rpt        {7.3 0.09 {}}
  slack_zero.rpt  {0.0 0.0 {}}
  setup_past.rpt  {-0.001 0.09 {{setup slack -0.001 ns}}}
  hold_past.rpt   {7.3 -0.001 {{hold slack -0.001 ns}}}
  no_worst.rpt    {{} {} {{0 worst-slack lines}}}
  two_worst.rpt   {{} {} {{2 worst-slack lines}}}
  garbled.rpt     {{} {} {{unread worst-slack line: worst typ_1p20V_25C setup 7.3x hold 0.09}}}
  infinite.rpt    {{} {} {{unread worst-slack line: worst typ_1p20V_25C setup INF hold 0.09}}}
  unannotated.rpt {7.3 0.09 {{2 unannotated drivers}}}
  no_count.rpt    {7.3 0.09 {{no count of unannotated drivers} {no count of partially unannotated drivers}}}
  violated.rpt    {7.3 0.09 {{ring/Y                                  0.05    0.06   -0.01 (VIOLATED)}}}
  warning.rpt     {7.3 0.09 {{Warning: There are 17 output ports missing set_output_delay.}}}
} {
  set result [judge_corner typ_1p20V_25C [read_text [file join $cases $name]]]
  check "judge $name" [expr {$result eq $expected}] "got {$result}, expected {$expected}"
}

# A copy of the routed block's timing files, with one file changed
proc block_copy {name {changes {}}} {
  global work
  set folder [file join $work $name]
  file mkdir $folder
  foreach file {6_final.v 6_final.sdc 6_final.spef} {
    file copy -force [file join build block $file] $folder
  }
  foreach {file text} $changes {
    if {$text eq ""} {
      file delete [file join $folder $file]
    } else {
      write_text [file join $folder $file] $text
    }
  }
  return $folder
}

proc timing_run {folder args} {
  return [run tclsh block/timing.tcl $folder $folder/timing {*}$args]
}

proc slacks {output} {
  set slacks {}
  foreach {- corner setup hold} [regexp -all -inline -line \
      {^timing (\S+): worst setup slack (\S+) ns, worst hold slack (\S+) ns$} $output] {
    dict set slacks $corner [list $setup $hold]
  }
  return $slacks
}

# routed block as built
lassign [run tclsh block/timing.tcl build/block $work/built] status output
set built [slacks $output]
check "routed block meets timing at every corner" [expr {$status == 0 && [dict size $built] == 3}] $output

# Second run: OpenROAD's own report at the end of the flow, which reads the database with the
# platform's copy of the kit's Liberty. Our run with that Liberty must agree to 2 ps.
set metrics [read_text [glob build/block/logs/*/seal_block/base/6_report.json]]
set platform_liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_%s.lib]
lassign [timing_run [block_copy platform] --kit-liberty $platform_liberty] status output
set typical {{} {}}
if {[dict exists [slacks $output] typ_1p20V_25C]} {
  set typical [dict get [slacks $output] typ_1p20V_25C]
}
foreach {kind index} {setup 0 hold 1} {
  if {![regexp "\"finish__timing__${kind}__ws\": (\[-0-9.e\]+)" $metrics -> flow]} {
    check "flow's $kind slack found" 0 "no finish__timing__${kind}__ws"
    continue
  }
  set ours [lindex $typical $index]
  check "typical $kind slack agrees with the flow's report" \
    [expr {[string is double -strict $ours] && abs($ours - $flow) <= 0.002}] \
    "ours $ours ns, flow $flow ns"
}

# missing kit Liberty, missing and cut SPEF
lassign [timing_run [block_copy no_kit_liberty] --kit-liberty $work/none_%s.lib] status output
check "a missing kit Liberty fails" [expr {$status != 0 && [string match "*cannot read*" $output]}] $output
lassign [timing_run [block_copy no_spef {6_final.spef {}}]] status output
check "a missing SPEF fails" [expr {$status != 0 && [string match *missing* $output]}] $output
set spef [read_text build/block/6_final.spef]
set cut [string first "*D_NET" $spef [expr {[string first "*D_NET" $spef] + 1}]]
lassign [timing_run [block_copy cut_spef [list 6_final.spef [string range $spef 0 [expr {$cut - 1}]]]]] status output
check "a SPEF with one net fails" [expr {$status != 0 && [string match "*unannotated drivers*" $output]}] $output

# Slack just past and just inside zero, set through the clock uncertainty
set sdc [read_text build/block/6_final.sdc]
if {![regexp {set_clock_uncertainty (\S+) clock\n} $sdc -> uncertainty]} {
  check "uncertainty found in the block's SDC" 0 "no set_clock_uncertainty line"
} elseif {![dict exists $built slow_1p08V_125C] || ![dict exists $built fast_1p32V_m40C]} {
  check "slacks of the routed block read for the uncertainty cases" 0 "corners read: [dict keys $built]"
} else {
  lassign [dict get $built slow_1p08V_125C] slow_setup
  lassign [dict get $built fast_1p32V_m40C] - fast_hold
  foreach {name kind corner slack step expect} [list \
      setup_past setup slow_1p08V_125C $slow_setup 0.002 fail \
      setup_inside setup slow_1p08V_125C $slow_setup -0.002 pass \
      hold_past hold fast_1p32V_m40C $fast_hold 0.002 fail \
      hold_inside hold fast_1p32V_m40C $fast_hold -0.002 pass] {
    set added [format "set_clock_uncertainty -%s %.4f clock\n" $kind [expr {$uncertainty + $slack + $step}]]
    set text [string map [list "set_clock_uncertainty $uncertainty clock\n" \
      "set_clock_uncertainty $uncertainty clock\n$added"] $sdc]
    lassign [timing_run [block_copy $name [list 6_final.sdc $text]]] status output
    set got [expr {$status == 0 ? "pass" : "fail"}]
    set reported ""
    if {[dict exists [slacks $output] $corner]} {
      set reported [lindex [dict get [slacks $output] $corner] [expr {$kind eq "hold"}]]
    }
    check "$kind slack [format %+.3f [expr {-$step}]] ns at $corner: $expect" \
      [expr {$got eq $expect && [string is double -strict $reported] && abs($reported + $step) < 0.0015}] \
      "$got, reported '$reported' ns"
  }
}

# Our cells' places, the double-height rows and the PUF bit nets, from block_placement.tcl's output
proc read_placement {output} {
    set places {}
    set rows {}
    set bitnets {}
    set problems {}
    foreach line [split $output "\n"] {
        switch -- [lindex [split $line] 0] {
            instance {
                if {[regexp {^instance (\S+) (\S+) (-?[0-9.]+) (-?[0-9.]+) ([A-Z0-9]+) ([0-9.]+)$} $line \
                        -> name master x y orient width]} {
                    dict set places $name [list $master $x $y $orient $width]
                } else {
                    lappend problems "unparsed line: $line"
                }
            }
            row {
                if {[regexp {^row (-?[0-9.]+) ([A-Z0-9]+)$} $line -> y orient]} {
                    dict set rows $y $orient
                } else {
                    lappend problems "unparsed line: $line"
                }
            }
            bitnet {
                if {[regexp {^bitnet (\S+) (\S+) (\d+) (\d+)$} $line -> name net holders others]} {
                    dict set bitnets $name [list $net $holders $others]
                } else {
                    lappend problems "unparsed line: $line"
                }
            }
        }
    }
    return [list $places $rows $bitnets $problems]
}

# Every cell of ours lies on a double-height row in one of that row's orientations, and every
# segment of abutted cells has a grtap_dh at each end and a cell between them.
proc judge_segments {places rows} {
    set problems {}
    set legal {R0 {R0 MY} MX {MX R180}}
    if {[dict size $places] == 0} {
        lappend problems "no cells of ours placed"
    }
    set cells {}
    dict for {name place} $places {
        lassign $place master x y orient width
        if {![dict exists $rows $y]} {
            lappend problems "$name at y = $y is on no double-height row"
            continue
        }
        set row_orient [dict get $rows $y]
        if {![dict exists $legal $row_orient] || $orient ni [dict get $legal $row_orient]} {
            lappend problems "$name is $orient on a $row_orient row"
        }
        dict lappend cells $y [list $x $width $master $name]
    }

    foreach y [lsort -real [dict keys $cells]] {
        set segments {}
        set segment {}
        set end ""
        foreach cell [lsort -real -index 0 [dict get $cells $y]] {
            lassign $cell x width master name
            if {$end ne "" && $x < $end - 0.0005} {
                lappend problems "$name overlaps the cell before it at y = $y"
            }
            if {$end ne "" && abs($x - $end) > 0.0005} {
                lappend segments $segment
                set segment {}
            }
            lappend segment [list $master $name]
            set end [expr {$x + $width}]
        }
        lappend segments $segment
        foreach segment $segments {
            set masters {}
            foreach cell $segment {
                lappend masters [lindex $cell 0]
            }
            set first [lindex $segment 0 1]
            set last [lindex $segment end 1]
            if {[lindex $masters 0] ne "grtap_dh" || [lindex $masters end] ne "grtap_dh"} {
                lappend problems "segment $first to $last at y = $y does not end in grtap_dh on both sides"
            } elseif {[llength [lsearch -all -exact -not $masters grtap_dh]] == 0} {
                lappend problems "segment $first to $last at y = $y holds only taps"
            }
        }
    }
    return $problems
}

# Places that place_puf_array.tcl printed in the floorplan log
proc read_array_log {text} {
    set planned {}
    set problems {}
    foreach line [split $text "\n"] {
        if {![string match "puf_array *" $line]} {
            continue
        }
        if {[regexp {^puf_array (\S+) (-?[0-9.]+) (-?[0-9.]+) ([A-Z0-9]+)$} $line -> name x y orient]} {
            dict set planned $name [list $x $y $orient]
        } else {
            lappend problems "unparsed line: $line"
        }
    }
    return [list $planned $problems]
}

# The 32 bits and their row taps where the hook put them, and no other PUF bit
proc judge_array {planned places} {
    set problems {}
    set names {}
    for {set index 0} {$index < 32} {incr index} {
        lappend names "puf\\\[$index\\\].sram"
    }
    for {set row 0} {$row < 8} {incr row} {
        lappend names "puf_row\\\[$row\\\].tap_left" "puf_row\\\[$row\\\].tap_right"
    }
    foreach name $names {
        if {![dict exists $planned $name]} {
            lappend problems "$name not placed by the hook"
        } elseif {![dict exists $places $name]} {
            lappend problems "$name not in the block"
        } else {
            lassign [dict get $planned $name] x y orient
            lassign [dict get $places $name] - final_x final_y final_orient
            if {abs($final_x - $x) > 0.0005 || abs($final_y - $y) > 0.0005 || $final_orient ne $orient} {
                lappend problems "$name at $final_x $final_y $final_orient, placed at $x $y $orient"
            }
        }
    }
    dict for {name place} $places {
        if {[lindex $place 0] eq "grpuf_sram_x1" && $name ni $names} {
            lappend problems "$name is a PUF bit outside the array"
        }
    }
    return $problems
}

# Each bit drives a net of its own, with one bus holder and at least one load.
proc judge_bitnets {bitnets} {
    set problems {}
    set seen {}
    if {[dict size $bitnets] != 32} {
        lappend problems "[dict size $bitnets] bit nets"
    }
    dict for {name bitnet} $bitnets {
        lassign $bitnet net holders others
        if {$net eq "none"} {
            lappend problems "$name drives no net"
            continue
        }
        if {[dict exists $seen $net]} {
            lappend problems "$name shares $net with [dict get $seen $net]"
        }
        dict set seen $net $name
        if {$holders != 1} {
            lappend problems "$net has $holders bus holders"
        }
        if {$others < 1} {
            lappend problems "$net has no load"
        }
    }
    return $problems
}

# Places that place_latch.tcl printed in the floorplan log
proc read_latch_log {text} {
    set planned {}
    set problems {}
    foreach line [split $text "\n"] {
        if {![string match "latch_place *" $line]} {
            continue
        }
        if {[regexp {^latch_place (\S+) (-?[0-9.]+) (-?[0-9.]+) ([A-Z0-9]+)$} $line -> name x y orient]} {
            dict set planned $name [list $x $y $orient]
        } else {
            lappend problems "unparsed line: $line"
        }
    }
    return [list $planned $problems]
}

# The latch and its taps where the hook put them, and no other latch
proc judge_latch {planned places} {
    set problems {}
    set names {tap_latch_left latch tap_latch_right}
    foreach name $names {
        if {![dict exists $planned $name]} {
            lappend problems "$name not placed by the hook"
        } elseif {![dict exists $places $name]} {
            lappend problems "$name not in the block"
        } else {
            lassign [dict get $planned $name] x y orient
            lassign [dict get $places $name] - final_x final_y final_orient
            if {abs($final_x - $x) > 0.0005 || abs($final_y - $y) > 0.0005 || $final_orient ne $orient} {
                lappend problems "$name at $final_x $final_y $final_orient, placed at $x $y $orient"
            }
        }
    }
    dict for {name place} $places {
        if {[lindex $place 0] eq "grrng_mlatch_x1" && $name ni $names} {
            lappend problems "$name is a latch the hook did not place"
        }
    }
    return $problems
}

# The latch has Metal2 and Metal3 close to its VDD rail, where a via stack would break their
# spacing, everywhere but in the first and last 26.3 um. No VDD stripe of TopMetal1 (left and
# right edges in um) may lie over the rest of it.
proc judge_keep_out {place stripes} {
    set margin 26.3
    if {![llength $stripes]} {
        return [list "no VDD stripes read"]
    }
    lassign $place - x - - width
    set left [expr {$x + $margin}]
    set right [expr {$x + $width - $margin}]
    set problems {}
    foreach stripe [lsort -real -index 0 $stripes] {
        lassign $stripe stripe_left stripe_right
        if {$stripe_right > $left + 0.0005 && $stripe_left < $right - 0.0005} {
            lappend problems [format "VDD stripe from %.3f to %.3f um over the latch's keep-out from %.3f to %.3f um" \
                $stripe_left $stripe_right $left $right]
        }
    }
    return $problems
}

# placement judges on written places
set rows {45.360 MX 83.160 R0 90.720 MX}
set ring_row {
    tap_left {grtap_dh 44.160 45.360 MX 0.960} ring {grrng_ro_x1 45.120 45.360 MX 8.640}
    tap_right {grtap_dh 53.760 45.360 MX 0.960}
}
set reversed {}
foreach name [lreverse [dict keys $ring_row]] {
    dict set reversed $name [dict get $ring_row $name]
}
set gap_problems [list \
    "segment tap_left to ring at y = 45.360 does not end in grtap_dh on both sides" \
    "segment tap_right to tap_right at y = 45.360 holds only taps"]
foreach {name places expected} [list \
    "abutted segment" $ring_row {} \
    "the same, listed right to left" $reversed {} \
    "a 1 nm gap" [dict replace $ring_row tap_right {grtap_dh 53.761 45.360 MX 0.960}] $gap_problems \
    "a 1 nm overlap" [dict replace $ring_row tap_right {grtap_dh 53.759 45.360 MX 0.960}] \
        [linsert $gap_problems 0 "tap_right overlaps the cell before it at y = 45.360"] \
    "no left tap" [dict remove $ring_row tap_left] \
        [list "segment ring to tap_right at y = 45.360 does not end in grtap_dh on both sides"] \
    "no right tap" [dict remove $ring_row tap_right] \
        [list "segment tap_left to ring at y = 45.360 does not end in grtap_dh on both sides"] \
    "off the double-height rows" [dict replace $ring_row ring {grrng_ro_x1 45.120 49.140 MX 8.640}] \
        [list "ring at y = 49.140 is on no double-height row" \
            "segment tap_left to tap_left at y = 45.360 holds only taps" \
            "segment tap_right to tap_right at y = 45.360 holds only taps"] \
    "flipped against its row" [dict replace $ring_row ring {grrng_ro_x1 45.120 45.360 R0 8.640}] \
        [list "ring is R0 on a MX row"] \
    "no cells" {} [list "no cells of ours placed"] \
] {
    set problems [judge_segments $places $rows]
    check "segments: $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}

# an array as the hook would print it, with the bits at their places
set log ""
set array_places {}
for {set row 0} {$row < 8} {incr row} {
    set y [format %.3f [expr {83.16 + $row * 7.56}]]
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    foreach {side x} {left 34.560 right 79.680} {
        append log "puf_array puf_row\\\[$row\\\].tap_$side $x $y $orient\n"
        dict set array_places "puf_row\\\[$row\\\].tap_$side" [list grtap_dh $x $y $orient 0.960]
    }
}
for {set index 0} {$index < 32} {incr index} {
    set row [expr {$index / 4}]
    set x [format %.3f [expr {35.52 + ($index % 4) * 11.04}]]
    set y [format %.3f [expr {83.16 + $row * 7.56}]]
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    append log "puf_array puf\\\[$index\\\].sram $x $y $orient\n"
    dict set array_places "puf\\\[$index\\\].sram" [list grpuf_sram_x1 $x $y $orient 11.040]
}
lassign [read_array_log "\[INFO\] floorplan\n$log"] planned problems
check "hook log read" [expr {[dict size $planned] == 48 && $problems eq ""}] "[dict size $planned] places, $problems"
set garbled [string map {"puf\\\[5\\\].sram 46.560" "puf\\\[5\\\].sram 46,560"} $log]
lassign [read_array_log $garbled] - problems
check "garbled hook log line refused" \
    [expr {[llength $problems] == 1 && [string match "unparsed line: *46,560*" [lindex $problems 0]]}] $problems
set bit5 "puf\\\[5\\\].sram"
set bit9 "puf\\\[9\\\].sram"
foreach {name places plan expected} [list \
    "as placed" $array_places $planned {} \
    "a bit moved by 1 nm" [dict replace $array_places $bit5 {grpuf_sram_x1 46.561 90.720 MX 11.040}] $planned \
        [list "$bit5 at 46.561 90.720 MX, placed at 46.560 90.720 MX"] \
    "a bit flipped" [dict replace $array_places $bit9 {grpuf_sram_x1 46.560 98.280 R180 11.040}] $planned \
        [list "$bit9 at 46.560 98.280 R180, placed at 46.560 98.280 R0"] \
    "a bit the hook missed" $array_places [dict remove $planned $bit5] [list "$bit5 not placed by the hook"] \
    "a bit not in the block" [dict remove $array_places $bit9] $planned [list "$bit9 not in the block"] \
    "a PUF bit outside the array" [dict replace $array_places extra {grpuf_sram_x1 20.160 22.680 R0 11.040}] $planned \
        {{extra is a PUF bit outside the array}} \
] {
    set problems [judge_array $plan $places]
    check "array: $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}

set bitnets {}
for {set index 0} {$index < 32} {incr index} {
    dict set bitnets "puf\\\[$index\\\].sram" [list bit_$index 1 1]
}
foreach {name nets expected} [list \
    "one holder and a load each" $bitnets {} \
    "no holder" [dict replace $bitnets $bit5 {bit_5 0 1}] {{bit_5 has 0 bus holders}} \
    "two holders" [dict replace $bitnets $bit5 {bit_5 2 1}] {{bit_5 has 2 bus holders}} \
    "no load" [dict replace $bitnets $bit5 {bit_5 1 0}] {{bit_5 has no load}} \
    "a shared net" [dict replace $bitnets $bit9 {bit_5 1 1}] [list "$bit9 shares bit_5 with $bit5"] \
    "an open Z" [dict replace $bitnets $bit9 {none 0 0}] [list "$bit9 drives no net"] \
    "a bit missing" [dict remove $bitnets $bit9] {{31 bit nets}} \
] {
    set problems [judge_bitnets $nets]
    check "bit nets: $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}

lassign [read_placement "instance ring grrng_ro_x1 45.120 45.360 MX\nrow 45.360 MX\nbitnet a b 1"] - - - problems
check "garbled placement lines refused" [expr {[llength $problems] == 2}] $problems

# latch judges on written places, with the latch from 47.04 to 141.12 um
set latch_log ""
foreach {name x} {tap_latch_left 46.080 latch 47.040 tap_latch_right 141.120} {
    append latch_log "latch_place $name $x 22.680 R0\n"
}
set latch_places {
    tap_latch_left {grtap_dh 46.080 22.680 R0 0.960} latch {grrng_mlatch_x1 47.040 22.680 R0 94.080}
    tap_latch_right {grtap_dh 141.120 22.680 R0 0.960}
}
lassign [read_latch_log "\[INFO\] floorplan\n$latch_log"] latch_planned problems
check "latch hook log read" [expr {[dict size $latch_planned] == 3 && $problems eq ""}] "$latch_planned, $problems"
lassign [read_latch_log [string map {"latch 47.040" "latch 47,040"} $latch_log]] - problems
check "garbled latch hook line refused" [string match "unparsed line: *47,040*" [lindex $problems 0]] $problems
foreach {name places plan expected} [list \
    "as placed" $latch_places $latch_planned {} \
    "the latch moved by 1 nm" [dict replace $latch_places latch {grrng_mlatch_x1 47.041 22.680 R0 94.080}] $latch_planned \
        {{latch at 47.041 22.680 R0, placed at 47.040 22.680 R0}} \
    "a tap flipped" [dict replace $latch_places tap_latch_left {grtap_dh 46.080 22.680 MY 0.960}] $latch_planned \
        {{tap_latch_left at 46.080 22.680 MY, placed at 46.080 22.680 R0}} \
    "a tap the hook missed" $latch_places [dict remove $latch_planned tap_latch_right] \
        {{tap_latch_right not placed by the hook}} \
    "the latch not in the block" [dict remove $latch_places latch] $latch_planned {{latch not in the block}} \
    "a second latch" [dict replace $latch_places extra {grrng_mlatch_x1 20.160 30.240 MX 94.080}] $latch_planned \
        {{extra is a latch the hook did not place}} \
] {
    set problems [judge_latch $plan $places]
    check "latch: $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}

# The keep-out runs from 73.34 to 114.82 um. Stripes touching either end pass, and 1 nm further
# in fails, listed in either order.
set latch_place [dict get $latch_places latch]
set over_90 "VDD stripe from 90.000 to 92.200 um over the latch's keep-out from 73.340 to 114.820 um"
set over_110 "VDD stripe from 110.000 to 112.200 um over the latch's keep-out from 73.340 to 114.820 um"
foreach {name stripes expected} [list \
    "stripes in the left margin and past the latch" {{70.460 72.660} {146.060 148.260}} {} \
    "a stripe touching the left end" {{71.140 73.340}} {} \
    "a stripe touching the right end" {{114.820 117.020}} {} \
    "a stripe 1 nm over the left end" {{71.141 73.341}} \
        {{VDD stripe from 71.141 to 73.341 um over the latch's keep-out from 73.340 to 114.820 um}} \
    "a stripe 1 nm over the right end" {{114.819 117.019}} \
        {{VDD stripe from 114.819 to 117.019 um over the latch's keep-out from 73.340 to 114.820 um}} \
    "two over, left first" {{90.000 92.200} {110.000 112.200}} [list $over_90 $over_110] \
    "two over, right first" {{110.000 112.200} {90.000 92.200}} [list $over_90 $over_110] \
    "no stripes" {} {{no VDD stripes read}} \
] {
    set problems [judge_keep_out $latch_place $stripes]
    check "keep-out: $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}

# routed block
set env(BLOCK_ODB) build/block/6_final.odb
lassign [run openroad -no_init -exit tests/block_placement.tcl] status output
lassign [read_placement $output] places rows bitnets problems
if {$status != 0 || [llength $problems] || ![dict exists $places ring] || ![dict exists $places tap_left] \
        || ![dict exists $places tap_right]} {
    check "placement read" 0 "exit $status, $problems: $output"
} else {
    # taps at both ends of the ring, on a double-height row
    lassign [dict get $places ring] - ring_x ring_y ring_orient ring_width
    lassign [dict get $places tap_left] - left_x left_y left_orient left_width
    lassign [dict get $places tap_right] - right_x right_y right_orient
    check "ring on a double-height row" [dict exists $rows $ring_y] "ring at $ring_y, rows [dict keys $rows]"
    check "left tap abuts the ring" \
        [expr {abs($left_x + $left_width - $ring_x) < 0.0005 && $left_y == $ring_y && $left_orient eq $ring_orient}] \
        "tap at $left_x $left_y $left_orient, ring at $ring_x $ring_y $ring_orient"
    check "right tap abuts the ring" \
        [expr {abs($ring_x + $ring_width - $right_x) < 0.0005 && $right_y == $ring_y && $right_orient eq $ring_orient}] \
        "tap at $right_x $right_y $right_orient, ring at $ring_x $ring_y $ring_orient"

    set problems [judge_segments $places $rows]
    check "every row segment of our cells ends in grtap_dh on both sides" [expr {$problems eq ""}] [join $problems "; "]

    set logs [glob -nocomplain build/block/logs/*/seal_block/base/2_1_floorplan.log]
    if {[llength $logs] != 1} {
        check "floorplan log found" 0 "[llength $logs] floorplan logs"
    } else {
        set floorplan [read_text [lindex $logs 0]]
        lassign [read_array_log $floorplan] planned problems
        check "hook's places read" [expr {$problems eq ""}] [join $problems "; "]
        set problems [judge_array $planned $places]
        check "32 PUF bits and their taps where the hook put them" [expr {$problems eq ""}] [join $problems "; "]
        lassign [read_latch_log $floorplan] planned problems
        check "latch hook's places read" [expr {$problems eq ""}] [join $problems "; "]
        set problems [judge_latch $planned $places]
        check "latch and its taps where the hook put them" [expr {$problems eq ""}] [join $problems "; "]
    }

    # VDD stripes of TopMetal1 in the routed block
    set stripe_script [file join $work vdd_stripes.tcl]
    write_text $stripe_script {read_db $env(BLOCK_ODB)
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
foreach swire [[$block findNet VDD] getSWires] {
  foreach wire [$swire getWires] {
    if {![$wire isVia] && [[$wire getTechLayer] getName] eq "TopMetal1" && [$wire getDY] > [$wire getDX]} {
      puts [format "stripe %.3f %.3f" [expr {double([$wire xMin]) / $unit}] [expr {double([$wire xMax]) / $unit}]]
    }
  }
}
}
    lassign [run openroad -no_init -exit $stripe_script] status output
    set stripes {}
    foreach line [split $output "\n"] {
        if {[regexp {^stripe ([0-9.]+) ([0-9.]+)$} $line -> left right]} {
            lappend stripes [list $left $right]
        }
    }
    if {$status != 0 || ![dict exists $places latch]} {
        check "latch and VDD stripes read" 0 "exit $status, latch [dict exists $places latch]: $output"
    } else {
        set problems [judge_keep_out [dict get $places latch] $stripes]
        check "no VDD stripe over the latch's keep-out" [expr {$problems eq ""}] [join $problems "; "]
    }

    set problems [judge_bitnets $bitnets]
    check "each bit net has one bus holder and a load" [expr {$problems eq ""}] [join $problems "; "]
}

finish
