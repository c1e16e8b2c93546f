# ngspice runs in batch, many at once, one thread and one folder each, and their results.

# Each run leaves its processor time in run.cost as one line "processor_seconds USER SYSTEM
# ELAPSED", from GNU time, which prints a line of its own before it when ngspice fails.
set ::time_command /usr/bin/time

# ngspice 45 runs two threads unless told otherwise, which broke the job count and cost more
# processor time for the same result (on the latch, 74.5 s against 69.9 s for a RESET arc run and
# 15.1 s against 11.2 s for the merge test's short run).
set ::spice_threads "set num_threads=1"

# Writes each job's deck into its folder with the kit's .spiceinit, then runs ngspice in batch
# on all of them, at most count at a time. Returns a dict of folder to exit status, 0 on success.
proc run_decks {jobs count} {
    global env
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "missing $init"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file executable $::time_command]} {
        error "missing $::time_command (GNU time), which records each run's processor time"
    }
    set ::run_status [dict create]
    set ::run_waiting {}
    set ::run_active 0
    foreach {folder text} $jobs {
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder run.sp] $text
        write_text [file join $folder .spiceinit] "[read_text $init]\n$::spice_threads\n"
        lappend ::run_waiting $folder
    }
    set env(PDK) ihp-sg13g2
    set ::run_count $count
    run_next
    while {$::run_active > 0} {
        vwait ::run_active
    }
    return $::run_status
}

proc run_next {} {
    while {$::run_active < $::run_count && [llength $::run_waiting]} {
        set folder [lindex $::run_waiting 0]
        set ::run_waiting [lrange $::run_waiting 1 end]
        set script {cd "$1" && exec "$2" -f "processor_seconds %U %S %e" -o run.cost ngspice -b run.sp > run.log 2>&1}
        set channel [open |[list sh -c $script sh $folder $::time_command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list run_done $channel $folder]
        incr ::run_active
    }
}

proc run_done {channel folder} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set ::run_status $folder $status
    incr ::run_active -1
    run_next
}

# The "result NAME VALUE" lines of a run's log as a dict. A run fails on a non-zero exit, on any
# error or failed measure in the log, and on a result that is no number.
proc run_results {folder status} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "$folder: no run.log"
    }
    set text [read_text $log]
    if {$status != 0} {
        error "$folder: ngspice exited with an error:\n[log_tail $text]"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {error|failed|fatal|abort|not found|no such vector} $line]} {
            error "$folder: $line"
        }
    }
    set results [dict create]
    foreach line [split $text "\n"] {
        if {![string match "result *" $line]} {
            continue
        }
        if {![regexp {^result (\S+) (\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$folder: unread result line: $line"
        }
        dict set results $name $value
    }
    return $results
}

proc log_tail {text} {
    return [join [lrange [split [string trim $text] "\n"] end-9 end] "\n"]
}

# A result that must be there.
proc result {results folder name} {
    if {![dict exists $results $name]} {
        error "$folder: no result $name"
    }
    return [dict get $results $name]
}
