#!/usr/bin/env tclsh
# Tests benches/grpuf_repeat.tcl: its checks on made-up results, its chance of a flip against
# noisy power-ups on the cell, and its refusal of bad inputs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set script [file join $root benches grpuf_repeat.tcl]
source $script
set cases [file join $root tests cases puf_repeat]
set work [file join $root build tests puf_repeat]
file delete -force $work
file mkdir $work

set netlist [extracted_netlist grpuf_sram_x1]

# headers as signoff writes them for the typical corner's mismatch samples
proc header {seed {with_seed 1}} {
    global work
    set path [file join $work [expr {$with_seed ? "header_$seed.spice" : "header_no_seed.spice"}]]
    return [typical_header $path $seed 1 $with_seed]
}

# Runs the bench for each {name header netlist seed options} job, two at a time, each in a
# folder of its own, and returns a dict of name to {exit-code output}.
proc benches {jobs} {
    set ::bench_waiting $jobs
    set ::bench_active 0
    set ::bench_done [dict create]
    bench_next
    while {$::bench_active > 0} {
        vwait ::bench_active
    }
    return $::bench_done
}

proc bench_next {} {
    global script work
    while {$::bench_active < 2 && [llength $::bench_waiting]} {
        lassign [lindex $::bench_waiting 0] name header netlist seed options
        set ::bench_waiting [lrange $::bench_waiting 1 end]
        set folder [file join $work $name]
        file mkdir $folder
        set command [list env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            SIGNOFF_SEED=$seed SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 [info nameofexecutable] $script {*}$options]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set ::bench_output $name ""
        fileevent $channel readable [list bench_read $channel $name]
        incr ::bench_active
    }
}

