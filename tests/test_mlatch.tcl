#!/usr/bin/env tclsh
# Tests the grrng_mlatch_x1 benches: their judges on made-up results, the probe copy, and the
# computed share of ones against noisy releases on the extracted cell.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
foreach script {grrng_trim grrng_release grrng_share} {
    source [file join $root benches $script.tcl]
}
source [file join $root study grrng_trim_study.tcl]
set cases [file join $root tests cases mlatch]
set work [file join $root build tests mlatch]
file delete -force $work
file mkdir $work

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# trim codes
check "code 0 is all low" [expr {[code_bits 0] eq [lrepeat 10 0]}] [code_bits 0]
check "code 1023 is all high" [expr {[code_bits 1023] eq [lrepeat 10 1]}] [code_bits 1023]
check "code 5 sets bits 0 and 2" [expr {[code_bits 5] eq {1 0 1 0 0 0 0 0 0 0}}] [code_bits 5]
check "code 1024 fails" [fails {code_bits 1024}]
check "code -1 fails" [fails {code_bits -1}]
check "a garbled code fails" [fails {code_bits 5x}]

# bisection judge
set good [dict create x_low_end -1.19 x_high_end 1.19 x_offset_mv 0.25]
check "a bracket with a sign change gives its offset" [expr {[bisected_offset $good x] == 0.25}]
check "a bracket low at both ends fails" [fails {bisected_offset [dict replace $good x_high_end -0.01] x}]
check "a bracket high at both ends fails" [fails {bisected_offset [dict replace $good x_low_end 0.01] x}]
check "a bisection with no offset fails" [fails {bisected_offset [dict remove $good x_offset_mv] x}]
check "a garbled bracket end fails" [fails {bisected_offset [dict replace $good x_low_end -1.1.9] x}]
check "an unknown bisection option fails" [fails {bisection_lines x 1.2 "5p 1.2n" -bracket 0.1}]

# trim figures
set offsets [dict create 0 -69.2 512 0.3 513 0.36 1023 105.1]
set figures [trim_figures $offsets]
check "the step is the rise from 512 to 513" [expr {[dict get $figures mlatch_step_mid_mv] == 0.06}] $figures
check "a fall from 512 to 513 stays negative" \
    [expr {[dict get [trim_figures [dict replace $offsets 513 0.2]] mlatch_step_mid_mv] < 0}]
check "a missing end code fails" [fails {trim_figures [dict remove $offsets 1023]}]

# best code, unequal shares in both orders
check "the share nearer one half wins, lower code first" [expr {[best_code {504 0.45 505 0.62}] == 504}]
check "the share nearer one half wins, upper code first" [expr {[best_code {504 0.62 505 0.45}] == 505}]
check "shares equally near keep the lower code" [expr {[best_code {504 0.75 505 0.25}] == 504}]
check "no share fails" [fails {best_code {}}]
check "a garbled share fails" [fails {best_code {504 x 505 0.5}}]
check "a share just past 1 fails" [fails {best_code {504 1.0001 505 0.5}}]
check "a share just under 0 fails" [fails {best_code {504 -0.0001 505 0.5}}]

# normal distribution and noise sigma, against tabled values and a hand calculation
set near 1
foreach {x expected} {0 0.5 1 0.841345 -1 0.158655 -1.96 0.024998 3 0.998650 -5 2.8665e-7} {
    if {abs([normal_cdf $x] - $expected) > 2e-7 + 1e-6 * $expected} {
        set near 0
    }
}
check "the normal distribution at 0, 1, -1, -1.96, 3 and -5" $near
check "a garbled argument of the distribution fails" [fails {normal_cdf 1x}]
# sqrt(2 * 1.380649e-23 * 298.15 / 40e-15) = 0.45367 mV
check "40 fF on both nodes at 25 C gives 0.4537 mV" [expr {abs([noise_sigma_mv 4e-14 4e-14 25] - 0.45367) < 1e-5}] \
    [noise_sigma_mv 4e-14 4e-14 25]
check "the sigma follows the temperature" \
    [expr {abs([noise_sigma_mv 4e-14 4e-14 125] / [noise_sigma_mv 4e-14 4e-14 25] - sqrt(398.15 / 298.15)) < 1e-9}]
check "a zero capacitance gives no sigma" [fails {noise_sigma_mv 0 4e-14 25}]
check "a negative capacitance gives no sigma" [fails {noise_sigma_mv 4e-14 -4e-14 25}]
check "a garbled temperature gives no sigma" [fails {noise_sigma_mv 4e-14 4e-14 2x5}]

