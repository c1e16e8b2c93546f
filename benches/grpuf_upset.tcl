#!/usr/bin/env tclsh
# Critical charge of grpuf_sram_x1's storage nodes against the kit latch sg13g2_dlhq_1, at one corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools read.tcl]
source [file join $root tools ngspice.tcl]

# pulse shapes
# ngspice's EXP source with equal delays is exactly Q / (tau_fall - tau_rise) times
# (exp(-t/tau_fall) - exp(-t/tau_rise)), so its charge is its amplitude times (tau_fall - tau_rise).
# The square pulse has 1 ps edges, so its charge is its amplitude times its width at half height.
set tau_rise 5e-12
set tau_fall 50e-12
set square_width 50e-12
set square_edge 1e-12

# timing
# A flip is judged at half the supply 1 ns after the pulse starts, when the double exponential
# has decayed to exp(-20) of its peak and a run near the critical charge has long left the
# metastable point. The level before the pulse is read 10 ps ahead of it. A longest step of
# 2 ps took half the time of 1 ps and ended in the same 1 % bracket for every node at each
# corner but one, whose bracket lay next to it.
set gate_fall 0.3e-9
set pulse_at 0.6e-9
set read_at [expr {$pulse_at - 10e-12}]
set judge_at [expr {$pulse_at + 1e-9}]
set stop_at [expr {$judge_at + 50e-12}]
set time_step 2e-12

# search
# The bisection stops once its bracket is within 1 %, so the ratio of the least charges is
# known to 2 %. Nine geometric halvings take the bracket from 160 to 1.00996.
set bottom 1e-15
set top 160e-15
set resolution 0.01
set steps [expr {int(ceil(log(log($top / $bottom) / log(1 + $resolution)) / log(2)))}]

set kit_netlist [file join $root build extracted sg13g2_dlhq_1.spice]

# The current source of one pulse, positive into the node. Its deck sets sense to 1 or -1 from
# the level that it reads before the pulse, and the run without a pulse has sense 0.
proc injection {node shape} {
    global tau_rise tau_fall square_width square_edge pulse_at
    switch -- $shape {
        double {
            set amplitude "sense * charge / [expr {$tau_fall - $tau_rise}]"
            return "iupset 0 $node exp(0 {$amplitude} $pulse_at $tau_rise $pulse_at $tau_fall)"
        }
        square {
            set start [expr {$pulse_at - $square_edge / 2}]
            set flat [expr {$square_width - $square_edge}]
            return "iupset 0 $node pulse(0 {sense * charge / $square_width} $start $square_edge $square_edge $flat 1)"
        }
    }
    error "unknown pulse shape $shape"
}

# Our cell set by .ic with RE low. Returns {probe text}.
proc puf_fixture {node level} {
    if {$node ni {a b} || $level ni {high low}} {
        error "no storage node $node at level $level in grpuf_sram_x1"
    }
    if {($node eq "a") == ($level eq "high")} {
        lassign {"{vdd}" 0} a b
    } else {
        lassign {0 "{vdd}"} a b
    }
    return [list xdut.$node [string map [list @A@ $a @B@ $b] {
xdut RE Z VDD VSS grpuf_sram_x1
vsupply VDD 0 {vdd}
vground VSS 0 0
vread RE 0 0
.ic v(xdut.a)=@A@ v(xdut.b)=@B@
}]]
}

# The kit latch written through GATE, which then closes, so its own loop holds the state while
# the pulse arrives. qint follows D. Returns {probe text}.
proc kit_fixture {node level} {
    global gate_fall
    if {$node ni {qint qint_b} || $level ni {high low}} {
        error "no storage node $node at level $level in sg13g2_dlhq_1"
    }
    set data [expr {($node eq "qint") == ($level eq "high") ? "{vdd}" : 0}]
    return [list xkit.$node [string map [list @DATA@ $data @FALL@ $gate_fall \
        @LOW@ [expr {$gate_fall + 20e-12}]] {
xkit Q D GATE VDD VSS sg13g2_dlhq_1
vsupply VDD 0 {vdd}
vground VSS 0 0
vdata D 0 @DATA@
vgate GATE 0 pwl(0 {vdd} @FALL@ {vdd} @LOW@ 0)
}]]
}

