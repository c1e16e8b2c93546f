#!/usr/bin/env tclsh
# Tests the power-up bench, the read deck and the held-read deck of grpuf_sram_x1 at typ_1p20V_25C.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root tools ngspice.tcl]
source [file join $root benches grpuf_power.tcl]
set script [file join $root benches grpuf_power.tcl]
set read_deck [file join $root benches grpuf_read.sp]
set held_deck [file join $root benches grpuf_held.sp]
set read_bench read
set corner typ_1p20V_25C
set work [file join $root build tests puf_power]
file delete -force $work
file mkdir $work
cd $root

# netlist and header
set netlist [extracted_netlist grpuf_sram_x1]
set holder [extracted_netlist sg13g2_sighold]
set cell_text [read_text $netlist]
set header [typical_header [file join $work header.spice]]

# Runs the power-up bench on a netlist file and returns {exit-code output}.
proc powerup {name netlist {header ""}} {
    global script work
    if {$header eq ""} {
        set header $::header
    }
    return [run env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $work $name] \
        SIGNOFF_CORNER=$::corner SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 [info nameofexecutable] $script]
}

# Netlist edits by connection, as device names differ between the schematic and the layout.
# Changes, on each MOS whose gate is gate and whose drain or source is in nets, either the gate
# (role gate) or a drain or source equal to from (role rail) to to, on at most limit devices.
# Returns {text count}.
proc rewire {text gate nets role from to {limit 1000}} {
    set count 0
    set lines {}
    foreach line [split [regsub -all {\n[ \t]*\+} $text " "] "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {$count < $limit && [regexp -nocase {^[mx]} [lindex $tokens 0]] && [llength $tokens] > 5
                && [string equal -nocase [lindex $tokens 2] $gate]
                && ([lsearch -exact -nocase $nets [lindex $tokens 1]] >= 0
                    || [lsearch -exact -nocase $nets [lindex $tokens 3]] >= 0)} {
            foreach position [expr {$role eq "gate" ? {2} : {1 3}}] {
                if {[string equal -nocase [lindex $tokens $position] $from]} {
                    lset tokens $position $to
                    incr count
                }
            }
            set line [join $tokens " "]
        }
        lappend lines $line
    }
    return [list [join $lines "\n"] $count]
}

proc before_ends {text lines} {
    return [regsub -nocase -line {^\.ends\y.*$} $text "[join $lines "\n"]\n&"]
}

# search for the inverter that drives a
set drawn {* stand-in
.subckt grpuf_sram_x1 RE Z VDD VSS
XN0 a b VSS VSS sg13_lv_nmos w=310.00n l=130.00n ng=1
XN1 VSS b a VSS sg13_lv_nmos w=0.31u l=0.13u
XP0 a b VDD VDD sg13_lv_pmos w=680.00n l=130.00n
+ ng=1
XP1 a b VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XN2 b a VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XP2 b a VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XN8 dummy_n b VSS VSS sg13_lv_nmos w=0.31u l=0.13u
.ends
}
set ok [expr {![catch {imbalanced_netlist $drawn} result]}]
check "finds four devices, one with a as its source and one with a continued line" \
    [expr {$ok && [lsort [lindex $result 1]] eq {XN0 XN1 XP0 XP1}}] $result
