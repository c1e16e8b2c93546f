#!/usr/bin/env tclsh
# Runs seal_block's entropy sources and trim loop in Icarus, with a test-only model of the latch.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set cases [file join $root tests cases block_entropy]
set bench [file join $cases seal_block_entropy_tb.v]
set latch_model [file join $cases grrng_mlatch_x1.v]
set work [file join $root build tests block_entropy]
set models [file join $root verilog]

# The loop's window in releases, its dead band in ones either side of half, and the cycles of a
# release, as the design sets them. The judges hold the logs to these.
set window 256
set dead_band 16
set release_cycles 3
set window_cycles [expr {$window * $release_cycles}]

# Lines of a testbench log, with every line that is not one of them a problem
proc read_log {text} {
    set log [dict create start {} end {} trace {} codes {} faults {} problems {}]
    foreach line [split [string trim $text] "\n"] {
        if {$line eq ""} {
            continue
        }
        if {[regexp {^cycle (\d+) ([0-9a-fx]{4}) ([01x]) ([01x]) ([01x])$} $line -> cycle random reset q ring]} {
            if {[dict exists $log trace $cycle]} {
                dict lappend log problems "cycle $cycle traced twice"
            }
            dict set log trace $cycle [list $random $reset $q $ring]
        } elseif {[regexp {^code (\d+) (\d+)$} $line -> cycle code]} {
            dict lappend log codes [list $cycle $code]
        } elseif {[regexp {^start (\d+) ([01]) ([01])$} $line -> cycle ring latch]} {
            if {[dict get $log start] ne ""} {
                dict lappend log problems "two start lines"
            }
            dict set log start [list $cycle $ring $latch]
        } elseif {[regexp {^end (\d+)$} $line -> cycle]} {
            dict set log end $cycle
        } elseif {[string match "fault *" $line]} {
            dict lappend log faults $line
        } elseif {![regexp {: \$finish called at \d+} $line]} {
            dict lappend log problems "unparsed line: $line"
        }
    }
    foreach key {start end} {
        if {[dict get $log $key] eq ""} {
            dict lappend log problems "no $key line"
        }
    }
    return $log
}