# sign: Q = 1 when a ends below b, so an offset above zero gives more ones
check "an offset of one sigma gives Phi(1) ones" [expr {abs([share_of_ones 0.5 0.5] - 0.841345) < 1e-6}]
check "an offset of minus one sigma gives Phi(-1) ones" [expr {abs([share_of_ones -0.5 0.5] - 0.158655) < 1e-6}]
check "a zero sigma fails" [fails {share_of_ones 0.5 0}]

# chain of decisions
lassign [chain_share 0.2 0.2 0.45] share correlation
check "equal offsets after a 0 and a 1 give the share of one release and no correlation" \
    [expr {abs($share - [share_of_ones 0.2 0.45]) < 1e-12 && abs($correlation) < 1e-12}] "$share $correlation"
lassign [chain_share 0 0.5 0.5] share correlation
check "0 after a 0 and one sigma after a 1 give 0.5 / (0.5 + 0.1587) ones and a correlation of 0.3413" \
    [expr {abs($share - 0.759123) < 1e-6 && abs($correlation - 0.341345) < 1e-6}] "$share $correlation"
lassign [chain_share 0.5 0 0.5] share correlation
check "the same offsets the other way round give 0.8413 / (0.8413 + 0.5) ones and a correlation of -0.3413" \
    [expr {abs($share - 0.627240) < 1e-6 && abs($correlation + 0.341345) < 1e-6}] "$share $correlation"
check "a latch held at its first decision fails" [fails {chain_share -20 20 0.45}]

# share figures
# Nodes of 40 fF at 25 C give sigma = 0.453674 mV. At code 505 the offset is 0 after a 0 and one
# sigma after a 1, so the chain turns to 1 with 0.5 and back with 0.158655, and holds
# 0.5 / 0.658655 = 0.7591 ones with a correlation of 0.3413. At code 504, -2 and -1 sigma give
# 0.02275 / 0.864095 = 0.0263.
set results [dict create end_0 1.2 end_1023 -1.2 boundary 505 capacitance_a 4e-14 capacitance_b 4e-14]
foreach name {upper_after_zero upper_after_one lower_after_zero lower_after_one} offset {0 0.453674 -0.907348 -0.453674} {
    dict set results ${name}_low_end -1.19
    dict set results ${name}_high_end 1.19
    dict set results ${name}_offset_mv $offset
}
set figures [share_figures $results 25]
check "share figures from the offsets and the node noise, the upper code nearer" \
    [expr {[dict get $figures mlatch_best_code] == 505 && [dict get $figures mlatch_share] == 0.7591 \
    && [dict get $figures mlatch_correlation] == 0.3413 && [dict get $figures mlatch_share_lower] == 0.0263 \
    && [dict get $figures mlatch_sigma_mv] == 0.4537}] $figures
set figures [share_figures [dict replace $results lower_after_zero_offset_mv 0.1 lower_after_one_offset_mv 0.1] 25]
check "share figures keep the lower code when it is nearer" \
    [expr {[dict get $figures mlatch_best_code] == 504 && [dict get $figures mlatch_share] == 0.5872 \
    && [dict get $figures mlatch_correlation] == 0}] $figures
check "a bracket after a 1 with no sign change fails" [fails {share_figures [dict replace $results upper_after_one_low_end 0.01] 25}]
check "a bracket after a 0 with no sign change fails" [fails {share_figures [dict replace $results lower_after_zero_high_end -0.01] 25}]
check "a zero capacitance fails" [fails {share_figures [dict replace $results capacitance_b 0] 25}]
check "a negative capacitance fails" [fails {share_figures [dict replace $results capacitance_a -4e-14] 25}]
check "a missing offset fails" [fails {share_figures [dict remove $results lower_after_zero_offset_mv] 25}]
check "a garbled offset fails" [fails {share_figures [dict replace $results upper_after_one_offset_mv 0.2.1] 25}]
check "a garbled capacitance fails" [fails {share_figures [dict replace $results capacitance_a 4e-14x] 25}]
check "a missing search end fails" [fails {share_figures [dict remove $results end_1023] 25}]
check "code 0 ending low fails" [fails {share_figures [dict replace $results end_0 -0.01] 25}]
check "code 1023 ending high fails" [fails {share_figures [dict replace $results end_1023 0.01] 25}]
check "a boundary code of 0 fails" [fails {share_figures [dict replace $results boundary 0] 25}]
# 3.9 uV is within 0.0125 sigma down to sigma = 0.3125 mV, about 84.3 fF a node at 25 C.
check "nodes of 84 fF leave the offset fine enough" \
    [expr {![fails {share_figures [dict replace $results capacitance_a 8.4e-14 capacitance_b 8.4e-14] 25}]}]