if {$ok} {
    set moved_text [lindex $result 0]
    set source_line "vimbalance b_imbalanced b {puf_imbalance}\n.ends"
    check "moves only their gates, and feeds the new net from b" \
        [expr {[regexp -all -line {^X[NP][01] \S+ b_imbalanced } $moved_text] == 4
            && [regexp -line {^XN8 dummy_n b } $moved_text] && [regexp -line {^XN2 b a } $moved_text]
            && [string first $source_line $moved_text] >= 0}] $moved_text
}
foreach {name ok text} [list \
    "total width 0.8 % over" 1 [string map {"w=310.00n" "w=314.96n"} $drawn] \
    "total width 1.2 % over" 0 [string map {"w=310.00n" "w=317.44n"} $drawn] \
    "total width 1.2 % under, p type" 0 [string map {"w=680.00n" "w=663.68n"} $drawn] \
    "one finger written as m=2" 1 [string map {"w=310.00n l=130.00n ng=1" "w=310.00n l=130.00n m=2"
        "XN1 VSS b a VSS sg13_lv_nmos w=0.31u l=0.13u\n" ""} $drawn] \
    "a third n finger" 0 [string map {"XN2 " "XN9 a b VSS VSS sg13_lv_nmos w=0.31u l=0.13u\nXN2 "} $drawn] \
    "a missing p finger" 0 [string map {"XP1 a b VDD VDD sg13_lv_pmos w=0.68u l=0.13u\n" ""} $drawn] \
    "a finger of another model" 0 [string map {"XP1 a b VDD VDD sg13_lv_pmos" "XP1 a b VDD VDD sg13_hv_pmos"} $drawn] \
    "no .subckt" 0 [string map {".subckt grpuf_sram_x1 RE Z VDD VSS" ""} $drawn] \
    "no .ends" 0 [string map {".ends" ""} $drawn] \
    "ports in another order" 0 [string map {"RE Z VDD VSS" "RE Z VSS VDD"} $drawn] \
    "two subcircuits" 0 "$drawn\n$drawn" \
    "a bare word after the parameters" 0 [string map {"w=0.68u l=0.13u\nXN2" "w=0.68u l=0.13u junk\nXN2"} $drawn] \
    "a device without width" 0 [string map {"w=0.31u l=0.13u\nXP0" "l=0.13u\nXP0"} $drawn] \
    "a width that is no number" 0 [string map {"w=0.31u l=0.13u\nXP0" "w=abc l=0.13u\nXP0"} $drawn] \
    "a net already named b_imbalanced" 0 [string map {"XN8 dummy_n" "XN8 b_imbalanced"} $drawn]] {
    set found [expr {![catch {imbalanced_netlist $text} message]}]
    check "[expr {$ok ? "accepts" : "refuses"}] $name" [expr {$found == $ok}] $message
}

# favoured reads and the settle floor
# A positive source raises the input of the inverter that drives a, so a resolves low and Z,
# which is the inverse of a, reads high. A negative source gives Z low.
foreach {name runs settle count} {
    "both favoured, plus later" {plus {12.5 1.0} minus {3.0 0.0}} 12.5 2
    "both favoured, minus later" {plus {3.0 1.0} minus {12.5 0.0}} 12.5 2
    "both before 90 %, floored" {plus {-524.0 1.0} minus {-521.0 0.0}} 0.0 2
    "Z inverted in both" {plus {-5.0 0.0} minus {-5.0 1.0}} 0.0 0
    "only plus favoured" {plus {0.0 1.0} minus {0.0 1.0}} 0.0 1
    "only minus favoured" {plus {0.0 0.0} minus {0.0 0.0}} 0.0 1
    "Z at 0.9 and 0.1 of VDD" {plus {0.0 0.9} minus {0.0 0.1}} 0.0 2
    "Z just inside mid-rail" {plus {0.0 0.8999} minus {0.0 0.1001}} 0.0 0} {
    set figures [powerup_figures $runs]
    check "$name: settle $settle ns, $count favoured" [expr {$figures eq [list $settle $count]}] "got $figures"
}
check "no runs fails" [catch {powerup_figures {}}] ""

# bench on the cell
lassign [powerup cell $netlist] code output
set settle [printed $output puf_powerup_settle_ns]
set count [printed $output puf_powerup_favoured]
set raws [lmap sign {plus minus} {printed $output ${sign}_settle_raw_ns}]
set shares [lmap sign {plus minus} {printed $output ${sign}_z_share}]
check "bench runs on the cell" [expr {$code == 0 && $settle ne "" && $count ne "" && "" ni $raws && "" ni $shares}] $output
if {$code == 0 && "" ni $raws && "" ni $shares} {
    lassign $shares plus_z minus_z
    check "plus reads Z high and minus reads Z low" [expr {$plus_z >= 0.9 && $minus_z <= 0.1 && $count == 2}] \
        "Z at $plus_z and $minus_z of VDD, $count favoured"
    set floored [expr {max(0.0, [tcl::mathfunc::max {*}$raws])}]
    check "settle figure is the later run, floored at 0" [expr {abs($settle - $floored) < 0.0015}] \
        "figure $settle, runs $raws"
    puts "     Z at $plus_z (plus) and $minus_z (minus) of VDD; settled at $raws ns from VDD at 90 %"
}

