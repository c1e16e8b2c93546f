# The characteriser's description of a library: its corners, cells, pins and special measurements.

source [file join [file dirname [file dirname [file normalize [info script]]]] tools read.tcl]

# A library file calls these procedures, which fill the dict ::description.
set ::description [dict create name "" netlist "" lef "" corners "" cells ""]

proc library {name args} {
    dict set ::description name $name
    foreach {option value} $args {
        switch -- $option {
            -netlist { dict set ::description netlist $value }
            -lef { dict set ::description lef $value }
            -corners { dict set ::description corners [read_corners $value] }
            default { error "library $name: unknown option $option" }
        }
    }
}

# Loads and slews default to the kit's 7 by 7 grid for a drive-1 cell, with midpoints added
# where linear interpolation on the kit's grid alone missed ngspice by more than 5 %.
set ::kit_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set ::kit_loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
set ::added_slews {0.2517 0.4851 0.9519 1.8852}
set ::added_loads {0.0038 0.0066 0.0094 0.0122 0.0178}

proc merged {values added} {
    return [lsort -real [concat $values $added]]
}

proc cell {name {body ""}} {
    set ::current [dict create name $name pins "" order "" \
        slews [merged $::kit_slews $::added_slews] loads [merged $::kit_loads $::added_loads] \
        running "" attributes "" state "" settle ""]
    uplevel #0 $body
    check_pins $::current
    check_state $::current
    foreach pin [dict get $::current order] {
        pin_slews $::current $pin
    }
    dict set ::description cells $name $::current
    unset ::current
}

# A pin is a name, or one bit of a bus (TRIM[0]).
proc check_pin_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[(0|[1-9][0-9]*)\])?$} $name]} {
        error "pin $name: not a name or a bit of a bus"
    }
}

# An input with -static LEVEL sets no output, like a trim bit. Every run holds it at that level
# but its own capacitance run, and no arc or side state takes it. An input with -max_transition
# NS has that limit in Liberty, and the arcs from it stop at the first slew of the grid at or
# above it.
proc input {name args} {
    check_pin_name $name
    set pin [dict create direction input static "" max_transition ""]
    foreach {option value} $args {
        switch -- $option {
            -static {
                if {$value ni {0 1}} {
                    error "input $name: static level \"$value\" is not 0 or 1"
                }
                dict set pin static $value
            }
            -max_transition {
                if {![string is double -strict $value] || $value <= 0} {
                    error "input $name: max_transition \"$value\" is not a positive number"
                }
                dict set pin max_transition $value
            }
            default { error "input $name: unknown option $option" }
        }
    }
    dict set ::current pins $name $pin
    dict lappend ::current order $name
}

proc output {name args} {
    check_pin_name $name
    set pin [dict create direction output function "" three_state "" max_capacitance ""]
    foreach {option value} $args {
        switch -- $option {
            -function { dict set pin function $value }
            -three_state { dict set pin three_state $value }
            -max_capacitance { dict set pin max_capacitance $value }
            default { error "output $name: unknown option $option" }
        }
    }
    dict set ::current pins $name $pin
    dict lappend ::current order $name
}

proc loads {values} {
    dict set ::current loads $values
}

proc slews {values} {
    dict set ::current slews $values
}

# Settling time of the delay runs for each pF of the largest load, in ns, for an output that is
# weaker than the default allows for.
proc settle {ns_per_pf} {
    if {![string is double -strict $ns_per_pf] || $ns_per_pf <= 0} {
        error "settle $ns_per_pf: not a positive number"
    }
    dict set ::current settle $ns_per_pf
}

# A stored state: Liberty's state variable NAME and the cell's own nets with their levels in
# Liberty's state 0, as pairs of net and level. In state 1 every net is at the other level. The
# decks set these nets by .ic or .nodeset on the instance. No input writes the state, unless
# -preset PIN or -clear PIN names an input that sets it to 1 or 0 while high. The nets then sit at
# no stored level (both sides of a precharged pair high, say), so nothing holds them.
proc state {name nets args} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "state $name: not a name"
    }
    if {$name eq "level"} {
        error "state level: the arcs use that name for the output's level"
    }
    if {![llength $nets] || [llength $nets] % 2} {
        error "state $name: nets must come as pairs of net and level, got \"$nets\""
    }
    set seen {}
    foreach {net level} $nets {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "state $name: $net is not a net name"
        }
        if {$level ni {0 1}} {
            error "state $name: level $level of $net is not 0 or 1"
        }
        if {$net in $seen} {
            error "state $name: net $net is given twice"
        }
        lappend seen $net
    }
    set stored [dict create name $name nets $nets pin "" level ""]
    foreach {option value} $args {
        switch -- $option {
            -preset - -clear {
                if {[dict get $stored pin] ne ""} {
                    error "state $name: give one of -preset and -clear"
                }
                if {$value eq ""} {
                    error "state $name: $option needs a pin"
                }
                dict set stored pin $value
                dict set stored level [expr {$option eq "-preset" ? 1 : 0}]
            }
            default { error "state $name: unknown option $option" }
        }
    }
    dict set ::current state $stored
}