check "nodes of 85 fF leave it too coarse" [fails {share_figures [dict replace $results capacitance_a 8.5e-14 capacitance_b 8.5e-14] 25}]

# release figures
set results [dict create balance_low_end -1.2 balance_high_end 1.2 balance_offset_mv 0.27]
foreach side {plus minus} before {0 1} settle {0 0.38} {
    dict set results ${side}_first_high 0
    dict set results ${side}_second_high 0.001
    dict set results ${side}_before_reset $before
    dict set results ${side}_settle_ns $settle
    dict set results ${side}_restored_a 0.999
    dict set results ${side}_restored_b 0.998
}
set figures [release_figures $results]
check "release figures take the worst side" [expr {[dict get $figures mlatch_settle_ns] == 0.38 \
    && [dict get $figures mlatch_restored_frac] == 0.998}] $figures
check "Q high with a above balance fails" [fails {release_figures [dict replace $results plus_before_reset 1]}]
check "Q low with a below balance fails" [fails {release_figures [dict replace $results minus_before_reset 0]}]
check "a missing settle time fails" [fails {release_figures [dict remove $results minus_settle_ns]}]

# study summaries, unequal steps in both orders
lassign [adjacent_steps {0 0.0 1 0.5 2 0.6 3 1.4}] least greatest falling
check "the least and greatest steps, least last" \
    [expr {[lindex $least 1] == 2 && [lindex $greatest 1] == 3 && $falling == 0}] "$least $greatest"
lassign [adjacent_steps {0 0.0 1 0.9 2 1.0 3 1.4}] least greatest falling
check "the least and greatest steps, greatest first" \
    [expr {[lindex $least 1] == 2 && [lindex $greatest 1] == 1 && $falling == 0}] "$least $greatest"
lassign [adjacent_steps {0 0.0 1 0.5 2 0.49 3 1.0}] least greatest falling
check "a step just under zero counts as falling" [expr {$falling == 1 && [lindex $least 1] == 2}]
lassign [adjacent_steps {0 0.0 1 0.5 5 9.0}] least greatest falling
check "codes with a gap between them give no step" [expr {[lindex $greatest 0] == 0.5}] $greatest
lassign [mean_sigma {1 2 3 4}] mean sigma
check "mean and sample sigma of 1 to 4" [expr {$mean == 2.5 && abs($sigma - 1.2909944) < 1e-6}] "$mean $sigma"
check "a sigma of one value fails" [fails {mean_sigma {3}}]
lassign [run [info nameofexecutable] [file join $root study grrng_trim_study.tcl] \
    [file join $work page.rst] [file join $work no_study] --read-only] code output
check "a read-only study with no runs fails" [expr {$code != 0}] $output
lassign [run [info nameofexecutable] [file join $root study grrng_trim_study.tcl] \
    [file join $work page.rst] [file join $work no_study] --jobs 0] code output
check "a study with no jobs fails" [expr {$code != 0}] $output

# sweep summary on a straight line of 0.125 mV a code, 0 at code 512
proc line_offsets {} {
    set offsets [dict create]
    for {set code 0} {$code < 1024} {incr code} {
        dict set offsets $code [expr {0.125 * ($code - 512)}]
    }
    return $offsets
}
set line [line_offsets]
set summary [sweep_summary $line 1.0]
check "a straight line gives its range, steps and fine field" \
    [expr {[dict get $summary range] == 127.875 && [dict get $summary step] == 0.125 \
    && [dict get $summary field] == 3.875 && [dict get $summary coarse_step] == 4.0 \
    && [dict get $summary falling] == 0}] $summary
set raised [dict replace $line 545 4.13]
check "a code just past four sigmas of code 512 is left out" \
    [expr {[lindex [dict get [sweep_summary $raised 1.032] near_greatest] 0] == 0.125}] \
    [dict get [sweep_summary $raised 1.032] near_greatest]
check "the same code just within four sigmas is taken" \
    [expr {[lindex [dict get [sweep_summary $raised 1.033] near_greatest] 1] == 545}] \
    [dict get [sweep_summary $raised 1.033] near_greatest]
set short [dict replace $line 127 [expr {[dict get $line 127] - 0.5}] 831 [expr {[dict get $line 831] - 0.25}]]
check "the least fine field over coarse step, lower coarse code shortest" \
    [expr {[lindex [dict get [sweep_summary $short 1.0] least_cover] 1] == 96}] [dict get [sweep_summary $short 1.0] least_cover]
set short [dict replace $line 127 [expr {[dict get $line 127] - 0.25}] 831 [expr {[dict get $line 831] - 0.5}]]
check "the least fine field over coarse step, upper coarse code shortest" \
    [expr {[lindex [dict get [sweep_summary $short 1.0] least_cover] 1] == 800}] [dict get [sweep_summary $short 1.0] least_cover]
