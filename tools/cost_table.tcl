#!/usr/bin/env tclsh
# Processor time of make test by stage, by cell and by bench, from the records that the runs leave.
#
# Our own ngspice runs and the tests leave GNU time records (run.cost, NAME.cost). signoff's
# own tool runs leave only their logs, so a signoff run is costed by the time that each log was
# open: signoff creates a log once the run holds its core and writes it until the run ends, which
# for a one-thread ngspice run is its processor time.

package require json
set here [file dirname [file normalize [info script]]]
source [file join $here costs.tcl]

# Budget lines of the plan in processor minutes at Release 1, and each cell's allowance for its
# own simulations. The signoff line is the sum of its layout checks (10), its simulations (36) and
# the rows with samples (10).
set line_budget {{layout and extraction} 1 characterisation 12 {kit calibration} 5 block 8
    {own tests and figures} 8 {signoff run} 56}
set cell_budget {grrng_mlatch_x1 20 grpuf_sram_x1 12 grrng_ro_x1 12 grtmp_glitch_x1 12}

# Tests that simulate one cell, for the cell totals
set test_cells {mlatch grrng_mlatch_x1 puf_power grpuf_sram_x1 puf_upset grpuf_sram_x1
    puf_repeat grpuf_sram_x1 ro_bench grrng_ro_x1 kit_ring grrng_ro_x1}

# A dict's value at the keys, or the default where there is none (dict getdef of Tcl 8.7).
proc value_or {dictionary default args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return $default
}

proc minutes {seconds} {
    return [format %.2f [expr {$seconds / 60.0}]]
}

# stage records

# Every NAME.cost in a folder as a dict of NAME to processor seconds and wall seconds, in the
# order in which they were written.
proc cost_files {folder} {
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    set found [dict create]
    set paths [glob -nocomplain -directory $folder *.cost]
    set written [dict create]
    if {[llength $paths]} {
        dict for {path pair} [file_times $paths] {
            dict set written $path [lindex $pair 1]
        }
    }
    foreach path [lsort -command {apply {{one two} {
        upvar 1 written written
        expr {[dict get $written $one] < [dict get $written $two] ? -1 : 1}
    }}} $paths] {
        set record [read_cost $path]
        dict set found [file rootname [file tail $path]] [list \
            [expr {[dict get $record user] + [dict get $record system]}] [dict get $record elapsed]]
    }
    if {![dict size $found]} {
        error "$folder: no cost records"
    }
    return $found
}

# A stage's processor seconds, which must be on record.
proc stage_seconds {stages name} {
    if {![dict exists $stages $name]} {
        error "no record of stage $name"
    }
    return [lindex [dict get $stages $name] 0]
}

# The processor seconds of a dict of cost sums.
proc sum_seconds {sums} {
    set total 0.0
    dict for {group sum} $sums {
        set total [expr {$total + [dict get $sum seconds]}]
    }
    return $total
}

# signoff's run folder

# Creation and last write of each file, in seconds, from GNU stat, as a dict of path to pair.
proc file_times {paths} {
    set times [dict create]
    for {set first 0} {$first < [llength $paths]} {incr first 200} {
        set batch [lrange $paths $first [expr {$first + 199}]]
        foreach line [split [string trim [exec stat -c {%.9W %.9Y %n} {*}$batch]] \n] {
            if {![regexp {^(\S+) (\S+) (.+)$} $line -> born written path]
                    || ![string is double -strict $born] || ![string is double -strict $written]
                    || $born <= 0} {
                error "unread file times: $line"
            }
            dict set times $path [list $born $written]
        }
    }
    return $times
}

