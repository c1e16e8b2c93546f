# ngspice decks of the characteriser: delay tables, pin capacitance, leakage, running power and
# bench figures. Each deck prints its values as "result NAME VALUE" lines.

# Thresholds, as shares of VDD
set ::delay_threshold 0.5
set ::slew_low 0.2
set ::slew_high 0.8

# Input slew of the pin capacitance runs, in ns, the second of the kit's grid, and the time
# at the end of each edge's window over which the charge is averaged, longer than the ring's
# slowest period
set ::capacitance_slew 0.0966
set ::capacitance_average_ns 1.5

# Time before the first edge, and the settling time after each ramp: a fixed part and a part for
# each pF of the largest load.
set ::lead_ns 1.0
set ::settle_ns 3.0
set ::settle_ns_per_pf 25.0

# Output pull of a read before an enable arc: its conductance in S, and how long it holds the
# output at the other rail, in ns
set ::pull_siemens 0.01
set ::pull_ns 1.0

# Print step and largest time step in ps, with the solver options that signoff's arcs check
# uses. Against a 1 ps step these moved no crossing by more than 2 ps on a 1 ns edge.
set ::step_ps 10
set ::largest_step_ps 100
set ::solver_options ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

proc model_path {name} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $name]
}

proc deck_header {title corner netlist} {
    set process [dict get $corner process]
    set lines [list "* $title" \
        "* [dict get $corner name]: mos_$process, [dict get $corner vdd] V, [dict get $corner temp] C" \
        ".lib [model_path cornerMOSlv.lib] mos_$process" \
        ".lib [model_path cornerMOShv.lib] mos_$process" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file normalize $netlist]"]
    return [join $lines "\n"]
}

# An instance line, with each port's node from a dict; supplies default to the instance's own.
proc instance_line {name cell ports nodes} {
    set line "x$name"
    foreach port $ports {
        if {[dict exists $nodes $port]} {
            append line " " [dict get $nodes $port]
        } else {
            error "$cell: port $port has no node"
        }
    }
    return "$line $cell"
}

# Nodes of every port of one instance: those given, then each static input on VDD's or VSS's
# node, each other input by its value in the state (on the high or low node, where %s stands
# for the pin, and low where the state leaves the pin out), and each output on a node of its own
# ending in the suffix.
proc instance_nodes {cell given state high low suffix} {
    set nodes $given
    foreach pin [dict get $cell order] {
        if {[dict exists $nodes $pin]} {
            continue
        }
        if {[dict get $cell pins $pin direction] eq "input"} {
            set static [dict get $cell pins $pin static]
            if {$static ne ""} {
                dict set nodes $pin [dict get $nodes [expr {$static ? "VDD" : "VSS"}]]
                continue
            }
            set value [expr {[dict exists $state $pin] ? [dict get $state $pin] : 0}]
            dict set nodes $pin [string map [list %s [spice_name $pin]] [expr {$value ? $high : $low}]]
        } else {
            dict set nodes $pin out_[spice_name $pin]$suffix
        }
    }
    return $nodes
}

# A source for each side input at its level in the state.
proc side_sources {cell state from vdd} {
    set lines {}
    set inputs [input_pins $cell]
    dict for {pin value} $state {
        if {$pin in $inputs && $pin ne $from} {
            set name [spice_name $pin]
            lappend lines "vside_$name side_$name 0 [expr {$value * $vdd}]"
        }
    }
    return $lines
}

# stored state

# The nets of a subcircuit: ports and every node of its devices, in lower case as ngspice
# takes them.
proc netlist_nets {path cell} {
    lassign [subckt_body $path $cell] ports body
    set nets [string tolower $ports]
    foreach line $body {
        set line [string trim $line]
        set tokens [regexp -all -inline {\S+} [regsub -all {\S+\s*=\s*\S+} $line ""]]
        switch -regexp -- [string tolower [string index $line 0]] {
            {[xm]} { set nodes [lrange $tokens 1 end-1] }
            {[crdl]} { set nodes [lrange $tokens 1 2] }
            default { set nodes {} }
        }
        lappend nets {*}[string tolower $nodes]
    }
    return [lsort -unique $nets]
}

