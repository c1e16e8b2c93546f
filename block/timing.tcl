# Worst setup and hold slack of the routed seal_block at each corner, from one sta run a corner.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
source [file join $root tools read.tcl]

proc usage {} {
  puts stderr "usage: tclsh block/timing.tcl FOLDER OUT \[--kit-liberty PATTERN\]"
  exit 2
}

# Slacks and problems from one corner's sta output
proc judge_corner {corner text} {
  set problems {}
  set setup ""
  set hold ""
  foreach label {unannotated {partially unannotated}} {
    if {![regexp "\nFound (\\d+) $label drivers\\." "\n$text" -> count]} {
      lappend problems "no count of $label drivers"
    } elseif {$count != 0} {
      lappend problems "$count $label drivers"
    }
  }
  set lines [regexp -all -inline -line "^worst $corner .*\$" $text]
  if {[llength $lines] != 1} {
    lappend problems "[llength $lines] worst-slack lines"
  } elseif {![regexp {^worst \S+ setup (\S+) hold (\S+)$} [lindex $lines 0] -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]
            || [string match -nocase *inf* $setup$hold] || [string match -nocase *nan* $setup$hold]} {
    lappend problems "unread worst-slack line: [lindex $lines 0]"
    set setup ""
    set hold ""
  } else {
    if {$setup < 0} {
      lappend problems [format "setup slack %.3f ns" $setup]
    }
    if {$hold < 0} {
      lappend problems [format "hold slack %.3f ns" $hold]
    }
  }
  foreach line [split $text "\n"] {
    if {[regexp {^(Error|Warning)} $line] || [string match *VIOLATED* $line]} {
      lappend problems [string trim $line]
    }
  }
  return [list $setup $hold $problems]
}

proc main {arguments} {
  global root env
  if {[llength $arguments] < 2} {
    usage
  }
  lassign $arguments folder out
  set kit_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_%s.lib]
  foreach {option value} [lrange $arguments 2 end] {
    switch -- $option {
      --kit-liberty {set kit_liberty $value}
      default usage
    }
  }
  foreach name {6_final.v 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $folder $name]]} {
      puts stderr "timing: [file join $folder $name] is missing"
      exit 1
    }
  }

  file delete -force $out
  file mkdir $out
  set table "| corner | worst setup slack (ns) | worst hold slack (ns) |\n|---|---|---|\n"
  set failed 0
  foreach corner [read_corners [file join $root signoff grlib.limits.toml]] {
    set name [dict get $corner name]
    set env(TIMING_CORNER) $name
    set env(TIMING_FOLDER) [file normalize $folder]
    set env(TIMING_KIT_LIBERTY) $kit_liberty
    set env(TIMING_LIBERTY) [file join $root liberty grlib_%s.lib]
    set status [catch {exec sta -no_init -exit [file join $root block sta_corner.tcl] 2>@1} text]
    write_text [file join $out $name.rpt] $text
    lassign [judge_corner $name $text] setup hold problems
    if {$status} {
      lappend problems "sta failed: [lindex [split [string trim $text] "\n"] end]"
    }
    if {[llength $problems]} {
      set failed 1
      foreach problem $problems {
        puts "timing $name: $problem"
      }
    }
    if {$setup ne ""} {
      set setup [format %.3f $setup]
      set hold [format %.3f $hold]
    }
    append table "| $name | $setup | $hold |\n"
    puts "timing $name: worst setup slack $setup ns, worst hold slack $hold ns"
  }
  write_text [file join $out summary.md] $table
  exit $failed
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
  main $argv
}
