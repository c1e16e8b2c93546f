#!/usr/bin/env tclsh
# Reads seal_block's 32 PUF bits back in Icarus, from the RTL and the cells' Verilog models.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set bench [file join $root tests seal_block_tb.v]
set work [file join $root build tests block_identity]

set models [file join $root verilog]

# the latch's generated model, which the identity read never releases
set latch_model [file join $models grrng_mlatch_x1.v]

# bits that the testbench powers up to read 1 by defparam, against the model's default 0
set ones {0 7 13 21 31}

# Problems in a testbench log: every bit read once as 0 or 1 and as expected, and bit 31 not
# yet captured in the cycle with RE high.
proc judge_reads {text ones} {
    set problems {}
    set reads {}
    set early {}
    foreach line [split [string trim $text] "\n"] {
        if {[regexp {^bit (\d+) (\S)$} $line -> index value] && $index < 32} {
            if {[dict exists $reads $index]} {
                lappend problems "bit $index read twice"
            }
            dict set reads $index $value
        } elseif {[regexp {^early 31 (\S)$} $line -> value]} {
            lappend early $value
        } elseif {![regexp {: \$finish called at \d+} $line]} {
            lappend problems "unparsed line: $line"
        }
    }
    for {set index 0} {$index < 32} {incr index} {
        set expected [expr {$index in $ones}]
        if {![dict exists $reads $index]} {
            lappend problems "bit $index not read"
        } elseif {[dict get $reads $index] ne $expected} {
            lappend problems "bit $index read [dict get $reads $index], expected $expected"
        }
    }
    if {$early ne "0"} {
        lappend problems "bit 31 before the capture edge: [expr {$early eq "" ? "not read" : $early}], expected 0"
    }
    return $problems
}

# The testbench with the models in a folder
proc compile {folder models} {
    global bench latch_model
    return [compile_block $folder $bench $latch_model $models]
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        check "tool $tool" 0 "not on PATH"
    }
}
if {$failed > 0} {
    finish
}

# every bit through identity_select after one identify pulse
lassign [compile [file join $work read] $models] status output vvp
check "testbench compiles" [expr {$status == 0}] $output
if {$status != 0} {
    finish
}
lassign [run vvp -n $vvp] status text
write_text [file join $work read bench.log] $text
set problems [judge_reads $text $ones]
check "vvp runs" [expr {$status == 0}] "exit $status"
check "32 bits read back as powered up" [expr {[llength $problems] == 0}] [join $problems "; "]

# no identify pulse: the powered-up ones must not appear
lassign [run vvp -n $vvp +skip_identify] status skipped
write_text [file join $work read skipped.log] $skipped
set problems [judge_reads $skipped $ones]
set wanted {}
foreach index $ones {
    lappend wanted "bit $index read 0, expected 1"
}
check "a read without identify is refused" [expr {$status == 0 && $problems eq $wanted}] \
    "exit $status: [join $problems "; "]"

# judge on edited logs
set lines [split [string trim $text] "\n"]
set flipped [string map {"bit 13 1" "bit 13 0" "bit 14 0" "bit 14 1"} $text]
foreach {name log expected} [list \
    "a missing bit"  [join [lsearch -all -inline -not -regexp $lines {^bit 5 }] "\n"] {{bit 5 not read}} \
    "a bit twice"    "$text\nbit 3 0" {{bit 3 read twice}} \
    "two bits wrong" $flipped {{bit 13 read 0, expected 1} {bit 14 read 1, expected 0}} \
    "an x bit"       [string map {"bit 7 1" "bit 7 x"} $text] {{bit 7 read x, expected 1}} \
    "an early capture" [string map {"early 31 0" "early 31 1"} $text] {{bit 31 before the capture edge: 1, expected 0}} \
    "no early read"  [join [lsearch -all -inline -not -regexp $lines {^early }] "\n"] \
        {{bit 31 before the capture edge: not read, expected 0}} \
    "a garbled line" [string map {"bit 9 0" "bit 9: 0"} $text] {{unparsed line: bit 9: 0} {bit 9 not read}} \
] {
    set problems [judge_reads $log $ones]
    check "judge refuses $name" [expr {$problems eq $expected}] "got {$problems}, expected {$expected}"
}
set problems [judge_reads "" $ones]
check "judge refuses an empty log" [expr {[llength $problems] == 33}] "[llength $problems] problems"

# missing and broken PUF model
set empty [file join $work no_model]
file delete -force $empty
file mkdir $empty
foreach cell {grrng_ro_x1 grtap_dh} {
    file copy [file join $models $cell.v] $empty
}
lassign [compile [file join $work missing] $empty] status output
check "a missing PUF model fails" [expr {$status != 0 && [string match *grpuf_sram_x1.v* $output]}] $output
write_text [file join $empty grpuf_sram_x1.v] "module grpuf_sram_x1 (RE, Z, VDD, VSS);\n  input RE;\n  output Z\nendmodule\n"
lassign [compile [file join $work broken] $empty] status output
check "a broken PUF model fails" [expr {$status != 0 && [string match *grpuf_sram_x1.v* $output]}] $output

finish
