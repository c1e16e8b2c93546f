#!/usr/bin/env tclsh
# Power-up repeatability of grpuf_sram_x1 under node noise, one mismatch sample a run.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools read.tcl]
source [file join $root tools ngspice.tcl]

# power-up and noise settings
# The noise starts 300 ns before the decision point. Charge placed on a or b before then still
# moves a - b at the decision point, but the devices' current and so their shot noise are small
# there. From the response of a - b to such charge, we found that the earlier noise gives 2 to
# 3 % of the variance at the decision point, and a window opening 150 ns before it would lose
# about a quarter. The noisy runs stop 100 ns after the decision point, and the noise-free run
# must have settled on its final value by then.
set ramp_ns 1000
set stop_ns 1100
# The decision point is the last time that a and b come apart through a tenth of VDD. A charge
# moved in the noise window (the tests' imbalance) can open them that far for a moment at a low
# VDD, and the first crossing would then mistake it for the decision.
set decision_share 0.1
set settled_share 0.8
set before_ns 300
set after_ns 100
set lower_volts 0.1
set charge 1.602176634e-19

# margin and its noise
# The margin is the charge that, moved from one node to the other in 1 ns when the noise window
# opens, makes the noise-free power-up end the other way, and the chance of a flip is the normal
# distribution's upper tail at the margin over the noise's sigma in the same charge. The sigma
# is measured, not sampled: six kicks of 1 aC from the window's opening to the decision point
# give the response of a - b at the decision point to charge moved at each time, and the noise
# of every step is summed through that response. Kicks of 2 and 4 aC, or eight kicks, changed
# the sigma by under 1 %, and responses taken on a power-up held near its flip by an added
# imbalance gave a sigma within about 1 % of the noise-free one's (sample 1, tt).
set pulse_ns 1
set kick_charge 1e-18
set kicks 6
set top_charge 1e-15
set most_steps 40

# The row needs the chance of a flip to 0.001 of power-ups, a hundredth of its limit. Over a
# bracket from low to high the chance spans at most 0.4 (high - low) / sigma, and never more
# than its value at low, which is under 0.001 from 3.09 sigma on, so the bisection stops at
# either.
set resolution 0.001
set enough_sigmas 3.0903

# The bench reaches a and b through a copy of the cell with both as ports, and measures the noise
# current on a second copy whose b is joined to a, so both inverters sit at their trip point.
# Returns the text of both copies.
proc cell_copies {netlist} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing or unreadable"
    }
    lassign [subckt_body $netlist grpuf_sram_x1] ports body
    if {[string toupper [join $ports]] ne "RE Z VDD VSS"} {
        error "netlist $netlist gives grpuf_sram_x1 the ports '$ports', not RE Z VDD VSS"
    }
    set nets {}
    set tied {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [regexp {^[*.$]} [lindex $fields 0]]} {
            lappend tied $line
            continue
        }
        foreach net [lrange [lsearch -all -inline -not $fields *=*] 1 end-1] {
            dict set nets [string tolower $net] 1
        }
        lappend tied [join [lmap field $fields {
            expr {[string equal -nocase $field b] ? "a" : $field}
        }] " "]
    }
    foreach net {a b} {
        if {![dict exists $nets $net]} {
            error "netlist $netlist has no net $net inside grpuf_sram_x1"
        }
    }
    return [string cat \
        ".subckt grpuf_repeat_probe RE Z VDD VSS a b\n" [join $body "\n"] "\n.ends\n\n" \
        ".subckt grpuf_repeat_tied RE Z VDD VSS a\n" [join $tied "\n"] "\n.ends\n"]
}

# The seed of a signoff header, from which trrandom draws, so the noise repeats from run to run.
proc header_seed {header} {
    if {![file readable $header]} {
        error "header $header is missing or unreadable"
    }
    if {![regexp -nocase -line {^\s*\.option\s+seed\s*=\s*(\d+)\s*$} [read_text $header] -> seed]} {
        error "header $header sets no .option seed"
    }
    return $seed
}

