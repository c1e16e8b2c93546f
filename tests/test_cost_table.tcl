#!/usr/bin/env tclsh
# Tests of tools/cost_table.tcl on a made-up build folder.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools cost_table.tcl]
set work [file join $root build tests cost_table]
file delete -force $work
file mkdir $work

proc record {path user system elapsed} {
    file mkdir [file dirname $path]
    write_text $path "processor_seconds $user $system $elapsed\n"
}

proc run_record {folder user system} {
    file mkdir $folder
    write_text [file join $folder run.sp] "* made-up run\n.end\n"
    record [file join $folder run.cost] $user $system 1
}

# A signoff tool log that stays open for the given seconds.
proc tool_log {path tool seconds} {
    file mkdir [file dirname $path]
    write_text $path.cmd "cd [file dirname $path] && $tool -b run.sp\n"
    write_text $path "started\n"
    after [expr {round($seconds * 1000)}]
    set handle [open $path a]
    puts $handle "ended"
    close $handle
}

# made-up build
set build [file join $work build]
set config [file join $work grlib.toml]
write_text $config "\[\[bench\]\]\nname = \"share\"\ncommand = \"tclsh x\"\ncell = \"grrng_mlatch_x1\"\n\n\[\[bench\]\]\nname = \"read\"\ndeck = \"x.sp\"\ncell = \"grpuf_sram_x1\"\n"
foreach {stage user} {layout 3 extraction 6 characterisation 600 kit-calibration-signoff 60 figures 30
        signoff 1200} {
    record [file join $build costs stages $stage.cost] $user 0 [expr {$user / 4}]
    after 20
}
record [file join $build costs block flow.cost] 400 20 200
record [file join $build costs tests mlatch.cost] 90 30 100
record [file join $build costs tests merge.cost] 6 0 6
run_record [file join $build char grlib typ grrng_mlatch_x1 arc1] 100 20
run_record [file join $build char grlib typ grrng_mlatch_x1 arc2] 50 10
run_record [file join $build char grlib slow grpuf_sram_x1 arc1] 30 0
run_record [file join $build char kitref typ sg13g2_inv_1 arc1] 12 0
set signoff [file join $build signoff grlib]
file mkdir $signoff
write_text [file join $signoff report.json] {{"checks": {"drc": {"seconds": 30.5}, "spec": {"seconds": 300}}}}
tool_log [file join $signoff models grrng_mlatch_x1 typ energy.log] ngspice 1.0
tool_log [file join $signoff spec read typ run.log] "stdbuf -oL ngspice" 0.5
write_text [file join $signoff spec read typ run.sp] "* deck bench, run by signoff\n.end\n"
run_record [file join $signoff spec share typ share] 200 40
tool_log [file join $signoff cells grtap_dh extract.log] magic 0.2

# figures against hand sums
set failed [catch {cost_table $build $config} table]
check "a made-up build gives a table" [expr {!$failed}] $table
set failed [catch {signoff_sums $signoff} sums]
if {$failed} {
    check "signoff sums" 0 $sums
} else {
    set held [dict get $sums {models grrng_mlatch_x1}]
    check "a log open for 1.0 s counts 1.0 s" [expr {abs($held - 1.0) < 0.2}] $held
    check "a bench's own records count user and system (240 s)" \
        [expr {abs([dict get $sums {spec share}] - 240) < 1e-6}] [dict get $sums {spec share}]
    check "a run under stdbuf counts as ngspice" [dict exists $sums {spec read}] $sums
    check "a tool other than ngspice is left out" [expr {![dict exists $sums {cells grtap_dh}]}] $sums
}
# The latch's own simulations are 180 s of characterisation, 240 s of its share bench plus about
# 1 s of models, and 120 s of its test: about 9.0 minutes.
if {!$failed} {
    set line [lindex [lsearch -all -inline -regexp [split $table \n] {^grrng_mlatch_x1\s+\d}] end]
    set fields [regexp -all -inline {\S+} $line]
    check "the latch's total is its parts' sum by hand" \
        [expr {[llength $fields] == 6 && abs([lindex $fields 4] - 9.0) < 0.05 && [lindex $fields 5] == 20}] $line
    set first [lindex [split [string map [list \n\n \x01] $table] \x01] 0]
    set stages [lsearch -all -inline -regexp [split $first \n] {^(layout|characterisation|signoff)\s+\d}]
    check "stages keep the order they ran in" \
        [expr {[lmap line $stages {lindex $line 0}] eq {layout characterisation signoff}}] $stages
    # own tests and figures: 90 + 30 + 6 + 0 s of tests and 30 s of figures, 2.60 minutes
    set line [lsearch -inline -regexp [split $table \n] {^own tests and figures\s}]
    check "the tests' line of the plan is its parts' sum by hand" \
        [expr {[lindex $line end-1] == 2.60 && [lindex $line end] == 8}] $line
    set line [lsearch -inline -regexp [split $table \n] {^kit calibration\s}]
    check "the kit calibration line adds its signoff stage (0.20 + 1.00)" [expr {[lindex $line end-1] == 1.20}] $line
}

# unequal values summed in both orders
set first [file join $work first]
run_record [file join $first typ cell one] 10 1
run_record [file join $first typ cell two] 100 0
set second [file join $work second]
run_record [file join $second typ cell one] 100 0
run_record [file join $second typ cell two] 10 1
check "sums do not depend on the order of the runs" \
    [expr {[dict get [cost_sums $first 2] {typ cell} seconds] == [dict get [cost_sums $second 2] {typ cell} seconds]}]

# missing and garbled inputs
lassign [fails_with "missing" {check_seconds [file join $work none.json]}] ok detail
check "a missing signoff report fails" $ok $detail
write_text [file join $work garbled.json] "{\"checks\": {\"drc\": \{\"seconds\": \"soon\"\}\}\}"
lassign [fails_with "has no time" {check_seconds [file join $work garbled.json]}] ok detail
check "a check with no number of seconds fails" $ok $detail
write_text [file join $work truncated.json] "{\"checks\": {"
lassign [fails_with "not a signoff report" {check_seconds [file join $work truncated.json]}] ok detail
check "a truncated report fails" $ok $detail
lassign [fails_with "no such folder" {cost_files [file join $work none]}] ok detail
check "a missing stage folder fails" $ok $detail
file mkdir [file join $work empty]
lassign [fails_with "no cost records" {cost_files [file join $work empty]}] ok detail
check "a folder without records fails" $ok $detail
set lone [file join $work lone]
file mkdir $lone
write_text [file join $lone run.log.cmd] "cd here && ngspice -b run.sp\n"
lassign [fails_with "left no log" {signoff_sums $lone}] ok detail
check "a command without its log fails" $ok $detail
set garbled [file join $work garbled_build]
file copy $build $garbled
write_text [file join $garbled costs tests merge.cost] "processor_seconds six 0 6\n"
lassign [fails_with "unread cost line" {cost_table $garbled $config}] ok detail
check "a garbled test record fails the table" $ok $detail
set partial [file join $work partial_build]
file copy $build $partial
file delete -force [file join $partial costs block]
lassign [fails_with "no such folder" {cost_table $partial $config}] ok detail
check "a build without block records fails the table" $ok $detail

finish
