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

# Runs decks three at a time and returns each folder's results, failing on any failed run.
proc simulate {jobs} {
    set statuses [run_decks $jobs [expr {min(3, [exec nproc])}]]
    set found [dict create]
    foreach {folder text} $jobs {
        dict set found $folder [run_results $folder [dict get $statuses $folder]]
    }
    return $found
}

set kit_typical [liberty_parse [read_text build/kitref/liberty/kitref_[dict get $corner name].lib]]
set our_typical [liberty_parse [read_text liberty/grlib_[dict get $corner name].lib]]
set built_typical [liberty_parse [read_text build/liberty/grlib_[dict get $corner name].lib]]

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

# grpuf_sram_x1, one instance for each stored value. The stored nets are set by .ic and a read
# comes first, so that the read stage holds the charge of a read as it does in use.
set puf_netlist build/extracted/grpuf_sram_x1.spice
set puf_slew 0.9519
set puf_load 0.0122
set puf_ramp [expr {$puf_slew / 0.6}]
proc stored {instance value} {
    global vdd
    return ".ic v($instance.a)=[expr {(1 - $value) * $vdd}] v($instance.b)=[expr {$value * $vdd}]"
}

# Enable after a read: RE high, low from 1 ns in 0.1 ns, and high again from 6 ns at the slew
# measured. A switch holds Z at the other rail from 1.5 to 3.5 ns, as another driver on the bus
# would.
set puf_enable_lines [list "* grpuf_sram_x1 enable after a read" [header $puf_netlist] \
    "vre re 0 pwl(0 $vdd 1n $vdd 1.1n 0 6n 0 [expr {6 + $puf_ramp}]n $vdd)" \
    "vbus_high high 0 $vdd" "vbus bus 0 pwl(0 0 1.5n 0 1.55n 1 3.5n 1 3.55n 0)" \
    ".model bus_switch sw vt=0.5 vh=0 ron=100 roff=1e12"]
foreach value {0 1} rail {high 0} {
    lappend puf_enable_lines "vsupply_$value supply_$value 0 $vdd" \
        "xbit_$value re z_$value supply_$value 0 grpuf_sram_x1" "cload_$value z_$value 0 ${puf_load}p" \
        "sbus_$value z_$value $rail bus 0 bus_switch" [stored xbit_$value $value]
}
lappend puf_enable_lines $options ".tran 10p 17n 0 100p" ".control" "run"
foreach value {0 1} direction {fall rise} {
    lappend puf_enable_lines \
        "meas tran delay_$value trig v(re) val=$half rise=1 targ v(z_$value) val=$half $direction=1" \
        "meas tran low_$value when v(z_$value)=[expr {0.2 * $vdd}] $direction=1 from=6n" \
        "meas tran high_$value when v(z_$value)=[expr {0.8 * $vdd}] $direction=1 from=6n" \
        "meas tran charge_$value integ i(vsupply_$value) from=6n to=16n" \
        "meas tran current_$value avg i(vsupply_$value) from=15n to=16n" \
        "meas tran end_$value find v(z_$value) at=16n"
    foreach name {delay low high charge current end} {
        lappend puf_enable_lines "echo result ${name}_$value \$&${name}_$value"
    }
}
lappend puf_enable_lines ".endc" ".end"

# disable from each level, Z held at half VDD
set puf_disable_lines [list "* grpuf_sram_x1 disable at one slew" [header $puf_netlist] \
    "vsupply vdd 0 $vdd" "vre re 0 pwl(0 $vdd 1n $vdd [expr {1 + $puf_ramp}]n 0)"]
foreach value {0 1} {
    lappend puf_disable_lines "xbit_$value re z_$value vdd 0 grpuf_sram_x1" \
        "vhold_$value z_$value 0 $half" [stored xbit_$value $value]
}
lappend puf_disable_lines $options ".tran 10p 5n 0 100p" ".control" "run"
foreach value {0 1} {
    lappend puf_disable_lines "meas tran on_$value find i(vhold_$value) at=0.9n" \
        "let released_$value = 0.1 * abs(on_$value)" "let magnitude_$value = abs(i(vhold_$value))" \
        "meas tran off_$value when magnitude_$value=\$&released_$value fall=1 from=1n" \
        "echo result off_$value \$&off_$value"
}
lappend puf_disable_lines ".endc" ".end"

