# Tests of tools/merge_parallel.tcl on written netlists.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools merge_parallel.tcl]
set cases [file join $root tests cases merge]
proc read_case {name} {
    return [read_text [file join $::cases $name]]
}

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

proc param {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return [spice_number $value]
}

proc close_to {a b} {
    return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

# three identical parallel fingers become one, the others stay
set merged [merge_text [read_case fingers.spice]]
set lines [device_lines $merged]
check "three identical parallel fingers merge, the rest stay" [expr {[llength $lines] == 4}] $lines
set line [lindex $lines 0]
check "merged fingers carry m=3 and the first finger's areas" \
    [expr {[param $line m] == 3 && [close_to [param $line ad] 0.1e-12] \
    && [close_to [param $line ps] 2e-6]}] $line
check "a finger that differs in one area stays apart" \
    [expr {[close_to [param [lindex $lines 1] ad] 0.5e-12] && [param [lindex $lines 1] m] == 1}] \
    [lindex $lines 1]
check "capacitors pass unchanged" [string match "*Cw0 Y VSS 1.5e-16*" $merged]
check "an unmerged device keeps m=1" [expr {[param [lindex $lines 3] m] == 1}] [lindex $lines 3]

# MOS capacitors stay one device each, so each keeps its own mismatch draw
set lines [device_lines [merge_text [read_case capacitors.spice]]]
set capacitors [lsearch -all -inline -regexp $lines {^X\S+ VSS T VSS }]
check "three identical MOS capacitors stay three devices with m=1" \
    [expr {[llength $capacitors] == 3 && [lsort -unique [lmap line $capacitors {param $line m}]] == 1}] $lines
set transistors [lsearch -all -inline -regexp $lines {^X\S+ Y A VSS }]
check "the parallel transistor fingers beside them still merge" \
    [expr {[llength $transistors] == 1 && [param [lindex $transistors 0] m] == 2}] $lines

# inputs that must fail
foreach {name file} {
    "a device that already has m fails" multiplied.spice
    "a garbled number fails" garbled.spice
    "a device with no width fails" no_width.spice
    "a netlist with no .ends fails" unended.spice
} {
    check $name [catch {merge_text [read_case $file]}]
}
check "a missing netlist fails" \
    [catch {exec tclsh [file join $root tools merge_parallel.tcl] [file join $cases none.spice] \
                [file join [pwd] none_merged.spice]}]

# Second simulation: the built latch before and after merging, RESET rising to Q falling at the
# typical corner, within 0.1 %. The netlists come from make extract, which runs before the tests.
source [file join $root tools read.tcl]
source [file join $root tools ngspice.tcl]
set work [file join $root build tests merge]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set jobs {}
foreach kind {extracted merged} {
    set netlist [file join $root build $kind grrng_mlatch_x1.spice]
    set deck "* grrng_mlatch_x1 RESET to Q, $kind netlist, from tests/test_merge.tcl
.lib $models/cornerMOSlv.lib mos_tt
.include $netlist
.temp 25
vvdd vdd 0 1.2
vreset reset 0 pwl(0 0 0.5n 0 0.6n 1.2)
xdut reset 0 0 0 0 0 0 0 0 0 0 q vdd 0 grrng_mlatch_x1
.ic v(xdut.a)=0 v(xdut.b)=1.2 v(xdut.tail)=0
.control
tran 2p 2n uic
meas tran delay trig v(reset) val=0.6 rise=1 targ v(q) val=0.6 fall=last
echo result delay_ps \$&delay
.endc
.end
"
    lappend jobs [file join $work $kind] $deck
}
if {[catch {run_decks $jobs 2} status]} {
    check "the latch before and after merging ran" 0 $status
} else {
    set delays {}
    foreach kind {extracted merged} {
        set folder [file join $work $kind]
        if {[catch {result [run_results $folder [dict get $status $folder]] $folder delay_ps} delay]} {
            check "the $kind latch gave a RESET to Q delay" 0 $delay
        } else {
            lappend delays [expr {$delay * 1e12}]
        }
    }
    if {[llength $delays] == 2} {
        lassign $delays full merged
        check [format "merged latch's RESET to Q delay %.2f ps within 0.1 %% of the unmerged %.2f ps" \
                   $merged $full] [expr {abs($merged - $full) <= 0.001 * $full}]
    }
}

finish