set fallen [dict replace $line 64 [expr {[dict get $line 32] - 0.01}]]
check "a falling coarse step is counted and has no cover" \
    [expr {[dict get [sweep_summary $fallen 1.0] falling_coarse] == 1 \
    && [lindex [dict get [sweep_summary $fallen 1.0] least_cover] 1] != 32}] [sweep_summary $fallen 1.0]
check "a coarse step just rising is not counted" \
    [expr {[dict get [sweep_summary [dict replace $line 64 [expr {[dict get $line 32] + 0.001}]] 1.0] falling_coarse] == 0}]
check "a falling coarse step at code 512 fails" [fails {sweep_summary [dict replace $line 544 [expr {[dict get $line 512] - 0.01}]] 1.0}]
check "a missing code fails" [fails {sweep_summary [dict remove $line 700] 1.0}]
check "a zero sigma fails" [fails {sweep_summary $line 0}]
check "a garbled sigma fails" [fails {sweep_summary $line 1.0x}]

# the extracted sweep's codes and a summary over them
set subset [extracted_codes]
check "the extracted sweep takes 94 codes" \
    [expr {[llength $subset] == 94 && 0 in $subset && 31 in $subset && 32 in $subset \
    && 543 in $subset && 544 in $subset && 575 in $subset && 577 ni $subset && 1023 in $subset}] $subset
set partial [dict filter $line script {code value} {expr {$code in $subset}}]
set summary [sweep_summary $partial 1.0 $subset]
check "a summary over the subset takes only adjacent codes" \
    [expr {[dict get $summary step] == 0.125 && [dict get $summary field] == 3.875 \
    && [dict get $summary falling] == 0 && [lindex [dict get $summary greatest] 0] == 0.125}] $summary
check "a subset code missing fails" [fails {sweep_summary [dict remove $partial 544] 1.0 $subset}]
check "the subset summarised as the whole sweep fails" [fails {sweep_summary $partial 1.0}]

# fine field of the extracted sweep against the schematic's, unequal in both orders
foreach {lower upper kind code} {-0.5 -0.25 least 64 -0.25 -0.5 least 800 0.5 0.25 greatest 64 0.25 0.5 greatest 800} {
    set moved [dict replace $line 95 [expr {[dict get $line 95] + $lower}] 831 [expr {[dict get $line 831] + $upper}]]
    lassign [field_ratios $line $moved] least greatest
    check "the $kind field ratio at code $code when codes 64 and 800 move by $lower and $upper mV" \
        [expr {[lindex [set $kind] 1] == $code}] "$least $greatest"
}
check "a schematic fine field that does not rise fails" [fails {field_ratios [dict replace $line 31 [dict get $line 0]] $line}]
check "a missing top fine code fails" [fails {field_ratios $line [dict remove $line 1023]}]

# mismatch sigma from the page
set page [read_text [file join $root doc trim_study.rst]]
check "the page gives the mismatch sigma" [expr {[page_sigma $page] == 12.86}] [page_sigma $page]
set table_row "   * - 3.12\n     - 12.86\n"
check "a sigma of 0.01 is read" [expr {[page_sigma [string map [list $table_row "   * - 3.12\n     - 0.01\n"] $page]] == 0.01}]
check "a sigma of 0.00 fails" [fails {page_sigma [string map [list $table_row "   * - 3.12\n     - 0.00\n"] $page]}]
check "a garbled sigma on the page fails" [fails {page_sigma [string map [list $table_row "   * - 3.12\n     - 12.8.6\n"] $page]}]
check "a page with no mismatch run fails" [fails {page_sigma [string map {"Mismatch run\n" "Mismatch\n"} $page]}]

# page sections
set top "Title\n=====\n\nFirst\n-----\n\nOne.\n\n"
set old "Added\n-----\n\nOld.\n\n"
set tail "Last\n----\n\nTwo.\n\n"
check "a new section goes at the end" [expr {[replace_section $top Added "Added\n-----\n\nNew.\n"] eq "${top}Added\n-----\n\nNew.\n"}]
check "a section at the end is replaced" [expr {[replace_section "$top$old" Added "X\n"] eq "${top}X\n"}]
check "a section in the middle is replaced and the next one kept" \
    [expr {[replace_section "$top$old$tail" Added "X\n\n"] eq "${top}X\n\n$tail"}]
check "a section is read up to the next heading" [expr {[page_section "$top$old$tail" Added] eq $old}]
check "a page without the section gives none" [expr {[page_section $top Added] eq ""}]