# Every net of a stored state must be in the netlist, or its .ic would set nothing.
proc check_stored_nets {cell netlist} {
    set stored [dict get $cell state]
    if {$stored eq ""} {
        return
    }
    set nets [netlist_nets $netlist [dict get $cell name]]
    foreach {net level} [dict get $stored nets] {
        if {[string tolower $net] ni $nets} {
            error "[dict get $cell name]: state net $net is not in $netlist"
        }
    }
}

# The stored nets and their levels for the variable's value in a side state, or for Liberty's
# state 0 where the side state leaves the variable out. A state that presets or clears has none.
proc stored_levels {cell state} {
    set stored [dict get $cell state]
    if {$stored eq "" || [state_forced $cell $state]} {
        return {}
    }
    set name [dict get $stored name]
    set value [expr {[dict exists $state $name] ? [dict get $state $name] : 0}]
    set levels {}
    foreach {net level} [dict get $stored nets] {
        lappend levels $net [expr {$level ^ $value}]
    }
    return $levels
}

# Lines that start the stored nets of instance xNAME at their levels: .ic for a transient and
# .nodeset for an operating point, which .ic does not reach.
proc stored_start {cell state name command vdd} {
    set lines {}
    foreach {net level} [stored_levels $cell $state] {
        lappend lines "$command v(x$name.$net)=[expr {$level * $vdd}]"
    }
    return $lines
}

# Measures of the stored nets of instance xNAME at a time in ns, or at the operating point when
# the time is "", as results s_NAME_NET. Returns {lines held}, held being a list of result and
# level for check_held.
proc stored_measures {cell state name at} {
    set lines {}
    set held {}
    foreach {net level} [stored_levels $cell $state] {
        set result s_${name}_$net
        if {$at eq ""} {
            lappend lines "let $result = v(x$name.$net)"
        } else {
            lappend lines "meas tran $result find v(x$name.$net) at=[format_time $at]"
        }
        lappend lines "echo result $result \$&$result"
        lappend held $result $level
    }
    return [list $lines $held]
}

# A run fails if a stored net ended more than 10 % of VDD from its level, so that no table comes
# from a cell that flipped.
proc check_held {deck results folder} {
    if {![dict exists $deck held]} {
        return
    }
    set vdd [dict get $deck vdd]
    foreach {name level} [dict get $deck held] {
        set value [result $results $folder $name]
        if {abs($value - $level * $vdd) > 0.1 * $vdd} {
            error "$folder: stored net $name ends at $value V, not [expr {$level * $vdd}] V"
        }
    }
}

proc ramp_ns {slew} {
    return [expr {$slew / ($::slew_high - $::slew_low)}]
}

# A cell may give its own part for each pF, for a weak output.
proc settle_ns {cell} {
    set per_pf [dict get $cell settle]
    if {$per_pf eq ""} {
        set per_pf $::settle_ns_per_pf
    }
    return [expr {$::settle_ns + $per_pf * [tcl::mathfunc::max {*}[dict get $cell loads]]}]
}

# A piecewise-linear source from a start level and a list of {time level} steps, each a ramp of
# ramp_ns, all times in ns.
proc pwl_source {name node start steps ramp vdd} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {time next} $steps {
        lappend points ${time}n [expr {$level * $vdd}] [format %.6gn [expr {$time + $ramp}]] \
            [expr {$next * $vdd}]
        set level $next
    }
    return "v$name $node 0 pwl([join $points { }])"
}

proc format_time {ns} {
    return [format %.6gn $ns]
}

# Measures of one output edge on one instance: the 50 % crossing, the 20 % and 80 % crossings,
# the supply charge over the window, the supply current at its end and the level at its end.
proc edge_measures {prefix node supply direction from to vdd} {
    set lines {}
    foreach {name share} [list t50 $::delay_threshold t20 $::slew_low t80 $::slew_high] {
        lappend lines "meas tran ${prefix}_$name when v($node)=[expr {$share * $vdd}]\
            $direction=1 from=[format_time $from] to=[format_time $to]"
    }
    lappend lines "meas tran ${prefix}_q integ i($supply) from=[format_time $from] to=[format_time $to]"
    lappend lines "meas tran ${prefix}_il avg i($supply) from=[format_time [expr {$to - 0.3}]]\
        to=[format_time [expr {$to - 0.02}]]"
    lappend lines "meas tran ${prefix}_end find v($node) at=[format_time [expr {$to - 0.01}]]"
    foreach name {t50 t20 t80 q il end} {
        lappend lines "echo result ${prefix}_$name \$&${prefix}_$name"
    }
    return $lines
}

