#!/usr/bin/env tclsh
# Tests the grrng_ro_x1 Verilog model in Icarus, and that a broken model is caught.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set bench [file join $root tests test_ro_model.v]
set fault [file join $root tests faults ro_constant_y.patch]
set work [file join $root build tests ro_model]

# A run with --model judges that file alone. The whole run also feeds the bad models below
# through such runs of this script.
set model [file join $root verilog grrng_ro_x1.v]
set whole 1
if {[llength $argv] == 2 && [lindex $argv 0] eq "--model"} {
    set model [file normalize [lindex $argv 1]]
    set whole 0
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh tests/test_ro_model.tcl ?--model FILE?"
    exit 2
}

# 0.429 ns is what we expect from the model's default HALF_PERIOD, the typical corner's. The testbench sets 0.696 ns,
# the ss half period, on its second instance by defparam.
set instances {dut 0.429 ss 0.696}

# EN as the testbench drives it, in ns, ending at the $finish
set schedule {0 0 5 1 15 0 20 1 22.3 0 22.5 1 27.5 0 30 x 32 z 34 0 35 1 36 x 38 1 39.5 0}
set finish 42

# Times are printed to 1 ps, so this is half a step.
set slack 0.0005

# Runs this script on another model.
proc run_on {path} {
    return [run [info nameofexecutable] [info script] --model $path]
}

# a list for a message
proc shown {items} {
    return [expr {[llength $items] ? $items : "none"}]
}

# Y's value at a time, after any change at that time, or "none" before the first change
proc level_at {events time} {
    global slack
    set level none
    foreach {at value} $events {
        if {$at <= $time + $slack} {
            set level $value
        }
    }
    return $level
}

# changes strictly between two times
proc changes {events from to} {
    global slack
    set found {}
    foreach {at value} $events {
        if {$at > $from + $slack && $at < $to - $slack} {
            lappend found $at $value
        }
    }
    return $found
}

# The edges a ring started at rise gives before fall: a fall first, one half period after rise.
proc expected_edges {rise fall half} {
    global slack
    set edges {}
    set value 0
    for {set step 1} {$rise + $step * $half < $fall - $slack} {incr step} {
        lappend edges [format %.3f [expr {$rise + $step * $half}]] $value
        set value [expr {1 - $value}]
    }
    return $edges
}

# Equal within 1 ps in time, and equal in value.
proc same_edges {actual expected} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach {at value} $actual {want want_value} $expected {
        if {abs($at - $want) > 0.001 || $value ne $want_value} {
            return 0
        }
    }
    return 1
}