proc bench_read {channel name} {
    dict append ::bench_output $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message details]} {
        set error [dict get $details -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    dict set ::bench_done $name [list $code [dict get $::bench_output $name]]
    incr ::bench_active -1
    bench_next
}

# The printed figures of an output as a dict.
proc figures {output} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The result lines of a run's logs, in order.
proc result_lines {name} {
    global work
    set lines {}
    foreach deck {repeat kicks margin} {
        set log [file join $work $name $deck run.log]
        if {[file exists $log]} {
            lappend lines {*}[regexp -all -inline -line {^result .*$} [read_text $log]]
        }
    }
    return [join $lines "\n"]
}

proc judged {script} {
    if {[catch {uplevel 1 $script} value]} {
        return [list 0 $value]
    }
    return [list 1 $value]
}

proc close_to {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# noise judge on made-up results
# A noise-free run that decides with a above b.
set good_noise [dict create decision_ns 384.5 decision_volts 0.4614 end_volts 1.2 end_difference 1.2 \
    stop_volts 0.58 stop_difference 0.58 tied_current 1.1e-8 lower_current 2.8e-9 slope 0.072 \
    bandwidth 1.6e7 step 0.5e-9 open_ns 84.5 level_na 1.9]
lassign [judged {judge_noise $good_noise}] ok noise
check "made-up noise results pass" $ok $noise
if {$ok} {
    check "a high a gives the value 0, and the window opens at 84.5 ns" \
        [expr {[dict get $noise value] == 0 && [close_to [dict get $noise open] 84.5e-9]}] $noise
}
lassign [judged {judge_noise [dict replace $good_noise end_difference -1.2 stop_difference -0.58]}] ok low_noise
check "a low a gives the value 1" [expr {$ok && [dict get $low_noise value] == 1}] $low_noise
foreach {name change pass} {
    "noise-free end apart by 0.81 VDD" {end_difference 0.972} 1
    "noise-free end apart by 0.79 VDD" {end_difference 0.948} 0
    "noise-free run apart by 0.79 VDD when the noisy runs stop" {stop_difference 0.458} 0
    "noise-free run on the other side when the noisy runs stop" {stop_difference -0.58} 0
    "tied copy's current not growing with VDD" {lower_current 1.1e-8} 0
    "tied copy's current of zero" {lower_current 0} 0
    "node bandwidth for a step of 0.099 of its time constant" {bandwidth 31.5127e6} 1
    "node bandwidth for a step of 0.101 of its time constant" {bandwidth 32.1493e6} 0
    "node bandwidth of zero" {bandwidth 0} 0
    "step of zero" {step 0} 0
    "window opening at the decision point" {open_ns 384.5} 0
} {
    lassign [judged {judge_noise [dict replace $good_noise {*}$change]}] ok message
    check "$name [expr {$pass ? "passes" : "fails"}]" [expr {$ok == $pass}] $message
}
foreach name {decision_ns open_ns level_na} {
    lassign [judged {judge_noise [dict remove $good_noise $name]}] ok message
    check "a missing $name fails" [expr {!$ok && [string match "*$name*" $message]}] $message
}

# kick judge
set good_kicks [dict create]
foreach k {0 1 2 3 4 5} time {84.5 143.3 202.1 260.9 319.7 378.5} response {2.2e15 2.1e15 1.9e15 1.5e15 0.9e15 0.2e15} {
    dict set good_kicks kick_ns_$k $time
    dict set good_kicks kick_response_$k $response
}
lassign [judged {judge_kicks $good_kicks $noise}] ok kicked
check "made-up kicks pass" [expr {$ok && [llength [lindex $kicked 0]] == 6}] $kicked
foreach {name change} {
    "a kick that lowers a - b" {kick_response_3 -1e14}
    "a kick with no response" {kick_response_5 0}
    "kicks out of order of time" {kick_ns_2 140}
    "a first kick 2 ps after the window opens" {kick_ns_0 84.502}
    "a seventh kick" {kick_ns_6 390 kick_response_6 1e14}
    "a response that is no number" {kick_response_1 2.1e15x}
} {
    lassign [judged {judge_kicks [dict replace $good_kicks {*}$change] $noise}] ok message
    check "fails: $name" [expr {!$ok}] $message
}
lassign [judged {judge_kicks [dict remove $good_kicks kick_response_4] $noise}] ok message
check "fails: a missing kick response" [expr {!$ok && [string match *kick_response_4* $message]}] $message

# sigma against a hand calculation
# With the decision volts at 0 the noise is at full level everywhere, so with one response r
# each of N steps adds (level step r)^2 / 2, and sigma is sqrt(N / 2) level step.
set flat [dict create decision 400e-9 decision_volts 0.0 end_volts 1.2 step 0.5e-9 open 100e-9 \
    level 2e-9 slope 0.072]
set sigma [noise_sigma $flat {100e-9 300e-9} {1e15 1e15} 1e-6]
set expected [expr {sqrt(600 / 2.0) * 2e-9 * 0.5e-9}]
check "sigma of a flat response and level is sqrt(N / 2) level step" [close_to $sigma $expected] "$sigma, expected $expected"
check "and does not follow the response's size" \
    [close_to [noise_sigma $flat {100e-9 300e-9} {3e15 3e15} 1e-6] $expected] ""
set sigma [noise_sigma $flat {100e-9 300e-9} {2e15 1e15} 1e-6]
check "a response that falls to half gives less sigma" [expr {$sigma < 0.8 * $expected && $sigma > 0.5 * $expected}] $sigma

# Below the decision volts the level's square grows by e every slope volts. On a 1.2 V, 1 us
# ramp each 0.5 ns step adds 0.6 mV, so the sum over N steps is a geometric series.
set ramped [dict replace $flat decision_volts 0.48]
set sigma [noise_sigma $ramped {100e-9 300e-9} {1e15 1e15} 1e-6]
set ratio [expr {exp(0.6e-3 / 0.072)}]
set first [expr {exp((1.2 * 100.25e-9 / 1e-6 - 0.48) / 0.072)}]
set sum [expr {$first * ($ratio ** 600 - 1) / ($ratio - 1)}]
set expected [expr {sqrt($sum / 2) * 2e-9 * 0.5e-9}]
check "sigma below the decision volts follows the geometric sum" [close_to $sigma $expected] "$sigma, expected $expected"
foreach {name noise_case times responses} [list \
        "a level of zero" [dict replace $flat level 0] {100e-9 300e-9} {1e15 1e15} \
        "a negative level" [dict replace $flat level -2e-9] {100e-9 300e-9} {1e15 1e15} \
        "a step of zero" [dict replace $flat step 0] {100e-9 300e-9} {1e15 1e15} \
        "no response at the window's opening" $flat {100e-9 300e-9} {0 1e15} \
        "one kick" $flat {100e-9} {1e15}] {
    lassign [judged {noise_sigma $noise_case $times $responses 1e-6}] ok message
    check "sigma fails on $name" [expr {!$ok}] $message
}
foreach value {0 -1e-18} {
    lassign [judged {margin_thresholds $value}] ok message
    check "the bisection refuses a sigma of $value C" [expr {!$ok}] $message
}

# flip chance
foreach {x expected} {0 0.5 1 0.158655 -1 0.841345 1.281552 0.1 2 0.0227501 3.0903 0.00099977 5 2.8665e-7} {
    check "normal tail at $x is $expected" [close_to [normal_tail $x] $expected 1e-5] [normal_tail $x]
}

# margin judge
# The noise-free run decides at 384.5 ns with a high, the top flips it, and a bracket of 6.00 to
# 6.01 aC lies around 1.2 sigma of 5 aC.
set good_margin [dict create bottom_ns 384.5 bottom_difference 1.2 bottom_volts 1.2 sense -1 \
    top -1e-15 top_difference -1.2 top_volts 1.2 low 6.00e-18 high 6.01e-18 steps 17]
lassign [judged {judge_margin $good_margin $noise 5e-18}] ok bracket
check "made-up margin results pass" [expr {$ok && [lindex $bracket 0] == 6e-18}] $bracket
set figures [repeat_figures $noise 5e-18 $bracket]
check "the share is the normal tail at the bracket's middle over sigma" \
    [expr {[dict get $figures puf_repeat_share] eq [format %.4f [normal_tail [expr {6.005 / 5}]]]}] $figures
check "the margin and sigma are printed in aC" \
    [expr {[dict get $figures puf_repeat_margin_ac] == 6.005 && [dict get $figures puf_repeat_sigma_ac] == 5}] $figures

# Just past the row's limit the share must still be computed, not clipped: 1.28 sigma gives
# 0.1003 of power-ups, and 1.2816 sigma 0.1000.
set figures [repeat_figures $noise 5e-18 {6.3995e-18 6.4005e-18}]
check "a margin of 1.28 sigma gives a share of 0.1003" [expr {[dict get $figures puf_repeat_share] eq "0.1003"}] $figures
set figures [repeat_figures $noise 5e-18 {6.4075e-18 6.4085e-18}]
check "a margin of 1.2816 sigma gives a share of 0.1000" [expr {[dict get $figures puf_repeat_share] eq "0.1000"}] $figures

lassign [judged {judge_margin [dict replace $good_margin sense 1 top 1e-15 bottom_difference -1.2 top_difference 1.2] \
    [dict replace $noise value 1] 5e-18}] ok message
check "a low a with its charge moved towards a passes" $ok $message
foreach {name change sigma} {
    "a top that does not flip the bit" {top_difference 1.2} 5e-18
    "a top that ends unsettled" {top_difference -0.9} 5e-18
    "a bottom that flips the bit" {bottom_difference -1.2} 5e-18
    "a bottom that decides 1.1 ps late" {bottom_ns 384.5011} 5e-18
    "charge moved with the bit" {sense 1 top 1e-15} 5e-18
    "a top of 0.5 fC" {top -0.5e-15} 5e-18
    "low above high" {low 6.01e-18 high 6.00e-18} 5e-18
    "a bracket past the top" {low 6e-18 high 1.1e-15} 5e-18
    "a negative low" {low -1e-20} 5e-18
    "a sigma of zero" {} 0
    "a negative sigma" {} -5e-18
    "a chance of a flip that spans 0.00101" {low 6.0000e-18 high 6.0261e-18} 5e-18
} {
    lassign [judged {judge_margin [dict replace $good_margin {*}$change] $noise $sigma}] ok message
    check "fails: $name" [expr {!$ok}] $message
}
lassign [judged {judge_margin [dict replace $good_margin high 6.0256e-18] $noise 5e-18}] ok message
check "passes: a chance of a flip that spans 0.00099" $ok $message
lassign [judged {judge_margin [dict replace $good_margin low 15.6e-18 high 31.25e-18] $noise 5e-18}] ok message
check "passes: a wide bracket whose low end is past 3.09 sigma" $ok $message
lassign [judged {judge_margin [dict replace $good_margin low 15.4e-18 high 31.25e-18] $noise 5e-18}] ok message
check "fails: a wide bracket whose low end is at 3.08 sigma" [expr {!$ok}] $message
foreach name {top_difference low sense} {
    lassign [judged {judge_margin [dict remove $good_margin $name] $noise 5e-18}] ok message
    check "a missing $name fails" [expr {!$ok && [string match "*$name*" $message]}] $message
}

# garbled and missing logs
set garbled [file join $work garbled]
file mkdir $garbled
set lines [lmap {name value} $good_margin {string cat "result " $name " " $value}]
write_text [file join $garbled run.log] "[join [lreplace $lines end-1 end-1 "result high 6.01e-1x"] \n]\n"
lassign [judged {run_results $garbled 0}] ok message
check "fails: a result that is no number" [expr {!$ok}] $message
write_text [file join $garbled run.log] "[join $lines \n]\nError: no such vector low\n"
lassign [judged {run_results $garbled 0}] ok message
check "fails: an ngspice error in the log" [expr {!$ok}] $message
file delete [file join $garbled run.log]
lassign [judged {run_results $garbled 0}] ok message
check "fails: no log" [expr {!$ok}] $message

# noisy judge
set good_noisy [dict create again_ns 384.5]
foreach k {1 2 3 4} end {0.58 -0.58 0.58 0.58} {
    dict set good_noisy repeat_end_$k $end
    dict set good_noisy repeat_volts_$k 0.58
    dict set good_noisy repeat_decision_$k 0.05
}
lassign [judged {judge_noisy $good_noisy 4 $noise}] ok bits
check "made-up noisy results give their bits" [expr {$ok && $bits eq {0 1 0 0}}] $bits
set figures [repeat_figures $noise 5e-18 {6e-18 6.01e-18} $bits]
check "one of four noisy runs ending low is a noisy share of 0.25" \
    [expr {[dict get $figures puf_repeat_noisy_share] == 0.25 && [dict get $figures puf_repeat_bit_2] == 1}] $figures
set figures [repeat_figures $low_noise 5e-18 {6e-18 6.01e-18} $bits]
check "against a noise-free low a, three high ends are a noisy share of 0.75" \
    [expr {[dict get $figures puf_repeat_noisy_share] == 0.75}] $figures
foreach {name change pass} {
    "noisy run apart by 0.81 VDD" {repeat_end_3 0.47} 1
    "noisy run apart by 0.79 VDD" {repeat_end_3 0.458} 0
    "noisy run apart by -0.79 VDD" {repeat_end_3 -0.458} 0
    "closing decision 0.9 ps later" {again_ns 384.5009} 1
    "closing decision 1.1 ps later" {again_ns 384.5011} 0
    "closing decision 1.1 ps earlier" {again_ns 384.4989} 0
    "a fifth noisy run where four were asked" {repeat_end_5 0.58} 0
} {
    lassign [judged {judge_noisy [dict replace $good_noisy {*}$change] 4 $noise}] ok message
    check "$name [expr {$pass ? "passes" : "fails"}]" [expr {$ok == $pass}] $message
}
lassign [judged {judge_noisy [dict remove $good_noisy repeat_volts_2] 4 $noise}] ok message
check "a missing repeat_volts_2 fails" [expr {!$ok && [string match *repeat_volts_2* $message]}] $message

# cell copies
set copies [cell_copies $netlist]
check "the probe copy has a and b as ports" \
    [regexp -line {^\.subckt grpuf_repeat_probe RE Z VDD VSS a b$} $copies] [string range $copies 0 200]
set tied ""
regexp {\.subckt grpuf_repeat_tied .*?\.ends} $copies tied
set tied_devices [lsearch -all -inline -not -regexp [split $tied "\n"] {^\s*\*}]
check "the tied copy has no net b left" \
    [expr {[llength $tied_devices] > 2 && ![regexp -nocase {\sb(\s|$)} [join $tied_devices "\n"]]}] "tied copy: $tied"
foreach {file reason} {
    no_b.spice "no net b"
    ports.spice "the ports"
    unclosed.spice "no complete"
    garbled.spice "no complete"
    missing.spice "missing"
} {
    set code [catch {cell_copies [file join $cases $file]} message]
    check "$file is refused" [expr {$code == 1 && [string match "*$reason*" $message]}] $message
}

# bench runs on the cell
set header_1 [header 1]
set header_2 [header 2]
set runs [benches [list \
    [list first $header_1 $netlist 1 {}] \
    [list second $header_1 $netlist 1 {}] \
    [list other_seed $header_2 $netlist 2 {}] \
    [list flat $header_1 $netlist 1 {--ramp-volts 0.02}] \
    [list long_step $header_1 $netlist 1 {--step-ns 2}] \
    [list no_netlist $header_1 [file join $work missing.spice] 1 {}] \
    [list no_seed [header 1 0] $netlist 1 {}] \
    [list wrong_seed $header_1 $netlist 2 {}] \
    [list bad_option $header_1 $netlist 1 {--repeats -1}]]]

lassign [dict get $runs first] code output
check "the bench runs on the cell" [expr {$code == 0}] $output
set first [figures $output]
foreach name {puf_repeat_share puf_repeat_margin_ac puf_repeat_sigma_ac puf_repeat_margin_sigmas
        puf_repeat_value puf_repeat_decision_ns puf_repeat_open_ns puf_repeat_noise_na puf_repeat_node_mhz} {
    check "it prints $name" [dict exists $first $name] $output
}
check "it runs no noisy power-up" [expr {![dict exists $first puf_repeat_noisy_share]}] $output
puts [string trimright [regsub -all -line {^} [string trim $output] "     "]]

lassign [dict get $runs second] code second_output
check "a second run with the same seed prints exactly the same" \
    [expr {$code == 0 && $second_output eq $output}] "first:\n$output\nsecond:\n$second_output"
set first_lines [result_lines first]
check "and its logs have exactly the same results" \
    [expr {$first_lines ne "" && $first_lines eq [result_lines second]}] "see $work/first and $work/second"

lassign [dict get $runs other_seed] code output
set other [figures $output]
check "another seed gives another mismatch" \
    [expr {$code == 0 && [dict exists $first puf_repeat_decision_ns] && [dict exists $other puf_repeat_decision_ns]
        && abs([dict get $first puf_repeat_decision_ns] - [dict get $other puf_repeat_decision_ns]) > 0.01}] \
    "seed 1: [expr {[dict exists $first puf_repeat_decision_ns] ? [dict get $first puf_repeat_decision_ns] : "none"}] ns, seed 2: $output"

lassign [dict get $runs long_step] code output
set long [figures $output]
check "a 2 ns step is halved to under a tenth of the node's time constant" \
    [expr {$code == 0 && [dict exists $long puf_repeat_step_ns] && [dict get $long puf_repeat_step_ns] < 2
        && 2 * acos(-1) * [dict get $long puf_repeat_node_mhz] * [dict get $long puf_repeat_step_ns] * 1e-3 <= 0.1001}] $output
check "and leaves sigma within 2 % of the 0.5 ns step's" \
    [expr {$code == 0 && [dict exists $long puf_repeat_sigma_ac] && [dict exists $first puf_repeat_sigma_ac]
        && abs([dict get $long puf_repeat_sigma_ac] / [dict get $first puf_repeat_sigma_ac] - 1) < 0.02}] $output

foreach {name pattern what} {
    flat "*decision*" "a ramp to 0.02 V finds no decision point and fails"
    no_netlist "*missing*" "a missing netlist fails"
    no_seed "*no .option seed*" "a header without a seed fails"
    wrong_seed "*SIGNOFF_SEED*" "a header seed that is not SIGNOFF_SEED fails"
    bad_option "*--repeats*" "a negative count of power-ups fails"
} {
    lassign [dict get $runs $name] code output
    check $what [expr {$code != 0 && [string match $pattern $output]}] "exit $code: $output"
}

# noisy power-ups against the chance of a flip
# The first run's margin is bisected again to a width of 0.0025 sigma, and that margin less
# 1.2 sigma is moved against the bit when the window opens, so the chance of a flip left is
# near 0.115. Its bench then computes that chance again and runs 64 noisy power-ups beside it.
# The observed share must lie where a sigma within a factor of 1.41 of the computed one puts it,
# from the normal tail at 1.41 times the computed margin over sigma to that at 0.71 times it.
# At 0.115 a right sigma lands there 95 times in 100 (binomial), while a sigma off by a factor
# of 2 moves the band to 0.008 to 0.045 or to 0.20 to 0.34 of power-ups, which a right sigma
# reaches 3 times in 100 or fewer. A flipped sign gives 0.885 against about 0.115.
set fine ""
if {[catch {
    set first_dir [file join $work first]
    set noise [judge_noise [run_results [file join $first_dir repeat] 0]]
    lassign [judge_kicks [run_results [file join $first_dir kicks] 0] $noise] times responses
    set sigma [noise_sigma $noise $times $responses [expr {$ramp_ns * 1e-9}]]
    set circuit [repeat_circuit $header_1 $netlist [file join $first_dir repeat_cells.spice] 0.5e-9 "{vdd}" 0 1]
    set folder [file join $work fine]
    set deck [margin_deck $circuit [dict get $noise open] [expr {0.0025 * $sigma}] 1]
    set status [dict get [run_decks [list $folder $deck] 1] $folder]
    set fine [judge_margin [run_results $folder $status] $noise $sigma]
} message]} {
    check "the first run's margin is bisected finely" 0 $message
}
if {$fine ne ""} {
    lassign $fine low high
    set margin [expr {($low + $high) / 2}]
    check "the fine margin lies in the first run's bracket" \
        [expr {abs($margin * 1e18 - [dict get $first puf_repeat_margin_ac]) <= [dict get $first puf_repeat_margin_width_ac] / 2}] \
        "[expr {$margin * 1e18}] aC"
    set moved [expr {([dict get $noise value] ? 1 : -1) * ($margin - 1.2 * $sigma)}]
    set options [list --imbalance $moved --imbalance-ns [expr {[dict get $noise open] * 1e9}] --repeats 64]
    set runs [benches [list [list noisy $header_1 $netlist 1 $options]]]
    lassign [dict get $runs noisy] code output
    check "the bench runs 64 noisy power-ups" [expr {$code == 0}] $output
    set noisy [figures $output]
    if {$code == 0} {
        set share [dict get $noisy puf_repeat_share]
        set ratio [dict get $noisy puf_repeat_margin_sigmas]
        set observed [dict get $noisy puf_repeat_noisy_share]
        set lowest [normal_tail [expr {sqrt(2) * $ratio}]]
        set highest [normal_tail [expr {$ratio / sqrt(2)}]]
        check "the chance of a flip is between 0.08 and 0.5, so the comparison has power" \
            [expr {$share >= 0.08 && $share <= 0.5}] $output
        check [format "the observed share %.4f lies in %.4f to %.4f around the computed %.4f" \
            $observed $lowest $highest $share] [expr {$observed >= $lowest && $observed <= $highest}] $output
        set decisions [regexp -all -inline -line {^result repeat_decision_\d+ \S+$} \
            [read_text [file join $work noisy noisy run.log]]]
        set distinct [llength [lsort -unique [lmap line $decisions {lindex $line 2}]]]
        check "every noisy power-up has noise of its own" [expr {$distinct == 64}] "$distinct distinct of [llength $decisions]"
    }
}

finish