# One node's search in one ngspice process: a run without a pulse, the bracket's bottom and top,
# then a geometric bisection on the charge. The flip test in the loop compares the level after
# the pulse with the level before it on either side of half the supply.
proc upset_deck {title includes probe fixture source bottom top steps} {
    global read_at judge_at stop_at time_step
    set lines {}
    foreach path $includes {
        lappend lines ".include $path"
    }
    return [string map [list @TITLE@ $title @INCLUDES@ [join $lines "\n"] @FIXTURE@ [string trim $fixture] \
        @SOURCE@ $source @PROBE@ $probe @BOTTOM@ $bottom @TOP@ $top @STEPS@ $steps \
        @READ@ $read_at @JUDGE@ $judge_at @STOP@ $stop_at @STEP@ $time_step] {* @TITLE@
@INCLUDES@

@FIXTURE@
@SOURCE@
.param charge=@BOTTOM@ sense=0
.tran @STEP@ @STOP@ 0 @STEP@

.control
set num_threads=1

* state without a pulse
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran level_before find v(@PROBE@) at=@READ@
meas tran level_held find v(@PROBE@) at=@JUDGE@
let direction = 2 * (level_before lt half) - 1
echo result supply $&supply
echo result before $&level_before
echo result held $&level_held
echo result bottom @BOTTOM@
echo result top @TOP@
set half_volts = "$&half"
set before_volts = "$&level_before"
set sense_value = "$&direction"
alterparam sense = $sense_value

* bracket
alterparam charge = @BOTTOM@
reset
run
meas tran level_after find v(@PROBE@) at=@JUDGE@
echo result bottom_after $&level_after
alterparam charge = @TOP@
reset
run
meas tran level_after find v(@PROBE@) at=@JUDGE@
echo result top_after $&level_after

* bisection
set low = @BOTTOM@
set high = @TOP@
repeat @STEPS@
  let middle = sqrt($low * $high)
  set middle_charge = "$&middle"
  alterparam charge = $middle_charge
  reset
  run
  meas tran level_after find v(@PROBE@) at=@JUDGE@
  echo step $middle_charge $&level_after
  let flipped = ((level_after - $half_volts) * ($before_volts - $half_volts)) lt 0
  let next_low = flipped * $low + (1 - flipped) * $middle_charge
  let next_high = flipped * $middle_charge + (1 - flipped) * $high
  set low = "$&next_low"
  set high = "$&next_high"
end
echo result low $low
echo result high $high
.endc
.end
}]
}

# The critical charge in coulombs from one node's run, or an error. The node must read the
# expected level before the pulse and hold it without one, the bottom must not flip it and the
# top must, and the bisection must end within 1 %.
proc upset_charge {folder status level vdd} {
    set results [run_results $folder $status]
    foreach name {supply before held bottom top bottom_after top_after low high} {
        set $name [result $results $folder $name]
    }
    if {abs($supply - $vdd) > 1e-3} {
        error "$folder: the supply is $supply V, not $vdd V"
    }
    set half [expr {$supply / 2}]
    set rail [expr {$level eq "high" ? $supply : 0.0}]
    if {abs($before - $rail) > 0.1 * $supply} {
        error "$folder: the node reads $before V before the pulse, not $level"
    }
    if {abs($held - $rail) > 0.1 * $supply} {
        error "$folder: the node does not hold its state without a pulse ($held V)"
    }
    if {($bottom_after - $half) * ($before - $half) < 0} {
        error "$folder: the node flips at the bottom of the bracket, [expr {$bottom * 1e15}] fC"
    }
    if {($top_after - $half) * ($before - $half) >= 0} {
        error "$folder: the node does not flip at the top of the bracket, [expr {$top * 1e15}] fC"
    }
    if {!($bottom <= $low && $low < $high && $high <= $top)} {
        error "$folder: the bisection ended at $low to $high C, outside $bottom to $top C"
    }
    if {$high > (1 + $::resolution) * $low} {
        error "$folder: the bisection ended at $low to $high C, wider than [expr {$::resolution * 100}] %"
    }
    return [expr {sqrt($low * $high)}]
}