# One arc at one input slew and one side state, with one instance a load. Returns a dict with
# the deck's text and its edges: for each, the input's start time in ns, the output's direction
# and the kind of arc that it measures.
proc delay_deck {cell corner netlist arc state slew} {
    set name [dict get $cell name]
    set ports [netlist_ports $netlist $name]
    set vdd [dict get $corner vdd]
    set loads [dict get $cell loads]
    set ramp [ramp_ns $slew]
    set window [expr {$ramp + [settle_ns $cell]}]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set output out_[spice_name $to]
    set function [dict get $cell pins $to function]

    # input steps and output directions
    set first $::lead_ns
    set pulled ""
    set holds 1
    if {[dict get $arc kind] in {preset clear}} {
        # The rise of the pin rewrites the stored state, so it is the only edge, and the stored
        # nets end at no level that could be held.
        set start 0
        set steps [list $first 1]
        set directions [expr {[dict get $arc kind] eq "preset" ? "rise" : "fall"}]
        set kinds [list [dict get $arc kind]]
        set initial ""
        set holds 0
    } elseif {[dict get $arc kind] eq "combinational"} {
        set start 0
        set steps [list $first 1 [expr {$first + $window}] 0]
        set after_rise [function_value $function [dict merge $state [dict create $from 1]]]
        set directions [expr {$after_rise ? {rise fall} : {fall rise}}]
        set kinds {combinational combinational}
        set initial ""
    } else {
        set enabling [dict get $arc enabling]
        set level [dict get $state level]
        set directions [list [expr {$level ? "rise" : "fall"}] [expr {$level ? "fall" : "rise"}]]
        set kinds {three_state_enable three_state_disable}
        if {[dict get $cell state] eq ""} {
            set start [expr {1 - $enabling}]
            set steps [list $first $enabling [expr {$first + $window}] $start]
            set initial [expr {1 - $level}]
        } else {
            # A stored state never changes, so the inner nodes of the read stage keep the charge
            # of the last read. The deck reads once, disables, and pulls the output to the other
            # rail before the enable that it measures, as signoff's arcs check does.
            set start $enabling
            set pulled [expr {1 - $level}]
            set pull_from [expr {$first + $ramp + 0.1}]
            set pull_to [expr {$pull_from + $::pull_ns}]
            set read $first
            set first [expr {$pull_to + 0.5}]
            set steps [list $read [expr {1 - $enabling}] $first $enabling \
                [expr {$first + $window}] [expr {1 - $enabling}]]
            set initial ""
        }
    }
    set times [lrange [list $first [expr {$first + $window}]] 0 [llength $kinds]-1]
    set stop [expr {[lindex $times end] + $window}]

    check_stored_nets $cell $netlist
    set lines [list [deck_header "$name, $from to $to, slew $slew ns" $corner $netlist]]
    lappend lines [pwl_source input in $start $steps $ramp $vdd]
    lappend lines {*}[side_sources $cell $state $from $vdd]
    if {$pulled ne ""} {
        set points {}
        foreach time [list $pull_from [expr {$pull_from + 0.05}] $pull_to [expr {$pull_to + 0.05}]] {
            lappend points [format_time $time]
        }
        lassign $points on full release off
        lappend lines "vpull pull 0 pwl(0 0 $on 0 $full $::pull_siemens $release $::pull_siemens $off 0)"
    }
    set measures {}
    set held {}
    set index 0
    foreach load $loads {
        incr index
        set nodes [instance_nodes $cell [dict create VDD supply_$index VSS 0 $from in] $state \
            side_%s side_%s _$index]
        lappend lines "vsupply_$index supply_$index 0 {vdd}"
        lappend lines [instance_line $index $name $ports $nodes]
        lappend lines "cload_$index ${output}_$index 0 ${load}p"
        if {$initial ne ""} {
            lappend lines ".ic v(${output}_$index)=[expr {$initial * $vdd}]"
        }
        if {$pulled ne ""} {
            lappend lines "bpull_$index ${output}_$index 0\
                i=v(pull)*(v(${output}_$index)-[expr {$pulled * $vdd}])"
        }
        lappend lines {*}[stored_start $cell $state $index .ic $vdd]
        set edge 0
        foreach time $times direction $directions kind $kinds {
            incr edge
            if {$kind eq "three_state_disable"} {
                continue
            }
            lappend measures {*}[edge_measures e${edge}_$index ${output}_$index vsupply_$index \
                $direction $time [expr {$time + $window}] $vdd]
        }
        if {$holds} {
            lassign [stored_measures $cell $state $index [expr {$stop - 0.01}]] stored_lines stored_held
            lappend measures {*}$stored_lines
            lappend held {*}$stored_held
        }
    }
    lappend lines $::solver_options ".tran [format %gp $::step_ps] [format_time $stop] 0 [format %gp $::largest_step_ps]"
    lappend lines ".control" "set num_threads=1" "run" {*}$measures ".endc" ".end"
    set edges {}
    set edge 0
    foreach time $times direction $directions kind $kinds {
        lappend edges [dict create edge [incr edge] start $time direction $direction kind $kind]
    }
    return [dict create text "[join $lines \n]\n" edges $edges ramp $ramp window $window vdd $vdd \
        loads $loads held $held]
}

