#!/usr/bin/env tclsh
# Characterises the cells of a library description at every corner in ngspice and writes one
# Liberty file per corner. Every run has its own folder under the work folder, and as many run
# at once as the job count allows. Any failed run, measure or unread value fails the whole.

set here [file dirname [file normalize [info script]]]
foreach part {library logic decks tables liberty} {
    source [file join $here $part.tcl]
}
source [file join [file dirname $here] tools ngspice.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/char.tcl DESCRIPTION OUTPUT_FOLDER WORK_FOLDER ?--jobs N? ?--read-only?"
    exit 2
}

# The runs of one cell at one corner, as a list of {key folder deck}.
proc plan_cell {cell corner netlist work} {
    set jobs {}
    set base [file join $work [dict get $corner name] [dict get $cell name]]
    set arcs [cell_arcs $cell]
    set number 0
    foreach arc $arcs {
        incr number
        set states [dict get $arc states]
        if {[dict get $arc kind] eq "three_state_disable"} {
            set index 0
            foreach state $states {
                incr index
                set folder [file join $base arc$number state$index]
                lappend jobs [list [list disable $number $index] $folder \
                    [disable_deck $cell $corner $netlist $arc $state [pin_slews $cell [dict get $arc from]]]]
            }
            continue
        }
        set index 0
        foreach state $states {
            incr index
            set row 0
            foreach slew [pin_slews $cell [dict get $arc from]] {
                set folder [file join $base arc$number state$index slew$row]
                lappend jobs [list [list delay $number $index $row] $folder \
                    [delay_deck $cell $corner $netlist $arc $state $slew]]
                incr row
            }
        }
    }
    set deck [capacitance_deck $cell $corner $netlist $::capacitance_slew]
    if {[llength [dict get $deck pins]]} {
        lappend jobs [list capacitance [file join $base capacitance] $deck]
    }
    set deck [leakage_deck $cell $corner $netlist]
    if {$deck ne ""} {
        lappend jobs [list leakage [file join $base leakage] $deck]
    }
    if {[dict get $cell running] ne ""} {
        lappend jobs [list running [file join $base running] \
            [running_deck $cell $corner $netlist]]
    }
    dict for {name attribute} [dict get $cell attributes] {
        lappend jobs [list [list attribute $name] [file join $base attribute_$name] \
            [bench_deck $cell $corner $netlist [dict get $attribute deck]]]
    }
    return $jobs
}

# A cell's Liberty values at one corner from its finished runs.
proc cell_values {cell corner jobs statuses lef} {
    set values [dict create leakage {} capacitance {} arcs {} attributes {}]
    set results [dict create]
    foreach job $jobs {
        lassign $job key folder deck
        if {[lindex $key 0] eq "attribute"} {
            run_results $folder [dict get $statuses $folder]
            dict set results $key [list $deck [bench_figures $folder] $folder]
        } else {
            set found [run_results $folder [dict get $statuses $folder]]
            check_held $deck $found $folder
            dict set results $key [list $deck $found $folder]
        }
    }
    set vdd [dict get $corner vdd]

    # delay, slew and energy tables
    set number 0
    foreach arc [cell_arcs $cell] {
        incr number
        if {[dict get $arc kind] eq "three_state_disable"} {
            set runs {}
            set index 0
            foreach state [dict get $arc states] {
                incr index
                lassign [dict get $results [list disable $number $index]] deck found folder
                lappend runs [list $state $deck $found $folder]
            }
            dict lappend values arcs [list $arc [disable_tables $runs [dict get $cell loads]]]
            continue
        }
        set slews [pin_slews $cell [dict get $arc from]]
        set measured [dict create]
        set index 0
        foreach state [dict get $arc states] {
            incr index
            set rows {}
            for {set row 0} {$row < [llength $slews]} {incr row} {
                lappend rows [dict get $results [list delay $number $index $row]]
            }
            dict set measured $index $rows
        }
        dict lappend values arcs [list $arc [arc_tables $arc $measured $slews [dict get $cell loads]]]
    }

    # pin capacitance
    if {[dict exists $results capacitance]} {
        lassign [dict get $results capacitance] deck found folder
        foreach pin [dict get $deck pins] {
            set label [spice_name $pin]
            set rise [expr {abs([result $found $folder c_${label}_rise]) / $vdd * 1e12}]
            set fall [expr {abs([result $found $folder c_${label}_fall]) / $vdd * 1e12}]
            dict set values capacitance $pin [list $rise $fall]
        }
    }

    # leakage, and an oscillator's running power
    if {[dict exists $results leakage]} {
        lassign [dict get $results leakage] deck found folder
        set index 0
        foreach state [dict get $deck states] {
            incr index
            set power [expr {-[result $found $folder l_$index] * $vdd * 1e12}]
            dict lappend values leakage [list [state_condition $state] $power]
        }
    }
    if {[dict exists $results running]} {
        lassign [dict get $results running] deck found folder
        set power [expr {-[result $found $folder r_current] * $vdd * 1e12}]
        dict lappend values leakage [list [state_condition [dict get $cell running]] $power]
    }

    # attributes from bench figures
    dict for {name attribute} [dict get $cell attributes] {
        lassign [dict get $results [list attribute $name]] deck figures folder
        set figure [dict get $attribute figure]
        if {![dict exists $figures $figure]} {
            error "$folder: the bench printed no $figure"
        }
        set value [dict get $figures $figure]
        dict set values attributes $name [expr [dict get $attribute formula]]
    }

    dict set values area [lef_area [cell_path $lef [dict get $cell name]] [dict get $cell name]]
    return $values
}