# The circuit of every deck. The noise and the charges are set by .param and alterparam, and
# stay off until then. Only the noise deck holds the tied copy, which doubles the cost of a
# transient. It comes after the probe copy, so the probe copy draws the same mismatch in every
# deck, and each deck's noise-free power-up must decide as the noise deck's did.
# With the default reltol of 1e-3 the integration error on the slow ramp moved the margin by as
# much as the noise sigma. With 1e-5 a 5 ns step gave the same margin to 0.03 % as a 0.5 ns one.
proc repeat_circuit {header netlist cells step ramp_top imbalance imbalance_at {tied 0}} {
    global ramp_ns pulse_ns
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @CELLS@ $cells \
        @RAMP@ ${ramp_ns}n @TOP@ $ramp_top @STEP@ $step @IMBALANCE@ $imbalance \
        @IMBALANCE_AT@ $imbalance_at @PULSE@ [expr {$pulse_ns * 1e-9}]] \
{* grpuf_sram_x1 power-up repeatability, generated by benches/grpuf_repeat.tcl
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.option reltol=1e-5

xdut VSS Z VDD VSS a b grpuf_repeat_probe
vsupply VDD 0 pwl(0 0 @RAMP@ @TOP@)
vground VSS 0 0

* node noise from noise_open on
* In ngspice 45 a current source's trrandom with a delay never drew, and a voltage source's
* holds the previous run's last draw until its delay, so the draws are voltages, turned into
* currents only from noise_open on. Until the window is known the delay lies past the end of
* the run, so the noise-free runs carry neither noise nor a breakpoint at every draw. The level
* follows the devices' current, which grows by e every noise_slope volts of VDD, and holds the
* decision point's level above it.
.param noise_open=1 noise_step=@STEP@ noise_level=0 noise_volts=1 noise_slope=1
vrandom_a random_a 0 trrandom(2 {noise_step} {noise_open} 1 0)
vrandom_b random_b 0 trrandom(2 {noise_step} {noise_open} 1 0)
bnoise_a 0 a i = {noise_level} * v(random_a) * min(1, exp((v(VDD) - {noise_volts}) / (2 * {noise_slope}))) * u(time - {noise_open})
bnoise_b 0 b i = {noise_level} * v(random_b) * min(1, exp((v(VDD) - {noise_volts}) / (2 * {noise_slope}))) * u(time - {noise_open})

* charges moved from b to a, each in one pulse
.param imbalance=@IMBALANCE@ imbalance_at=@IMBALANCE_AT@ margin=0 margin_at=1 kick=0 kick_at=1
iimbalance b a pulse(0 {imbalance / @PULSE@} {imbalance_at} 10p 10p {@PULSE@ - 10p} 1)
imargin b a pulse(0 {margin / @PULSE@} {margin_at} 10p 10p {@PULSE@ - 10p} 1)
ikick b a pulse(0 {kick / @PULSE@} {kick_at} 10p 10p {@PULSE@ - 10p} 1)
}]
    if {$tied} {
        append text {
* tied copy, unpowered during the power-up
xtied VSS ztied VDDT VSS m grpuf_repeat_tied
vtied VDDT 0 0
iprobe 0 m dc 0 ac 1
}
    }
    return $text
}

# The noise-free power-up, and the noise level and step.
proc noise_deck {circuit step} {
    global stop_ns decision_share before_ns after_ns lower_volts charge
    return [string cat $circuit [string map [list @STOP@ ${stop_ns}n @SHARE@ $decision_share @STEP@ $step \
        @BEFORE@ [expr {$before_ns * 1e-9}] @AFTER@ [expr {$after_ns * 1e-9}] @LOWER@ $lower_volts \
        @CHARGE@ $charge] {
.control
set num_threads=1

* noise-free power-up
tran 5n @STOP@
let difference = v(a) - v(b)
let share = abs(difference) / (v(VDD) + 1e-3)
meas tran decision when share=@SHARE@ rise=last
meas tran decision_volts find v(VDD) at=decision
let noisy_stop = decision + @AFTER@
meas tran stop_difference find difference at=noisy_stop
meas tran stop_volts find v(VDD) at=noisy_stop
let end_volts = v(VDD)[length(time) - 1]
let end_difference = difference[length(time) - 1]
let decision_ns = decision * 1e9
set decision = "$&decision"
set decision_volts = "$&decision_volts"
echo result decision_ns $&decision_ns
echo result decision_volts $&decision_volts
echo result end_volts $&end_volts
echo result end_difference $&end_difference
echo result stop_volts $&stop_volts
echo result stop_difference $&stop_difference

* noise current, its growth with VDD, and the node's bandwidth at the decision point
let lower_volts = $decision_volts - @LOWER@
alter vtied dc = $&lower_volts
op
let lower_current = -i(vtied)
set lower_current = "$&lower_current"
alter vtied dc = $decision_volts
op
let tied_current = -i(vtied)
let slope = @LOWER@ / ln(tied_current / $lower_current)
set tied_current = "$&tied_current"
echo result tied_current $&tied_current
echo result lower_current $lower_current
echo result slope $&slope
ac dec 40 1k 10g
let impedance = mag(v(m))
meas ac low_impedance find impedance at=1k
let corner_impedance = low_impedance / sqrt(2)
meas ac bandwidth when impedance=$&corner_impedance fall=1
echo result bandwidth $&bandwidth

* step, window and level
* The step is halved until it is under a tenth of the node's time constant, so the held noise
* is flat well past the node's bandwidth. Each node carries the shot noise of its inverter's two
* devices, 2q(In + Ip), and the tied copy's supply current is In + Ip of both inverters. A value
* held for a step T with variance s^2 has a one-sided density of 2 s^2 T, so s^2 = q I / T.
let halvings = ceil(ln(@STEP@ * 2 * 3.141592653589793 * bandwidth / 0.1) / ln(2))
let step = @STEP@ / 2 ^ (halvings * (halvings gt 0))
let open = floor(($decision - @BEFORE@) / step) * step
let open = max(open, step)
let level = sqrt(@CHARGE@ * $tied_current / step)
let level_na = level * 1e9
let open_ns = open * 1e9
echo result step $&step
echo result open_ns $&open_ns
echo result level_na $&level_na
.endc
.end
}]]
}

