#!/usr/bin/env tclsh
# Characterised figures against second simulations and hand values, and runs that must fail.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools read.tcl]
source [file join $root tools ngspice.tcl]
source [file join $root char liberty.tcl]
cd $root
set work [file join $root build tests char]
set cases [file join $root tests cases char_runs]
file delete -force $work
file mkdir $work
set corner [lindex [read_corners signoff/grlib.limits.toml] 0]
set vdd [dict get $corner vdd]
set half [expr {$vdd / 2}]

# the solver options of the characteriser and of signoff's arcs check
set options ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

proc header {netlist} {
    global corner env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    return [join [list ".lib $models/cornerMOSlv.lib mos_$process" \
        ".temp [dict get $corner temp]" ".include [file normalize $netlist]"] "\n"]
}

# One table of a cell's timing group in a parsed Liberty file.
proc timing_table {library cell pin related type table} {
    set cell_group [lindex [liberty_children $library cell $cell] 0]
    set pin_group [lindex [liberty_children $cell_group pin $pin] 0]
    foreach timing [liberty_children $pin_group timing] {
        if {[liberty_attribute $timing related_pin] eq $related
                && [liberty_attribute $timing timing_type] eq $type} {
            return [lindex [liberty_children $timing $table] 0]
        }
    }
    error "$cell: no $table from $related to $pin ($type)"
}