# Disable arcs at every input slew at once, one instance each. The output is held at half VDD by
# a source, so the table needs no load. The delay runs from the input's 50 % crossing to the
# source's current falling to 10 % of its enabled value, when the output is nearly released, and
# the slew is the current's fall from 80 % to 20 % of that value.
proc disable_deck {cell corner netlist arc state slews} {
    set name [dict get $cell name]
    set ports [netlist_ports $netlist $name]
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set output out_[spice_name [dict get $arc to]]
    set enabling [dict get $arc enabling]
    set edge $::lead_ns
    set window [expr {[ramp_ns [tcl::mathfunc::max {*}$slews]] + $::settle_ns}]
    check_stored_nets $cell $netlist
    set lines [list [deck_header "$name, $from to [dict get $arc to] disabled" $corner $netlist]]
    lappend lines {*}[side_sources $cell $state $from $vdd]
    set measures {}
    set held {}
    set index 0
    foreach slew $slews {
        incr index
        set ramp [ramp_ns $slew]
        lappend lines [pwl_source input_$index in_$index $enabling \
            [list $edge [expr {1 - $enabling}]] $ramp $vdd]
        set nodes [instance_nodes $cell [dict create VDD supply_$index VSS 0 $from in_$index] \
            $state side_%s side_%s _$index]
        lappend lines "vsupply_$index supply_$index 0 {vdd}"
        lappend lines [instance_line $index $name $ports $nodes]
        lappend lines "vhold_$index ${output}_$index 0 {vdd/2}"
        lappend lines {*}[stored_start $cell $state $index .ic $vdd]
        set before [expr {$edge - 0.05}]
        set end [expr {$edge + $window}]
        lappend measures "meas tran d_${index}_i0 avg i(vhold_$index) from=[format_time\
            [expr {$before - 0.2}]] to=[format_time $before]"
        lappend measures "let d_${index}_abs = abs(i(vhold_$index))"
        foreach {measure share} {t10 0.1 t20 0.2 t80 0.8} {
            lappend measures "let d_${index}_at_$measure = $share * abs(d_${index}_i0)"
            lappend measures "meas tran d_${index}_$measure when d_${index}_abs=\$&d_${index}_at_$measure\
                fall=1 from=[format_time $edge] to=[format_time $end]"
        }
        lappend measures "meas tran d_${index}_i1 avg i(vhold_$index) from=[format_time\
            [expr {$end - 0.3}]] to=[format_time [expr {$end - 0.02}]]"
        foreach measure {i0 t10 t20 t80 i1} {
            lappend measures "echo result d_${index}_$measure \$&d_${index}_$measure"
        }
        lassign [stored_measures $cell $state $index [expr {$end - 0.01}]] stored_lines stored_held
        lappend measures {*}$stored_lines
        lappend held {*}$stored_held
    }
    set stop [expr {$edge + $window}]
    lappend lines $::solver_options ".tran [format %gp $::step_ps] [format_time $stop] 0 [format %gp $::largest_step_ps]"
    lappend lines ".control" "set num_threads=1" "run" {*}$measures ".endc" ".end"
    return [dict create text "[join $lines \n]\n" vdd $vdd edge $edge slews $slews held $held]
}

