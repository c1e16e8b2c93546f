# Tests of the block's timing check and of the taps' placement in the routed block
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

# taps at both ends of the ring, on a double-height row
set env(BLOCK_ODB) build/block/6_final.odb
lassign [run openroad -no_init -exit tests/block_placement.tcl] status output
set rows [regexp -all -inline -line {^row (\S+)$} $output]
set places {}
foreach {- name master x y orient width} [regexp -all -inline -line \
    {^instance (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $output] {
  dict set places $name [list $x $y $orient $width]
}
if {$status != 0 || ![dict exists $places ring] || ![dict exists $places tap_left] || ![dict exists $places tap_right]} {
  check "placement read" 0 $output
} else {
  lassign [dict get $places ring] ring_x ring_y ring_orient ring_width
  lassign [dict get $places tap_left] left_x left_y left_orient left_width
  lassign [dict get $places tap_right] right_x right_y right_orient
  set row_ys {}
  foreach {- y} $rows {
    lappend row_ys $y
  }
  check "ring on a double-height row" [expr {$ring_y in $row_ys}] "ring at $ring_y, rows $row_ys"
  check "left tap abuts the ring" \
    [expr {abs($left_x + $left_width - $ring_x) < 0.0005 && $left_y == $ring_y && $left_orient eq $ring_orient}] \
    "tap at $left_x $left_y $left_orient, ring at $ring_x $ring_y $ring_orient"
  check "right tap abuts the ring" \
    [expr {abs($ring_x + $ring_width - $right_x) < 0.0005 && $right_y == $ring_y && $right_orient eq $ring_orient}] \
    "tap at $right_x $right_y $right_orient, ring at $ring_x $ring_y $ring_orient"
}

finish