proc judge_model {model folder} {
    global bench instances schedule finish
    file delete -force $folder
    file mkdir $folder

    if {![file exists $model]} {
        check "model file" 0 "$model does not exist"
        return
    }

    # compile and run
    set vvp [file join $folder bench.vvp]
    lassign [run iverilog -g2005 -Wall -o $vvp $bench $model] code output
    if {$code != 0} {
        check "model compiles" 0 "$model does not compile: $output"
        return
    }
    check "model compiles" [expr {$output eq ""}] "$model compiles with warnings: $output"
    set log [file join $folder bench.log]
    lassign [run vvp -n $vvp] code output
    write_text $log $output
    check "bench runs" [expr {$code == 0}] "vvp exit $code, see $log"
    if {$code != 0} {
        return
    }

    # log lines
    set enable {}
    foreach {instance half} $instances {
        dict set edges $instance {}
    }
    foreach line [split $output "\n"] {
        if {[regexp {^EN (\S) ([0-9.]+)$} $line -> value at]} {
            lappend enable $at $value
        } elseif {[regexp {^Y (\S+) (\S) ([0-9.]+)$} $line -> instance value at]} {
            dict lappend edges $instance $at $value
        }
    }
    set driven {}
    foreach {at value} $enable {
        lappend driven [expr {double($at)}] $value
    }
    set planned {}
    foreach {at value} $schedule {
        lappend planned [expr {double($at)}] $value
    }
    check "EN follows the schedule" [expr {$driven eq $planned}] "logged $enable"

    foreach {instance half} $instances {
        set events [dict get $edges $instance]
        set label "$instance ($half ns)"

        # EN low from time 0
        check "$label: Y is 1 with EN low for 5 ns from time 0" \
            [expr {[level_at $events 0] eq "1" && [changes $events 0 5] eq "" && [level_at $events 5] eq "1"}] \
            "Y [level_at $events 0] at 0 and [level_at $events 5] at 5, changes [shown [changes $events 0 5]]"

        # EN high from 5 to 15 ns
        set running [changes $events 5 15]
        set first [lrange $running 0 1]
        check "$label: first edge is a fall one half period after EN rises" \
            [expr {[llength $first] == 2 && abs([lindex $first 0] - 5 - $half) <= 0.001 && [lindex $first 1] eq "0"}] \
            "first change [shown $first], expected 0 at [expr {5 + $half}]"
        set spaced [expr {[llength $running] >= 4}]
        set previous {}
        set detail "[expr {[llength $running] / 2}] edges"
        foreach {at value} $running {
            if {$previous ne ""} {
                lassign $previous last last_value
                if {abs($at - $last - $half) > 0.001 || $value eq $last_value} {
                    set spaced 0
                    set detail "$last_value at $last, then $value at $at"
                }
            }
            set previous [list $at $value]
        }
        check "$label: edges exactly one half period apart" $spaced $detail
        set count [expr {[llength [expected_edges 5 15 $half]] / 2}]
        check "$label: $count edges in 10 ns of EN high" [expr {[llength $running] / 2 == $count}] \
            "[expr {[llength $running] / 2}] edges"

        # EN low from 15 to 20 ns
        check "$label: Y is 1 at once when EN falls and stays 1 for 5 ns" \
            [expr {[level_at $events 15] eq "1" && [changes $events 15 20] eq "" && [level_at $events 20] eq "1"}] \
            "Y [level_at $events 15] at 15 and [level_at $events 20] at 20, changes [shown [changes $events 15 20]]"

        # high from 20 ns, low 22.3 to 22.5 ns, high to 27.5 ns
        set before [same_edges [changes $events 20 22.3] [expected_edges 20 22.3 $half]]
        set pulse [expr {[level_at $events 22.3] eq "1" && [changes $events 22.3 22.5] eq ""}]
        set after [same_edges [changes $events 22.5 27.5] [expected_edges 22.5 27.5 $half]]
        check "$label: a 0.2 ns low pulse restarts the phase" [expr {$before && $pulse && $after}] \
            "changes [shown [changes $events 20 27.5]], expected [expected_edges 20 22.3 $half] then [expected_edges 22.5 27.5 $half]"

        # x from 30 ns, z from 32 ns, 0 from 34 ns
        check "$label: EN at x or z gives Y = x" \
            [expr {[level_at $events 30] eq "x" && [changes $events 30 32] eq "" && [level_at $events 32] eq "x" \
                && [changes $events 32 34] eq "" && [level_at $events 34] eq "1"}] \
            "Y [level_at $events 30] at 30, [level_at $events 32] at 32, [level_at $events 34] at 34"

        # high from 35 ns, x from 36 ns
        check "$label: EN from 1 to x gives Y = x and stops the ring" \
            [expr {[same_edges [changes $events 35 36] [expected_edges 35 36 $half]] \
                && [level_at $events 36] eq "x" && [changes $events 36 38] eq ""}] \
            "changes [shown [changes $events 35 38]], expected [expected_edges 35 36 $half] then x at 36"

        # high from 38 ns, low from 39.5 ns
        check "$label: EN from x to 1 starts the ring from Y = 1" \
            [expr {[level_at $events 38] eq "1" && [same_edges [changes $events 38 39.5] [expected_edges 38 39.5 $half]] \
                && [level_at $events 39.5] eq "1" && [changes $events 39.5 $finish] eq ""}] \
            "Y [level_at $events 38] at 38, changes [shown [changes $events 38 $finish]], expected [expected_edges 38 39.5 $half] then 1 at 39.5"
    }

    # A half period that rounds to no time at all would hang the simulation at the first rise.
    # EN is left floating here, so the ring never starts and only the guard can end the run in error.
    set zero [file join $folder zero.vvp]
    lassign [run iverilog -g2005 -s grrng_ro_x1 -Pgrrng_ro_x1.HALF_PERIOD=0 -o $zero $model] code output
    if {$code == 0} {
        lassign [run vvp -n $zero] code output
    }
    check "a zero half period is refused" [expr {$code != 0 && [string match "*HALF_PERIOD*" $output]}] \
        "exit $code: $output"
}

# tools
set tools {iverilog vvp}
if {$whole} {
    lappend tools patch
}
foreach tool $tools {
    if {[auto_execok $tool] eq ""} {
        check "tool $tool" 0 "not on PATH"
    }
}
if {$failed > 0} {
    finish
}

if {!$whole} {
    judge_model $model [file join $work single]
    finish
}

judge_model $model [file join $work model]

# bad models
set absent [file join $work absent.v]
file delete $absent
lassign [run_on $absent] code output
check "missing model file fails" [expr {$code != 0 && [string first $absent $output] >= 0}] "exit $code: $output"

set broken [file join $work broken.v]
write_text $broken "module grrng_ro_x1 (EN, Y, VDD, VSS);\n  input EN;\n  output Y\nendmodule\n"
lassign [run_on $broken] code output
check "model that does not compile fails" [expr {$code != 0 && [string first "$broken does not compile" $output] >= 0}] \
    "exit $code: $output"

# The fault is patched into a copy, which must compile and run and then fail on its edges.
set copy [file join $work copy]
file delete -force $copy
file mkdir [file join $copy verilog]
file copy $model [file join $copy verilog grrng_ro_x1.v]
lassign [run patch -p1 -d $copy < $fault] code output
if {$code != 0} {
    check "constant-Y copy is caught" 0 "the patch does not apply: $output"
} else {
    lassign [run_on [file join $copy verilog grrng_ro_x1.v]] code output
    set caught [expr {$code != 0 && [regexp -line {^ok +bench runs$} $output]}]
    foreach {instance half} $instances {
        if {![regexp -line "^FAIL $instance \\(\[0-9.\]+ ns\\): first edge" $output]} {
            set caught 0
        }
    }
    check "constant-Y copy is caught" $caught "exit $code: $output"
}

finish