# Replays the shift register from the traced RESET, Q and ring samples and compares it with the
# traced register at every cycle. With the latch on, a release whose RESET falls at edge k
# shifts at edge k + 3 the Q of cycle k, XOR the ring's first sample of edge k + 1 if the ring
# is on. With the ring alone, edge k shifts the ring's first sample of edge k - 2 from the second
# edge after start. RESET must run high for one cycle and low for two while the latch is on, and
# stay high while it is off.
proc judge_sampler {log} {
    set problems [concat [dict get $log problems] [dict get $log faults]]
    if {[llength $problems]} {
        return $problems
    }
    lassign [dict get $log start] start ring latch
    set end [dict get $log end]
    set trace [dict get $log trace]
    for {set k 1} {$k <= $end} {incr k} {
        if {![dict exists $trace $k]} {
            return [list "cycle $k not traced"]
        }
    }

    set shifts {}
    for {set k 1} {$k <= $end} {incr k} {
        lassign [dict get $trace $k] - reset q
        set phase [expr {($k - $start - 2) % 3}]
        set expected [expr {$latch && $k >= $start + 2 ? ($phase == 2) : 1}]
        if {$reset ne $expected} {
            lappend problems "RESET is $reset in cycle $k, expected $expected"
            break
        }
        if {$reset eq "1" && $q ne "0"} {
            lappend problems "Q is $q in cycle $k while RESET is high"
            break
        }
        if {$latch && $reset eq "0" && [lindex [dict get $trace [expr {$k - 1}]] 1] eq "1"} {
            if {$q ni {0 1}} {
                lappend problems "Q is $q after the release in cycle $k"
                break
            }
            set bit $q
            if {$ring && $k + 1 <= $end} {
                set bit [expr {$bit ^ [lindex [dict get $trace [expr {$k + 1}]] 3]}]
            }
            dict set shifts [expr {$k + 3}] $bit
        } elseif {$latch && $reset eq "0" && $q ne [lindex [dict get $trace [expr {$k - 1}]] 2]} {
            lappend problems "Q changed from [lindex [dict get $trace [expr {$k - 1}]] 2] to $q in cycle $k"
            break
        } elseif {!$latch && $ring && $k >= $start + 2} {
            dict set shifts $k [lindex [dict get $trace [expr {$k - 2}]] 3]
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    set register 0
    set count 0
    for {set k 1} {$k <= $end} {incr k} {
        if {[dict exists $shifts $k]} {
            set bit [dict get $shifts $k]
            if {$bit ni {0 1}} {
                return [list "sample $bit shifted at edge $k"]
            }
            set register [expr {(($register << 1) | $bit) & 0xffff}]
            incr count
        }
        set traced [lindex [dict get $trace $k] 0]
        if {![string is xdigit -strict $traced] || [scan $traced %x] != $register} {
            return [list [format "register %s in cycle %d, expected %04x after %d shifts" \
                $traced $k $register $count]]
        }
    }
    if {$count < 32} {
        lappend problems "only $count shifts"
    }
    return $problems
}

# The code after each window, from the code lines. The first line must give 512 at start, every
# change must be one code, and every change must fall at the same point of a window.
proc code_windows {log} {
    global window_cycles
    set problems [concat [dict get $log problems] [dict get $log faults]]
    set codes [dict get $log codes]
    if {[llength $problems]} {
        return [list {} $problems]
    }
    lassign [dict get $log start] start
    lassign [lindex $codes 0] first_cycle first_code
    if {![llength $codes] || $first_cycle != $start || $first_code != 512} {
        return [list {} [list "first code line is '[lindex $codes 0]', expected {$start 512}"]]
    }
    set windows [list [list 0 512]]
    set offset ""
    set code 512
    foreach line [lrange $codes 1 end] {
        lassign $line cycle next
        if {$next > 1023 || abs($next - $code) != 1} {
            lappend problems "code went from $code to $next in cycle $cycle"
        }
        set phase [expr {($cycle - $start) % $window_cycles}]
        if {$offset eq ""} {
            set offset $phase
        } elseif {$phase != $offset} {
            lappend problems "code changed in cycle $cycle, $phase cycles into a window, not $offset"
        }
        set code $next
        lappend windows [list [expr {($cycle - $start) / $window_cycles}] $code]
    }
    return [list $windows $problems]
}

# The loop must bring the code within band codes of balance within limit windows and keep it
# there for hold windows.
proc judge_loop {log balance band limit hold} {
    global window_cycles
    lassign [code_windows $log] windows problems
    if {[llength $problems]} {
        return $problems
    }
    set settled ""
    foreach entry $windows {
        lassign $entry index code
        set inside [expr {abs($code - $balance) <= $band}]
        if {$settled eq "" && $inside} {
            set settled $index
        } elseif {$settled ne "" && !$inside} {
            lappend problems "code $code left the band after window $index"
        }
    }
    lassign [dict get $log start] start
    set run [expr {([dict get $log end] - $start) / $window_cycles}]
    if {$settled eq ""} {
        lappend problems "code [lindex $windows end 1] not within $band of $balance after $run windows"
    } elseif {$settled > $limit} {
        lappend problems "code within $band of $balance after $settled windows, limit $limit"
    } elseif {$run - $settled < $hold} {
        lappend problems "held for [expr {$run - $settled}] windows, fewer than $hold"
    }
    return $problems
}

# With a count of ones fixed for every window, the code must move by step each window.
proc judge_steps {log step windows} {
    lassign [code_windows $log] entries problems
    if {[llength $problems]} {
        return $problems
    }
    set codes [lmap entry $entries {lindex $entry 1}]
    set expected [list 512]
    if {$step != 0} {
        for {set index 1} {$index <= $windows} {incr index} {
            lappend expected [expr {512 + $step * $index}]
        }
    }
    if {$codes ne $expected} {
        lappend problems "codes $codes, expected $expected"
    }
    return $problems
}

# The testbench with a latch model
proc compile {folder latch} {
    global bench models
    return [compile_block $folder $bench $latch $models]
}

proc simulate {vvp name args} {
    global work
    lassign [run vvp -n $vvp {*}$args] status text
    write_text [file join $work $name.log] $text
    if {$status != 0} {
        return "vvp exit $status\n$text"
    }
    return $text
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        check "tool $tool" 0 "not on PATH"
    }
}
if {$failed > 0} {
    finish
}

file delete -force $work
file mkdir $work
lassign [compile [file join $work bench] $latch_model] status output vvp
check "testbench compiles" [expr {$status == 0}] $output
if {$status != 0} {
    finish
}

# the model's own checks, each just past its limit and at it
set model_folder [file join $work model]
file mkdir $model_folder
set model_vvp [file join $model_folder model.vvp]
lassign [run iverilog -g2012 -o $model_vvp [file join $cases latch_model_tb.v] $latch_model] status output
check "model testbench compiles" [expr {$status == 0}] $output
lassign [run vvp -n $model_vvp +ones=256] status text
write_text [file join $model_folder model.log] $text
set expected {
    "scenario precharge 0.6 ns"
    "scenario precharge 0.59 ns"
    "fault precharge of 0.590 ns before the release at * ns"
    "scenario TRIM with RESET rising"
    "scenario TRIM 10 ps before RESET rises"
    "fault TRIM changed to 514 during a release at * ns"
    "scenario Q after a release"
    "q 0" "q 1" "q 1" "q 0"
    "*: $finish called at *"
}
set lines [split [string trim $text] "\n"]
set matched [expr {[llength $lines] == [llength $expected]}]
foreach line $lines pattern $expected {
    if {![string match $pattern $line]} {
        set matched 0
    }
}
check "model faults a short precharge and a TRIM change while released, and settles Q in 0.4 ns" \
    [expr {$status == 0 && $matched}] $text

# sampler path, each source alone and both
foreach {name plusargs} {
    "ring alone"   {+ring +trace +cycles=200}
    "latch alone"  {+latch +trace +cycles=300 +seed=3}
    "both sources" {+ring +latch +trace +cycles=300 +seed=4}
} {
    set text [simulate $vvp [string map {" " _} $name] {*}$plusargs]
    set log [read_log $text]
    set problems [judge_sampler $log]
    check "sampler: $name" [expr {$problems eq ""}] [join $problems "; "]
    set sampler($name) $text
}

# Settling. The loop steps once a window while the share is far from half, so it must reach the
# band within |balance - 512| - band windows, rounded up, and 3 more.
set hold 20
foreach {name balance width band seed} {
    "balance above 512"        600.5  2  2 11
    "balance below 512"        420.5  2  2 12
    "wide share"               455.3 12  8 13
    "balance just below 0"     -1     2  1 14
    "balance just above 1023"  1024   2  1 15
} {
    set limit [expr {int(ceil(abs($balance - 512) - $band)) + 3}]
    set cycles [expr {($limit + $hold) * $window_cycles + $window_cycles / 2}]
    set text [simulate $vvp [string map {" " _} $name] +latch +balance=$balance +width=$width \
        +seed=$seed +cycles=$cycles]
    set problems [judge_loop [read_log $text] $balance $band $limit $hold]
    check "loop: $name" [expr {$problems eq ""}] [join $problems "; "]
    set loop($name) $text
}

# dead band edges, counts one inside and one outside
set inside_low [expr {$window / 2 - $dead_band}]
set inside_high [expr {$window / 2 + $dead_band}]
set windows 8
foreach {ones step} [list [expr {$inside_low - 1}] 1 $inside_low 0 $inside_high 0 [expr {$inside_high + 1}] -1] {
    set cycles [expr {$windows * $window_cycles + $window_cycles / 2}]
    set text [simulate $vvp ones_$ones +latch +ones=$ones +cycles=$cycles]
    set problems [judge_steps [read_log $text] $step $windows]
    check "dead band: $ones ones a window step by $step" [expr {$problems eq ""}] [join $problems "; "]
    set steps($ones) $text
}

# judge_sampler on edited logs, around the release in cycle 152
set text $sampler(both\ sources)
set lines [split [string trim $text] "\n"]
set index [lsearch -regexp $lines {^cycle 152 }]
set line [lindex $lines $index]
lassign $line - - traced reset q ring
set flipped [format "cycle 152 %04x %s %s %s" [expr {[scan $traced %x] ^ 1}] $reset $q $ring]
foreach {name edited expected} [list \
    "a flipped register bit" [lreplace $lines $index $index $flipped] "register * in cycle 152, expected *" \
    "a missing cycle"        [lreplace $lines $index $index] "cycle 152 not traced" \
    "a cycle twice"          [linsert $lines $index $line] "cycle 152 traced twice" \
    "a garbled cycle"        [lreplace $lines $index $index "$line 0"] "unparsed line: cycle 152 *" \
    "an unknown Q"           [lreplace $lines $index $index "cycle 152 $traced $reset x $ring"] \
        "Q is x after the release in cycle 152" \
    "a Q that changes"       [lreplace $lines $index $index "cycle 152 $traced $reset [expr {!$q}] $ring"] \
        "Q changed from * to * in cycle 153" \
    "a fault line"           [linsert $lines 5 "fault precharge of 0.500 ns before the release at 55.000 ns"] \
        "fault precharge *" \
    "no end line"            [lsearch -all -inline -not -regexp $lines {^end }] "no end line" \
] {
    set problems [judge_sampler [read_log [join $edited "\n"]]]
    check "sampler judge refuses $name" \
        [expr {[llength $problems] == 1 && [string match $expected [lindex $problems 0]]}] $problems
}
set problems [judge_sampler [read_log ""]]
check "sampler judge refuses an empty log" [expr {$problems eq {{no start line} {no end line}}}] $problems

# the same log with the start moved a cycle, and with the latch off
set problems [judge_sampler [read_log [string map {"start 3 1 1" "start 4 1 1"} $text]]]
check "sampler judge refuses RESET out of step" [string match "RESET is * in cycle *" [lindex $problems 0]] $problems
set problems [judge_sampler [read_log [string map {"start 3 1 1" "start 3 1 0"} $text]]]
check "sampler judge refuses releases with the latch off" \
    [expr {$problems eq {{RESET is 0 in cycle 5, expected 1}}}] $problems

# judge_loop on the run above 512: its own settling window is the limit, one less fails
set log [read_log $loop(balance\ above\ 512)]
lassign [code_windows $log] entries
foreach entry $entries {
    lassign $entry index code
    if {abs($code - 600.5) <= 2} {
        set settled $index
        break
    }
}
set problems [judge_loop $log 600.5 2 $settled $hold]
check "loop judge passes at its settling window $settled" [expr {$problems eq ""}] $problems
set problems [judge_loop $log 600.5 2 [expr {$settled - 1}] $hold]
check "loop judge refuses a limit one window short" \
    [expr {$problems eq [list "code within 2 of 600.5 after $settled windows, limit [expr {$settled - 1}]"]}] $problems
set problems [judge_loop $log 600.5 2 $settled 1000]
check "loop judge refuses too short a hold" [string match "held for * windows, fewer than 1000" [lindex $problems 0]] \
    $problems
set problems [judge_loop $log 600 0 1000 $hold]
check "loop judge refuses a dither past the band" [string match "code * left the band after window *" \
    [lindex $problems 0]] $problems

# code lines edited in the run past code 0
set lines [split [string trim $loop(balance\ just\ below\ 0)] "\n"]
set code_lines [lsearch -all -regexp $lines {^code }]
set second [lindex $code_lines 1]
set last [lindex $code_lines end]
lassign [lindex $lines $second] - second_cycle
lassign [lindex $lines $last] - last_cycle
foreach {name edited expected} [list \
    "a wrap to 1023"      [linsert $lines [expr {$last + 1}] "code [expr {$last_cycle + $window_cycles}] 1023"] \
        "code went from 0 to 1023 in cycle *" \
    "a step of two codes" [lreplace $lines $second $second "code $second_cycle 510"] \
        "code went from 512 to 510 in cycle $second_cycle" \
    "a step out of phase" [lreplace $lines $second $second "code [expr {$second_cycle + 1}] 511"] \
        "code changed in cycle *, * cycles into a window, not *" \
    "no first code"       [lsearch -all -inline -not $lines "code 3 512"] \
        "first code line is *, expected *" \
    "a fault line"        [linsert $lines 3 "fault TRIM changed to 511 during a release at 8000.000 ns"] \
        "fault TRIM changed *" \
] {
    set problems [judge_loop [read_log [join $edited "\n"]] -1 1 515 $hold]
    check "loop judge refuses $name" [string match $expected [lindex $problems 0]] $problems
}
set problems [judge_steps [read_log $steps(111)] 1 [expr {$windows + 1}]]
check "step judge refuses a missing step" [string match "codes *, expected *" [lindex $problems 0]] $problems
set problems [judge_steps [read_log $steps(112)] 1 $windows]
check "step judge refuses a code that holds" [string match "codes 512, expected *" [lindex $problems 0]] $problems

# place_latch.tcl on floorplans of the block's rows, with stand-in LEFs of the latch and a tap.
# The driver places the latch and, when asked, lays the platform's PDN and prints the VDD vias
# on the latch's VDD rail.
set place_work [file join $work place]
file mkdir $place_work
set place_driver [file join $place_work driver.tcl]
write_text $place_driver {set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]
read_lef [file join $env(ROOT) lef grlib_site.lef]
read_lef $env(TAP_LEF)
read_lef $env(LATCH_LEF)
read_verilog $env(NETLIST)
link_design seal_block
initialize_floorplan -die_area $env(DIE) -core_area $env(CORE) -site CoreSite -additional_sites GrDoubleSite
source [file join $platform make_tracks.tcl]
source [file join $env(ROOT) block place_latch.tcl]
if {$env(PDN)} {
  source [file join $platform pdn.tcl]
  pdngen
  set block [ord::get_db_block]
  set rail [expr {[lindex [[$block findInst latch] getLocation] 1] + 3780}]
  foreach swire [[$block findNet VDD] getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] && [$wire yMin] < $rail && [$wire yMax] > $rail} {
        puts [format "via %.3f %.3f" [expr {[$wire xMin] / 1000.0}] [expr {[$wire xMax] / 1000.0}]]
      }
    }
  }
}
}