# Input capacitance of every input at one slew, one instance and one source each, with the other
# inputs at the first state that lets the pin switch an output, and every output loaded by the
# first load of the grid. Three-state outputs are measured the same way with the output disabled.
# Each capacitance is the source's charge from the edge's start, over VDD. The charge is averaged
# over the window's last part, because a pin that starts an oscillator keeps exchanging charge
# with it, and the value at one instant then depends on the phase. A static input has no arc, so
# the other inputs are low. The pin that presets or clears a stored state rewrites it, and the
# stored nets of its instance are not held.
proc capacitance_deck {cell corner netlist slew} {
    set name [dict get $cell name]
    set ports [netlist_ports $netlist $name]
    set vdd [dict get $corner vdd]
    set load [lindex [dict get $cell loads] 0]
    set ramp [ramp_ns $slew]
    set window [expr {$ramp + $::settle_ns}]
    set first $::lead_ns
    set second [expr {$first + $window}]
    set arcs [cell_arcs $cell]
    check_stored_nets $cell $netlist
    set stop [expr {$second + $window}]
    set lines [list [deck_header "$name, pin capacitance" $corner $netlist]]
    set measures {}
    set held {}
    set pins {}
    foreach pin [dict get $cell order] {
        set spec [dict get $cell pins $pin]
        if {[dict get $spec direction] eq "input"} {
            set state [dict create]
            foreach arc $arcs {
                if {[dict get $arc from] eq $pin} {
                    set state [lindex [dict get $arc states] 0]
                    break
                }
            }
        } elseif {[dict get $spec three_state] ne ""} {
            set state [disabled_state $cell [dict get $spec three_state]]
        } else {
            continue
        }
        lappend pins $pin
        set label [spice_name $pin]
        set nodes [instance_nodes $cell [dict create VDD vdd VSS 0 $pin drive_$label] $state vdd 0 _$label]
        foreach other [dict get $cell order] {
            if {$other ne $pin && [dict get $cell pins $other direction] eq "output"} {
                set other [spice_name $other]
                lappend lines "cload_${other}_$label out_${other}_$label 0 ${load}p"
            }
        }
        lappend lines [instance_line $label $name $ports $nodes]
        lappend lines {*}[stored_start $cell $state $label .ic $vdd]
        lappend lines [pwl_source drive_$label drive_$label 0 [list $first 1 $second 0] $ramp $vdd]
        lappend measures "let charge_$label = integ(i(vdrive_$label))"
        foreach edge {rise fall} time [list $first $second] {
            set end [expr {$time + $window}]
            lappend measures "meas tran c_${label}_${edge}_start find charge_$label at=[format_time $time]"
            lappend measures "meas tran c_${label}_${edge}_end avg charge_$label from=[format_time\
                [expr {$end - $::capacitance_average_ns}]] to=[format_time $end]"
            lappend measures "let c_${label}_$edge = c_${label}_${edge}_end - c_${label}_${edge}_start"
            lappend measures "echo result c_${label}_$edge \$&c_${label}_$edge"
        }
        set stored [dict get $cell state]
        if {$stored eq "" || [dict get $stored pin] ne $pin} {
            lassign [stored_measures $cell $state $label [expr {$stop - 0.01}]] stored_lines stored_held
            lappend measures {*}$stored_lines
            lappend held {*}$stored_held
        }
    }
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines $::solver_options ".tran [format %gp $::step_ps] [format_time $stop] 0 [format %gp $::largest_step_ps]"
    lappend lines ".control" "set num_threads=1" "run" {*}$measures ".endc" ".end"
    return [dict create text "[join $lines \n]\n" vdd $vdd pins $pins held $held]
}