# Kicks from the window's opening to the decision point, each ending there at the latest, with
# the response of a - b at the decision point to the charge moved. A step of 2 ns scattered
# the responses by a few percent.
proc kick_deck {circuit open decision} {
    global pulse_ns kick_charge kicks
    set pulse [expr {$pulse_ns * 1e-9}]
    set text "$circuit\n.control\nset num_threads=1\n\n* noise-free power-up\n"
    append text [kick_run [expr {$decision + $pulse}] $decision]
    append text "set base = \"\$&at_decision\"\necho result kick_base \$base\n"
    for {set k 0} {$k < $kicks} {incr k} {
        set at [expr {$open + $k * ($decision - $pulse - $open) / ($kicks - 1)}]
        append text "\n* kick $k\nalterparam kick = $kick_charge\nalterparam kick_at = $at\nreset\n"
        append text [kick_run [expr {$decision + $pulse}] $decision]
        append text "let response = (at_decision - \$base) / $kick_charge\n"
        append text "echo result kick_ns_$k [expr {$at * 1e9}]\necho result kick_response_$k \$&response\n"
    }
    return "$text.endc\n.end\n"
}

proc kick_run {stop decision} {
    return "tran 1n $stop\nlet difference = v(a) - v(b)\nmeas tran at_decision find difference at=$decision\n"
}

# The bisection of the margin. The bottom of the bracket is the noise-free power-up again, and
# the top moves top_charge, about a node's whole charge when the window opens. The charge is
# moved against the noise-free bit, and the bisection stops once the bracket is no wider than
# width or its low end has reached enough.
proc margin_deck {circuit open width enough} {
    global stop_ns decision_share top_charge most_steps
    return [string cat $circuit [string map [list @STOP@ ${stop_ns}n @SHARE@ $decision_share \
        @OPEN@ $open @TOP@ $top_charge @MOST@ $most_steps @WIDTH@ $width @ENOUGH@ $enough] {
.control
set num_threads=1

* bottom
tran 5n @STOP@
let difference = v(a) - v(b)
let share = abs(difference) / (v(VDD) + 1e-3)
meas tran bottom when share=@SHARE@ rise=last
let bottom_ns = bottom * 1e9
let bottom_difference = difference[length(time) - 1]
let bottom_volts = v(VDD)[length(time) - 1]
let sense = 1 - 2 * (bottom_difference gt 0)
set bottom_difference = "$&bottom_difference"
set sense = "$&sense"
echo result bottom_ns $&bottom_ns
echo result bottom_difference $bottom_difference
echo result bottom_volts $&bottom_volts
echo result sense $sense

* top
alterparam margin_at = @OPEN@
let moved = $sense * @TOP@
echo result top $&moved
alterparam margin = $&moved
reset
tran 5n @STOP@
let difference = v(a) - v(b)
let top_difference = difference[length(time) - 1]
let top_volts = v(VDD)[length(time) - 1]
echo result top_difference $&top_difference
echo result top_volts $&top_volts

* bisection
set low = 0
set high = @TOP@
set steps = 0
while $steps lt @MOST@
  let done = (($high - $low) le @WIDTH@) | ($low ge @ENOUGH@)
  if done
    break
  end
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let moved = $sense * $middle
  alterparam margin = $&moved
  reset
  tran 5n @STOP@
  let difference = v(a) - v(b)
  let end_difference = difference[length(time) - 1]
  echo step $middle $&end_difference
  let flipped = (end_difference * $bottom_difference) lt 0
  let next_low = flipped * $low + (1 - flipped) * $middle
  let next_high = flipped * $middle + (1 - flipped) * $high
  set low = "$&next_low"
  set high = "$&next_high"
  let next = $steps + 1
  set steps = "$&next"
end
echo result low $low
echo result high $high
echo result steps $steps
.endc
.end
}]]
}

