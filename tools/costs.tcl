#!/usr/bin/env tclsh
# Processor time of the ngspice runs under a folder, from the run.cost records of tools/ngspice.tcl.

source [file join [file dirname [file normalize [info script]]] text.tcl]

# A run's record as a dict of user, system and elapsed seconds. GNU time puts a line of its own
# before the record when ngspice exits with an error or a signal, and that run's time still counts.
proc read_cost {path} {
    if {![file exists $path]} {
        error "$path: no cost record"
    }
    set record ""
    foreach line [split [string trim [read_text $path]] "\n"] {
        if {[regexp {^Command (exited with non-zero status|terminated by signal) [0-9]+$} $line]} {
            continue
        }
        if {$record ne "" || ![regexp {^processor_seconds (\S+) (\S+) (\S+)$} $line -> user system elapsed]} {
            error "$path: unread cost line: $line"
        }
        foreach value [list $user $system $elapsed] {
            if {![string is double -strict $value] || $value < 0} {
                error "$path: unread cost line: $line"
            }
        }
        set record [dict create user $user system $system elapsed $elapsed]
    }
    if {$record eq ""} {
        error "$path: empty cost record"
    }
    return $record
}

# Every folder under root that holds a run.sp, which the runner writes into each run's folder.
proc run_folders {root} {
    set found {}
    if {[file exists [file join $root run.sp]]} {
        lappend found $root
    }
    foreach folder [lsort [glob -nocomplain -types d -directory $root *]] {
        lappend found {*}[run_folders $folder]
    }
    return $found
}

# The runs under root summed by the first depth parts of their path below root (2 for the
# characteriser's CORNER/CELL), as a dict of group to a dict of runs and processor seconds.
proc cost_sums {root depth} {
    if {![file isdirectory $root]} {
        error "$root: no such folder"
    }
    set root [file normalize $root]
    set sums [dict create]
    foreach folder [run_folders $root] {
        set parts [lrange [file split $folder] [llength [file split $root]] end]
        if {[llength $parts] < $depth} {
            error "$folder: a run above the grouping depth of $depth"
        }
        set group [lrange $parts 0 [expr {$depth - 1}]]
        set record [read_cost [file join $folder run.cost]]
        if {![dict exists $sums $group]} {
            dict set sums $group [dict create runs 0 seconds 0.0]
        }
        dict with sums $group {
            incr runs
            set seconds [expr {$seconds + [dict get $record user] + [dict get $record system]}]
        }
    }
    if {![dict size $sums]} {
        error "$root: no ngspice runs"
    }
    return $sums
}

# Rows as aligned text, the first row a header.
proc aligned {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach field $row {
            set width [string length $field]
            if {[llength $widths] <= $index} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set fields {}
        foreach field $row width $widths {
            lappend fields [format %-${width}s $field]
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    return [join $lines \n]
}

# The characteriser's table: one row per cell with its runs and processor minutes at each
# corner, and a total row.
proc char_table {root} {
    set sums [cost_sums $root 2]
    set corners [lsort -unique [lmap group [dict keys $sums] {lindex $group 0}]]
    set cells [lsort -unique [lmap group [dict keys $sums] {lindex $group 1}]]
    set rows [list [list cell runs {*}$corners total]]
    set column_totals [lrepeat [llength $corners] 0.0]
    set all_runs 0
    foreach cell [concat $cells total] {
        set runs 0
        set minutes {}
        set index 0
        foreach corner $corners {
            if {$cell eq "total"} {
                set value [lindex $column_totals $index]
            } elseif {[dict exists $sums [list $corner $cell]]} {
                set value [expr {[dict get $sums [list $corner $cell] seconds] / 60.0}]
                incr runs [dict get $sums [list $corner $cell] runs]
                lset column_totals $index [expr {[lindex $column_totals $index] + $value}]
            } else {
                set value 0.0
            }
            lappend minutes $value
            incr index
        }
        if {$cell eq "total"} {
            set runs $all_runs
        } else {
            incr all_runs $runs
        }
        set total [tcl::mathop::+ {*}$minutes]
        lappend rows [list $cell $runs {*}[lmap value [concat $minutes $total] {format %.2f $value}]]
    }
    return "[aligned $rows]\n(processor minutes, user and system)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "char"} {
        puts stderr "usage: tclsh tools/costs.tcl char WORK_FOLDER"
        exit 2
    }
    if {[catch {puts [char_table [lindex $argv 1]]} message]} {
        puts stderr "costs: $message"
        exit 1
    }
}