# The decks name a pin in ngspice with each character other than a letter, digit or underscore
# made an underscore, and no two pins may meet that way. The bits of a bus, which Liberty writes
# in one group, must run without a gap and share their direction, and no pin may have the bus's
# name.
proc check_pins {cell} {
    set names [dict create]
    set buses [dict create]
    foreach pin [concat [dict get $cell order] VDD VSS] {
        set name [string tolower [spice_name $pin]]
        if {[dict exists $names $name]} {
            error "[dict get $cell name]: pins [dict get $names $name] and $pin are both $name in ngspice"
        }
        dict set names $name $pin
        if {[regexp {^(.*)\[([0-9]+)\]$} $pin -> bus bit]} {
            dict lappend buses $bus $bit
        }
    }
    dict for {bus bits} $buses {
        if {[dict exists $cell pins $bus]} {
            error "[dict get $cell name]: pin $bus has the name of a bus"
        }
        set bits [lsort -integer $bits]
        if {[lindex $bits end] - [lindex $bits 0] != [llength $bits] - 1} {
            error "[dict get $cell name]: bus $bus has bits [join $bits {, }], with a gap"
        }
        set directions [lsort -unique [lmap bit $bits {dict get $cell pins $bus\[$bit\] direction}]]
        if {[llength $directions] > 1} {
            error "[dict get $cell name]: bus $bus has both [join $directions { and }] bits"
        }
    }
    dict for {pin spec} [dict get $cell pins] {
        if {[dict get $spec direction] ne "output"} {
            continue
        }
        foreach key {function three_state} {
            foreach name [function_pins [dict get $spec $key]] {
                if {[dict exists $cell pins $name static] && [dict get $cell pins $name static] ne ""} {
                    error "[dict get $cell name]: the $key of $pin reads the static input $name"
                }
            }
        }
    }
}

# The slews of the arcs from a pin: the cell's, up to the first at or above the pin's
# max_transition.
proc pin_slews {cell pin} {
    set slews [dict get $cell slews]
    if {![dict exists $cell pins $pin max_transition]} {
        return $slews
    }
    set limit [dict get $cell pins $pin max_transition]
    if {$limit eq ""} {
        return $slews
    }
    set kept {}
    foreach slew $slews {
        lappend kept $slew
        if {$slew >= $limit} {
            return $kept
        }
    }
    error "[dict get $cell name]: max_transition $limit of $pin is above the largest slew [lindex $slews end]"
}

proc spice_name {pin} {
    return [regsub -all {[^A-Za-z0-9_]} $pin _]
}

# The state's variable must not be a pin, and its nets must be inner nets. ngspice folds case,
# so a net that differs from a port only in case is that port.
proc check_state {cell} {
    set stored [dict get $cell state]
    if {$stored eq ""} {
        return
    }
    set pins [dict keys [dict get $cell pins]]
    if {[dict get $stored name] in $pins} {
        error "[dict get $cell name]: state [dict get $stored name] has the name of a pin"
    }
    set ports [string tolower [concat $pins VDD VSS]]
    foreach {net level} [dict get $stored nets] {
        if {[string tolower $net] in $ports} {
            error "[dict get $cell name]: state net $net is a port"
        }
    }
    set pin [dict get $stored pin]
    if {$pin ne "" && (![dict exists $cell pins $pin] || [dict get $cell pins $pin direction] ne "input"
            || [dict get $cell pins $pin static] ne "")} {
        error "[dict get $cell name]: state [dict get $stored name] is set by $pin, which is no input that switches"
    }
}

# An oscillator: the input state that runs it, whose power stands in for leakage in that state.
proc running {state} {
    dict set ::current running $state
}

# A cell attribute taken from a figure that a bench deck prints: NAME DECK FIGURE FORMULA, where
# the formula uses $value.
proc bench_attribute {name deck figure formula} {
    dict set ::current attributes $name [dict create deck $deck figure $figure formula $formula]
}

# The load that a bench deck puts on a pin, from its "cNAME PIN 0 VALUE" line, in pF.
proc bench_load {deck pin} {
    foreach line [split [read_text $deck] "\n"] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+0\s+(\S+)\s*$} $line -> node value]
                && $node eq $pin} {
            return [format %.6g [expr {[spice_number $value] * 1e12}]]
        }
    }
    error "$deck has no capacitor from $pin to ground"
}

proc corner_named {name} {
    foreach corner [dict get $::description corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc cell_path {pattern cell} {
    return [string map [list %s $cell] $pattern]
}