# Noisy power-ups, for the tests. The draws go on from one tran to the next, so every power-up
# has its own noise. A noise-free power-up closes the run and must decide as the first did.
proc noisy_deck {circuit noise repeats} {
    global stop_ns decision_share after_ns
    dict with noise {}
    set stop [expr {$decision + $after_ns * 1e-9}]
    return [string cat $circuit [string map [list @STOP@ ${stop_ns}n @SHARE@ $decision_share \
        @NOISY_STOP@ $stop @DECISION@ $decision @REPEATS@ $repeats @OPEN@ $open @STEP@ $step \
        @LEVEL@ $level @VOLTS@ $decision_volts @SLOPE@ $slope] {
.control
set num_threads=1
alterparam noise_open = @OPEN@
alterparam noise_step = @STEP@
alterparam noise_level = @LEVEL@
alterparam noise_volts = @VOLTS@
alterparam noise_slope = @SLOPE@
reset

* noisy power-ups
set count = 0
repeat @REPEATS@
  tran 5n @NOISY_STOP@
  let difference = v(a) - v(b)
  meas tran at_decision find difference at=@DECISION@
  let end_volts = v(VDD)[length(time) - 1]
  let end_difference = difference[length(time) - 1]
  let next = $count + 1
  set count = "$&next"
  echo result repeat_end_$count $&end_difference
  echo result repeat_volts_$count $&end_volts
  echo result repeat_decision_$count $&at_decision
end

* noise-free again
alterparam noise_open = 1
alterparam noise_level = 0
reset
tran 5n @STOP@
let difference = v(a) - v(b)
let share = abs(difference) / (v(VDD) + 1e-3)
meas tran again when share=@SHARE@ rise=last
let again_ns = again * 1e9
echo result again_ns $&again_ns
.endc
.end
}]]
}

# A power-up that ends with the nodes less than 0.8 VDD apart has no value to compare.
proc settled {difference volts} {
    global settled_share
    return [expr {$volts > 0 && abs($difference) >= $settled_share * $volts}]
}

# Sets each named result in the caller, or fails on the first one missing or no number.
proc need {results names} {
    foreach name $names {
        if {![dict exists $results $name]} {
            error "no result $name"
        }
        set value [dict get $results $name]
        if {![string is double -strict $value]} {
            error "result $name is no number: '$value'"
        }
        uplevel 1 [list set $name $value]
    }
}

# Checks the noise deck's results and returns the noise-free power-up and the noise settings as
# a dict.
proc judge_noise {results} {
    need $results {decision_ns decision_volts end_volts end_difference stop_volts stop_difference
        tied_current lower_current slope bandwidth step open_ns level_na}
    if {![settled $end_difference $end_volts]} {
        error "the noise-free power-up ends unsettled, a - b = $end_difference V at VDD $end_volts V"
    }
    if {![settled $stop_difference $stop_volts] || ($stop_difference < 0) != ($end_difference < 0)} {
        error "the noise-free power-up has not settled on its final value when the noisy runs stop"
    }
    if {$lower_current <= 0 || $tied_current <= $lower_current || $slope <= 0} {
        error "the tied copy's current does not grow with VDD ($lower_current A, then $tied_current A)"
    }
    if {$bandwidth <= 0 || $step <= 0 || 2 * acos(-1) * $bandwidth * $step > 0.1} {
        error [format "a %g ns step is not under a tenth of the node's time constant at %.4g MHz" \
            [expr {$step * 1e9}] [expr {$bandwidth * 1e-6}]]
    }
    if {$open_ns <= 0 || $open_ns >= $decision_ns} {
        error "the noise window opens at $open_ns ns, not before the decision point at $decision_ns ns"
    }
    return [dict create decision [expr {$decision_ns * 1e-9}] decision_volts $decision_volts \
        end_volts $end_volts value [expr {$end_difference < 0}] step $step \
        open [expr {$open_ns * 1e-9}] level [expr {$level_na * 1e-9}] slope $slope bandwidth $bandwidth]
}