# hand reading of the plus run
# The waveform is read at every 5 ns, between samples by straight lines. The bit counts as settled
# at the first of those times after which both nodes stay within 10 % of VDD of their last rails,
# and the bench's time must lie within the 5 ns before it. At tt the readings were, in volts:
#   netlist     time     VDD    a       b       Z
#   schematic   375 ns   0.450  0.0725  0.3938  0.0123   b below 0.9 VDD (0.405 V)
#   schematic   380 ns   0.456  0.0002  0.4559  0.0125   settled
#   extracted   395 ns   0.474  0.1319  0.3602  0.0191   b below 0.9 VDD (0.427 V)
#   extracted   400 ns   0.480  0.0007  0.4796  0.0192   settled
#   both        900 ns   1.080  0.0000  1.0800           VDD at 90 %
#   both       1200 ns   1.200  0.0000  1.2000  1.2000   Z read high
# So the bit settled 520 to 525 ns (schematic) and 500 to 505 ns (extracted) before VDD reached
# 90 %, where the bench gave -524.36 ns and -501.86 ns.
set wave [file join $work cell plus wave.txt]
set samples {}
if {[file exists $wave]} {
    foreach line [lrange [split [string trim [read_text $wave]] "\n"] 1 end] {
        lappend samples [lmap value [regexp -all -inline {\S+} $line] {expr {double($value)}}]
    }
}
proc at {samples ns} {
    set time [expr {$ns * 1e-9}]
    set previous [lindex $samples 0]
    foreach sample $samples {
        if {[lindex $sample 0] >= $time} {
            set span [expr {[lindex $sample 0] - [lindex $previous 0]}]
            set share [expr {$span > 0 ? ($time - [lindex $previous 0]) / $span : 0.0}]
            return [lmap old $previous new $sample {expr {$old + ($new - $old) * $share}}]
        }
        set previous $sample
    }
    return $previous
}
if {[llength $samples] < 100 || [llength [lindex $samples 0]] != 5} {
    check "plus run wrote its waveform" 0 "[llength $samples] samples in $wave"
} else {
    lassign [lindex $samples end] -> vdd_end a_end b_end
    set a_high [expr {$a_end > $b_end}]
    set outside_ns -5
    for {set ns 0} {$ns <= 1200} {incr ns 5} {
        lassign [at $samples $ns] -> vdd a b
        set high [expr {$a_high ? $a : $b}]
        set low [expr {$a_high ? $b : $a}]
        if {$high < 0.9 * $vdd || $low > 0.1 * $vdd} {
            set outside_ns $ns
        }
    }
    foreach ns [list $outside_ns [expr {$outside_ns + 5}] 900 1200] {
        lassign [at $samples $ns] -> vdd a b z
        puts [format "     %5d ns  VDD %.3f  a %.4f  b %.4f  Z %.4f" $ns $vdd $a $b $z]
    }
    set bench_ns [expr {[lindex $raws 0] + 900}]
    check "bench's settle time within the hand reading" \
        [expr {$bench_ns >= $outside_ns - 0.5 && $bench_ns <= $outside_ns + 5.5}] \
        "bench $bench_ns ns from the start, reading between $outside_ns and [expr {$outside_ns + 5}] ns"
}

# a read of the wrong node
lassign [rewire $cell_text a {read_n read_p} gate a b] wrong_text moved
set wrong [file join $work wrong_node.spice]
write_text $wrong $wrong_text
lassign [powerup wrong_node $wrong] code output
set count [printed $output puf_powerup_favoured]
check "reader's four data fingers moved to b" [expr {$moved == 4}] "$moved moved"
check "a read of b loses the favoured count" [expr {$code == 0 && $count ne "" && $count < 2}] $output

# inputs that must fail
lassign [rewire $cell_text b a gate b b_elsewhere 1] lost moved
set lost_finger [file join $work lost_finger.spice]
write_text $lost_finger $lost
lassign [powerup lost_finger $lost_finger] code output
check "a finger off b fails" [expr {$code != 0 && [printed $output puf_powerup_favoured] eq ""}] $output
lassign [powerup missing [file join $work no_such.spice]] code output
check "a missing netlist fails" [expr {$code != 0 && [printed $output puf_powerup_favoured] eq ""}] $output
set broken [file join $work broken_header.spice]
write_text $broken [string map {cornerMOSlv.lib cornerMOSlv_gone.lib} [read_text $header]]
lassign [powerup broken_header $netlist $broken] code output
check "a header without models fails" [expr {$code != 0 && [printed $output puf_powerup_favoured] eq ""}] $output
lassign [powerup missing_header $netlist [file join $work no_header.spice]] code output
check "a missing header fails" [expr {$code != 0 && [printed $output puf_powerup_favoured] eq ""}] $output