# A state of the inputs that disables a three-state output.
proc disabled_state {cell expression} {
    foreach state [all_states [input_pins $cell]] {
        if {[function_value $expression $state]} {
            return $state
        }
    }
    error "[dict get $cell name]: no input state disables $expression"
}

# Leakage in every input state, and each stored state, by an operating point, one instance and
# supply each. An oscillator's running state is left out here and measured by running_deck. While
# a preset or clear pin is high it forces the stored value, so that state leaves the variable out.
proc leakage_deck {cell corner netlist} {
    set name [dict get $cell name]
    set ports [netlist_ports $netlist $name]
    check_stored_nets $cell $netlist
    set lines [list [deck_header "$name, leakage" $corner $netlist]]
    set measures {}
    set held {}
    set states [leakage_states $cell]
    set index 0
    foreach state $states {
        incr index
        set nodes [instance_nodes $cell [dict create VDD supply_$index VSS 0] $state supply_$index 0 \
            _$index]
        lappend lines "vsupply_$index supply_$index 0 {vdd}"
        lappend lines [instance_line $index $name $ports $nodes]
        lappend lines {*}[stored_start $cell $state $index .nodeset [dict get $corner vdd]]
        lappend measures "let l_$index = i(vsupply_$index)" "echo result l_$index \$&l_$index"
        lassign [stored_measures $cell $state $index ""] stored_lines stored_held
        lappend measures {*}$stored_lines
        lappend held {*}$stored_held
    }
    if {![llength $states]} {
        return ""
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$measures ".endc" ".end"
    return [dict create text "[join $lines \n]\n" vdd [dict get $corner vdd] states $states \
        held $held]
}

proc leakage_states {cell} {
    set states {}
    set running [dict get $cell running]
    foreach state [all_states [side_names $cell]] {
        if {$running ne "" && $state eq $running} {
            continue
        }
        if {[state_forced $cell $state]} {
            set state [dict remove $state [dict get $cell state name]]
        }
        if {$state ni $states} {
            lappend states $state
        }
    }
    return $states
}

# An oscillator's average supply current over ten periods of its output, unloaded, in the state
# that runs it, after three periods to settle.
proc running_deck {cell corner netlist} {
    set name [dict get $cell name]
    set ports [netlist_ports $netlist $name]
    set state [dict get $cell running]
    set vdd [dict get $corner vdd]
    set nodes [instance_nodes $cell [dict create VDD vdd VSS 0] $state vdd 0 ""]
    set output ""
    foreach pin [dict get $cell order] {
        if {[dict get $cell pins $pin direction] eq "output"} {
            set output out_[spice_name $pin]
        }
    }
    set lines [list [deck_header "$name, running" $corner $netlist]]
    lappend lines "vsupply vdd 0 {vdd}" [instance_line dut $name $ports $nodes]
    lappend lines $::solver_options ".tran [format %gp $::step_ps] 40n 0 [format %gp $::largest_step_ps]"
    set half [expr {$vdd / 2}]
    lappend lines ".control" "set num_threads=1" "run" \
        "meas tran r_first when v($output)=$half rise=3" \
        "meas tran r_last when v($output)=$half rise=13" \
        "meas tran r_current avg i(vsupply) from=\$&r_first to=\$&r_last" \
        "echo result r_current \$&r_current" ".endc" ".end"
    return [dict create text "[join $lines \n]\n" vdd $vdd]
}

# A bench deck run with the characteriser's models and netlist in place of signoff's: the
# header follows the deck's title line.
proc bench_deck {cell corner netlist deck} {
    set lines [split [read_text $deck] "\n"]
    set header [deck_header "[dict get $cell name], [file tail $deck]" $corner $netlist]
    return [dict create text "[lindex $lines 0]\n$header\n[join [lrange $lines 1 end] \n]\n"]
}

# The "NAME = VALUE" figures that a bench prints.
proc bench_figures {folder} {
    set figures [dict create]
    foreach line [split [read_text [file join $folder run.log]] "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
