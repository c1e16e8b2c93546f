# Counting and running helpers shared by the Tcl tests, with the file helpers of tools/text.tcl.

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root tools text.tcl]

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

# The value printed as "name = value", or "" when there is none
proc printed {text name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# A cell's netlist as signoff extract writes it. A missing one fails the test and ends it.
proc extracted_netlist {cell} {
    set netlist [file join $::project_root build extracted $cell.spice]
    check "build/extracted/$cell.spice exists" [file exists $netlist] "make extract writes it"
    if {![file exists $netlist]} {
        finish
    }
    return $netlist
}

# A header as signoff writes it at typ_1p20V_25C, with the mismatch sections of a sample or the
# typical ones. Returns its path.
proc typical_header {path {seed 1} {mismatch 0} {with_seed 1}} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines [list "* typ_1p20V_25C[expr {$mismatch ? " sample $seed" : ""}]"]
    foreach {file section} [list cornerMOSlv.lib mos_tt$suffix cornerMOShv.lib mos_tt$suffix \
            cornerRES.lib res_typ$suffix cornerCAP.lib cap_typ$suffix cornerHBT.lib hbt_typ$suffix \
            cornerDIO.lib dio_tt] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    if {$with_seed} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp 25" ".param vdd=1.2"
    write_text $path "[join $lines \n]\n"
    return $path
}

# The kit's bus holder alone, for Icarus: the kit's library file brings every cell's specify
# block, which Icarus reports line by line.
proc holder_model {folder} {
    global env
    set kit_verilog [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    set text [read_text $kit_verilog]
    if {![regexp {module sg13g2_sighold \(SH\);.*?endmodule} $text model]} {
        error "no sg13g2_sighold module in $kit_verilog"
    }
    set path [file join $folder sg13g2_sighold.v]
    write_text $path "`timescale 1ns / 10ps\n$model\n"
    return $path
}

# Compiles a testbench of seal_block in a fresh folder with the given latch model and the other
# cells' models from a folder. Returns {status output vvp}.
proc compile_block {folder bench latch models} {
    global project_root
    file delete -force $folder
    file mkdir $folder
    set sources [list $bench [file join $project_root block seal_block.v] [holder_model $folder] $latch]
    foreach cell {grpuf_sram_x1 grrng_ro_x1 grtap_dh} {
        lappend sources [file join $models $cell.v]
    }
    set vvp [file join $folder bench.vvp]
    lassign [run iverilog -g2012 -o $vvp {*}$sources] status output
    return [list $status $output $vvp]
}

# Whether a script fails with a message that contains text, and what it did instead.
proc fails_with {text script} {
    set failed [catch {uplevel #0 $script} message]
    return [list [expr {$failed && [string first $text $message] >= 0}] \
        [expr {$failed ? "failed with: $message" : "no error, returned: $message"}]]
}

# last line and exit code
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
