# Boolean functions in Liberty's syntax, and the arcs and side states that they give.

# The pin names that a function reads.
proc function_pins {function} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
}

# The value, 0 or 1, of a function with its pins set by a dict.
proc function_value {function values} {
    set text [string map {& && | ||} $function]
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "function $function: no value for $token"
            }
            set token [dict get $values $token]
        } elseif {[regexp {[^!&|^() \t01]} $token]} {
            error "function $function: cannot read $token"
        }
        append expression $token
    }
    return [expr !!($expression)]
}

# Every state of a list of pins, as dicts.
proc all_states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set grown {}
        foreach state $states {
            lappend grown [dict merge $state [dict create $pin 0]] \
                [dict merge $state [dict create $pin 1]]
        }
        set states $grown
    }
    return $states
}

# The inputs that arcs and side states take, every one but the static ones.
proc input_pins {cell} {
    set inputs {}
    foreach pin [dict get $cell order] {
        if {[dict get $cell pins $pin direction] eq "input" && [dict get $cell pins $pin static] eq ""} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# The names that a side state sets: the inputs, then a stored state's variable.
proc side_names {cell} {
    set names [input_pins $cell]
    if {[dict get $cell state] ne ""} {
        lappend names [dict get $cell state name]
    }
    return $names
}

# Whether a side state holds the pin that presets or clears the stored state high.
proc state_forced {cell state} {
    set stored [dict get $cell state]
    if {$stored eq "" || [dict get $stored pin] eq ""} {
        return 0
    }
    set pin [dict get $stored pin]
    return [expr {[dict exists $state $pin] && [dict get $state $pin] == 1}]
}

# A cell's delay arcs. Each is a dict: kind (combinational, preset, clear, three_state_enable or
# three_state_disable), from, to, sense, and states, the side states that give the arc with the
# output value after the enabling edge (enable and disable arcs) as "level". A stored state's
# variable is a side state like an input, and never the start of an arc. The pin that presets or
# clears it starts a preset or clear arc, named by the output's edge as Liberty does, from the
# states that hold the other value.
proc cell_arcs {cell} {
    set arcs {}
    set inputs [input_pins $cell]
    set names [side_names $cell]
    foreach pin [dict get $cell order] {
        set spec [dict get $cell pins $pin]
        if {[dict get $spec direction] ne "output" || [dict get $spec function] eq ""} {
            continue
        }
        set function [dict get $spec function]
        set disable [dict get $spec three_state]

        # combinational arcs, with the output enabled
        foreach from $inputs {
            set others [lsearch -all -inline -exact -not $names $from]
            set states {}
            set senses {}
            foreach state [all_states $others] {
                set low [dict merge $state [dict create $from 0]]
                set high [dict merge $state [dict create $from 1]]
                if {$disable ne "" && ([function_value $disable $low] || [function_value $disable $high])} {
                    continue
                }
                set at_low [function_value $function $low]
                set at_high [function_value $function $high]
                if {$at_low != $at_high} {
                    lappend states $state
                    lappend senses [expr {$at_high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {![llength $states]} {
                continue
            }
            if {[llength [lsort -unique $senses]] != 1} {
                error "$pin from $from is not unate; the characteriser does not handle that"
            }
            lappend arcs [dict create kind combinational from $from to $pin \
                sense [lindex $senses 0] states $states]
        }

        # preset and clear arcs
        set stored [dict get $cell state]
        if {$stored ne "" && [dict get $stored pin] ne ""} {
            set from [dict get $stored pin]
            set variable [dict get $stored name]
            set forced [dict get $stored level]
            set others [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not $names $from] $variable]
            set states {}
            set levels {}
            foreach state [all_states $others] {
                set before [dict merge $state [dict create $from 0 $variable [expr {1 - $forced}]]]
                set after [dict merge $state [dict create $from 1 $variable $forced]]
                if {$disable ne "" && ([function_value $disable $before] || [function_value $disable $after])} {
                    continue
                }
                set level [function_value $function $after]
                if {[function_value $function $before] != $level} {
                    lappend states [dict merge $state [dict create $variable [expr {1 - $forced}]]]
                    lappend levels $level
                }
            }
            if {[llength [lsort -unique $levels]] > 1} {
                error "$pin from $from both rises and falls; the characteriser does not handle that"
            }
            if {[llength $states]} {
                set level [lindex $levels 0]
                lappend arcs [dict create kind [expr {$level ? "preset" : "clear"}] from $from to $pin \
                    sense [expr {$level ? "positive_unate" : "negative_unate"}] states $states]
            }
        }

        # enable and disable arcs
        if {$disable eq ""} {
            continue
        }
        foreach from [function_pins $disable] {
            if {$from ni $inputs} {
                error "$pin: three_state reads $from, which is no input"
            }
            set others [lsearch -all -inline -exact -not $names $from]
            set states {}
            set enabling ""
            foreach state [all_states $others] {
                set off_low [function_value $disable [dict merge $state [dict create $from 0]]]
                set off_high [function_value $disable [dict merge $state [dict create $from 1]]]
                if {$off_low == $off_high} {
                    continue
                }
                set on [expr {$off_low ? 1 : 0}]
                if {$enabling ne "" && $enabling != $on} {
                    error "$pin: $from enables the output at both levels"
                }
                set enabling $on
                set level [function_value $function [dict merge $state [dict create $from $on]]]
                lappend states [dict merge $state [dict create level $level]]
            }
            if {![llength $states]} {
                continue
            }
            set enable_sense [expr {$enabling ? "positive_unate" : "negative_unate"}]
            set disable_sense [expr {$enabling ? "negative_unate" : "positive_unate"}]
            lappend arcs [dict create kind three_state_enable from $from to $pin \
                sense $enable_sense states $states enabling $enabling]
            lappend arcs [dict create kind three_state_disable from $from to $pin \
                sense $disable_sense states $states enabling $enabling]
        }
    }
    return $arcs
}

# A side state as a Liberty "when" condition, pins in the cell's order.
proc state_condition {state} {
    set terms {}
    dict for {pin value} $state {
        if {$pin eq "level"} {
            continue
        }
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms "&"]
}