# Every log of a signoff tool run under root (a LOG beside its LOG.cmd) as a list of {path tool}.
proc signoff_logs {root} {
    set found {}
    foreach command [split [string trim [exec find $root -name *.log.cmd]] \n] {
        if {$command eq ""} {
            continue
        }
        set log [string range $command 0 end-4]
        if {![file exists $log]} {
            error "$command: its run left no log"
        }
        if {![regexp {&& (\S+)} [read_text $command] -> tool]} {
            error "$command: unread command"
        }
        if {$tool eq "stdbuf"} {
            regexp {&& stdbuf \S+ (\S+)} [read_text $command] -> tool
        }
        lappend found [list $log [file tail $tool]]
    }
    return $found
}

# The group of a path below signoff's run folder: the check's folder and the cell or bench.
proc signoff_group {root path} {
    set parts [lrange [file split $path] [llength [file split $root]] end]
    return [lrange $parts 0 1]
}

# Simulation minutes of a signoff run by group: ngspice runs that signoff started, by the time
# their logs were open, and the runs of our command benches, by their records. A deck bench's
# folder holds a run.sp too, but signoff started that run, so its log counts.
proc signoff_sums {root} {
    if {![file isdirectory $root]} {
        error "$root: no such folder"
    }
    set root [file normalize $root]
    set sums [dict create]
    set logs [lsearch -all -inline -index 1 [signoff_logs $root] ngspice]
    set times [file_times [lmap entry $logs {lindex $entry 0}]]
    dict for {path pair} $times {
        lassign $pair born written
        set group [signoff_group $root $path]
        dict set sums $group [expr {[value_or $sums 0.0 $group] + $written - $born}]
    }
    foreach folder [run_folders $root] {
        if {[file exists [file join $folder run.log.cmd]]} {
            continue
        }
        set record [read_cost [file join $folder run.cost]]
        set group [signoff_group $root $folder]
        dict set sums $group [expr {[value_or $sums 0.0 $group] + [dict get $record user] \
            + [dict get $record system]}]
    }
    if {![dict size $sums]} {
        error "$root: no simulation runs"
    }
    return $sums
}

# Wall seconds of each check in signoff's report.
proc check_seconds {report} {
    if {![file readable $report]} {
        error "$report: missing"
    }
    if {[catch {json::json2dict [read_text $report]} data] || ![dict exists $data checks]} {
        error "$report: not a signoff report"
    }
    set seconds [dict create]
    dict for {name check} [dict get $data checks] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            error "$report: check $name has no time"
        }
        dict set seconds $name [dict get $check seconds]
    }
    return $seconds
}