# sweep runs
set sweep [file join $work sweep]
file mkdir [file join $sweep run1]
set lines {}
foreach code {0 1} offset {-64.5 -64.45} {
    lappend lines "result code${code}_low_end -1.19" "result code${code}_high_end 1.19" "result code${code}_offset_mv $offset"
}
write_text [file join $sweep run1 run.log] "[join $lines \n]\n"
set read [sweep_offsets $sweep {0 1} {}]
check "a sweep's run gives each code's offset" [expr {[dict get $read 0] == -64.5 && [dict get $read 1] == -64.45}] $read
check "a sweep with a run missing fails" [fails {sweep_offsets $sweep [range_list 0 40] {}}]
check "a sweep whose run exited with an error fails" [fails {sweep_offsets $sweep {0 1} [dict create [file join $sweep run1] 1]}]
write_text [file join $sweep run1 run.log] "[join [lreplace $lines end end {result code1_offset_mv -64.4x5}] \n]\n"
check "a sweep with a garbled result fails" [fails {sweep_offsets $sweep {0 1} {}}]

# extracted netlist
set extracted [file join $cases extracted.spice]
set loads [net_loads $extracted {a b fine_a fine_b}]
set expected {a {1.375 0.3125} b {0.625 0.3125} fine_a {0.125 0.75} fine_b {0.875 0.75}}
set near 1
dict for {net pair} $expected {
    lassign $pair capacitance area
    if {abs([dict get $loads $net capacitance] - $capacitance) > 1e-9 || abs([dict get $loads $net area] - $area) > 1e-9} {
        set near 0
    }
}
check "wiring and areas of each net, with the net on either side of a capacitor" $near $loads
check "a net not in the netlist fails" [fails {net_loads $extracted {a nosuch}}]
check "a netlist with no capacitor fails" [fails {net_loads [file join $root cells grrng_mlatch_x1.cdl] {a}}]
set variant [file join $work variant.spice]
set text [read_text $extracted]
write_text $variant [string map {"Cw1 a fine_a 1.25e-16" "Cw1 a fine_a"} $text]
check "a capacitor with no value fails" [fails {net_loads $variant {a}}]
write_text $variant [string map {"Cw1 a fine_a 1.25e-16" "Cw1 a fine_a one"} $text]
check "a garbled capacitor fails" [fails {net_loads $variant {a}}]
write_text $variant [string map {"X8 fine_a a fine_a VSS sg13_lv_nmos ad=0.5p pd=1.2u " "X8 fine_a a fine_a VSS sg13_lv_nmos pd=1.2u "} $text]
check "a device on an island without its drain area fails" [fails {net_loads $variant {fine_a}}]
check "the same device is not read for a net it does not touch" [expr {![fails {net_loads $variant {b}}]}]
write_text $variant [string map {".ends" "D0 VSS fine_a dantenna\n.ends"} $text]
check "an unread device on an island fails" [fails {net_loads $variant {fine_a}}]

# study options
foreach {name options} {
    "--netlist without --extracted" {--netlist x.spice}
    "--only without --extracted" {--only schematic}
    "--only with no such sweep" {--extracted --only layout}
    "--only with --read-only" {--extracted --only schematic --read-only}
} {
    lassign [run [info nameofexecutable] [file join $root study grrng_trim_study.tcl] \
        [file join $work page.rst] [file join $work no_study] {*}$options] code output
    check "a study with $name fails" [expr {$code != 0}] $output
}
lassign [run [info nameofexecutable] [file join $root study grrng_trim_study.tcl] \
    [file join $work page.rst] [file join $work no_study] --extracted --read-only] code output
check "an extracted read-only study with no runs fails" [expr {$code != 0}] $output
lassign [run [info nameofexecutable] [file join $root study grrng_trim_study.tcl] [file join $work page.rst] \
    [file join $work missing_netlist] --extracted --only extracted --netlist [file join $cases missing.spice]] code output
check "an extracted study with no netlist fails before it runs" \
    [expr {$code != 0 && ![file exists [file join $work missing_netlist extracted]]}] $output

# probe copy
set schematic [file join $work schematic.spice]
write_text $schematic [spice_from_cdl [file join $root cells grrng_mlatch_x1.cdl]]
set probe [latch_probe $schematic]
check "the probe splits both precharge devices" \
    [expr {[regexp -line {^XMP3 a release pre_a VDD } $probe] && [regexp -line {^XMP4 b release pre_b VDD } $probe]}]
