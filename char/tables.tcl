# From measured values to Liberty tables: delays, slews and internal energies of one arc.

# The values of one edge on one instance of a delay run: delay and slew in ns, internal energy in
# pJ. The load's C VDD^2 is taken off where the supply charges it, and the supply's static
# current over the window is taken off as leakage. The output must have settled within 1 % of VDD
# of its rail by the end of the window.
proc edge_values {results folder edge index load deck} {
    set vdd [dict get $deck vdd]
    set ramp [dict get $deck ramp]
    set start [dict get $edge start]
    set prefix e[dict get $edge edge]_$index
    foreach name {t50 t20 t80 q il end} {
        set $name [result $results $folder ${prefix}_$name]
    }
    set rail [expr {[dict get $edge direction] eq "rise" ? $vdd : 0.0}]
    if {abs($end - $rail) > 0.01 * $vdd} {
        error "$folder: output of instance $index ends at $end V, not settled to $rail V"
    }
    set input_middle [expr {($start + $ramp * $::delay_threshold) * 1e-9}]
    set delay [expr {($t50 - $input_middle) * 1e9}]
    set slew [expr {abs($t80 - $t20) * 1e9}]
    set window [dict get $deck window]
    set supplied [expr {-$q * $vdd}]
    set leaked [expr {-$il * $vdd * $window * 1e-9}]
    set energy [expr {$supplied - $leaked}]
    if {[dict get $edge direction] eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    return [dict create delay $delay slew $slew energy [expr {$energy * 1e12}]]
}

# Of the side states measured at one table entry, the one with the greatest delay, as its index.
# Each entry of candidates is a dict with delay, slew and energy.
proc slowest {candidates} {
    if {![llength $candidates]} {
        error "no side state to choose from"
    }
    set best 0
    set index 0
    foreach candidate $candidates {
        if {[dict get $candidate delay] > [dict get [lindex $candidates $best] delay]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Tables of one arc from its runs: measured is a dict of state to a list, one per slew, of deck,
# results and folder. Returns a dict of table name to a list of rows (one per slew), each a list
# of values (one per load). Each entry takes the slowest side state's delay, and that state's
# slew and energy.
proc arc_tables {arc measured slews loads} {
    set names [dict create rise {cell_rise rise_transition rise_power} \
        fall {cell_fall fall_transition fall_power}]
    set tables [dict create]
    foreach direction {rise fall} {
        foreach {delay_name slew_name energy_name} [dict get $names $direction] break
        set delay_rows {}
        set slew_rows {}
        set energy_rows {}
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set candidates {}
                foreach state [dict keys $measured] {
                    lassign [lindex [dict get $measured $state] $row] deck results folder
                    foreach edge [dict get $deck edges] {
                        if {[dict get $edge kind] eq [dict get $arc kind]
                                && [dict get $edge direction] eq $direction} {
                            lappend candidates [edge_values $results $folder $edge \
                                [expr {$column + 1}] [lindex $loads $column] $deck]
                        }
                    }
                }
                if {![llength $candidates]} {
                    set delay_row ""
                    break
                }
                set chosen [lindex $candidates [slowest $candidates]]
                lappend delay_row [dict get $chosen delay]
                lappend slew_row [dict get $chosen slew]
                lappend energy_row [dict get $chosen energy]
            }
            if {$delay_row eq ""} {
                break
            }
            lappend delay_rows $delay_row
            lappend slew_rows $slew_row
            lappend energy_rows $energy_row
        }
        if {[llength $delay_rows]} {
            dict set tables $delay_name $delay_rows
            dict set tables $slew_name $slew_rows
            dict set tables $energy_name $energy_rows
        }
    }
    return $tables
}

# Tables of a disable arc from its runs, a list of {state deck results folder}. Each slew takes
# the slowest of the side states that release the output from the same level.
proc disable_tables {runs loads} {
    set tables [dict create]
    foreach level {0 1} delay_name {cell_rise cell_fall} slew_name {rise_transition fall_transition} {
        set rows {}
        foreach run $runs {
            lassign $run state deck results folder
            if {[dict get $state level] != $level} {
                continue
            }
            set vdd [dict get $deck vdd]
            set index 0
            foreach slew [dict get $deck slews] {
                incr index
                foreach name {i0 t10 t20 t80 i1} {
                    set $name [result $results $folder d_${index}_$name]
                }
                if {abs($i1) > 0.01 * abs($i0) || abs($i0) == 0} {
                    error "$folder: instance $index still drives [number $i1] A of [number $i0] A after the disable"
                }
                set middle [expr {([dict get $deck edge] + [ramp_ns $slew] * $::delay_threshold) * 1e-9}]
                set candidate [dict create delay [expr {($t10 - $middle) * 1e9}] \
                    slew [expr {abs($t20 - $t80) * 1e9}] energy 0]
                set position [expr {$index - 1}]
                if {[llength $rows] <= $position} {
                    lappend rows [list $candidate]
                } else {
                    lset rows $position [concat [lindex $rows $position] [list $candidate]]
                }
            }
        }
        if {![llength $rows]} {
            continue
        }
        set delay_rows {}
        set slew_rows {}
        foreach candidates $rows {
            set chosen [lindex $candidates [slowest $candidates]]
            lappend delay_rows [lrepeat [llength $loads] [dict get $chosen delay]]
            lappend slew_rows [lrepeat [llength $loads] [dict get $chosen slew]]
        }
        dict set tables $delay_name $delay_rows
        dict set tables $slew_name $slew_rows
    }
    return $tables
}