# Leakage in each state of RE and the stored value, one operating point. The power counts RE's
# source too, as the characteriser and signoff's arcs check do.
set puf_leakage_lines [list "* grpuf_sram_x1 leakage" [header $puf_netlist]]
foreach re {0 1} {
    foreach value {0 1} {
        set name ${re}_$value
        lappend puf_leakage_lines "vsupply_$name supply_$name 0 $vdd" \
            "vre_$name re_$name 0 [expr {$re * $vdd}]" \
            "xbit_$name re_$name z_$name supply_$name 0 grpuf_sram_x1" \
            ".nodeset v(xbit_$name.a)=[expr {(1 - $value) * $vdd}] v(xbit_$name.b)=[expr {$value * $vdd}]"
    }
}
lappend puf_leakage_lines ".control" "op"
foreach re {0 1} {
    foreach value {0 1} {
        set name ${re}_$value
        lappend puf_leakage_lines \
            "let power_$name = -(i(vsupply_$name) * $vdd + i(vre_$name) * [expr {$re * $vdd}])" \
            "echo result power_$name \$&power_$name" "let a_$name = v(xbit_$name.a)" \
            "echo result a_$name \$&a_$name"
    }
}
lappend puf_leakage_lines ".endc" ".end"

# Z capacitance with RE low, charge over swing at 0.0966 ns, averaged over the last 1 ns of each
# level
set z_ramp [expr {0.0966 / 0.6}]
set puf_capacitance_lines [list "* grpuf_sram_x1 Z capacitance" [header $puf_netlist] \
    "vsupply vdd 0 $vdd" "xbit 0 z vdd 0 grpuf_sram_x1" [stored xbit 0] \
    "vz z 0 pwl(0 0 1n 0 [expr {1 + $z_ramp}]n $vdd 6n $vdd [expr {6 + $z_ramp}]n 0)" \
    $options ".tran 10p 11n 0 100p" ".control" "run" "let charge = integ(i(vz))" \
    "meas tran rise_start find charge at=1n" "meas tran rise_end avg charge from=5n to=6n" \
    "meas tran fall_start find charge at=6n" "meas tran fall_end avg charge from=10n to=11n" \
    "let charge_rise = rise_end - rise_start" "let charge_fall = fall_end - fall_start" \
    "echo result charge_rise \$&charge_rise" "echo result charge_fall \$&charge_fall" ".endc" ".end"]

# unit_mlatch from its stored state, R rising at 0.0966 ns into 0.01 pF with T[0] low and T[1] high
set latch_cases [file join $root tests cases char_mlatch]
set latch_ramp [expr {0.0966 / 0.6}]
set latch_deck [join [list "* unit_mlatch clear arc at one point" [header $latch_cases/unit_mlatch.spice] \
    "xlatch r 0 vdd q vdd 0 unit_mlatch" "vsupply vdd 0 $vdd" "cload q 0 0.01p" \
    "vr r 0 pwl(0 0 1n 0 [expr {1 + $latch_ramp}]n $vdd)" ".ic v(xlatch.a)=0 v(xlatch.b)=$vdd" \
    $options ".tran 10p 5n 0 100p" ".control" "run" \
    "meas tran delay trig v(r) val=$half rise=1 targ v(q) val=$half fall=1" \
    "meas tran high when v(q)=[expr {0.8 * $vdd}] fall=1" "meas tran low when v(q)=[expr {0.2 * $vdd}] fall=1" \
    "echo result delay \$&delay" "echo result high \$&high" "echo result low \$&low" ".endc" ".end"] "\n"]

set jobs [list [file join $work delay] "$delay_deck\n" [file join $work en] "$en_deck\n" \
    [file join $work leakage] "$leakage_deck\n" [file join $work disable] "[join $disable_lines \n]\n" \
    [file join $work puf_enable] "[join $puf_enable_lines \n]\n" \
    [file join $work puf_disable] "[join $puf_disable_lines \n]\n" \
    [file join $work puf_leakage] "[join $puf_leakage_lines \n]\n" \
    [file join $work puf_capacitance] "[join $puf_capacitance_lines \n]\n" \
    [file join $work latch] "$latch_deck\n"]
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

