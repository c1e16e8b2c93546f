#!/usr/bin/env tclsh
# Unit tests of the characteriser's procedures and of char/verilog.tcl, without ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
foreach part {library logic decks tables liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root tools ngspice.tcl]
cd $root
set cases [file join $root tests cases char]
set work [file join $root build tests char_units]
file delete -force $work
file mkdir $work

# Runs a script at global level and returns {failed message}.
proc outcome {script} {
    set failed [catch {uplevel #0 $script} message]
    return [list $failed $message]
}

# A call that must end in a Tcl error whose message contains the text.
proc check_fails {name text script} {
    lassign [outcome $script] failed message
    check $name [expr {$failed && [string first $text $message] >= 0}] \
        [expr {$failed ? "failed with: $message" : "no error, returned: $message"}]
}

proc near {actual expected {tolerance 1e-9}} {
    return [expr {[string is double -strict $actual]
        && abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# Two tables as lists of rows, equal in shape and within the tolerance.
proc near_rows {actual expected {tolerance 1e-9}} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach actual_row $actual expected_row $expected {
        if {[llength $actual_row] != [llength $expected_row]} {
            return 0
        }
        foreach value $actual_row want $expected_row {
            if {![near $value $want $tolerance]} {
                return 0
            }
        }
    }
    return 1
}

# slowest side state

set quick {delay 0.05 slew 0.04 energy 0.003}
set slow {delay 0.08 slew 0.06 energy 0.004}
check "slowest picks the larger delay when it comes second" [expr {[slowest [list $quick $slow]] == 1}] \
    "picked [slowest [list $quick $slow]]"
check "slowest picks the larger delay when it comes first" [expr {[slowest [list $slow $quick]] == 0}] \
    "picked [slowest [list $slow $quick]]"
check_fails "slowest of no candidates fails" "no side state" {slowest {}}

# One slew of 0.06 ns (a 0.1 ns ramp) and one load of 0.01 pF at 1.2 V. The window of each edge
# is 3.25 ns of settling for that load plus the ramp, so the second edge starts at 4.35 ns.
set vdd 1.2
set ramp 0.1
set load 0.01
set window 3.35
set deck [dict create text "" ramp $ramp window $window vdd $vdd loads [list $load] edges [list \
    [dict create edge 1 start 1.0 direction fall kind combinational] \
    [dict create edge 2 start 4.35 direction rise kind combinational]]]

# edge values by hand
set edge [dict create edge 2 start 4.35 direction rise kind combinational]
set results {e2_1_t50 4.49e-9 e2_1_t20 4.455e-9 e2_1_t80 4.525e-9 e2_1_q -20e-15 e2_1_il -1e-9 e2_1_end 1.1995}
lassign [outcome {edge_values $results hand $edge 1 $load $deck}] caught values
if {$caught} {
    check "edge values of a rising output" 0 $values
} else {
    # 24 fJ supplied, 4.02 aJ of leakage over the window and 14.4 fJ into the load
    check "edge values of a rising output" [expr {[near [dict get $values delay] 0.09]
        && [near [dict get $values slew] 0.07] && [near [dict get $values energy] 0.00959598]}] \
        "got $values, expected delay 0.09 ns, slew 0.07 ns and energy 0.00959598 pJ"
}

# A falling output charges no load from the supply.
set edge [dict create edge 1 start 1.0 direction fall kind combinational]
set results {e1_1_t50 1.1e-9 e1_1_t20 1.12e-9 e1_1_t80 1.08e-9 e1_1_q -3e-15 e1_1_il -2e-9 e1_1_end 0.0005}
lassign [outcome {edge_values $results hand $edge 1 $load $deck}] caught values
if {$caught} {
    check "edge values of a falling output" 0 $values
} else {
    check "edge values of a falling output" [expr {[near [dict get $values delay] 0.05]
        && [near [dict get $values slew] 0.04] && [near [dict get $values energy] 0.00359196]}] \
        "got $values, expected delay 0.05 ns, slew 0.04 ns and energy 0.00359196 pJ"
}

# 1.18 V is 20 mV short of the rail, more than 1 % of VDD.
set edge [dict create edge 2 start 4.35 direction rise kind combinational]
set results {e2_1_t50 4.49e-9 e2_1_t20 4.455e-9 e2_1_t80 4.525e-9 e2_1_q -20e-15 e2_1_il -1e-9 e2_1_end 1.18}
check_fails "an output short of its rail fails" "not settled" \
    {edge_values $results hand $edge 1 $load $deck}

# Results of one edge on instance 1 for a chosen delay, slew, charge and leakage current.
proc edge_results {number start direction delay slew charge leakage} {
    global ramp vdd
    set t50 [expr {$start + $ramp / 2 + $delay}]
    set early [expr {($t50 - $slew / 2) * 1e-9}]
    set late [expr {($t50 + $slew / 2) * 1e-9}]
    set prefix e${number}_1
    if {$direction eq "rise"} {
        set results [dict create ${prefix}_t20 $early ${prefix}_t80 $late ${prefix}_end [expr {$vdd - 0.001}]]
    } else {
        set results [dict create ${prefix}_t80 $early ${prefix}_t20 $late ${prefix}_end 0.001]
    }
    dict set results ${prefix}_t50 [expr {$t50 * 1e-9}]
    dict set results ${prefix}_q $charge
    dict set results ${prefix}_il $leakage
    return $results
}

proc energy_pj {direction charge leakage} {
    global vdd window load
    set energy [expr {-$charge * $vdd + $leakage * $vdd * $window * 1e-9}]
    if {$direction eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    return [expr {$energy * 1e12}]
}

# The first state is slower on the rising output, the second on the falling one.
set first [dict merge [edge_results 1 1.0 fall 0.05 0.04 -3e-15 -2e-9] \
    [edge_results 2 4.35 rise 0.09 0.07 -20e-15 -1e-9]]
set second [dict merge [edge_results 1 1.0 fall 0.08 0.06 -4e-15 -3e-9] \
    [edge_results 2 4.35 rise 0.06 0.05 -18e-15 -1.5e-9]]
set expected [dict create \
    cell_rise 0.09 rise_transition 0.07 rise_power [energy_pj rise -20e-15 -1e-9] \
    cell_fall 0.08 fall_transition 0.06 fall_power [energy_pj fall -4e-15 -3e-9]]
set arc [dict create kind combinational from A to Y sense negative_unate states {{} {}}]

foreach order {{1 2} {2 1}} {
    set measured [dict create]
    foreach state $order {
        dict set measured $state [list [list $deck [expr {$state == 1 ? $first : $second}] state$state]]
    }
    lassign [outcome {arc_tables $arc $measured {0.06} [list $load]}] caught tables
    if {$caught} {
        check "arc tables take the slowest state, states in order $order" 0 $tables
        continue
    }
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $tables $name] || ![near_rows [dict get $tables $name] [list [list $value]]]} {
            lappend wrong "$name [expr {[dict exists $tables $name] ? [dict get $tables $name] : "missing"}],\
                expected $value"
        }
    }
    check "arc tables take the slowest state, states in order $order" [expr {![llength $wrong]}] \
        [join $wrong "; "]
}

# disable tables, both orders
# One slew of 0.06 ns from an edge at 1 ns, so the input's middle is at 1.05 ns. Both states
# release the output from high, which fills cell_fall, and the slower one must win.
proc disable_run {name delay slew i1} {
    set t10 [expr {(1.05 + $delay) * 1e-9}]
    set results [dict create d_1_i0 1e-4 d_1_t10 $t10 d_1_t80 [expr {$t10 - $slew * 1e-9}] \
        d_1_t20 $t10 d_1_i1 $i1]
    set deck [dict create vdd 1.2 edge 1.0 slews {0.06}]
    return [list [dict create A [expr {$name eq "slow"}] level 1] $deck $results $name]
}
set quick_run [disable_run quick 0.02 0.01 1e-8]
set slow_run [disable_run slow 0.03 0.015 1e-8]
foreach order [list [list $quick_run $slow_run] [list $slow_run $quick_run]] {
    lassign [outcome {disable_tables $order {0.01 0.02}}] caught tables
    set expected [dict create cell_fall {{0.03 0.03}} fall_transition {{0.015 0.015}}]
    check "disable tables take the slower state, [lindex $order 0 3] first" \
        [expr {!$caught && [lsort [dict keys $tables]] eq {cell_fall fall_transition}
            && [near_rows [dict get $tables cell_fall] [dict get $expected cell_fall]]
            && [near_rows [dict get $tables fall_transition] [dict get $expected fall_transition]]}] \
        "got $tables"
}
check_fails "an output still driven after the disable fails" "still drives" \
    {disable_tables [list [disable_run quick 0.02 0.01 2e-6]] {0.01}}

# run results

set good_log {Note: Compatibility modes selected: hs a

Circuit: * unit_inv, A to Y, slew 0.06 ns

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
out_y_1                                    1.2

No. of Data Rows : 1055
e1_1_t50            =  1.130000e-09
result e1_1_t50 1.13e-09
result e1_1_t20 1.15e-09
result e1_1_t80 1.11e-09
result e1_1_q -3e-15
}

# Writes one run folder with a log (none for "") and returns the folder.
proc run_folder {name log} {
    global work
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        write_text [file join $folder run.log] $log
    }
    return $folder
}

set folder [run_folder good $good_log]
lassign [outcome {run_results $folder 0}] caught results
check "a good log gives its results" \
    [expr {!$caught && $results eq {e1_1_t50 1.13e-09 e1_1_t20 1.15e-09 e1_1_t80 1.11e-09 e1_1_q -3e-15}}] \
    "got $results"
check_fails "a non-zero exit fails" "exited with an error" {run_results $folder 1}

set failed_line " meas tran e1_1_t50 when v(out_Y_1)=0.6 fall=1 from=1n to=4.35n failed!\n"
set folder [run_folder failed_measure "$good_log$failed_line"]
check_fails "a failed measure fails" "failed!" {run_results $folder 0}

set error_line "Error: measure  e1_1_t50  (WHEN) : out of interval\n"
set folder [run_folder error_line "$error_line$good_log"]
check_fails "an Error line fails" "out of interval" {run_results $folder 0}

set folder [run_folder not_a_number "${good_log}result e1_1_il abc\n"]
check_fails "a result that is no number fails" "unread result line" {run_results $folder 0}

set folder [run_folder no_value "${good_log}result e1_1_il\n"]
check_fails "a result without a value fails" "unread result line" {run_results $folder 0}

set folder [run_folder no_log ""]
check_fails "a missing run.log fails" "no run.log" {run_results $folder 0}

set results {e1_1_t50 1.13e-09}
lassign [outcome {result $results here e1_1_t50}] caught value
check "result reads a present name" [expr {!$caught && $value eq "1.13e-09"}] "got $value"
check_fails "result on a missing name fails" "no result e1_1_end" {result $results here e1_1_end}

# logic

set values {}
foreach {a b want} {0 0 1 0 1 1 1 0 1 1 1 0} {
    lassign [outcome {function_value "!(A&B)" [dict create A $a B $b]}] caught value
    if {$caught || $value != $want} {
        lappend values "A=$a B=$b gave $value"
    }
}
check "function value of !(A&B) in all four states" [expr {![llength $values]}] [join $values "; "]
check_fails "function with an unknown token fails" "cannot read +" {function_value "A+B" {A 1 B 0}}
check_fails "function with a pin not set fails" "no value for B" {function_value "A&B" {A 1}}

cell unit_nand2 {
    input A
    input B
    output Y -function "!(A&B)"
}
cell unit_ebufn {
    input A
    input TE_B
    output Z -function "A" -three_state "TE_B"
}
cell unit_xor2 {
    input A
    input B
    output Y -function "A^B"
}

set arcs [cell_arcs [dict get $::description cells unit_nand2]]
set expected [list \
    [dict create kind combinational from A to Y sense negative_unate states {{B 1}}] \
    [dict create kind combinational from B to Y sense negative_unate states {{A 1}}]]
check "nand2 has two negative unate arcs, the other input at 1" [expr {$arcs eq $expected}] "got $arcs"

set arcs [cell_arcs [dict get $::description cells unit_ebufn]]
set expected [list \
    [dict create kind combinational from A to Z sense positive_unate states {{TE_B 0}}] \
    [dict create kind three_state_enable from TE_B to Z sense negative_unate \
        states {{A 0 level 0} {A 1 level 1}} enabling 0] \
    [dict create kind three_state_disable from TE_B to Z sense positive_unate \
        states {{A 0 level 0} {A 1 level 1}} enabling 0]]
check "ebufn has A to Z, and enable and disable arcs from TE_B" [expr {$arcs eq $expected}] "got $arcs"

check_fails "an xor output fails as not unate" "not unate" \
    {cell_arcs [dict get $::description cells unit_xor2]}

set conditions [list [state_condition {A 1 B 0}] [state_condition {A 0 level 1}]]
check "state conditions skip level" [expr {$conditions eq {A&!B !A}}] "got $conditions"

# corners and netlists

lassign [outcome {read_corners signoff/grlib.limits.toml}] caught corners
set found {}
if {!$caught} {
    foreach corner $corners {
        lappend found [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]
    }
}
set expected {typ_1p20V_25C tt 1.2 25 slow_1p08V_125C ss 1.08 125 fast_1p32V_m40C ff 1.32 -40}
check "three corners in the limits file" [expr {!$caught && $found eq $expected}] \
    [expr {$caught ? $corners : "got $found"}]
check_fails "a garbled corner line fails" "unread corner line" \
    {read_corners [file join $cases garbled_corner.toml]}
check_fails "a corner without vdd fails" "has no vdd" {read_corners [file join $cases no_vdd.toml]}
check_fails "a file with no corner fails" "no corner" {read_corners [file join $cases no_corner.toml]}

set netlist [file join $cases unit_cells.spice]
lassign [outcome {netlist_ports $netlist unit_nand2}] caught ports
check "port order over a continuation line" [expr {!$caught && $ports eq {A B Y VDD VSS}}] "got $ports"
check_fails "a missing netlist fails" "missing netlist" \
    {netlist_ports [file join $cases absent.spice] unit_nand2}
check_fails "a missing subcircuit fails" "no subcircuit unit_nor2" {netlist_ports $netlist unit_nor2}

lassign [outcome {lef_area lef/grrng_ro_x1.lef grrng_ro_x1}] caught area
check "LEF area of grrng_ro_x1 is 8.64 x 7.56" [expr {!$caught && $area eq "65.3184"}] "got $area"
check_fails "LEF area of a missing macro fails" "no SIZE for grrng_ro_x2" \
    {lef_area lef/grrng_ro_x1.lef grrng_ro_x2}

lassign [outcome {bench_load benches/grrng_ro.sp Y}] caught capacitance
check "bench load on Y is 0.05 pF" [expr {!$caught && [near $capacitance 0.05]}] "got $capacitance"
check_fails "bench load on a pin without a capacitor fails" "no capacitor from EN" \
    {bench_load benches/grrng_ro.sp EN}

set wrong {}
foreach {text want} {50f 5e-14 1.2 1.2 3meg 3e6 2p 2e-12} {
    lassign [outcome {spice_number $text}] caught value
    if {$caught || ![near $value $want]} {
        lappend wrong "$text gave $value"
    }
}
check "SPICE numbers with their suffixes" [expr {![llength $wrong]}] [join $wrong "; "]
check_fails "a SPICE number of abc fails" "not a SPICE number" {spice_number abc}

# stored state

cell unit_puf {
    input RE
    output Z -function "IQ" -three_state "!RE"
    state IQ {a 1 b 0}
    slews {0.1 0.2}
    loads {0.01 0.02}
}
set puf [dict get $::description cells unit_puf]

set arcs [cell_arcs $puf]
set expected [list \
    [dict create kind three_state_enable from RE to Z sense positive_unate \
        states {{IQ 0 level 0} {IQ 1 level 1}} enabling 1] \
    [dict create kind three_state_disable from RE to Z sense negative_unate \
        states {{IQ 0 level 0} {IQ 1 level 1}} enabling 1]]
check "a stored bit read while RE is high has enable and disable arcs for both stored values" \
    [expr {$arcs eq $expected}] "got $arcs"

set conditions [lmap state [leakage_states $puf] {state_condition $state}]
check "leakage states cover RE and the stored value" \
    [expr {$conditions eq {!RE&!IQ !RE&IQ RE&!IQ RE&IQ}}] "got $conditions"

set levels [list [stored_levels $puf {IQ 1 level 1}] [stored_levels $puf {RE 0}] \
    [stored_levels [dict get $::description cells unit_nand2] {A 1}]]
check "stored nets invert in state 1, take state 0 when unset, and a plain cell has none" \
    [expr {$levels eq {{a 0 b 1} {a 1 b 0} {}}}] "got $levels"

cell unit_puf_gated {
    input RE
    output Z -function "IQ" -three_state "IQ"
    state IQ {a 1 b 0}
}
check_fails "a three-state condition on the stored value fails" "three_state reads IQ, which is no input" \
    {cell_arcs [dict get $::description cells unit_puf_gated]}

# garbled descriptions
foreach {name text body} {
    "a net without a level" "pairs of net and level" {state IQ {a 1 b}}
    "no nets" "pairs of net and level" {state IQ {}}
    "a level of 2" "level 2 of b is not 0 or 1" {state IQ {a 1 b 2}}
    "a net twice" "net a is given twice" {state IQ {a 1 a 0}}
    "a variable that is no name" "state 1Q: not a name" {state 1Q {a 1 b 0}}
    "a variable named level" "the arcs use that name" {state level {a 1 b 0}}
    "a net that is no name" "a.b is not a net name" {state IQ {a.b 1}}
    "a variable named as a pin" "state RE has the name of a pin" {input RE; state RE {a 1 b 0}}
    "a port as a stored net, in other case" "state net re is a port" {input RE; state IQ {re 1 b 0}}
    "a supply as a stored net" "state net vdd is a port" {state IQ {vdd 1 b 0}}
    "a settling time of abc" "settle abc: not a positive number" {settle abc}
    "a settling time of 0" "settle 0: not a positive number" {settle 0}
} {
    check_fails "a description with $name fails" $text [list cell unit_bad $body]
}

# nets and decks
set puf_netlist [file join $cases unit_puf.spice]
lassign [outcome {netlist_nets $puf_netlist unit_puf}] caught nets
check "nets of a subcircuit over a continuation line, without models or sizes" \
    [expr {!$caught && $nets eq {a b re re_b read_n read_p vdd vss z}}] "got $nets"

set typical_corner [lindex [read_corners signoff/grlib.limits.toml] 0]
set enable [lindex [cell_arcs $puf] 0]
set disable [lindex [cell_arcs $puf] 1]
lassign [outcome {delay_deck $puf $typical_corner $puf_netlist $enable {IQ 1 level 1} 0.06}] caught deck
if {$caught} {
    check "enable deck of stored value 1" 0 $deck
} else {
    set text [dict get $deck text]
    set wanted {
        "vinput in 0 pwl(0 1.2 1.0n 1.2 1.1n 0.0 2.7n 0.0 2.8n 1.2 "
        "vpull pull 0 pwl(0 0 1.2n 0 1.25n 0.01 2.2n 0.01 2.25n 0)"
        "bpull_2 out_Z_2 0 i=v(pull)*(v(out_Z_2)-0.0)\n.ic v(x2.a)=0.0\n.ic v(x2.b)=1.2\n"
        "meas tran s_2_b find v(x2.b) at="
    }
    set missing [lmap line $wanted {expr {[string first $line $text] < 0 ? $line : [continue]}}]
    check "enable deck reads once, pulls Z to the other rail and starts the stored nets" \
        [expr {![llength $missing] && ![string match "*.ic v(out_Z*" $text]}] \
        "missing [join $missing { and }] in\n$text"
    check "enable deck checks both stored nets of both instances" \
        [expr {[dict get $deck held] eq {s_1_a 0 s_1_b 1 s_2_a 0 s_2_b 1}}] "got [dict get $deck held]"
}

lassign [outcome {disable_deck $puf $typical_corner $puf_netlist $disable {IQ 0 level 0} {0.06}}] caught deck
check "disable deck starts the stored nets in state 0" \
    [expr {!$caught && [string first ".ic v(x1.a)=1.2\n.ic v(x1.b)=0.0\n" [dict get $deck text]] >= 0
        && [dict get $deck held] eq {s_1_a 1 s_1_b 0}}] \
    [expr {$caught ? $deck : [dict get $deck text]}]

lassign [outcome {leakage_deck $puf $typical_corner $puf_netlist}] caught deck
check "leakage deck sets the stored nets by .nodeset and reads them back" \
    [expr {!$caught && [string first ".nodeset v(x4.a)=0.0\n.nodeset v(x4.b)=1.2\n" [dict get $deck text]] >= 0
        && [string first "let s_4_a = v(x4.a)" [dict get $deck text]] >= 0
        && ![string match "*.ic *" [dict get $deck text]]}] \
    [expr {$caught ? $deck : [dict get $deck text]}]

lassign [outcome {capacitance_deck $puf $typical_corner $puf_netlist 0.0966}] caught deck
check "capacitance deck holds Z disabled, with the stored nets in state 0" \
    [expr {!$caught && [dict get $deck pins] eq {RE Z}
        && [string first "xZ 0 drive_Z vdd 0 unit_puf\n.ic v(xZ.a)=1.2\n.ic v(xZ.b)=0.0\n" [dict get $deck text]] >= 0}] \
    [expr {$caught ? $deck : [dict get $deck text]}]

# unit_puf with a net q that its subcircuit lacks
set lost $puf
dict set lost state nets {a 1 q 0}
foreach {name script} {
    delay {delay_deck $lost $typical_corner $puf_netlist $enable {IQ 0 level 0} 0.06}
    disable {disable_deck $lost $typical_corner $puf_netlist $disable {IQ 0 level 0} {0.06}}
    capacitance {capacitance_deck $lost $typical_corner $puf_netlist 0.0966}
    leakage {leakage_deck $lost $typical_corner $puf_netlist}
} {
    check_fails "a $name deck for a stored net that the netlist lacks fails" \
        "state net q is not in $puf_netlist" $script
}

# held stored nets: 10 % of 1.2 V is 0.12 V
set held_deck [dict create vdd 1.2 held {s_1_a 1 s_1_b 0}]
lassign [outcome {check_held $held_deck {s_1_a 1.081 s_1_b 0.119} here}] caught message
check "stored nets just inside 10 % of VDD pass" [expr {!$caught}] $message
check_fails "a high stored net just past 10 % of VDD fails" "stored net s_1_a ends at 1.079 V" \
    {check_held $held_deck {s_1_a 1.079 s_1_b 0.0} here}
check_fails "a low stored net just past 10 % of VDD fails" "stored net s_1_b ends at 0.121 V" \
    {check_held $held_deck {s_1_a 1.2 s_1_b 0.121} here}
check_fails "a stored net without its result fails" "no result s_1_b" \
    {check_held $held_deck {s_1_a 1.2} here}
lassign [outcome {check_held {vdd 1.2} {} here}] caught message
check "a deck with no stored nets has nothing to hold" [expr {!$caught}] $message

# preset state, static inputs and buses

cell unit_mlatch {
    input R
    input T\[0\] -static 0
    input T\[1\] -static 1
    output Q -function "!IQ"
    state IQ {a 0 b 1} -preset R
    slews {0.1 0.2}
    loads {0.01 0.02}
}
set mlatch [dict get $::description cells unit_mlatch]

set arcs [cell_arcs $mlatch]
set expected [list [dict create kind clear from R to Q sense negative_unate states {{IQ 0}}]]
check "R presetting the state that Q reads inverted gives one clear arc, from state 0" \
    [expr {$arcs eq $expected}] "got $arcs"
check "static inputs are no side state" [expr {[side_names $mlatch] eq {R IQ}}] "got [side_names $mlatch]"

# The arc is named by Q's edge, and starts from the other stored value.
foreach {option function kind sense from} {
    -clear "!IQ" preset positive_unate 1
    -clear "IQ" clear negative_unate 1
    -preset "IQ" preset positive_unate 0
} {
    cell unit_forced "input R\noutput Q -function {$function}\nstate IQ {a 0 b 1} $option R"
    set arcs [cell_arcs [dict get $::description cells unit_forced]]
    set expected [list [dict create kind $kind from R to Q sense $sense states [list [list IQ $from]]]]
    check "$option R under a function $function gives a $kind arc" [expr {$arcs eq $expected}] "got $arcs"
}

cell unit_forced {
    input R
    input E
    output Q -function "!IQ&E"
    state IQ {a 0 b 1} -preset R
}
set arcs [cell_arcs [dict get $::description cells unit_forced]]
set expected [list \
    [dict create kind combinational from E to Q sense positive_unate states {{R 0 IQ 0} {R 1 IQ 0}}] \
    [dict create kind clear from R to Q sense negative_unate states {{E 1 IQ 0}}]]
check "a clear arc takes the side states in which Q falls" [expr {$arcs eq $expected}] "got $arcs"

cell unit_forced {
    input R
    input E
    input F
    output Q -function "(!IQ&E)|(IQ&F)"
    state IQ {a 0 b 1} -preset R
}
check_fails "a preset that makes Q rise or fall by the other inputs fails" "both rises and falls" \
    {cell_arcs [dict get $::description cells unit_forced]}

set conditions [lmap state [leakage_states $mlatch] {state_condition $state}]
check "leakage states leave the variable out while R presets it" \
    [expr {$conditions eq {!R&!IQ !R&IQ R}}] "got $conditions"
set levels [list [stored_levels $mlatch {R 1}] [stored_levels $mlatch {R 0 IQ 1}] [stored_levels $mlatch {IQ 0}]]
check "stored nets have no level while R presets, and state 1 inverts them" \
    [expr {$levels eq {{} {a 1 b 0} {a 0 b 1}}}] "got $levels"
check "ngspice names of a bit and a plain pin" \
    [expr {[spice_name TRIM\[9\]] eq "TRIM_9_" && [spice_name RESET] eq "RESET"}] \
    "got [spice_name TRIM\[9\]] and [spice_name RESET]"

# A bit index of 10 and a bus from bit 1 are good; a leading zero and a gap are not.
lassign [outcome {cell unit_good {input T\[10\]; input U\[1\]; input U\[2\]}}] caught message
check "pin T\[10\] and a bus of bits 1 and 2 are good" [expr {!$caught}] $message

foreach {name text body} {
    "a static level of 2" {static level "2" is not 0 or 1} {input A -static 2}
    "a static input without its level" {static level "" is not 0 or 1} {input A -static}
    "an unknown input option" "unknown option -held" {input A -held 0}
    "a pin name with a space" "not a name or a bit of a bus" {input {A B}}
    "a bit index with a leading zero" "not a name or a bit of a bus" {input T\[01\]}
    "a bit index that is no number" "not a name or a bit of a bus" {output Y\[x\]}
    "a function that reads a static input" "the function of Y reads the static input S"
        {input S -static 0; output Y -function "!S"}
    "a three_state that reads a static input" "the three_state of Z reads the static input S"
        {input A; input S -static 1; output Z -function "A" -three_state "S"}
    "a bus with a gap" "bus T has bits 0, 2, with a gap" {input T\[0\]; input T\[2\]}
    "a bus of inputs and outputs" "bus T has both input and output bits" {input T\[0\]; output T\[1\]}
    "a pin with a bus's name" "pin T has the name of a bus" {input T; input T\[0\]}
    "two pins with one ngspice name" "pins T\[0\] and T_0_ are both t_0_ in ngspice"
        {input T\[0\]; input T_0_}
    "a state preset by an output" "is set by Q, which is no input that switches"
        {input R; output Q -function "!IQ"; state IQ {a 0 b 1} -preset Q}
    "a state preset by a static input" "is set by R, which is no input that switches"
        {input R -static 0; output Q -function "!IQ"; state IQ {a 0 b 1} -preset R}
    "a state preset by a missing pin" "is set by X, which is no input that switches"
        {input R; output Q -function "!IQ"; state IQ {a 0 b 1} -preset X}
    "a preset without its pin" "-preset needs a pin" {input R; state IQ {a 0 b 1} -preset}
    "both a preset and a clear" "give one of -preset and -clear"
        {input R; state IQ {a 0 b 1} -preset R -clear R}
    "an unknown state option" "unknown option -reset" {input R; state IQ {a 0 b 1} -reset R}
} {
    check_fails "a description with $name fails" $text [list cell unit_bad $body]
}

set mlatch_netlist [file join $root tests cases char_mlatch unit_mlatch.spice]
set clear [lindex [cell_arcs $mlatch] 0]
lassign [outcome {delay_deck $mlatch $typical_corner $mlatch_netlist $clear {IQ 0} 0.06}] caught deck
if {$caught} {
    check "clear deck of unit_mlatch" 0 $deck
} else {
    set text [dict get $deck text]
    set wanted {
        "vinput in 0 pwl(0 0.0 1.0n 0.0 1.1n 1.2)\n"
        "x1 in 0 supply_1 out_Q_1 supply_1 0 unit_mlatch\ncload_1 out_Q_1 0 0.01p\n.ic v(x1.a)=0.0\n.ic v(x1.b)=1.2\n"
        "meas tran e1_2_t50 when v(out_Q_2)=0.6 fall=1 from=1n"
    }
    set missing [lmap line $wanted {expr {[string first $line $text] < 0 ? $line : [continue]}}]
    check "clear deck rises R once from the stored state, with the trim bits tied to their levels" \
        [expr {![llength $missing] && ![regexp {e2_|s_1_a|vside_} $text]}] \
        "missing [join $missing { and }] in\n$text"
    check "clear deck has one falling edge and holds no stored net" \
        [expr {[dict get $deck edges] eq {{edge 1 start 1.0 direction fall kind clear}}
            && [dict get $deck held] eq ""}] "edges [dict get $deck edges], held [dict get $deck held]"
}

lassign [outcome {capacitance_deck $mlatch $typical_corner $mlatch_netlist 0.0966}] caught deck
if {$caught} {
    check "capacitance deck of unit_mlatch" 0 $deck
} else {
    set text [dict get $deck text]
    set wanted {
        "xR drive_R 0 vdd out_Q_R vdd 0 unit_mlatch\n.ic v(xR.a)=0.0\n.ic v(xR.b)=1.2\n"
        "xT_0_ 0 drive_T_0_ vdd out_Q_T_0_ vdd 0 unit_mlatch\n"
        "echo result c_T_1__fall $&c_T_1__fall"
    }
    set missing [lmap line $wanted {expr {[string first $line $text] < 0 ? $line : [continue]}}]
    check "capacitance deck drives each bit under an ngspice name, with R's stored nets not held" \
        [expr {![llength $missing] && [dict get $deck pins] eq [list R T\[0\] T\[1\]]
            && [dict get $deck held] eq {s_T_0__a 0 s_T_0__b 1 s_T_1__a 0 s_T_1__b 1}}] \
        "missing [join $missing { and }], pins [dict get $deck pins], held [dict get $deck held]"
}

lassign [outcome {leakage_deck $mlatch $typical_corner $mlatch_netlist}] caught deck
check "leakage deck sets no stored net while R presets" \
    [expr {!$caught && [string first "x3 supply_3 0 supply_3 out_Q_3 supply_3 0 unit_mlatch\n.control" \
        [dict get $deck text]] >= 0 && [dict get $deck held] eq {s_1_a 0 s_1_b 1 s_2_a 1 s_2_b 0}}] \
    [expr {$caught ? $deck : [dict get $deck text]}]

# Liberty reader

lassign [outcome {liberty_parse [read_text liberty/grlib_typ_1p20V_25C.lib]}] caught library
if {$caught} {
    check "typical Liberty parses" 0 $library
} else {
    set ring [liberty_children $library cell grrng_ro_x1]
    set half [expr {[llength $ring] ? [liberty_attribute [lindex $ring 0] ro_half_period_ns ""] : ""}]
    check "grrng_ro_x1 half period near 0.429 ns" [expr {[near $half 0.429 0.001]}] "got \"$half\""
    set enable [expr {[llength $ring] ? [liberty_children [lindex $ring 0] pin EN] : ""}]
    set capacitance [expr {[llength $enable] ? [liberty_attribute [lindex $enable 0] capacitance ""] : ""}]
    check "grrng_ro_x1 pin EN has a capacitance" \
        [expr {[string is double -strict $capacitance] && $capacitance > 0}] "got \"$capacitance\""
}

check_fails "Liberty with an unclosed group fails" "not closed" \
    {liberty_parse [read_text [file join $cases unclosed.lib]]}
check_fails "Liberty with a missing ; fails" "no ; after time_unit" \
    {liberty_parse [read_text [file join $cases no_semicolon.lib]]}

# This text parses, and its table must then fail.
lassign [outcome {liberty_parse [read_text [file join $cases bad_value.lib]]}] caught library
if {$caught} {
    check "Liberty table with a non-number fails" 0 "the text did not parse: $library"
} else {
    set table [lindex [liberty_children [lindex [liberty_children [lindex [liberty_children \
        [lindex [liberty_children $library cell a] 0] pin Y] 0] timing] 0] cell_rise] 0]
    check_fails "Liberty table with a non-number fails" "abc is no number" {liberty_table $table}
}

# slew axis cut at a pin's max_transition

cell unit_and {
    input A -max_transition 0.15
    input B
    output Y -function "A&B"
    slews {0.1 0.2 0.4}
    loads {0.01 0.02}
}
set limited [dict get $::description cells unit_and]
check "an input's slews stop at the first grid value above its max_transition, another's do not" \
    [expr {[pin_slews $limited A] eq {0.1 0.2} && [pin_slews $limited B] eq {0.1 0.2 0.4}}] \
    "A [pin_slews $limited A], B [pin_slews $limited B]"
dict set limited pins A max_transition 0.2
check "a max_transition on a grid value ends the axis there" [expr {[pin_slews $limited A] eq {0.1 0.2}}] \
    "A [pin_slews $limited A]"
dict set limited pins A max_transition 0.15
check_fails "a max_transition above the largest slew fails" "above the largest slew" {
    cell unit_over {
        input A -max_transition 0.5
        output Y -function "!A"
        slews {0.1 0.2 0.4}
    }
}
check_fails "a max_transition of 0 fails" "not a positive number" {input A -max_transition 0}
check_fails "a max_transition that is no number fails" "not a positive number" {input A -max_transition fast}

# Each arc's tables on its own axis: two rows from A and three from B.
set values [dict create area 1.0 leakage {} capacitance {A {0.002 0.002} B {0.002 0.002}} attributes {}]
foreach arc [cell_arcs $limited] {
    set rows [lrepeat [llength [pin_slews $limited [dict get $arc from]]] {0.05 0.06}]
    dict lappend values arcs [list $arc [dict create cell_rise $rows rise_transition $rows \
        cell_fall $rows fall_transition $rows rise_power $rows fall_power $rows]]
}
set grids [cell_grids {} $limited]
check "the cell's grid and A's cut grid get a template each" \
    [expr {$grids eq [dict create 1 {{0.1 0.2 0.4} {0.01 0.02}} 2 {{0.1 0.2} {0.01 0.02}}]}] $grids
set text "[liberty_header unit [lindex [read_corners signoff/grlib.limits.toml] 0] $grids {} tests/test_char_units.tcl][liberty_cell $limited $values $grids]\}\n"
lassign [outcome {liberty_parse $text}] caught library
if {$caught} {
    check "a Liberty with a cut axis parses" 0 $library
} else {
    set cell_group [lindex [liberty_children $library cell unit_and] 0]
    set problems {}
    foreach pin {A B} limit {0.15 none} template {delay_2 delay_1} length {2 3} {
        set written [liberty_attribute [lindex [liberty_children $cell_group pin $pin] 0] max_transition none]
        if {$written ne $limit} {
            lappend problems "$pin has max_transition $written"
        }
        foreach timing [liberty_children [lindex [liberty_children $cell_group pin Y] 0] timing] {
            if {[liberty_attribute $timing related_pin] ne $pin} {
                continue
            }
            set table [lindex [liberty_children $timing cell_rise] 0]
            if {[dict get $table arguments] ne $template
                    || [llength [liberty_index $table index_1]] != $length
                    || [llength [liberty_table $table]] != $length} {
                lappend problems "$pin's cell_rise is [dict get $table arguments] with index [liberty_index $table index_1]"
            }
        }
    }
    check "A has its max_transition and its tables stop at 0.2 ns, B's do not" \
        [expr {![llength $problems]}] [join $problems "; "]
}

# Liberty writer

cell unit_inv {
    input A
    output Y -function "!A"
    slews {0.1 0.2}
    loads {0.01 0.02}
}
set inverter [dict get $::description cells unit_inv]
set arc [dict create kind combinational from A to Y sense negative_unate]

# Each value tells its table, row and column: cell_rise holds 0.111, 0.112, 0.121 and 0.122, and
# every later table is 0.1 higher. A shift sets the corners apart.
proc unit_tables {shift} {
    set tables [dict create]
    set base 0.1
    foreach name {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        set rows {}
        foreach row {1 2} {
            set values {}
            foreach column {1 2} {
                lappend values [expr {$shift + $base + $row * 0.01 + $column * 0.001}]
            }
            lappend rows $values
        }
        dict set tables $name $rows
        set base [expr {$base + 0.1}]
    }
    return $tables
}

proc unit_liberty {corner shift period} {
    global inverter arc
    set values [dict create area 1.5 leakage {{!A 10.5} {A 20.5}} capacitance {A {0.0021 0.0023}} \
        arcs [list [list $arc [unit_tables $shift]]] attributes [dict create unit_period_ns $period]]
    set grids [dict create 1 [list [dict get $inverter slews] [dict get $inverter loads]]]
    set header [liberty_header unit $corner $grids {unit_period_ns} tests/test_char_units.tcl]
    return "$header[liberty_cell $inverter $values $grids]\}\n"
}

set corners [read_corners signoff/grlib.limits.toml]
set typical [file join $work unit_typ_1p20V_25C.lib]
write_text $typical [unit_liberty [lindex $corners 0] 0 0.5]

lassign [outcome {liberty_parse [read_text $typical]}] caught library
if {$caught} {
    check "written Liberty parses" 0 $library
} else {
    set timing [lindex [liberty_children [lindex [liberty_children [lindex \
        [liberty_children $library cell unit_inv] 0] pin Y] 0] timing] 0]
    set written [unit_tables 0]
    foreach name {cell_rise cell_fall} {
        set table [lindex [liberty_children $timing $name] 0]
        set rows [expr {$table eq "" ? "missing" : [liberty_table $table]}]
        check "$name reads back in its own place" [near_rows $rows [dict get $written $name] 1e-6] \
            "got $rows, expected [dict get $written $name]"
    }
    set table [lindex [liberty_children $timing cell_rise] 0]
    set slews [liberty_index $table index_1]
    set loads [liberty_index $table index_2]
    set entry [lindex [liberty_table $table] 1 0]
    check "rows are slews and columns loads" \
        [expr {[near_rows [list $slews $loads] {{0.1 0.2} {0.01 0.02}}] && [near $entry 0.121]}] \
        "index_1 $slews, index_2 $loads, entry at the second slew and first load $entry"
}

# OpenSTA must read the written file without a warning.
if {[auto_execok sta] eq ""} {
    check "OpenSTA reads the written Liberty cleanly" 0 "sta is not on PATH"
} else {
    set script [file join $work read_liberty.tcl]
    write_text $script "read_liberty $typical\n"
    lassign [run sta -no_init -exit $script] code output
    check "OpenSTA reads the written Liberty cleanly" \
        [expr {$code == 0 && ![regexp {Warning|Error} $output]}] "exit $code: $output"
}

# Liberty of a stored state

# The disable tables take their own shift, so that entries can fall below zero.
proc puf_liberty {corner shift disable_shift} {
    global puf
    lassign [cell_arcs $puf] enable disable
    set released [dict filter [unit_tables $disable_shift] key cell_* *_transition]
    set values [dict create area 2.5 leakage {{!RE&!IQ 10.5} {!RE&IQ 11.5} {RE&!IQ 12.5} {RE&IQ 13.5}} \
        capacitance {RE {0.0025 0.0027} Z {0.0008 0.0008}} \
        arcs [list [list $enable [unit_tables $shift]] [list $disable $released]] attributes {}]
    set grids [dict create 1 [list [dict get $puf slews] [dict get $puf loads]]]
    set header [liberty_header unit $corner $grids {} tests/test_char_units.tcl]
    return "$header[liberty_cell $puf $values $grids]\}\n"
}

set puf_typical [file join $work puf_typ_1p20V_25C.lib]
write_text $puf_typical [puf_liberty [lindex $corners 0] 0 -0.2]
set text [read_text $puf_typical]
set wanted {
    "    \}\n    latch (IQ, IQN) \{\n      enable : \"0\";\n      data_in : \"IQ\";\n    \}\n    pin (RE) \{\n"
    "      function : \"IQ\";\n      three_state : \"!RE\";\n"
    "      when : \"RE&!IQ\";\n      value : 12.5;\n"
    "        timing_type : three_state_enable;\n"
    "        timing_type : three_state_disable;\n"
}
set missing [lmap line $wanted {expr {[string first $line $text] < 0 ? $line : [continue]}}]
check "the stored state is a latch that is never enabled, read by Z's function" \
    [expr {![llength $missing]}] "missing [join $missing { and }] in\n$text"

lassign [outcome {liberty_parse $text}] caught library
set latches [expr {$caught ? "" : [liberty_children [lindex [liberty_children $library cell unit_puf] 0] latch]}]
check "the latch group reads back with its two variables" \
    [expr {[llength $latches] == 1 && [dict get [lindex $latches 0] arguments] eq {IQ IQN}}] \
    [expr {$caught ? $library : "got $latches"}]

if {[auto_execok sta] eq ""} {
    check "OpenSTA reads the stored state's Liberty cleanly" 0 "sta is not on PATH"
} else {
    set script [file join $work read_puf_liberty.tcl]
    write_text $script "read_liberty $puf_typical\n"
    lassign [run sta -no_init -exit $script] code output
    check "OpenSTA reads the stored state's Liberty cleanly" \
        [expr {$code == 0 && ![regexp {Warning|Error} $output]}] "exit $code: $output"
}
if {[auto_execok yosys] eq ""} {
    check "Yosys reads the stored state's Liberty cleanly" 0 "yosys is not on PATH"
} else {
    lassign [run yosys -q -p "read_liberty -lib $puf_typical"] code output
    check "Yosys reads the stored state's Liberty cleanly" \
        [expr {$code == 0 && ![regexp -nocase {warning|error} $output]}] "exit $code: $output"
}

# Liberty of a preset state and a bus

# The one arc of a cell whose state a pin presets or clears, with the tables of its edge alone as
# the characteriser gives them, less any that are named to be dropped.
proc forced_liberty {cell corner shift {drop {}}} {
    lassign [cell_arcs $cell] arc
    set edge [expr {[dict get $arc kind] eq "clear" ? "fall" : "rise"}]
    set tables [dict filter [unit_tables $shift] key cell_$edge ${edge}_transition ${edge}_power]
    foreach name $drop {
        set tables [dict remove $tables $name]
    }
    set capacitance [dict create]
    foreach pin [dict get $cell order] {
        if {[dict get $cell pins $pin direction] eq "input"} {
            dict set capacitance $pin {0.0021 0.0023}
        }
    }
    set leakage [lmap state [leakage_states $cell] {list [state_condition $state] 10.5}]
    set values [dict create area 2.5 leakage $leakage capacitance $capacitance \
        arcs [list [list $arc $tables]] attributes {}]
    set grids [cell_grids {} $cell]
    set header [liberty_header unit $corner $grids {} tests/test_char_units.tcl]
    return "$header[liberty_cell $cell $values $grids]\}\n"
}

set mlatch_typical [file join $work mlatch_typ_1p20V_25C.lib]
write_text $mlatch_typical [forced_liberty $mlatch [lindex $corners 0] 0]
set text [read_text $mlatch_typical]
set wanted {
    "      data_in : \"IQ\";\n      preset : \"R\";\n    \}\n"
    "    type (T_bus) \{\n      base_type : array;\n      data_type : bit;\n      bit_width : 2;\n      bit_from : 1;\n      bit_to : 0;\n      downto : true;\n    \}\n    bus (T) \{\n      bus_type : T_bus;\n      direction : input;\n      pin (T\[0\]) \{\n        direction : input;\n"
    "      when : \"R\";\n"
    "        timing_sense : negative_unate;\n        timing_type : clear;\n        cell_fall (delay_1) \{\n"
    "      internal_power () \{\n        related_pin : \"R\";\n        fall_power (energy_1) \{\n"
}
set missing [lmap line $wanted {expr {[string first $line $text] < 0 ? $line : [continue]}}]
check "a preset state, a bus of static bits and a clear arc with its falling tables alone" \
    [expr {![llength $missing] && ![regexp {cell_rise|rise_transition|rise_power} $text]}] \
    "missing [join $missing { and }] in\n$text"

lassign [outcome {liberty_parse $text}] caught library
set capacitance ""
if {!$caught} {
    set buses [liberty_children [lindex [liberty_children $library cell unit_mlatch] 0] bus]
    set bits [expr {[llength $buses] == 1 ? [liberty_children [lindex $buses 0] pin] : ""}]
    if {[llength $bits] == 2} {
        set capacitance [liberty_attribute [lindex $bits 1] capacitance ""]
    }
}
check "the bus reads back with two bits, T\[1\] at 0.0022 pF" [near $capacitance 0.0022] \
    [expr {$caught ? $library : "got \"$capacitance\""}]

if {[auto_execok sta] eq ""} {
    check "OpenSTA reads the bus and the preset state cleanly" 0 "sta is not on PATH"
} else {
    set script [file join $work read_mlatch_liberty.tcl]
    write_text $script "read_liberty $mlatch_typical\n"
    lassign [run sta -no_init -exit $script] code output
    check "OpenSTA reads the bus and the preset state cleanly" \
        [expr {$code == 0 && ![regexp {Warning|Error} $output]}] "exit $code: $output"
}
if {[auto_execok yosys] eq ""} {
    check "Yosys reads the bus and the preset state cleanly" 0 "yosys is not on PATH"
} else {
    lassign [run yosys -q -p "read_liberty -lib $mlatch_typical"] code output
    check "Yosys reads the bus and the preset state cleanly" \
        [expr {$code == 0 && ![regexp -nocase {warning|error} $output]}] "exit $code: $output"
}

# Verilog generator

set generator [file join $root char verilog.tcl]
set behaviour [file join $cases unit_inv.v]
set pattern [file join $work unit_%s.lib]
set limits signoff/grlib.limits.toml

# typical, slow and fast, 1 ns apart in every table
foreach corner $corners shift {0 1 2} period {0.5 0.75 0.25} {
    write_text [file join $work unit_[dict get $corner name].lib] [unit_liberty $corner $shift $period]
}

set output [file join $work unit_inv.v]
lassign [run tclsh $generator unit_inv $behaviour $pattern $limits $output] code message
set text [expr {[file exists $output] ? [read_text $output] : ""}]
set line "    (A -=> Y) = (2.122:0.122:1.122, 2.322:0.322:1.322);"
check "specify line takes min fast, typ typical and max slow" \
    [expr {$code == 0 && [string first "\n$line\n" $text] >= 0}] \
    "exit $code: $message\n[regexp -inline -line {^.*=>.*$} $text], expected\n$line"

set output [file join $work unit_inv_period.v]
lassign [run tclsh $generator unit_inv $behaviour $pattern $limits $output \
    --parameter PERIOD=unit_period_ns] code message
set text [expr {[file exists $output] ? [read_text $output] : ""}]
set block [join {
    "`ifdef GRLIB_SLOW_1P08V_125C"
    "  parameter real PERIOD = 0.750;"
    "`elsif GRLIB_FAST_1P32V_M40C"
    "  parameter real PERIOD = 0.250;"
    "`else"
    "  parameter real PERIOD = 0.500;"
    "`endif"
} "\n"]
check "a parameter takes each corner's value by a define" \
    [expr {$code == 0 && [string first "\n$block\n" $text] >= 0
        && [string first "PERIOD = 0.0;" $text] < 0}] \
    "exit $code: $message\n$text"

set output [file join $work unit_inv_bad.v]
lassign [run tclsh $generator unit_inv $behaviour $pattern $limits $output \
    --parameter PERIOD=no_such_attribute] code message
check "a parameter from a missing attribute fails" \
    [expr {$code != 0 && [string first "no no_such_attribute" $message] >= 0}] "exit $code: $message"

lassign [run tclsh $generator unit_inv $behaviour $pattern $limits $output \
    --parameter SPEED=unit_period_ns] code message
check "a parameter that the behaviour lacks fails" \
    [expr {$code != 0 && [string first "no parameter real SPEED" $message] >= 0}] "exit $code: $message"

lassign [run tclsh $generator unit_inv $behaviour [file join $work absent_%s.lib] $limits $output] \
    code message
check "a missing Liberty file fails" \
    [expr {$code != 0 && [string first "absent_" $message] >= 0}] "exit $code: $message"

# Three-state paths. Typical releases Z from low before the input's midpoint, -78 ps, and fast
# just so, -0.4 ps; both must be written as 0, and slow's 0.922 ns as it is.
foreach corner $corners shift {0 1 2} disable_shift {-0.2 0.8 -0.1224} {
    write_text [file join $work puf_[dict get $corner name].lib] [puf_liberty $corner $shift $disable_shift]
}
set output [file join $work unit_puf.v]
lassign [run tclsh $generator unit_puf [file join $cases unit_puf.v] [file join $work puf_%s.lib] \
    $limits $output] code message
set text [expr {[file exists $output] ? [read_text $output] : ""}]
set line "    (RE => Z) = (2.122:0.122:1.122, 2.322:0.322:1.322, 0.000:0.000:0.922, 2.122:0.122:1.122,\
    0.200:0.122:1.122, 2.322:0.322:1.322);"
check "three-state path lists enable, disable and enable again, with a release before the midpoint as 0" \
    [expr {$code == 0 && [string first "\n$line\n" $text] >= 0}] \
    "exit $code: $message\n[regexp -inline -line {^.*=>.*$} $text], expected\n$line"

# Preset and clear paths. Only the edge that Liberty times has a delay, and the other is 0.
set cleared $mlatch
dict set cleared state level 0
foreach corner $corners shift {0 1 2} {
    write_text [file join $work mlatch_[dict get $corner name].lib] [forced_liberty $mlatch $corner $shift]
    write_text [file join $work cleared_[dict get $corner name].lib] [forced_liberty $cleared $corner $shift]
}
foreach {name line} {
    mlatch "    (R -=> Q) = (0.000:0.000:0.000, 2.322:0.322:1.322);"
    cleared "    (R +=> Q) = (2.122:0.122:1.122, 0.000:0.000:0.000);"
} {
    set output [file join $work unit_$name.v]
    lassign [run tclsh $generator unit_mlatch [file join $root tests cases char_mlatch unit_mlatch.v] \
        [file join $work ${name}_%s.lib] $limits $output] code message
    set text [expr {[file exists $output] ? [read_text $output] : ""}]
    check "a [expr {$name eq "mlatch" ? "clear" : "preset"}] path has the delay of its own edge alone" \
        [expr {$code == 0 && [string first "\n$line\n" $text] >= 0
            && [string first "the other is written as 0" $text] >= 0}] \
        "exit $code: $message\n[regexp -inline -line {^.*=>.*$} $text], expected\n$line"
}

foreach corner $corners shift {0 1 2} {
    write_text [file join $work nofall_[dict get $corner name].lib] \
        [forced_liberty $mlatch $corner $shift cell_fall]
}
lassign [run tclsh $generator unit_mlatch [file join $root tests cases char_mlatch unit_mlatch.v] \
    [file join $work nofall_%s.lib] $limits [file join $work unit_nofall.v]] code message
check "a clear arc without its cell_fall fails" \
    [expr {$code != 0 && [string first "no cell_fall of R to Q (clear)" $message] >= 0}] "exit $code: $message"

# grrng_mlatch_x1 as char/grlib.tcl describes it, on a 2 by 2 grid for these tables
source [file join $root char grlib.tcl]
set latch [dict get $::description cells grrng_mlatch_x1]
set arcs [cell_arcs $latch]
set conditions [lmap state [leakage_states $latch] {state_condition $state}]
check "grrng_mlatch_x1 has one clear arc from RESET, and three leakage states" \
    [expr {$arcs eq [list [dict create kind clear from RESET to Q sense negative_unate states {{IQ 0}}]]
        && $conditions eq {!RESET&!IQ !RESET&IQ RESET}}] "arcs $arcs, leakage states $conditions"

check "grrng_mlatch_x1's RESET arcs stop at 0.3294 ns, the grid's first slew above 0.27 ns" \
    [expr {[pin_slews $latch RESET] eq {0.0186 0.0966 0.174 0.2517 0.3294}}] [pin_slews $latch RESET]

dict set latch slews {0.1 0.3}
dict set latch loads {0.01 0.02}
foreach corner $corners shift {0 1 2} {
    write_text [file join $work latch_[dict get $corner name].lib] [forced_liberty $latch $corner $shift]
}
set model [file join $work grrng_mlatch_x1.v]
lassign [run tclsh $generator grrng_mlatch_x1 cells/grrng_mlatch_x1.v [file join $work latch_%s.lib] \
    $limits $model] code message
set line "    (RESET -=> Q) = (0.000:0.000:0.000, 2.322:0.322:1.322);"
check "grrng_mlatch_x1 model has its clear path" \
    [expr {$code == 0 && [string first "\n$line\n" [read_text $model]] >= 0}] "exit $code: $message"

# The model in Icarus, run twice: Q is 1 from power-up and 0 while RESET is high, the draws of
# one seed repeat and another seed's differ, and an unknown RESET leaves Q unknown until a reset.
set bench [file join $root tests cases char_mlatch mlatch_tb.v]
set vvp [file join $work mlatch_tb.vvp]
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    check "the latch model compiles in Icarus" 0 "iverilog or vvp is not on PATH"
} else {
    lassign [run iverilog -g2012 -Ttyp -o $vvp $bench $model] code output
    check "the latch model compiles in Icarus" [expr {$code == 0 && $output eq ""}] "exit $code: $output"
    lassign [run vvp -n $vvp] code first_run
    lassign [run vvp -n $vvp] second_code second_run
    check "two runs print the same" [expr {$code == 0 && $second_code == 0 && $first_run eq $second_run}] \
        "exit $code and $second_code:\n$first_run\n---\n$second_run"
    set problems {}
    set seen [dict create]
    set highs {}
    set draws {}
    set differ 0
    set unread {}
    foreach text [split [string trim $first_run] "\n"] {
        if {[regexp {^start (\S) (\S)$} $text -> value other]} {
            dict set seen start $value$other
        } elseif {[regexp {^(unknown|after|again) (\S)$} $text -> name value]} {
            dict set seen $name $value
        } elseif {[regexp {^high (\S)$} $text -> value]} {
            lappend highs $value
        } elseif {[regexp {^draw (\S) (\S) (\S)$} $text -> value same other]} {
            lappend draws $value
            if {$same ne $value} {
                lappend problems "an instance of the same seed drew $same against $value"
            }
            set differ [expr {$differ || $other ne $value}]
        } elseif {![regexp {\$finish called} $text]} {
            lappend unread $text
        }
    }
    foreach {name value} {start 11 unknown x after x again 0} {
        if {![dict exists $seen $name] || [dict get $seen $name] ne $value} {
            lappend problems "$name is not $value"
        }
    }
    if {[llength $highs] != 32 || [lsort -unique $highs] ne "0"} {
        lappend problems "Q while RESET is high: $highs"
    }
    if {[llength $draws] != 32 || [lsort -unique $draws] ne {0 1}} {
        lappend problems "draws: $draws"
    }
    if {!$differ} {
        lappend problems "seed 112336 drew the same 32 values as seed 1"
    }
    if {[llength $unread]} {
        lappend problems "unparsed lines: [join $unread {; }]"
    }
    check "the latch model starts at 1, is 0 in reset and repeats the draws of its seed" \
        [expr {![llength $problems]}] [join $problems "; "]
}

finish