check "a netlist with no precharge device fails" [fails {latch_probe [file join $cases no_precharge.spice]}]
check "a netlist short of a port fails" [fails {latch_probe [file join $cases short_ports.spice]}]
check "a missing netlist fails" [fails {latch_probe [file join $cases missing.spice]}]
set extracted_probe [latch_probe $extracted]
set split {
    {^X1 a release pre_a VDD sg13_lv_pmos } {^X2 pre_a release a VDD sg13_lv_pmos }
    {^X3 b release pre_b VDD sg13_lv_pmos } {^X4 pre_b release b VDD sg13_lv_pmos }
    {^X5 tail release VDD VDD } {^Cw2 VDD b 5.0e-16$} {^Cw5 VDD a 2.5e-16$}
}
set kept [lmap pattern $split {regexp -line $pattern $extracted_probe}]
check "the probe splits every finger of the extracted precharge devices in either orientation and keeps the rest" \
    [expr {$kept eq {1 1 1 1 1 1 1}}] $kept
write_text $variant [string map {"X2 VDD release a VDD" "X2 VDD_1 release a VDD"} $text]
check "a precharge finger from a net other than VDD fails" [fails {latch_probe $variant}]
write_text $variant [string map {"X2 VDD release a VDD" "X2 b release a VDD"} $text]
check "a precharge finger between a and b fails" [fails {latch_probe $variant}]
write_text $variant [string map {".ends" "R0 a a_1 12.5\n.ends"} $text]
check "a netlist with a resistor fails" [fails {latch_probe $variant}]
write_text $variant [string map {".ends" "Cw9 pre_a VSS 1e-16\n.ends"} $text]
check "a netlist that already has pre_a fails" [fails {latch_probe $variant}]

# bench with no inputs
lassign [run env -u SIGNOFF_HEADER [info nameofexecutable] [file join $root benches grrng_share.tcl]] code output
check "the share bench fails with no header" [expr {$code != 0}] $output
lassign [run [info nameofexecutable] [file join $root benches grrng_share.tcl] --releases 200] code output
check "the share bench refuses an argument" [expr {$code != 0 && [string match *usage* $output]}] $output

# node capacitance and offset, each against a second simulation
# With RESET high, a ramp of 0.1 V in 10 ns on pre_a draws the node's charge through the
# precharge devices, and its current over the slope must give the AC capacitance within 10 %. Two
# releases 0.02 mV either side of the bisected offset must end on either side. A bisection over 4
# to 8 mV, which holds no sign change, must be retaken over 130 mV and give the same offset.
set header [typical_header [file join $work header.spice]]
set probe_path [file join $work probe.spice]
write_text $probe_path $probe
set deck [share_circuit $header $schematic $probe_path 1.2]
append deck ".control\nset num_threads=1\n[code_lines 512 1.2]\n[capacitance_lines]\n"
append deck [bisection_lines plain 1.2 "5p [period_ns]n"]
append deck "set plain = \"\$&offset_mv\"\n"
append deck [bisection_lines widened 1.2 "5p [period_ns]n" -low 0.004 -high 0.008 -steps 4 -widen 1]
append deck [string map [list @SOURCES@ [source_lines 1.2 imbalance]] {
foreach side 1 -1
  let imbalance = ($plain + $side * 0.02) / 1000
@SOURCES@
  tran 5p 1.6n
  let end_side = v(a)[length(time) - 1] - v(b)[length(time) - 1]
  echo result side_$side $&end_side
end
.endc
.end
}]
set ramp_deck "* node capacitance by a ramp on pre_a\n.include $header\n.include $schematic\n.include $probe_path\n"
append ramp_deck [string map {"vpre_a pre_a 0 1.2" "vpre_a pre_a ramp_a 1.2\nvramp ramp_a 0 pwl(0 0 1n 0 11n -0.1)"} \
    [latch_instance 1.2]]
append ramp_deck "vreset RESET 0 1.2\n.control\nset num_threads=1\n[code_lines 512 1.2]\ntran 10p 11n\n"
append ramp_deck "meas tran ramp_current avg i(vpre_a) from=5n to=10n\n"
append ramp_deck "let ramp_capacitance = abs(ramp_current) / 1e7\necho result ramp_capacitance \$&ramp_capacitance\n.endc\n.end\n"
set folders [list [file join $work second] [file join $work ramp]]
set status [run_decks [list [lindex $folders 0] $deck [lindex $folders 1] $ramp_deck] 2]
if {[catch {
    set results [run_results [lindex $folders 0] [dict get $status [lindex $folders 0]]]
    set ramp_results [run_results [lindex $folders 1] [dict get $status [lindex $folders 1]]]
} message]} {
    check "the second-simulation runs end" 0 $message
} else {
    set folder [lindex $folders 0]
    set ac [result $results $folder capacitance_a]
    set ramp [result $ramp_results [lindex $folders 1] ramp_capacitance]
    check [format "node a: %.2f fF by AC, %.2f fF by the ramp, within 10 %%" [expr {$ac * 1e15}] \
        [expr {$ramp * 1e15}]] [expr {abs($ramp / $ac - 1) <= 0.1}]
    set plain [bisected_offset $results plain]
    set widened [bisected_offset $results widened]
    check "a bracket of 4 to 8 mV is retaken over 130 mV and gives the plain offset" \
        [expr {$widened == $plain && [result $results $folder widened_low_end] < 0}] "$widened mV against $plain mV"
    check "releases 0.02 mV either side of the offset end either side" \
        [expr {[result $results $folder side_1] > 0 && [result $results $folder side_-1] < 0}] \
        "[result $results $folder side_1] V and [result $results $folder side_-1] V"
}

