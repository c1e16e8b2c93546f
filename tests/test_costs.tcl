#!/usr/bin/env tclsh
# Tests of the runs' cost records: the record each ngspice run leaves and tools/costs.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools ngspice.tcl]
source [file join $root tools costs.tcl]
set work [file join $root build tests costs]
file delete -force $work
file mkdir $work

# One run folder with a deck and, unless record is "none", its record.
proc fake_run {folder record} {
    file mkdir $folder
    write_text [file join $folder run.sp] "* fake run\n.end\n"
    if {$record ne "none"} {
        write_text [file join $folder run.cost] $record
    }
}

# a real run
set folder [file join $work real]
set deck "* one resistor, from tests/test_costs.tcl\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
if {[catch {run_decks [list $folder $deck] 1} statuses]} {
    check "a run through tools/ngspice.tcl" 0 $statuses
} else {
    set failed [catch {read_cost [file join $folder run.cost]} record]
    check "a run leaves a readable cost record" \
        [expr {!$failed && [dict get $record elapsed] >= 0 && [dict get $statuses $folder] == 0}] $record
    set init [read_text [file join $folder .spiceinit]]
    check "a run's .spiceinit ends by holding ngspice to one thread" \
        [regexp {\nset num_threads=1\n$} $init] [string range $init end-100 end]
}
set ::time_command [file join $work no_such_time]
lassign [fails_with "missing" {run_decks [list [file join $work untimed] $deck] 1}] ok detail
check "a missing GNU time fails the runs" $ok $detail
set ::time_command /usr/bin/time

# records
set path [file join $work record]
write_text $path "processor_seconds 1.50 0.25 2.10\n"
set failed [catch {read_cost $path} record]
check "a record reads as user, system and elapsed" \
    [expr {!$failed && $record eq {user 1.50 system 0.25 elapsed 2.10}}] $record
write_text $path "Command exited with non-zero status 1\nprocessor_seconds 0.50 0.10 0.70\n"
set failed [catch {read_cost $path} record]
check "a failed run's record still reads" [expr {!$failed && [dict get $record user] == 0.5}] $record
foreach {name text} {
    "a record with a word for a number" "processor_seconds 1.50 abc 2.10\n"
    "a record with a field missing" "processor_seconds 1.50 0.25\n"
    "a negative time" "processor_seconds -1.50 0.25 2.10\n"
    "two records in one file" "processor_seconds 1.50 0.25 2.10\nprocessor_seconds 1.50 0.25 2.10\n"
    "a record in another format" "1.50user 0.25system 0:02.10elapsed\n"
} {
    write_text $path $text
    lassign [fails_with "unread cost line" {read_cost $path}] ok detail
    check "$name fails" $ok $detail
}
write_text $path ""
lassign [fails_with "empty cost record" {read_cost $path}] ok detail
check "an empty record fails" $ok $detail
lassign [fails_with "no cost record" {read_cost [file join $work none]}] ok detail
check "a missing record fails" $ok $detail

# sums by corner and cell, the same two unequal runs written in both orders
set tree [file join $work tree]
fake_run [file join $tree typ cell_a arc1 slew0] "processor_seconds 30.0 0.0 31\n"
fake_run [file join $tree typ cell_a arc1 slew1] "processor_seconds 80.0 10.0 95\n"
fake_run [file join $tree typ cell_b leakage] "processor_seconds 6.0 0.0 6\n"
fake_run [file join $tree slow cell_a arc1 slew0] "processor_seconds 80.0 10.0 95\n"
fake_run [file join $tree slow cell_a arc1 slew1] "processor_seconds 30.0 0.0 31\n"
set failed [catch {cost_sums $tree 2} sums]
check "runs sum by corner and cell in either order" \
    [expr {!$failed && [dict get $sums {typ cell_a}] eq {runs 2 seconds 120.0}
        && [dict get $sums {slow cell_a}] eq {runs 2 seconds 120.0}
        && [dict get $sums {typ cell_b}] eq {runs 1 seconds 6.0}}] $sums
set failed [catch {char_table $tree} table]
check "the table gives each cell's minutes per corner and in total" \
    [expr {!$failed && [regexp -line {^cell_a\s+4\s+2\.00\s+2\.00\s+4\.00$} $table]
        && [regexp -line {^cell_b\s+1\s+0\.00\s+0\.10\s+0\.10$} $table]
        && [regexp -line {^total\s+5\s+2\.00\s+2\.10\s+4\.10$} $table]}] $table

# trees that must fail
fake_run [file join $work unrecorded typ cell_a slew0] "processor_seconds 1.0 0.0 1\n"
fake_run [file join $work unrecorded typ cell_a slew1] none
lassign [fails_with "no cost record" {cost_sums [file join $work unrecorded] 2}] ok detail
check "a run without a record fails the sum" $ok $detail
fake_run [file join $work garbled typ cell_a slew0] "processor_seconds 1.0 0.0 1\n"
fake_run [file join $work garbled typ cell_a slew1] "processor_seconds 1.0 x 1\n"
lassign [fails_with "unread cost line" {cost_sums [file join $work garbled] 2}] ok detail
check "a garbled record fails the sum" $ok $detail
file mkdir [file join $work empty typ cell_a]
lassign [fails_with "no ngspice runs" {cost_sums [file join $work empty] 2}] ok detail
check "a tree without runs fails" $ok $detail
lassign [fails_with "no such folder" {cost_sums [file join $work absent] 2}] ok detail
check "a missing tree fails" $ok $detail
fake_run [file join $work shallow typ] "processor_seconds 1.0 0.0 1\n"
lassign [fails_with "grouping depth" {cost_sums [file join $work shallow] 2}] ok detail
check "a run above the grouping depth fails" $ok $detail
lassign [run tclsh [file join $root tools costs.tcl] char [file join $work empty]] code output
check "the command fails on a tree without runs" [expr {$code != 0}] "exit $code: $output"
lassign [run tclsh [file join $root tools costs.tcl] char $tree] code output
check "the command prints the table" [expr {$code == 0 && [string match "cell *total*" $output]}] \
    "exit $code: $output"

finish