# Checks the kick deck's results and returns the kicks' times in s and responses in V/C. Charge
# moved towards a must raise a - b at the decision point, wherever it comes, and the first kick
# comes when the window opens.
proc judge_kicks {results noise} {
    global kicks
    set times {}
    set responses {}
    for {set k 0} {$k < $kicks} {incr k} {
        need $results [list kick_ns_$k kick_response_$k]
        set time [expr {[set kick_ns_$k] * 1e-9}]
        set response [set kick_response_$k]
        if {$response <= 0} {
            error "a kick at [set kick_ns_$k] ns moves a - b at the decision point by $response V/C"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "the kicks are not in order of time at [set kick_ns_$k] ns"
        }
        lappend times $time
        lappend responses $response
    }
    if {[dict exists $results kick_ns_$kicks]} {
        error "more than $kicks kicks"
    }
    if {abs([lindex $times 0] - [dict get $noise open]) > 1e-12} {
        error "the first kick is not at the window's opening"
    }
    return [list $times $responses]
}

# The sigma of the window's noise up to the decision point, as charge moved when the window
# opens. Each step of each node holds a charge whose sigma is the level, scaled as the deck
# scales it, times the step, and moves a - b at the decision point by that charge times the
# response to charge on that node. The kicks give the response to charge moved from b to a,
# that on a less that on b. The two were within 10 % of opposite on sample 1, so the sum of
# their squares is taken as half the square of the kick's, which leaves out under 0.2 % of the
# variance. Between kicks the response is interpolated in time, and before the first and after
# the last it is held. Noise after the decision point is left out: on sample 1 a kick ending
# there moved a - b by a thirteenth of what one at the window's opening did.
proc noise_sigma {noise times responses ramp_seconds} {
    global pulse_ns
    dict with noise {}
    foreach name {step level slope} {
        if {!([set $name] > 0)} {
            error "the noise $name is [set $name]"
        }
    }
    if {[llength $times] < 2 || [llength $times] != [llength $responses]} {
        error "the noise needs two kicks or more, each with its response"
    }
    if {!([lindex $responses 0] > 0)} {
        error "the kick at the window's opening moves a - b by [lindex $responses 0] V/C"
    }
    set middles [lmap time $times {expr {$time + $pulse_ns * 0.5e-9}}]
    set variance 0.0
    set steps [expr {int(ceil(($decision - $open) / $step - 1e-6))}]
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {$open + ($k + 0.5) * $step}]
        set volts [expr {$end_volts * min(1.0, $middle / $ramp_seconds)}]
        set scale [expr {min(1.0, exp(($volts - $decision_volts) / (2 * $slope)))}]
        set response [interpolate $middles $responses $middle]
        set variance [expr {$variance + ($level * $scale * $step * $response) ** 2 / 2}]
    }
    set sigma [expr {sqrt($variance) / [lindex $responses 0]}]
    if {!($sigma > 0)} {
        error "the noise at the decision point has a sigma of $sigma C"
    }
    return $sigma
}

proc interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {$x <= [lindex $xs $k]} {
            set x0 [lindex $xs $k-1]
            set y0 [lindex $ys $k-1]
            return [expr {$y0 + ([lindex $ys $k] - $y0) * ($x - $x0) / ([lindex $xs $k] - $x0)}]
        }
    }
    return [lindex $ys end]
}

# The normal distribution's upper tail, from the complementary error function of Numerical
# Recipes (a Chebyshev fit with a fractional error under 1.2e-7).
proc normal_tail {x} {
    set z [expr {abs($x) / sqrt(2)}]
    set t [expr {1 / (1 + 0.5 * $z)}]
    set erfc [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? $erfc / 2 : 1 - $erfc / 2}]
}