# The cell of each bench in a configuration, from its [[bench]] entries.
proc bench_cells {config} {
    set cells [dict create]
    set name ""
    foreach line [split [read_text $config] \n] {
        if {[regexp {^\s*\[\[} $line]} {
            set name ""
        }
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        }
        if {[regexp {^\s*cell\s*=\s*"([^"]+)"} $line -> value] && $name ne ""} {
            dict set cells $name $value
        }
    }
    return $cells
}

# whole table

proc cost_table {build config} {
    global line_budget cell_budget test_cells
    set text ""
    set per_cell [dict create]

    # stages
    set stages [cost_files [file join $build costs stages]]
    set rows [list {stage wall_minutes processor_minutes}]
    set total 0.0
    set wall_total 0.0
    dict for {stage pair} $stages {
        lassign $pair seconds wall
        set total [expr {$total + $seconds}]
        set wall_total [expr {$wall_total + $wall}]
        lappend rows [list $stage [minutes $wall] [minutes $seconds]]
    }
    lappend rows [list total [minutes $wall_total] [minutes $total]]
    append text "Stages\n[aligned $rows]\n\n"

    # characterisation
    append text "Characterisation (processor minutes)\n[char_table [file join $build char grlib]]\n\n"
    dict for {group sum} [cost_sums [file join $build char grlib] 2] {
        set cell [lindex $group 1]
        dict set per_cell $cell char [expr {[value_or $per_cell 0.0 $cell char] + [dict get $sum seconds]}]
    }
    append text "Kit calibration (processor minutes)\n[char_table [file join $build char kitref]]\n\n"

    # block
    set rows [list {step wall_minutes processor_minutes}]
    dict for {step pair} [cost_files [file join $build costs block]] {
        lassign $pair seconds wall
        lappend rows [list $step [minutes $wall] [minutes $seconds]]
    }
    append text "Block\n[aligned $rows]\n\n"

    # tests
    set rows [list {test wall_minutes processor_minutes}]
    dict for {test pair} [cost_files [file join $build costs tests]] {
        lassign $pair seconds wall
        lappend rows [list $test [minutes $wall] [minutes $seconds]]
        if {[dict exists $test_cells $test]} {
            set cell [dict get $test_cells $test]
            dict set per_cell $cell tests [expr {[value_or $per_cell 0.0 $cell tests] + $seconds}]
        }
    }
    append text "Own tests\n[aligned $rows]\n\n"

    # signoff run
    set signoff [file join $build signoff [file rootname [file tail $config]]]
    set rows [list {check wall_minutes}]
    dict for {check seconds} [check_seconds [file join $signoff report.json]] {
        lappend rows [list $check [minutes $seconds]]
    }
    append text "signoff run by check\n[aligned $rows]\n\n"
    set benches [bench_cells $config]
    set rows [list {folder cell_or_bench simulation_minutes}]
    dict for {group seconds} [signoff_sums $signoff] {
        lassign $group check name
        lappend rows [list $check $name [minutes $seconds]]
        set cell ""
        if {$check eq "spec" && [dict exists $benches $name]} {
            set cell [dict get $benches $name]
        } elseif {$check eq "models" && [dict exists $cell_budget $name]} {
            set cell $name
        }
        if {$cell ne ""} {
            dict set per_cell $cell signoff [expr {[value_or $per_cell 0.0 $cell signoff] + $seconds}]
        }
    }
    append text "signoff run by simulation (one-thread runs)\n[aligned $rows]\n\n"

    # the plan's lines, from the records of each part
    set parts [dict create]
    dict set parts {layout and extraction} [expr {[stage_seconds $stages layout] + [stage_seconds $stages extraction]}]
    dict set parts characterisation [sum_seconds [cost_sums [file join $build char grlib] 2]]
    dict set parts {kit calibration} [expr {[sum_seconds [cost_sums [file join $build char kitref] 2]] \
        + [stage_seconds $stages kit-calibration-signoff]}]
    dict set parts block [tcl::mathop::+ {*}[lmap pair [dict values [cost_files [file join $build costs block]]] {lindex $pair 0}]]
    dict set parts {own tests and figures} [expr {[tcl::mathop::+ {*}[lmap pair [dict values [cost_files [file join $build costs tests]]] {lindex $pair 0}]] \
        + [stage_seconds $stages figures]}]
    dict set parts {signoff run} [stage_seconds $stages signoff]
    set rows [list {line processor_minutes plan}]
    dict for {line seconds} $parts {
        lappend rows [list $line [minutes $seconds] [dict get $line_budget $line]]
    }
    lappend rows [list total [minutes [tcl::mathop::+ {*}[dict values $parts]]] [tcl::mathop::+ {*}[dict values $line_budget]]]
    append text "Against the plan's lines (Release 1)\n[aligned $rows]\n\n"

    # each cell against its allowance
    set rows [list {cell characterisation signoff tests total allowance}]
    foreach cell [lsort [dict keys $per_cell]] {
        if {![dict exists $cell_budget $cell]} {
            continue
        }
        set parts [lmap part {char signoff tests} {value_or $per_cell 0.0 $cell $part}]
        lappend rows [list $cell {*}[lmap value $parts {minutes $value}] \
            [minutes [tcl::mathop::+ {*}$parts]] [dict get $cell_budget $cell]]
    }
    append text "Each cell's own simulations (processor minutes)\n[aligned $rows]\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/cost_table.tcl BUILD_FOLDER CONFIG"
        exit 2
    }
    if {[catch {puts [cost_table {*}$argv]} message]} {
        puts stderr "cost_table: $message"
        exit 1
    }
}