# arguments
if {[llength $argv] < 3} {
    usage
}
lassign $argv description_file output work
set jobs_allowed [exec nproc]
set read_only 0
set options [lrange $argv 3 end]
while {[llength $options]} {
    set options [lassign $options option]
    if {$option eq "--read-only"} {
        set read_only 1
    } elseif {$option eq "--jobs" && [string is integer -strict [lindex $options 0]]
            && [lindex $options 0] > 0} {
        set options [lassign $options jobs_allowed]
    } else {
        usage
    }
}
source $description_file
set library [dict get $::description name]
set netlist_pattern [dict get $::description netlist]

# every run of every cell at every corner
set plans [dict create]
set decks {}
foreach corner [dict get $::description corners] {
    dict for {name cell} [dict get $::description cells] {
        set jobs [plan_cell $cell $corner [cell_path $netlist_pattern $name] $work]
        dict set plans [dict get $corner name] $name $jobs
        foreach job $jobs {
            lappend decks [lindex $job 1] [dict get [lindex $job 2] text]
        }
    }
}
# A read-only pass takes the logs of an earlier run as they are.
if {$read_only} {
    set statuses [dict create]
    foreach {folder text} $decks {
        dict set statuses $folder 0
    }
} else {
    # Runs of an earlier grid would leave their folders and cost records behind.
    file delete -force $work
    set started [clock milliseconds]
    puts "char: [expr {[llength $decks] / 2}] ngspice runs, $jobs_allowed at once"
    set statuses [run_decks $decks $jobs_allowed]
    puts "char: runs took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# one Liberty file per corner
file mkdir $output
set attributes {}
dict for {name cell} [dict get $::description cells] {
    lappend attributes {*}[dict keys [dict get $cell attributes]]
}
set generator "char/char.tcl from [file tail $description_file] on the netlists that signoff extract writes"
foreach corner [dict get $::description corners] {
    set corner_name [dict get $corner name]
    set grids [dict create]
    set body ""
    dict for {name cell} [dict get $::description cells] {
        set grids [cell_grids $grids $cell]
        set values [cell_values $cell $corner [dict get $plans $corner_name $name] $statuses \
            [dict get $::description lef]]
        append body [liberty_cell $cell $values $grids]
    }
    set path [file join $output ${library}_$corner_name.lib]
    write_text $path "[liberty_header $library $corner $grids [lsort -unique $attributes] $generator]$body\}\n"
    puts "char: wrote $path"
}
