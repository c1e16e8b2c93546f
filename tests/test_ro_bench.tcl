#!/usr/bin/env tclsh
# Tests the ro bench's figures at typ_1p20V_25C against second estimates, and the Liberty and model
# figures taken from the bench.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools ngspice.tcl]
source [file join $root tools read.tcl]
source [file join $root char liberty.tcl]
set work [file join $root build tests ro_bench]
set bench [file join $root benches grrng_ro.sp]
set corner typ_1p20V_25C
file delete -force $work
file mkdir $work

# Runs decks given as {folder text ...} and returns {folder log ...}. A failed run leaves its log
# to the checks, since some of the stand-in cells below must fail their measures.
proc run_logs {jobs} {
    run_decks $jobs [exec nproc]
    set logs {}
    foreach {folder text} $jobs {
        set log [file join $folder run.log]
        lappend logs $folder [expr {[file exists $log] ? [read_text $log] : ""}]
    }
    return $logs
}

# Returns the value printed as "name = value", or "" when there is none.
proc printed {text name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# bench at the typical corner, on the extracted cell
# signoff sim exits non-zero here because the rows of the other corners miss, so its printed
# figures decide.
set sim_out [file join $work sim]
catch {exec signoff sim [file join $root signoff grlib.toml] ro --corner $corner --out $sim_out 2>@1} output
if {![regexp -line "^ro $corner: (.*)$" $output -> listing]} {
    check "ro bench prints its figures" 0 [string range $output end-400 end]
    finish
}
set figures {}
foreach pair [split $listing ","] {
    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && [string is double -strict $value]} {
        dict set figures $key $value
    }
}
set missing {}
foreach key {ro_start_ns ro_stop_ns t_anchor t_first t_last ro_freq_ghz ro_idd_on_ua} {
    if {![dict exists $figures $key]} {
        lappend missing $key
    }
}
check "ro bench prints start-up, stop, period and supply figures" [expr {![llength $missing]}] "missing: $missing"
if {[llength $missing]} {
    finish
}
set run_folder [file join $sim_out spec ro $corner]

# Liberty and model against the bench
# The characteriser runs this bench for ro_half_period_ns and measures the unloaded ring's
# power for its EN-high leakage. The bench drives 50 fF, which takes f C VDD^2 more than that.
set vdd ""
foreach entry [read_corners [file join $root signoff grlib.limits.toml]] {
    if {[dict get $entry name] eq $corner} {
        set vdd [dict get $entry vdd]
    }
}
set library [liberty_parse [read_text [file join $root liberty grlib_$corner.lib]]]
set cell_group [lindex [liberty_children $library cell grrng_ro_x1] 0]
set running ""
foreach group [liberty_children $cell_group leakage_power] {
    if {[liberty_attribute $group when] eq "EN"} {
        set running [liberty_attribute $group value]
    }
}
set frequency [dict get $figures ro_freq_ghz]
set attribute [liberty_attribute $cell_group ro_half_period_ns]
set half_period [expr {0.5 / $frequency}]
check "ro_half_period_ns within 0.5 % of half the bench's period" \
    [expr {abs($attribute - $half_period) <= 0.005 * $half_period}] \
    [format "Liberty %s ns, bench %.4f ns from %.4f GHz" $attribute $half_period $frequency]
puts [format "     Liberty %s ns, bench %.4f ns from %.4f GHz" $attribute $half_period $frequency]
set load_power [expr {$frequency * 1e9 * 50e-15 * $vdd * $vdd * 1e12}]
set bench_power [expr {[dict get $figures ro_idd_on_ua] * 1e-6 * $vdd * 1e12 - $load_power}]
check "running power with EN high within 15 % of the bench's, less its load" \
    [expr {$running ne "" && abs($running - $bench_power) <= 0.15 * $bench_power}] \
    [format "Liberty %s pW, bench less load %.4g pW" $running $bench_power]