# noisy releases against the computed share
# The share bench computes the share at a code from the offsets after a 0 and after a 1. Here
# the merged extracted netlist at code 512, typical models with no mismatch, is released 200
# times in a row with kT/C noise on both nodes, and the source holds the nodes at the level for
# which the bench's procedures give 0.75 ones. The count must lie within three binomial sigmas of
# that share (0.092, a band from 0.658 to 0.842), and the test first checks that a sigma twice
# or half as large and a swapped sign would each fall outside the band. A release whose nodes
# are still less than a tenth of VDD apart when it is read is counted by its sign, because near
# balance the extracted cell leaves about one in 200 so.
#
# The noise charge goes in over 10 ps that start 20 ps after RESET falls through half VDD, when
# the precharge devices have just turned off. A charge put there moves the offset by less than
# the charge over the node capacitance, so the run measures that gain with a fixed charge of C
# times 1 mV and divides its draws by it. The node then holds the voltage sigma of kT/C at
# release. The decision is read 20 ps before RESET rises.
set releases 200
set target 0.75
set inject_ps 20
set width_ps 10
set read_ps 20
set gain_limits {0.5 1.1}

# Noise and fixed charges, one draw a release of each node's charge sigma.
proc noise_lines {} {
    global precharge_ns edge_ps inject_ps width_ps
    set period [period_ns]
    set inject [expr {$precharge_ns * 1e-9 + ($edge_ps / 2.0 + $inject_ps) * 1e-12}]
    set width [expr {$width_ps * 1e-12}]
    set text "* noise and fixed charges, injected in a window of unit area each release\n"
    append text "* The draws change halfway through each precharge, because a draw on a RESET edge stopped\n"
    append text "* the transient with a time step too small.\n"
    append text ".param charge_a=0 charge_b=0 fixed_a=0 fixed_b=0\n"
    append text "vrandom_a random_a 0 trrandom(2 ${period}n [expr {$precharge_ns / 2}]n 1 0)\n"
    append text "vrandom_b random_b 0 trrandom(2 ${period}n [expr {$precharge_ns / 2}]n 1 0)\n"
    append text "vwindow window 0 pulse(0 [expr {1.0 / ($width + 1e-12)}] $inject 1p 1p $width ${period}n)\n"
    append text "binject_a 0 a i = ({charge_a} * v(random_a) + {fixed_a}) * v(window)\n"
    append text "binject_b 0 b i = ({charge_b} * v(random_b) + {fixed_b}) * v(window)\n\n"
    return $text
}

# Control lines that release count times and print how many ended with a below b, that is Q high,
# and how many ended with the nodes less than a tenth of VDD apart.
proc count_lines {name count vdd} {
    global precharge_ns resolve_ns read_ps
    set period [expr {[period_ns] * 1e-9}]
    set first [expr {($precharge_ns + $resolve_ns) * 1e-9 - $read_ps * 1e-12}]
    return [string map [list @NAME@ $name @COUNT@ $count @VDD@ $vdd @PERIOD@ $period @FIRST@ $first \
        @STOP@ [expr {$count * $period}]] {
tran 5p @STOP@
let difference = v(a) - v(b)
set ones = 0
set open = 0
set index = 0
while $index lt @COUNT@
  let at = @FIRST@ + $index * @PERIOD@
  meas tran decision find difference at=$&at
  if decision lt 0
    let next = $ones + 1
    set ones = "$&next"
  end
  if abs(decision) lt @VDD@ / 10
    let next = $open + 1
    set open = "$&next"
  end
  let next = $index + 1
  set index = "$&next"
end
echo result @NAME@_ones $ones
echo result @NAME@_open $open
}]
}