proc standin_lef {path name width pins} {
    set text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO $name\n  CLASS CORE ;\n"
    append text "  FOREIGN $name ;\n  ORIGIN 0 0 ;\n  SIZE $width BY 7.560 ;\n  SYMMETRY X Y ;\n  SITE GrDoubleSite ;\n"
    set x 1.0
    foreach pin $pins {
        set direction [expr {$pin eq "Q" ? "OUTPUT" : "INPUT"}]
        append text "  PIN $pin\n    DIRECTION $direction ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
        append text [format "        RECT %.3f 1.000 %.3f 2.000 ;\n    END\n  END %s\n" $x [expr {$x + 0.2}] $pin]
        set x [expr {$x + 0.96}]
    }
    foreach {pin use rails} [list VSS GROUND {-0.220 0.220 7.340 7.780} VDD POWER {3.560 4.000}] {
        append text "  PIN $pin\n    DIRECTION INOUT ;\n    USE $use ;\n"
        foreach {bottom top} $rails {
            append text "    PORT\n      LAYER Metal1 ;\n        RECT 0.000 $bottom $width $top ;\n    END\n"
        }
        append text "  END $pin\n"
    }
    write_text $path "${text}END $name\nEND LIBRARY\n"
    return $path
}

set latch_pins [list RESET Q {*}[lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat TRIM\[$bit\]}]]
set netlist_text {module seal_block (input a, output y);
  wire q;
  grrng_mlatch_x1 latch (.RESET(a), .TRIM({a, a, a, a, a, a, a, a, a, a}), .Q(q));
  grtap_dh tap_latch_left ();
  grtap_dh tap_latch_right ();
  sg13g2_inv_1 inverter (.A(q), .Y(y));
endmodule
}
set netlist [file join $place_work netlist.v]
write_text $netlist $netlist_text
set no_tap [file join $place_work no_tap.v]
write_text $no_tap [string map {"  grtap_dh tap_latch_right ();\n" ""} $netlist_text]
set latch_lef [standin_lef [file join $place_work latch.lef] grrng_mlatch_x1 94.080 $latch_pins]
set narrow_lef [standin_lef [file join $place_work narrow.lef] grrng_mlatch_x1 52.600 $latch_pins]
set wide_enough_lef [standin_lef [file join $place_work wide_enough.lef] grrng_mlatch_x1 52.800 $latch_pins]
set tap_lef [file join $root lef grtap_dh.lef]
set odd_tap_lef [standin_lef [file join $place_work odd_tap.lef] grtap_dh 0.720 {}]