# grpuf_sram_x1 against its built Liberty
set puf_cell [lindex [liberty_children $built_typical cell grpuf_sram_x1] 0]
if {$puf_cell eq ""} {
    compare "grpuf_sram_x1 is in the built Liberty" 0 "build/liberty has no grpuf_sram_x1"
} else {
    set results [dict get $found [file join $work puf_enable]]
    foreach value {0 1} {
        set end [dict get $results end_$value]
        compare "grpuf_sram_x1 storing $value: Z settles at its level after the enable" \
            [expr {abs($end - $value * $vdd) < 0.01 * $vdd}] "Z ends at [shown $end] V"
    }

    # enable to 1, which signoff cannot start
    set second [expr {[dict get $results delay_1] * 1e9}]
    set table [timing_table $built_typical grpuf_sram_x1 Z RE three_state_enable cell_rise]
    set ours [table_value $table $puf_slew $puf_load]
    compare "grpuf_sram_x1 enable cell_rise at $puf_slew ns and $puf_load pF within 2 % of one instance storing 1" \
        [near $ours $second 0.02] "Liberty [shown $ours] ns, one instance [shown $second] ns"
    set second [expr {([dict get $results high_1] - [dict get $results low_1]) * 1e9}]
    set table [timing_table $built_typical grpuf_sram_x1 Z RE three_state_enable rise_transition]
    set ours [table_value $table $puf_slew $puf_load]
    compare "grpuf_sram_x1 enable rise_transition there within 2 % of the same instance" \
        [near $ours $second 0.02] "Liberty [shown $ours] ns, one instance [shown $second] ns"
    set table [timing_table $built_typical grpuf_sram_x1 Z RE three_state_enable cell_fall]
    set fall [table_value $table $puf_slew $puf_load]
    set rise [table_value [timing_table $built_typical grpuf_sram_x1 Z RE three_state_enable cell_rise] \
        $puf_slew $puf_load]
    compare "enable rise and fall differ there by more than 4 %, so a swap shows" \
        [expr {![near $rise $fall 0.04]}] "rise [shown $rise] ns, fall [shown $fall] ns"

    # enable energy of each stored value, less leakage over the 10 ns and, rising, the load's C VDD^2
    set pin [lindex [liberty_children $puf_cell pin Z] 0]
    set power [lindex [liberty_children $pin internal_power] 0]
    foreach value {0 1} table_name {fall_power rise_power} {
        set supplied [expr {-[dict get $results charge_$value] * $vdd}]
        set leaked [expr {-[dict get $results current_$value] * $vdd * 10e-9}]
        set second [expr {($supplied - $leaked - $value * $puf_load * 1e-12 * $vdd * $vdd) * 1e12}]
        set ours [table_value [lindex [liberty_children $power $table_name] 0] $puf_slew $puf_load]
        compare "grpuf_sram_x1 $table_name from RE within 10 % of one instance storing $value" \
            [near $ours $second 0.10] "Liberty [shown $ours] pJ, one instance [shown $second] pJ"
        dict set energies $value $ours
    }
    compare "enable energies to 0 and to 1 differ by more than 20 %, so a swap shows" \
        [expr {![near [dict get $energies 0] [dict get $energies 1] 0.2]}] \
        "to 0 [shown [dict get $energies 0]] pJ, to 1 [shown [dict get $energies 1]] pJ"

    # disable, released from low (stored 0) in cell_rise and from high in cell_fall. An entry
    # near zero is held to 2 ps instead of 3 %.
    foreach value {0 1} table_name {cell_rise cell_fall} {
        set table [timing_table $built_typical grpuf_sram_x1 Z RE three_state_disable $table_name]
        set ours [table_value $table $puf_slew [lindex [liberty_index $table index_2] 0]]
        set second [expr {([dict get $found [file join $work puf_disable] off_$value] - 1e-9) * 1e9 \
            - $puf_ramp / 2}]
        compare "grpuf_sram_x1 disable $table_name within 3 % or 2 ps of one instance storing $value" \
            [expr {abs($ours - $second) <= max(0.03 * abs($second), 0.002)}] \
            "Liberty [shown $ours] ns, one instance [shown $second] ns"
        dict set releases $value $ours
    }
    compare "disable from low and from high differ by more than 4 ps, so a swap shows" \
        [expr {abs([dict get $releases 0] - [dict get $releases 1]) > 0.004}] \
        "from low [shown [dict get $releases 0]] ns, from high [shown [dict get $releases 1]] ns"

    # leakage
    set results [dict get $found [file join $work puf_leakage]]
    foreach re {0 1} {
        foreach value {0 1} {
            set condition [expr {$re ? "RE" : "!RE"}]&[expr {$value ? "IQ" : "!IQ"}]
            set ours ""
            foreach group [liberty_children $puf_cell leakage_power] {
                if {[liberty_attribute $group when] eq $condition} {
                    set ours [liberty_attribute $group value]
                }
            }
            set a [dict get $results a_${re}_$value]
            set second [expr {[dict get $results power_${re}_$value] * 1e12}]
            compare "grpuf_sram_x1 leakage when $condition within 2 % of one operating point" \
                [expr {$ours ne "" && [near $ours $second 0.02] && abs($a - (1 - $value) * $vdd) < 0.1 * $vdd}] \
                "Liberty $ours pW, operating point [shown $second] pW with a at [shown $a] V"
            dict set leakages $condition $ours
        }
    }
    compare "leakage with RE high differs between the stored values by more than 4 %, so a swap shows" \
        [expr {![near [dict get $leakages RE&!IQ] [dict get $leakages RE&IQ] 0.04]}] \
        "stored 0 [dict get $leakages RE&!IQ] pW, stored 1 [dict get $leakages RE&IQ] pW"

    # Z capacitance with the driver off
    foreach direction {rise fall} {
        set ours [liberty_attribute $pin ${direction}_capacitance]
        set second [expr {abs([dict get $found [file join $work puf_capacitance] charge_$direction]) / $vdd * 1e12}]
        compare "grpuf_sram_x1 Z ${direction}_capacitance with RE low within 3 % of one instance" \
            [near $ours $second 0.03] "Liberty [shown $ours] pF, one instance [shown $second] pF"
    }
}