# The bisection's thresholds for a sigma, as {width enough} in C.
proc margin_thresholds {sigma} {
    global resolution enough_sigmas
    if {!($sigma > 0)} {
        error "the noise at the decision point has a sigma of $sigma C"
    }
    return [list [expr {$resolution / 0.4 * $sigma}] [expr {$enough_sigmas * $sigma}]]
}

# Checks the margin deck's results against the noise-free power-up and returns the bracket
# {low high} in C. The bracket must leave the chance of a flip within the row's resolution.
proc judge_margin {results noise sigma} {
    global top_charge resolution
    need $results {bottom_ns bottom_difference bottom_volts sense top top_difference top_volts low high steps}
    set decision_ns [expr {[dict get $noise decision] * 1e9}]
    set value [dict get $noise value]
    if {abs($bottom_ns - $decision_ns) > 0.001} {
        error "the margin run's noise-free power-up decides at $bottom_ns ns, not $decision_ns ns"
    }
    if {![settled $bottom_difference $bottom_volts] || ($bottom_difference < 0) != $value} {
        error "the bracket's bottom, with no charge moved, does not end as the noise-free power-up"
    }
    if {$sense != ($value ? 1 : -1) || abs($top - $sense * $top_charge) > 1e-6 * $top_charge} {
        error "the bracket's top moves [expr {$top * 1e15}] fC, not [expr {$top_charge * 1e15}] fC against the bit"
    }
    if {![settled $top_difference $top_volts] || ($top_difference < 0) == $value} {
        error [format "the bracket's top, %g fC, does not flip the bit (a - b = %g V at VDD %g V)" \
            [expr {$top_charge * 1e15}] $top_difference $top_volts]
    }
    if {!(0 <= $low && $low < $high && $high <= $top_charge)} {
        error "the bisection ended at $low to $high C, outside 0 to $top_charge C"
    }
    if {!($sigma > 0)} {
        error "the noise at the decision point has a sigma of $sigma C"
    }
    set span [expr {[normal_tail [expr {$low / $sigma}]] - [normal_tail [expr {$high / $sigma}]]}]
    if {$span > $resolution * 1.001} {
        error [format "the bisection ended at %g to %g aC, where the chance of a flip spans %.4g" \
            [expr {$low * 1e18}] [expr {$high * 1e18}] $span]
    }
    return [list $low $high]
}

# Checks the noisy deck's results and returns the bits.
proc judge_noisy {results repeats noise} {
    need $results {again_ns}
    set decision_ns [expr {[dict get $noise decision] * 1e9}]
    if {abs($again_ns - $decision_ns) > 0.001} {
        error "the closing noise-free power-up decides at $again_ns ns, not $decision_ns ns"
    }
    set bits {}
    for {set k 1} {$k <= $repeats} {incr k} {
        need $results [list repeat_end_$k repeat_volts_$k repeat_decision_$k]
        if {![settled [set repeat_end_$k] [set repeat_volts_$k]]} {
            error "noisy power-up $k ends unsettled, a - b = [set repeat_end_$k] V at VDD [set repeat_volts_$k] V"
        }
        lappend bits [expr {[set repeat_end_$k] < 0}]
    }
    if {[dict exists $results repeat_end_[expr {$repeats + 1}]]} {
        error "more than $repeats noisy power-ups"
    }
    return $bits
}

# The printed figures as a list of names and values. The chance of a flip is taken at the
# bracket's middle. The value is Z's while RE is high, so 0 when a powers up high, as in
# Liberty's state 0.
proc repeat_figures {noise sigma bracket {bits {}}} {
    dict with noise {}
    lassign $bracket low high
    set margin [expr {($low + $high) / 2}]
    set figures [list \
        puf_repeat_share [format %.4f [normal_tail [expr {$margin / $sigma}]]] \
        puf_repeat_margin_ac [format %.4g [expr {$margin * 1e18}]] \
        puf_repeat_margin_width_ac [format %.4g [expr {($high - $low) * 1e18}]] \
        puf_repeat_sigma_ac [format %.4g [expr {$sigma * 1e18}]] \
        puf_repeat_margin_sigmas [format %.4g [expr {$margin / $sigma}]] \
        puf_repeat_value $value \
        puf_repeat_decision_ns [format %.3f [expr {$decision * 1e9}]] \
        puf_repeat_decision_v [format %.4f $decision_volts] \
        puf_repeat_open_ns [format %.4f [expr {$open * 1e9}]] \
        puf_repeat_noise_na [format %.4g [expr {$level * 1e9}]] \
        puf_repeat_step_ns [format %.4g [expr {$step * 1e9}]] \
        puf_repeat_node_mhz [format %.4g [expr {$bandwidth * 1e-6}]]]
    if {[llength $bits]} {
        set flips [llength [lsearch -all -exact $bits [expr {!$value}]]]
        lappend figures puf_repeat_noisy_share [format %.4f [expr {double($flips) / [llength $bits]}]]
        set k 0
        foreach bit $bits {
            lappend figures puf_repeat_bit_[incr k] $bit
        }
    }
    return $figures
}