proc place_run {name core args} {
    global env place_work place_driver root netlist latch_lef tap_lef
    set settings [dict merge [dict create ROOT $root DIE "0 0 164 190" CORE $core NETLIST $netlist \
        LATCH_LEF $latch_lef TAP_LEF $tap_lef PDN 0] $args]
    dict for {key value} $settings {
        set env($key) $value
    }
    lassign [run openroad -no_init -exit $place_driver] status output
    foreach key [dict keys $settings] {
        unset env($key)
    }
    write_text [file join $place_work $name.log] $output
    return [list $status $output]
}

# Latch, taps and VDD vias from a driver's output
proc read_place {output} {
    set places {}
    set vias {}
    foreach line [split $output "\n"] {
        if {[regexp {^latch_place (\S+) ([0-9.]+) ([0-9.]+) (\S+)$} $line -> name x y orient]} {
            dict set places $name [list $x $y $orient]
        } elseif {[regexp {^via ([0-9.]+) ([0-9.]+)$} $line -> left right]} {
            lappend vias [list $left $right]
        }
    }
    return [list $places $vias]
}

if {[auto_execok openroad] eq "" || ![info exists env(FLOW_HOME)]} {
    check "openroad and FLOW_HOME for the placement cases" 0 "openroad: '[auto_execok openroad]'"
} else {
    lassign [place_run as_built "20 20 144 170" PDN 1] status output
    lassign [read_place $output] places vias
    set expected {tap_latch_left {46.080 22.680 R0} latch {47.040 22.680 R0} tap_latch_right {141.120 22.680 R0}}
    check "latch and taps placed" [expr {$status == 0 && $places eq $expected}] "exit $status, $places"
    set margin {}
    set over {}
    foreach via $vias {
        lassign $via left right
        if {$right > 47.04 + 26.3 && $left < 47.04 + 94.08 - 26.3} {
            lappend over $via
        } elseif {$right > 47.04 && $left < 47.04 + 94.08} {
            lappend margin $via
        }
    }
    check "the PDN's VDD vias on the latch's rail lie in its margins only" \
        [expr {[llength $margin] > 0 && $over eq ""}] "in the margins $margin, over the keep-out $over"

    # The row's end at the right tap and one site short, the stripe's edge a site either side of
    # the keep-out's, and the latch's width at its two margins and at the next whole site
    foreach {name core settings expected} [list \
        "the row ending at the right tap" "20 20 142.08 170" {} "" \
        "the row ending 0.48 um short" "20 20 141.6 170" {} \
            "*tap_latch_right from x = 141.120 to 142.080 um is off the row at y = 22.680 um*" \
        "no double-height row at the latch" "20 24 144 170" {} "*no GrDoubleSite row at y = 22.680 um*" \
        "taps of an odd width" "20 20 144 170" [list TAP_LEF $odd_tap_lef] \
            "*tap_latch_left at x = 46.320 um is off the sites of the row at y = 22.680 um*" \
        "a stripe 0.20 um clear of the keep-out" "20.64 20 144 170" {} "" \
        "a stripe 0.28 um into the keep-out" "21.12 20 144 170" {} \
            "*VDD stripe of TopMetal1 at x = 72.520 um lies over the latch's keep-out*73.340 to 114.820 um*" \
        "a stripe over the middle" "42.72 20 144 170" {} "*VDD stripe of TopMetal1 at x = 94.120 um*" \
        "a latch 0.2 um wider than its margins" "20 20 144 170" [list LATCH_LEF $wide_enough_lef] "" \
        "a latch as wide as its margins" "20 20 144 170" [list LATCH_LEF $narrow_lef] \
            "*the latch is 52.600 um wide, not wider than its two margins of 26.3 um*" \
        "a missing tap" "20 20 144 170" [list NETLIST $no_tap] "*place_latch: no instance tap_latch_right*" \
    ] {
        lassign [place_run [string map {" " _} $name] $core {*}$settings] status output
        if {$expected eq ""} {
            check "placement: $name passes" [expr {$status == 0 && [regexp -line {^latch_place latch } $output]}] \
                [lindex [split [string trim $output] "\n"] end]
        } else {
            check "placement: $name fails" [expr {$status != 0 && [string match $expected $output] \
                && ![regexp -line {^latch_place } $output]}] [lindex [split [string trim $output] "\n"] end]
        }
    }
}

# missing and broken latch model
set broken [file join $work broken_model.v]
write_text $broken "module grrng_mlatch_x1 (RESET, TRIM, Q, VDD, VSS);\n  input RESET\nendmodule\n"
foreach {name model} [list "a missing latch model" [file join $work none.v] "a broken latch model" $broken] {
    lassign [compile [file join $work [string map {" " _} $name]] $model] status output
    check "$name fails" [expr {$status != 0 && [string match "*[file tail $model]*" $output]}] $output
}

finish