# settle on stand-in cells
# The drawn inverter is kept for the search, and ideal sources set a, b and Z. In the late ones a
# reaches VDD at 960 ns plus 1 us for each volt of imbalance, so one sign settles at 990 ns and the
# other at 930 ns, 90 ns and 30 ns after VDD reaches 90 %. The others hold one node just inside or
# just outside its band of 10 % of VDD, which never settles (300 ns) or settles from the start.
set stand_in {* stand-in, written by tests/test_puf_power.tcl
.subckt grpuf_sram_x1 RE Z VDD VSS
xn0 a b VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xn1 a b VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xp0 a b VDD VDD sg13_lv_pmos w=0.68u l=0.13u
xp1 a b VDD VDD sg13_lv_pmos w=0.68u l=0.13u
ba a VSS v=@A@
bb b VSS v=@B@
ez Z VSS VDD VSS 1
.ends
}
set late {v(VDD) * (time > 960n + @SIGN@1u * (v(b_imbalanced) - v(b)) ? 1 : 0.5)}
foreach {name a b plus minus figure} [list \
    late_plus [string map {@SIGN@ +} $late] 0 90 30 90 \
    late_minus [string map {@SIGN@ -} $late] 0 30 90 90 \
    high_outside {0.89 * v(VDD)} 0 300 300 300 \
    high_inside {0.91 * v(VDD)} 0 -900 -900 0 \
    low_outside v(VDD) {0.11 * v(VDD)} 300 300 300 \
    low_inside v(VDD) {0.09 * v(VDD)} -900 -900 0] {
    set path [file join $work $name.spice]
    write_text $path [string map [list @A@ $a @B@ $b] $stand_in]
    lassign [powerup $name $path] code output
    set got [list [printed $output plus_settle_raw_ns] [printed $output minus_settle_raw_ns] \
        [printed $output puf_powerup_settle_ns] [printed $output puf_powerup_favoured]]
    set near [expr {$code == 0 && "" ni $got}]
    foreach value [lrange $got 0 2] wanted [list $plus $minus $figure] {
        set near [expr {$near && abs($value - $wanted) <= 1.0}]
    }
    check "$name settles at $plus and $minus ns, figure $figure" [expr {$near && [lindex $got 3] == 1}] \
        "plus, minus, figure, favoured: $got\n$output"
}

# read deck
# Each stand-in adds to the cell a fault that makes one case the worst, so that every worst is
# seen picked first and last. A diode and 1 Gohm in series pass about 1 nA in one direction.
set bodies {}
foreach {deck path} [list read $read_deck held $held_deck] {
    dict set bodies $deck [join [lrange [split [read_text $path] "\n"] 1 end] "\n"]
}
proc read_job {name text {deck read}} {
    global work header bodies
    set body [dict get $bodies $deck]
    set cells [file join $work ${deck}_$name.spice]
    write_text $cells $text\n
    return [list [file join $work $deck $name] [string cat \
        "* grpuf_sram_x1 $deck deck, $name, written by tests/test_puf_power.tcl\n" \
        ".include $header\n.include $cells\n.model standin_diode d\n" $body "\n.end\n"]]
}
set jobs {}
lassign [rewire $cell_text a read_n rail VSS slow_n] text moved
lappend jobs {*}[read_job slow_fall [before_ends $text {"rslow slow_n VSS 20k"}]]
set slowed $moved
lassign [rewire $cell_text a read_p rail VDD slow_p] text moved
lappend jobs {*}[read_job slow_rise [before_ends $text {"rslow VDD slow_p 20k"}]]
incr slowed $moved
check "two data fingers on each rail of the reader" [expr {$slowed == 4}] "$slowed rewired"
foreach {name from to} {leak_first a Z leak_last Z a idle_first a RE idle_last b re_b} {
    lappend jobs {*}[read_job $name [before_ends $cell_text \
        [list "dfault $from fault_mid standin_diode" "rfault fault_mid $to 1g"]]]
}
lappend jobs {*}[read_job wrong_node $wrong_text]
lappend jobs {*}[read_job lost_state [before_ends $cell_text {"rlost a VSS 1k"}]]
lappend jobs {*}[read_job no_cell "* no cell"]
# Runs the jobs and returns each run's {status log} by its folder's name.
proc deck_logs {jobs} {
    set statuses [run_decks $jobs 3]
    set logs {}
    foreach {folder text} $jobs {
        set log [file join $folder run.log]
        dict set logs [file tail $folder] [list [dict get $statuses $folder] \
            [expr {[file exists $log] ? [read_text $log] : ""}]]
    }
    return $logs
}