# options
# They are there for the tests and for studies: --repeats runs that many noisy power-ups beside
# the bisection, --step-ns gives the step before any halving, --noise-scale scales the noise,
# and --imbalance moves that charge from b to a at --imbalance-ns. signoff runs the bench
# without any.
proc main {argv} {
    global env ramp_ns
    set options [dict create --repeats 0 --step-ns 0.5 --noise-scale 1 --ramp-volts "" \
        --imbalance 0 --imbalance-ns 1e9]
    if {[llength $argv] % 2} {
        error "usage: tclsh benches/grpuf_repeat.tcl ?--repeats N? ?--step-ns NS? ?--noise-scale X? ?--ramp-volts V? ?--imbalance C --imbalance-ns NS?"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set repeats [dict get $options --repeats]
    if {![string is integer -strict $repeats] || $repeats < 0} {
        error "--repeats must be a whole number of at least 0, not '$repeats'"
    }
    foreach name {--step-ns --noise-scale --imbalance-ns} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
    }
    set imbalance [dict get $options --imbalance]
    if {![string is double -strict $imbalance]} {
        error "--imbalance must be a number of coulombs, not '$imbalance'"
    }
    set ramp_volts [dict get $options --ramp-volts]
    if {$ramp_volts ne "" && (![string is double -strict $ramp_volts] || $ramp_volts <= 0)} {
        error "--ramp-volts must be a positive number, not '$ramp_volts'"
    }

    # inputs
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set seed [header_seed $header]
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne $seed} {
        error "header seed $seed is not SIGNOFF_SEED $env(SIGNOFF_SEED)"
    }
    set cells [cell_copies $netlist]
    set out [file normalize $env(SIGNOFF_DIR)]
    set cells_path [file join $out repeat_cells.spice]
    file mkdir $out
    write_text $cells_path $cells
    set ramp_top [expr {$ramp_volts eq "" ? "{vdd}" : $ramp_volts}]
    set step [expr {[dict get $options --step-ns] * 1e-9}]
    set imbalance_at [expr {[dict get $options --imbalance-ns] * 1e-9}]
    set circuit [repeat_circuit $header $netlist $cells_path $step $ramp_top $imbalance $imbalance_at]

    # noise-free power-up and noise
    set folder [file join $out repeat]
    set tied [repeat_circuit $header $netlist $cells_path $step $ramp_top $imbalance $imbalance_at 1]
    set status [dict get [run_decks [list $folder [noise_deck $tied $step]] 1] $folder]
    set noise [judge_noise [run_results $folder $status]]
    dict set noise level [expr {[dict get $noise level] * [dict get $options --noise-scale]}]

    # kicks
    set folder [file join $out kicks]
    set deck [kick_deck $circuit [dict get $noise open] [dict get $noise decision]]
    set status [dict get [run_decks [list $folder $deck] 1] $folder]
    lassign [judge_kicks [run_results $folder $status] $noise] times responses
    set sigma [noise_sigma $noise $times $responses [expr {$ramp_ns * 1e-9}]]

    # margin, and the noisy power-ups beside it
    lassign [margin_thresholds $sigma] width enough
    set jobs [list [file join $out margin] [margin_deck $circuit [dict get $noise open] $width $enough]]
    if {$repeats > 0} {
        lappend jobs [file join $out noisy] [noisy_deck $circuit $noise $repeats]
    }
    set statuses [run_decks $jobs 2]
    set folder [file join $out margin]
    set bracket [judge_margin [run_results $folder [dict get $statuses $folder]] $noise $sigma]
    set bits {}
    if {$repeats > 0} {
        set folder [file join $out noisy]
        set bits [judge_noisy [run_results $folder [dict get $statuses $folder]] $repeats $noise]
    }
    foreach {name value} [repeat_figures $noise $sigma $bracket $bits] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "grpuf_repeat: $message"
        exit 1
    }
}