puts [format "     Liberty %s pW, bench less load %.4g pW" $running $bench_power]
set model ""
regexp {`else\n\s*parameter real HALF_PERIOD = ([0-9.]+);} \
    [read_text [file join $root verilog grrng_ro_x1.v]] -> model
check "the model's typical HALF_PERIOD is the attribute to 1 ps" \
    [expr {$model ne "" && abs($model - $attribute) <= 0.0005}] "model '$model' ns, Liberty $attribute ns"

# Header and cells of the bench's own run
# The model lines, temperature and supply are taken from the deck that signoff wrote, so the
# second estimates run on exactly its models and corner.
set header {}
foreach line [lrange [split [read_text [file join $run_folder run.sp]] "\n"] 1 end] {
    if {[string match -nocase ".include cells.spice*" $line]} {
        break
    }
    lappend header $line
}
set header [join $header "\n"]
check "bench deck has a model header" [regexp -nocase {\.lib\s.*cornerMOSlv\.lib} $header] $header

# start-up against the sum of stage delays
# Each stage of the start-up path is simulated alone on the schematic's device sizes, driven by a
# copy of its own driver and loaded by a copy of its own load, and the seven delays are summed
# at half VDD. At typ_1p20V_25C the sum came to 0.528 ns and the bench, on the extracted cell,
# to 0.652 ns (ratio 1.23). Wiring and junction capacitance, which the schematic lacks, make the
# extracted cell slower. Counting one half period too many (1.08 ns) or timing from the wrong
# EN edge lands outside the band.
set stage_folder [file join $work stages]
set stage_deck [string cat \
    "* grrng_ro_x1 start-up path, one stage at a time, generated by tests/test_ro_bench.tcl\n" \
    $header "\n" {
.subckt nand2 A B Y VDD VSS
xn0 nmid A VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xn1 Y B nmid VSS sg13_lv_nmos w=0.31u l=0.13u
xp0 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
xp1 Y B VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
.subckt ring_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.31u l=0.28u
xp Y A VDD VDD sg13_lv_pmos w=0.68u l=0.28u
.ends
.subckt out_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
.subckt out_inv2 A Y VDD VSS
xn1 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xn2 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xp1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
xp2 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends

vsupply VDD 0 {vdd}
vground VSS 0 0
vrise R 0 pwl(0 0 0.5n 0 0.52n {vdd})
vfall F 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)

* NAND, EN rising with the feedback input high, output falling
x1 R VDD N1 VDD VSS nand2
x1l N1 L1 VDD VSS ring_inv

* ring inverters, edges alternating
x2d R VDD D2 VDD VSS nand2
x2 D2 N2 VDD VSS ring_inv
x2l N2 L2 VDD VSS ring_inv
x3d F D3 VDD VSS ring_inv
x3 D3 N3 VDD VSS ring_inv
x3l N3 L3 VDD VSS ring_inv
x4d R D4 VDD VSS ring_inv
x4 D4 N4 VDD VSS ring_inv
x4l N4 L4 VDD VSS ring_inv

* last ring inverter, loaded by the NAND's feedback input and the buffer
x5d F D5 VDD VSS ring_inv
x5 D5 N5 VDD VSS ring_inv
x5l VDD N5 L5 VDD VSS nand2
x5b N5 B5 VDD VSS out_inv

* output buffer into the stated load
x6d R D6 VDD VSS ring_inv
x6 D6 N6 VDD VSS out_inv
x6l N6 L6 VDD VSS out_inv2
x7d F D7 VDD VSS out_inv
x7 D7 N7 VDD VSS out_inv2
cload N7 0 50f

.tran 1p 3n

.control
set num_threads=1
run
let half = v(VDD)[0] / 2
meas tran nand_fall trig v(R) val=$&half rise=1 targ v(N1) val=$&half fall=1
meas tran inv2_rise trig v(D2) val=$&half fall=1 targ v(N2) val=$&half rise=1
meas tran inv3_fall trig v(D3) val=$&half rise=1 targ v(N3) val=$&half fall=1
meas tran inv4_rise trig v(D4) val=$&half fall=1 targ v(N4) val=$&half rise=1
meas tran inv5_fall trig v(D5) val=$&half rise=1 targ v(N5) val=$&half fall=1
meas tran buffer_rise trig v(D6) val=$&half fall=1 targ v(N6) val=$&half rise=1
meas tran output_fall trig v(D7) val=$&half rise=1 targ v(N7) val=$&half fall=1
let stage_sum_ns = (nand_fall + inv2_rise + inv3_fall + inv4_rise + inv5_fall + buffer_rise + output_fall) * 1e9
print stage_sum_ns
.endc
.end
}]
set log [dict get [run_logs [list $stage_folder $stage_deck]] $stage_folder]
set stage_sum [printed $log stage_sum_ns]
set start [dict get $figures ro_start_ns]
if {$stage_sum eq "" || $stage_sum <= 0} {
    check "start-up against stage delays" 0 "no stage sum, see [file join $stage_folder run.log]"
} else {
    set ratio [expr {$start / $stage_sum}]
    check "start-up against stage delays" [expr {$ratio > 0.7 && $ratio < 1.4}] \
        [format "bench %.3f ns, stage sum %.3f ns" $start $stage_sum]
    puts [format "     bench %.3f ns, stage sum %.3f ns, ratio %.2f" $start $stage_sum $ratio]
}

# stop against a finer phase sweep with another measure
# The bench stops the ring at twelve phases spread over one period. Here each of 24 phases is a
# run of its own, on the same extracted cell, timed from EN's fall to Y's last crossing of 0.9 VDD
# by ngspice's own measure. The bench's twelve phases are the even ones here, so its worst must
# equal the worst of those within two time steps, and lie within 10 % of the worst of all 24.
set period [expr {([dict get $figures t_last] - [dict get $figures t_first]) / 10.0}]
set anchor [dict get $figures t_anchor]
set cells [file join $run_folder cells.spice]
set decks {}
for {set k 0} {$k < 24} {incr k} {
    set fall [expr {$anchor + $k * $period / 24.0}]
    lappend decks [file join $work stop $k] [string map [list @HEADER@ $header @CELLS@ $cells \
        @FALL@ $fall @END@ [expr {$fall + 3e-9}]] \
{* grrng_ro_x1 stopped at one phase, generated by tests/test_ro_bench.tcl
@HEADER@
.include @CELLS@
xdut EN Y VDD VSS grrng_ro_x1
vsupply VDD 0 {vdd}
vground VSS 0 0
cload Y 0 50f
venable EN 0 pwl(0 0 2n 0 2.02n {vdd} @FALL@ {vdd} {@FALL@ + 20p} 0)
.tran 2p @END@
.control
set num_threads=1
run
let settled = 0.9 * v(VDD)[0]
let half = v(VDD)[0] / 2
meas tran en_fall when v(EN)=$&half fall=1
meas tran y_low_after min v(Y) from=$&en_fall to=@END@
let y_end = v(Y)[length(v(Y)) - 1]
meas tran y_last when v(Y)=$&settled cross=last
let y_low_share = y_low_after / v(VDD)[0]
let y_end_share = y_end / v(VDD)[0]
let y_last_ns = (y_last - en_fall) * 1e9
print y_low_share y_end_share y_last_ns
.endc
.end
}]
}
set stops {}
set unread {}
foreach {folder log} [run_logs $decks] {
    set low [printed $log y_low_share]
    set end [printed $log y_end_share]
    set last [printed $log y_last_ns]
    if {$low eq "" || $end eq "" || $last eq ""} {
        lappend unread [file join $folder run.log]
        continue
    }
    if {$end < 0.9} {
        lappend unread "[file join $folder run.log] (Y ends below 0.9 VDD)"
        continue
    }
    lappend stops [expr {$low >= 0.9 || $last < 0 ? 0.0 : $last}]
}
check "24 phase runs give a stop time" [expr {![llength $unread]}] "unread: $unread"
if {![llength $unread]} {
    set even_worst 0.0
    set all_worst 0.0
    for {set k 0} {$k < [llength $stops]} {incr k} {
        set stop [lindex $stops $k]
        set all_worst [expr {max($all_worst, $stop)}]
        if {$k % 2 == 0} {
            set even_worst [expr {max($even_worst, $stop)}]
        }
    }
    set bench_stop [dict get $figures ro_stop_ns]
    check "stop equals the worst of the same twelve phases" [expr {abs($bench_stop - $even_worst) <= 0.004}] \
        [format "bench %.3f ns, same phases %.3f ns" $bench_stop $even_worst]
    check "stop within 10 % of the worst of 24 phases" [expr {$bench_stop >= 0.9 * $all_worst && $bench_stop <= $all_worst + 0.004}] \
        [format "bench %.3f ns, 24 phases %.3f ns" $bench_stop $all_worst]
    puts [format "     bench %.3f ns, same phases %.3f ns, 24 phases %.3f ns" $bench_stop $even_worst $all_worst]
    puts "     phases: [join [lmap stop $stops {format %.3f $stop}] { }]"
}

# the bench's own text on stand-in cells
# A cell whose Y runs on after EN falls must give a stop time near the 3 ns window, and one whose
# Y never moves must leave no start-up figure and a negative stop figure.
set body [join [lrange [split [read_text $bench] "\n"] 1 end] "\n"]
set stand_ins {
    runs_on {
.subckt grrng_ro_x1 EN Y VDD VSS
vfree Y VSS pulse(0 {vdd} 0.1n 20p 20p 0.4n 0.84n)
.ends
    }
    stuck_high {
.subckt grrng_ro_x1 EN Y VDD VSS
rhigh Y VDD 1k
.ends
    }
}
set decks {}
foreach {name cell} $stand_ins {
    lappend decks [file join $work stand_in $name] [string cat \
        "* ro bench on a stand-in cell, generated by tests/test_ro_bench.tcl\n" \
        $header "\n" $cell "\n" $body "\n.end\n"]
}
set logs [run_logs $decks]
set runs_on [printed [dict get $logs [file join $work stand_in runs_on]] ro_stop_ns]
check "a ring that runs on fails the stop rows" [expr {$runs_on ne "" && $runs_on > 2.5}] "ro_stop_ns = '$runs_on'"
set stuck_log [dict get $logs [file join $work stand_in stuck_high]]
set stuck_start [printed $stuck_log ro_start_ns]
set stuck_stop [printed $stuck_log ro_stop_ns]
check "a stuck Y gives no start-up figure" [expr {$stuck_start eq ""}] "ro_start_ns = '$stuck_start'"
check "a stuck Y gives no usable stop figure" [expr {$stuck_stop eq "" || $stuck_stop < 0}] "ro_stop_ns = '$stuck_stop'"

finish