# Returns a deck's figures whose names match the pattern as a dict, or "" when the run failed.
proc deck_figures {entry pattern} {
    lassign $entry status text
    if {$status != 0 || [regexp -nocase -line {^.*(error|failed).*$} $text]} {
        return ""
    }
    set values {}
    foreach {-> name value} [regexp -all -inline -line "^($pattern) = (\\S+)\\s*\$" $text] {
        if {![string is double -strict $value]} {
            return ""
        }
        dict set values $name $value
    }
    return $values
}

set logs [deck_logs $jobs]
proc read_figures {entry} {
    return [deck_figures $entry {(?:puf_|read_ns|z_leak|idd_idle)\w*}]
}

# The figure must be the largest case, and the largest case must be the one named.
proc picks {values figure prefix largest} {
    set cases [dict filter $values key $prefix*]
    if {![dict exists $values $figure] || [dict size $cases] < 2} {
        return 0
    }
    set worst [tcl::mathfunc::max {*}[dict values $cases]]
    set value [dict get $values $figure]
    return [expr {abs($value - $worst) <= 1e-5 * abs($worst)
        && [dict get $cases $largest] == $worst && $value > 0}]
}

set detail ""
set sim_out [file join $work sim]
lassign [run signoff sim [file join $root signoff grlib.toml] $read_bench --corner $corner --out $sim_out] code output
set figures {}
if {[regexp -line "^$read_bench $corner: (.*)$" $output -> listing]} {
    foreach pair [split $listing ","] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
}
if {![dict exists $figures puf_read_ns]} {
    set figures ""
    set detail [string range $output end-600 end]
}
check "read deck runs on the cell (signoff sim)" [expr {$figures ne "" && [dict exists $figures puf_idd_idle_na]}] $detail
if {$figures ne ""} {
    foreach {figure prefix} {puf_read_ns read_ns_ puf_z_leak_na z_leak_na_ puf_idd_idle_na idd_idle_na_} {
        set cases [dict filter $figures key $prefix*]
        set largest [lindex [lsort -real -decreasing -stride 2 -index 1 $cases] 0]
        check "$figure is its largest case" [picks $figures $figure $prefix $largest] $figures
    }
    puts "     [join [lmap {key value} $figures {string cat $key " " $value}] {, }]"
}
foreach {name figure prefix largest} {
    slow_fall puf_read_ns read_ns_ read_ns_a1
    slow_rise puf_read_ns read_ns_ read_ns_a0
    leak_first puf_z_leak_na z_leak_na_ z_leak_na_a1_z0
    leak_last puf_z_leak_na z_leak_na_ z_leak_na_a0_z1
    idle_first puf_idd_idle_na idd_idle_na_ idd_idle_na_a1_re0
    idle_last puf_idd_idle_na idd_idle_na_ idd_idle_na_a0_re1} {
    set values [read_figures [dict get $logs $name]]
    check "$name: $figure picks $largest" [expr {$values ne "" && [picks $values $figure $prefix $largest]}] \
        "[dict filter $values key $prefix*] [dict filter $values key $figure]"
}
foreach {name what} {wrong_node "a read of b" lost_state "a pair that cannot hold a = VDD" no_cell "no cell"} {
    lassign [dict get $logs $name] status text
    check "read deck fails on $what" [expr {[read_figures [dict get $logs $name]] eq ""}] \
        "status $status, [string range $text end-300 end]"
}