# Control lines that bisect the offset at the code already set, again with a fixed charge of the
# node capacitance times 1 mV on a, and keep the shift over 1 mV as the gain. The code lines set
# the code again after the reset that the charge needs.
proc gain_lines {vdd code_lines} {
    set text [bisection_lines plain $vdd "5p [period_ns]n"]
    append text "set plain_offset = \"\$&offset_mv\"\necho result plain_offset \$plain_offset\n"
    append text "let fixed = \$capacitance_a * 1e-3\nalterparam fixed_a = \$&fixed\nreset\n$code_lines\n"
    append text [bisection_lines charged $vdd "5p [period_ns]n"]
    append text "let gain = \$plain_offset - offset_mv\nset gain = \"\$&gain\"\necho result gain \$gain\n"
    append text "alterparam fixed_a = 0\n"
    return $text
}

set merged [file join $root build merged grrng_mlatch_x1.spice]
check "build/merged/grrng_mlatch_x1.spice exists" [file exists $merged] "make extract writes it"
if {![file exists $merged]} {
    finish
}
set merged_probe [file join $work merged_probe.spice]
write_text $merged_probe [latch_probe $merged]
set circuit "[share_circuit $header $merged $merged_probe 1.2][noise_lines]"
set deck "$circuit.control\nset num_threads=1\n[code_lines 512 1.2]\n[capacitance_lines]\n"
append deck [memory_lines at 1.2]
append deck [gain_lines 1.2 [code_lines 512 1.2]]
append deck ".endc\n.end\n"
set folder [file join $work chain]
set status [dict get [run_decks [list $folder $deck] 1] $folder]
if {[catch {run_results $folder $status} results]} {
    check "the offset and gain run ends" 0 $results
    finish
}
set gain [result $results $folder gain]
lassign $gain_limits least greatest
check "the injection gain $gain lies within $least to $greatest" [expr {$gain >= $least && $gain <= $greatest}]
set capacitance_a [result $results $folder capacitance_a]
set capacitance_b [result $results $folder capacitance_b]
set sigma [noise_sigma_mv $capacitance_a $capacitance_b 25]
set zero [bisected_offset $results at_after_zero]
set one [bisected_offset $results at_after_one]

# The share falls as the source rises, so the level for the target is bisected here.
proc chain_at {zero one level sigma} {
    return [lindex [chain_share [expr {$zero - $level}] [expr {$one - $level}] $sigma] 0]
}
set low [expr {min($zero, $one) - 5 * $sigma}]
set high [expr {max($zero, $one) + 5 * $sigma}]
for {set step 0} {$step < 40} {incr step} {
    set level [expr {($low + $high) / 2}]
    if {[chain_at $zero $one $level $sigma] > $target} {
        set low $level
    } else {
        set high $level
    }
}
set expected [chain_at $zero $one $level $sigma]
set band [expr {3 * sqrt($expected * (1 - $expected) / $releases)}]
set wrong [list [chain_at $zero $one $level [expr {2 * $sigma}]] [chain_at $zero $one $level [expr {$sigma / 2}]] \
    [expr {1 - $expected}]]
set apart 1
foreach share $wrong {
    if {abs($share - $expected) <= $band} {
        set apart 0
    }
}
check [format "a sigma twice or half as large and a swapped sign give %s, outside %.4f +- %.4f" \
    [join [lmap share $wrong {format %.3f $share}] ", "] $expected $band] $apart

set deck "$circuit.control\nset num_threads=1\n"
append deck [string map [list @CHARGE_A@ [expr {sqrt($boltzmann * 298.15 * $capacitance_a) / $gain}] \
    @CHARGE_B@ [expr {sqrt($boltzmann * 298.15 * $capacitance_b) / $gain}] \
    @LEVEL_A@ [expr {1.2 + $level / 2000}] @LEVEL_B@ [expr {1.2 - $level / 2000}]] {alterparam charge_a = @CHARGE_A@
alterparam charge_b = @CHARGE_B@
reset
alter vpre_a dc = @LEVEL_A@
alter vpre_b dc = @LEVEL_B@
}]
append deck [code_lines 512 1.2]\n[count_lines noisy $releases 1.2]
append deck ".endc\n.end\n"
set folder [file join $work noise]
set status [dict get [run_decks [list $folder $deck] 1] $folder]
if {[catch {run_results $folder $status} results]} {
    check "the noise run ends" 0 $results
    finish
}
set ones [result $results $folder noisy_ones]
set open [result $results $folder noisy_open]
set share [expr {double($ones) / $releases}]
check [format "offsets of %.4f and %.4f mV after a 0 and a 1, held %.4f mV apart, at a sigma of %.4f mV: %.4f ones by the bench, %.4f noisy (%d open), within %.4f" \
    $zero $one $level $sigma $expected $share $open $band] \
    [expr {abs($share - $expected) <= $band}] "$ones of $releases, $open open"

finish