# A table's value at one slew and one load, both on its grid.
proc table_value {table slew load} {
    set row [lsearch -real [liberty_index $table index_1] $slew]
    set column [lsearch -real [liberty_index $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "slew $slew or load $load is not on the table's grid"
    }
    return [lindex [liberty_table $table] $row $column]
}

# A check that prints its figures when it passes too.
proc compare {name ok detail} {
    check $name $ok $detail
    if {$ok} {
        puts "     $detail"
    }
}

proc near {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

proc shown {value} {
    return [format %.4g $value]
}

# Runs decks side by side and returns each folder's results, failing on any failed run.
proc simulate {jobs} {
    set statuses [run_decks $jobs [exec nproc]]
    set found [dict create]
    foreach {folder text} $jobs {
        dict set found $folder [run_results $folder [dict get $statuses $folder]]
    }
    return $found
}

set kit_typical [liberty_parse [read_text build/kitref/liberty/kitref_[dict get $corner name].lib]]
set our_typical [liberty_parse [read_text liberty/grlib_[dict get $corner name].lib]]

# inverter delay, one instance
set slew 0.174
set load 0.3
set ramp [expr {$slew / 0.6}]
set delay_deck [join [list "* sg13g2_inv_1 delay at one point" [header build/extracted/sg13g2_inv_1.spice] \
    "xinverter out in vdd 0 sg13g2_inv_1" "vsupply vdd 0 $vdd" "cload out 0 ${load}p" \
    "vin in 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n $vdd 11n $vdd [expr {11 + $ramp}]n 0)" \
    $options ".tran 10p 21n 0 100p" ".control" "run" \
    "meas tran fall_delay trig v(in) val=$half rise=1 targ v(out) val=$half fall=1" \
    "meas tran rise_delay trig v(in) val=$half fall=1 targ v(out) val=$half rise=1" \
    "echo result fall_delay \$&fall_delay" "echo result rise_delay \$&rise_delay" ".endc" ".end"] "\n"]

# EN capacitance of the ring, one instance, at the characteriser's slew for capacitance. The ring
# runs after the rise and keeps exchanging charge with EN, so the charge is averaged over 2 ns.
set en_ramp [expr {0.0966 / 0.6}]
set en_deck [join [list "* grrng_ro_x1 EN capacitance" [header build/extracted/grrng_ro_x1.spice] \
    "xring en y vdd 0 grrng_ro_x1" "vsupply vdd 0 $vdd" "cload y 0 1f" \
    "ven en 0 pwl(0 0 1n 0 [expr {1 + $en_ramp}]n $vdd 10n $vdd [expr {10 + $en_ramp}]n 0)" \
    $options ".tran 10p 16n 0 100p" ".control" "run" \
    "let charge = integ(i(ven))" \
    "meas tran rise_start find charge at=1n" "meas tran rise_end avg charge from=2.5n to=4.5n" \
    "meas tran fall_start find charge at=10n" "meas tran fall_end avg charge from=11.5n to=13.5n" \
    "let charge_rise = rise_end - rise_start" "let charge_fall = fall_end - fall_start" \
    "echo result charge_rise \$&charge_rise" "echo result charge_fall \$&charge_fall" ".endc" ".end"] "\n"]

# ring leakage with EN low, one operating point
set leakage_deck [join [list "* grrng_ro_x1 leakage with EN low" [header build/extracted/grrng_ro_x1.spice] \
    "xring 0 y vdd 0 grrng_ro_x1" "vsupply vdd 0 $vdd" ".control" "op" \
    "let current = i(vsupply)" "echo result current \$&current" ".endc" ".end"] "\n"]

# three-state buffer disabled from each level, one instance each
set disable_lines [list "* sg13g2_ebufn_2 disable at one slew" [header build/extracted/sg13g2_ebufn_2.spice] \
    "vsupply vdd 0 $vdd" "vlow low 0 0" "vhigh high 0 $vdd" \
    "vtest te 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n $vdd)" \
    "xfrom_low out_low low te vdd 0 sg13g2_ebufn_2" "vhold_low out_low 0 $half" \
    "xfrom_high out_high high te vdd 0 sg13g2_ebufn_2" "vhold_high out_high 0 $half" \
    $options ".tran 10p 5n 0 100p" ".control" "run"]
foreach level {low high} {
    lappend disable_lines "meas tran on_$level find i(vhold_$level) at=0.9n" \
        "let released_$level = 0.1 * abs(on_$level)" "let magnitude_$level = abs(i(vhold_$level))" \
        "meas tran off_$level when magnitude_$level=\$&released_$level fall=1 from=1n" \
        "echo result off_$level \$&off_$level"
}
lappend disable_lines ".endc" ".end"

set jobs [list [file join $work delay] "$delay_deck\n" [file join $work en] "$en_deck\n" \
    [file join $work leakage] "$leakage_deck\n" [file join $work disable] "[join $disable_lines \n]\n"]
if {[catch {simulate $jobs} found]} {
    compare "second simulations run" 0 $found
    finish
}

# delay
set middle [expr {1e-9 * $ramp / 2}]
foreach direction {rise fall} {
    set table [timing_table $kit_typical sg13g2_inv_1 Y A combinational cell_$direction]
    set ours [table_value $table $slew $load]
    set second [expr {[dict get $found [file join $work delay] ${direction}_delay] * 1e9}]
    compare "sg13g2_inv_1 cell_$direction at $slew ns and $load pF within 2 % of one instance" \
        [near $ours $second 0.02] "Liberty [shown $ours] ns, one instance [shown $second] ns"
    dict set delays $direction $ours
}
compare "rise and fall differ there by more than 4 %, so a swap shows" \
    [expr {![near [dict get $delays rise] [dict get $delays fall] 0.04]}] \
    "rise [shown [dict get $delays rise]] ns, fall [shown [dict get $delays fall]] ns"

# EN capacitance against one instance
set en_pin [lindex [liberty_children [lindex [liberty_children $our_typical cell grrng_ro_x1] 0] pin EN] 0]
foreach direction {rise fall} tolerance {0.05 0.03} {
    set ours [liberty_attribute $en_pin ${direction}_capacitance]
    set second [expr {abs([dict get $found [file join $work en] charge_$direction]) / $vdd * 1e12}]
    compare "grrng_ro_x1 EN ${direction}_capacitance within [expr {round($tolerance * 100)}] % of one instance" \
        [near $ours $second $tolerance] "Liberty [shown $ours] pF, one instance [shown $second] pF"
}

# EN capacitance against gate area times the oxide capacitance, with the wiring on EN. Over a
# full swing the gate passes through depletion, where it holds less than the oxide's share, so
# the measured value lies below this sum.
set epsilon [expr {3.9 * 8.854e-12}]
set oxide_n [expr {$epsilon / 2.2404e-9 * 1e3}]
set oxide_p [expr {$epsilon / 1.9704e-9 * 1e3}]
set hand 0.0
foreach line [split [read_text build/extracted/grrng_ro_x1.spice] "\n"] {
    if {[regexp {^X\S+ \S+ EN \S+ \S+ sg13_lv_(n|p)mos .* w=(\S+) l=(\S+)} $line -> type width length]} {
        set oxide [expr {$type eq "n" ? $oxide_n : $oxide_p}]
        set hand [expr {$hand + [spice_number $width] * [spice_number $length] * 1e12 * $oxide}]
    } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> one two value]
            && ($one eq "EN" || $two eq "EN")} {
        set hand [expr {$hand + [spice_number $value] * 1e15}]
    }
}
set ours [expr {[liberty_attribute $en_pin capacitance] * 1e3}]
set ratio [expr {$ours / $hand}]
compare "grrng_ro_x1 EN capacitance between 0.5 and 1.0 of gate area times oxide capacitance plus wiring" \
    [expr {$ratio >= 0.5 && $ratio <= 1.0}] "Liberty [shown $ours] fF, hand [shown $hand] fF, ratio [shown $ratio]"