# runs that must fail
proc characterise {description output args} {
    global work
    return [run [info nameofexecutable] char/char.tcl $description [file join $work $output] \
        [file join $work $output runs] --jobs 2 {*}$args]
}

lassign [characterise $cases/missing_netlist.tcl missing] code output
check "a missing netlist fails the run" [expr {$code != 0 && [string match "*missing netlist*" $output]}] \
    "exit $code: $output"

lassign [characterise $cases/puf_lost_net.tcl lost] code output
check "a stored net that the netlist lacks fails the run" \
    [expr {$code != 0 && [string match "*state net q is not in*" $output]}] "exit $code: $output"

lassign [characterise $cases/stuck.tcl stuck] code output
check "a failed measure fails the run" \
    [expr {$code != 0 && [regexp {e1_1_t50|failed|out of interval} $output]}] "exit $code: $output"

lassign [characterise $cases/unknown_model.tcl unknown] code output
check "an ngspice error fails the run" \
    [expr {$code != 0 && [string match "*ngspice exited with an error*" $output]}] "exit $code: $output"

lassign [characterise $latch_cases/stuck_mlatch.tcl stuck_mlatch] code output
check "a clear arc whose output never falls fails the run" \
    [expr {$code != 0 && [string match "*e1_1_t50*" $output]}] "exit $code: $output"

# A state that R presets, with two static bits: one clear arc, its falling tables alone, and the
# bits in a bus.
lassign [characterise $latch_cases/unit_mlatch.tcl mlatch] code output
check "a run of a preset state and static bits passes" [expr {$code == 0}] "exit $code: $output"
set path [file join $work mlatch mlatch_[dict get $corner name].lib]
if {$code == 0 && ![catch {liberty_parse [read_text $path]} library]} {
    set results [dict get $found [file join $work latch]]
    set second [dict create cell_fall [expr {[dict get $results delay] * 1e9}] \
        fall_transition [expr {([dict get $results low] - [dict get $results high]) * 1e9}]]
    foreach table {cell_fall fall_transition} {
        set ours [table_value [timing_table $library unit_mlatch Q R clear $table] 0.0966 0.01]
        compare "unit_mlatch $table from R within 2 % of one instance" \
            [near $ours [dict get $second $table] 0.02] \
            "Liberty [shown $ours] ns, one instance [shown [dict get $second $table]] ns"
    }
    set cell_group [lindex [liberty_children $library cell unit_mlatch] 0]
    set timing [lindex [liberty_children [lindex [liberty_children $cell_group pin Q] 0] timing] 0]
    set buses [liberty_children $cell_group bus T]
    compare "unit_mlatch has no rising table, and T\[0\] and T\[1\] in one bus" \
        [expr {![llength [liberty_children $timing cell_rise]] && [llength $buses] == 1
            && [llength [liberty_children [lindex $buses 0] pin]] == 2}] \
        "[llength [liberty_children $timing cell_rise]] cell_rise tables, [llength $buses] bus groups"
} else {
    check "the preset state's Liberty reads back" 0 [expr {$code == 0 ? $library : "no run"}]
}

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
