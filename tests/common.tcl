# Counting and running helpers shared by the Tcl tests, with the file helpers of tools/text.tcl.

source [file join [file dirname [file dirname [file normalize [info script]]]] tools text.tcl]

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Runs a command and returns {exit-code output}.
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output details]} {
        set code [dict get $details -errorcode]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}] $output]
    }
    return [list 0 $output]
}

# last line and exit code
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