# held-read deck
# The holder is the kit's, as signoff extract writes it. 200 kohm in one data device's rail
# leaves that side weaker than the holder, so each stored state is seen as the lowest once, first
# and last in the deck's loop.
set holder_text [read_text $holder]
set jobs {}
lassign [rewire $cell_text a read_n rail VSS slow_n] text moved
lappend jobs {*}[read_job weak_fall "$holder_text\n[before_ends $text {"rslow slow_n VSS 200k"}]" held]
lassign [rewire $cell_text a read_p rail VDD slow_p] text moved
lappend jobs {*}[read_job weak_rise "$holder_text\n[before_ends $text {"rslow VDD slow_p 200k"}]" held]
lappend jobs {*}[read_job cell "$holder_text\n$cell_text" held]
lappend jobs {*}[read_job lost_state "$holder_text\n[before_ends $cell_text {"rlost a VSS 1k"}]" held]
lappend jobs {*}[read_job no_holder $cell_text held]
lappend jobs {*}[read_job garbled_holder "[string map {".ends" ""} $holder_text]\n$cell_text" held]
set held_logs [deck_logs $jobs]
proc held_figures {entry} {
    return [deck_figures $entry {(?:puf_held|held_swing)\w*}]
}

set values [held_figures [dict get $held_logs cell]]
check "held deck reads both states of the cell to their rails at tt" [expr {$values ne ""
    && [dict exists $values puf_held_swing_frac] && [dict get $values puf_held_swing_frac] >= 0.99}] $values
foreach {name lowest} {weak_fall held_swing_a1 weak_rise held_swing_a0} {
    set values [held_figures [dict get $held_logs $name]]
    set ok [expr {$values ne "" && [dict exists $values puf_held_swing_frac] && [dict exists $values $lowest]}]
    if {$ok} {
        set cases [dict values [dict filter $values key held_swing_*]]
        set figure [dict get $values puf_held_swing_frac]
        set ok [expr {[llength $cases] == 2 && $figure < 0.5 && abs($figure - [dict get $values $lowest]) <= 1e-5
            && abs($figure - [tcl::mathfunc::min {*}$cases]) <= 1e-5}]
    }
    check "$name: puf_held_swing_frac picks $lowest, below half the swing" $ok $values
}
foreach {name what} {lost_state "a pair that cannot hold a = VDD" no_holder "no holder"
        garbled_holder "a holder without .ends"} {
    lassign [dict get $held_logs $name] status text
    check "held deck fails on $what" [expr {[held_figures [dict get $held_logs $name]] eq ""}] \
        "status $status, [string range $text end-300 end]"
}

# Both decks' stored-state check, just either side of its 0.1 of VDD
# Ideal sources set a and b from the deck's stored parameter, and Z starts at a's level and
# turns to its inverse when RE rises.
set boundary {* stand-in, written by tests/test_puf_power.tcl
.subckt grpuf_sram_x1 RE Z VDD VSS
ba a VSS v = v(VDD) * (stored * @HIGH@ + (1 - stored) * @LOW@)
bb b VSS v = v(VDD) * (1 - stored)
bz Z VSS v = v(RE) > 0.5 * v(VDD) ? v(VDD) - v(a) : v(a)
.ends
}
set cases {high_inside 0.91 0 1 high_outside 0.89 0 0 low_inside 1 0.09 1 low_outside 1 0.11 0}
foreach deck {read held} {
    set jobs {}
    foreach {name high low ok} $cases {
        set text [string map [list @HIGH@ $high @LOW@ $low] $boundary]
        lappend jobs {*}[read_job $name [expr {$deck eq "held" ? "$holder_text\n$text" : $text}] $deck]
    }
    dict set boundary_logs $deck [deck_logs $jobs]
}
foreach {name high low ok} $cases {
    foreach deck {read held} {
        set entry [dict get $boundary_logs $deck $name]
        set values [expr {$deck eq "read" ? [read_figures $entry] : [held_figures $entry]}]
        set figured [expr {$values ne "" && [dict size $values] > 0}]
        check "$deck deck [expr {$ok ? "passes" : "fails"}] with a at $high of VDD stored high and $low stored low" \
            [expr {$figured == $ok}] "[lindex $entry 0]: [string range [lindex $entry 1] end-300 end]"
    }
}

finish