# leakage with EN low
set cell_group [lindex [liberty_children $our_typical cell grrng_ro_x1] 0]
set leakage_low ""
foreach group [liberty_children $cell_group leakage_power] {
    if {[liberty_attribute $group when] eq "!EN"} {
        set leakage_low [liberty_attribute $group value]
    }
}
set second [expr {-[dict get $found [file join $work leakage] current] * $vdd * 1e12}]
compare "grrng_ro_x1 leakage with EN low within 2 % of one operating point" \
    [expr {$leakage_low ne "" && [near $leakage_low $second 0.02]}] \
    "Liberty $leakage_low pW, operating point [shown $second] pW"

# disable delays, 0 to Z in cell_rise and 1 to Z in cell_fall
foreach level {low high} table_name {cell_rise cell_fall} {
    set table [timing_table $kit_typical sg13g2_ebufn_2 Z TE_B three_state_disable $table_name]
    set ours [table_value $table $slew [lindex [liberty_index $table index_2] 0]]
    set second [expr {([dict get $found [file join $work disable] off_$level] - 1e-9) * 1e9 \
        - $ramp / 2}]
    compare "sg13g2_ebufn_2 disable $table_name within 3 % of one instance released from $level" \
        [near $ours $second 0.03] "Liberty [shown $ours] ns, one instance [shown $second] ns"
    dict set disables $level $ours
}
compare "disable from low and from high differ by more than 6 %, so a swap shows" \
    [expr {![near [dict get $disables low] [dict get $disables high] 0.06]}] \
    "from low [shown [dict get $disables low]] ns, from high [shown [dict get $disables high]] ns"

# runs that must fail
proc characterise {description output args} {
    global work
    return [run [info nameofexecutable] char/char.tcl $description [file join $work $output] \
        [file join $work $output runs] --jobs 2 {*}$args]
}

lassign [characterise $cases/missing_netlist.tcl missing] code output
check "a missing netlist fails the run" [expr {$code != 0 && [string match "*missing netlist*" $output]}] \
    "exit $code: $output"

lassign [characterise $cases/stuck.tcl stuck] code output
check "a failed measure fails the run" \
    [expr {$code != 0 && [regexp {e1_1_t50|failed|out of interval} $output]}] "exit $code: $output"

lassign [characterise $cases/unknown_model.tcl unknown] code output
check "an ngspice error fails the run" \
    [expr {$code != 0 && [string match "*ngspice exited with an error*" $output]}] "exit $code: $output"

lassign [characterise $cases/small.tcl small] code output
check "a small good run passes" [expr {$code == 0}] "exit $code: $output"
set logs [lsort [glob -nocomplain [file join $work small runs * * arc1 state1 slew0 run.log]]]
if {$code == 0 && [llength $logs] == 1} {
    set log [lindex $logs 0]
    lassign [characterise $cases/small.tcl small --read-only] code output
    check "the same logs read again pass" [expr {$code == 0}] "exit $code: $output"
    write_text $log [regsub {result e1_1_t50 \S+} [read_text $log] {result e1_1_t50 0.0.1}]
    lassign [characterise $cases/small.tcl small --read-only] code output
    check "a garbled result line fails the run" \
        [expr {$code != 0 && [string match "*unread result line*" $output]}] "exit $code: $output"
    write_text $log [regsub {result e1_1_t50 [^\n]*\n} [read_text $log] ""]
    lassign [characterise $cases/small.tcl small --read-only] code output
    check "a missing result fails the run" \
        [expr {$code != 0 && [string match "*no result e1_1_t50*" $output]}] "exit $code: $output"
} else {
    check "the small run left one delay log" 0 "found [llength $logs]"
}

finish