# The printed figures in fC from the charges found, by run name. The least and the ratio are
# left out unless every node that they cover has a charge.
proc upset_figures {charges} {
    set figures [dict create]
    set groups {
        puf {puf_a_high puf_a_low puf_b_high puf_b_low}
        kit {kit_qint_high kit_qint_low kit_qint_b_high kit_qint_b_low}
    }
    set least [dict create]
    foreach {group names} $groups {
        set complete 1
        foreach name $names {
            if {![dict exists $charges $name]} {
                set complete 0
                continue
            }
            set charge [expr {[dict get $charges $name] * 1e15}]
            dict set figures [regsub {^(puf|kit)_} $name {\1_qcrit_}]_fc $charge
            if {![dict exists $least $group] || $charge < [dict get $least $group]} {
                dict set least $group $charge
            }
        }
        if {!$complete} {
            dict unset least $group
        }
    }
    if {[dict exists $charges puf_a_high_square]} {
        dict set figures puf_qcrit_a_high_square_fc [expr {[dict get $charges puf_a_high_square] * 1e15}]
    }
    foreach group {puf kit} {
        if {[dict exists $least $group]} {
            dict set figures ${group}_qcrit_min_fc [dict get $least $group]
        }
    }
    if {[dict exists $least puf] && [dict exists $least kit]} {
        dict set figures puf_qcrit_ratio [expr {[dict get $least puf] / [dict get $least kit]}]
    }
    return $figures
}

# The whole bench at the corner that signoff's variables name. Returns {figures failures}, and
# throws when an input is missing.
proc upset_bench {kit_netlist} {
    global env bottom top steps
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set out [file normalize $env(SIGNOFF_DIR)]
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD is not a number: $vdd"
    }
    if {![file readable $header]} {
        error "missing header $header"
    }
    foreach {path cell ports} [list $netlist grpuf_sram_x1 {RE Z VDD VSS} \
            $kit_netlist sg13g2_dlhq_1 {Q D GATE VDD VSS}] {
        set found [netlist_ports $path $cell]
        if {[string toupper $found] ne $ports} {
            error "$path gives $cell the ports '$found', not $ports"
        }
    }

    # decks
    set runs {
        puf_a_high        puf a      high double
        puf_a_low         puf a      low  double
        puf_b_high        puf b      high double
        puf_b_low         puf b      low  double
        kit_qint_high     kit qint   high double
        kit_qint_low      kit qint   low  double
        kit_qint_b_high   kit qint_b high double
        kit_qint_b_low    kit qint_b low  double
        puf_a_high_square puf a      high square
    }
    set jobs {}
    foreach {name cell node level shape} $runs {
        lassign [${cell}_fixture $node $level] probe fixture
        set includes [list $header [expr {$cell eq "puf" ? $netlist : $kit_netlist}]]
        set title "critical charge of $probe holding $level, $shape pulse, generated by benches/grpuf_upset.tcl"
        lappend jobs [file join $out $name] \
            [upset_deck $title $includes $probe $fixture [injection $probe $shape] $bottom $top $steps]
    }
    file mkdir $out
    set statuses [run_decks $jobs [exec nproc]]

    # results
    set charges [dict create]
    set failures {}
    foreach {name cell node level shape} $runs {
        set folder [file join $out $name]
        if {[catch {upset_charge $folder [dict get $statuses $folder] $level $vdd} charge]} {
            lappend failures $charge
        } else {
            dict set charges $name $charge
        }
    }
    return [list [upset_figures $charges] $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {upset_bench $kit_netlist} outcome]} {
        puts stderr "grpuf_upset: $outcome"
        exit 1
    }
    lassign $outcome figures failures
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
    foreach failure $failures {
        puts stderr "grpuf_upset: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
