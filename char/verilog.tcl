#!/usr/bin/env tclsh
# Writes a cell's Verilog from its behaviour and its Liberty files: a specify path for each
# timing arc, and parameters that Liberty cell attributes give. Delays are min:typ:max triples
# of the fast, typical and slow corners; parameters are chosen per corner by a define.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools read.tcl]
source [file join $here liberty.tcl]

# The table entry that each specify delay takes: the second input slew and the second load.
set slew_entry 1
set load_entry 1

proc usage {} {
    puts stderr "usage: tclsh char/verilog.tcl CELL BEHAVIOUR LIBERTY_PATTERN CORNERS_FILE OUTPUT\
        ?--parameter NAME=ATTRIBUTE ...?"
    exit 2
}

proc corner_define {name} {
    return GRLIB_[string toupper $name]
}

# A delay as a min:typ:max triple, in ns to 1 ps. A path delay cannot be negative, so an entry
# below zero (a disable that releases the output before the input's midpoint) is written as 0.
proc triple {values} {
    set texts {}
    foreach role {min typ max} {
        lappend texts [format %.3f [expr {max(0.0, [dict get $values $role])}]]
    }
    return [join $texts :]
}

# One table's entry at every corner, as a dict of role to value.
proc entry {cells pin related type table} {
    set values [dict create]
    dict for {role cell} $cells {
        set found ""
        foreach timing [liberty_children [lindex [liberty_children $cell pin $pin] 0] timing] {
            if {[liberty_attribute $timing related_pin] eq $related
                    && [liberty_attribute $timing timing_type combinational] eq $type} {
                set found [lindex [liberty_children $timing $table] 0]
            }
        }
        if {$found eq ""} {
            error "[dict get $cell arguments] at $role: no $table of $related to $pin ($type)"
        }
        dict set values $role [lindex [liberty_table $found] $::slew_entry $::load_entry]
    }
    return $values
}

# arguments
if {[llength $argv] < 5} {
    usage
}
lassign $argv cell_name behaviour pattern corners_file output
set parameters {}
foreach {option value} [lrange $argv 5 end] {
    if {$option ne "--parameter" || ![regexp {^(\w+)=(\w+)$} $value -> name attribute]} {
        usage
    }
    lappend parameters $name $attribute
}

# the cell's Liberty at each corner, by role
set cells [dict create]
set corners [dict create]
set sources {}
foreach corner [read_corners $corners_file] {
    set role [dict get {tt typ ff min ss max} [dict get $corner process]]
    set path [string map [list %s [dict get $corner name]] $pattern]
    lappend sources $path
    set library [liberty_parse [read_text $path]]
    set found [liberty_children $library cell $cell_name]
    if {[llength $found] != 1} {
        error "$path: no cell $cell_name"
    }
    dict set cells $role [lindex $found 0]
    dict set corners $role [dict get $corner name]
}
foreach role {min typ max} {
    if {![dict exists $cells $role]} {
        error "$corners_file: no corner for the $role delays"
    }
}

# parameters, one value per corner
set text [read_text $behaviour]
foreach {name attribute} $parameters {
    set block "  // $name is $attribute of each corner's Liberty, chosen by a define.\n"
    set first 1
    foreach role {max min typ} {
        set value [liberty_attribute [dict get $cells $role] $attribute]
        if {![string is double -strict $value]} {
            error "$attribute at [dict get $corners $role] is no number"
        }
        set line "  parameter real $name = [format %.3f $value];"
        if {$role eq "typ"} {
            append block "`else\n$line\n`endif"
        } else {
            append block "`[expr {$first ? "ifdef" : "elsif"}] [corner_define [dict get $corners $role]]\n$line\n"
            set first 0
        }
    }
    set pattern_line "(\n\[ \t\]*//\[^\n\]*)*\n\[^\n\]*parameter real $name = \[^;\]*;"
    if {[regsub $pattern_line $text "\n$block" text] != 1} {
        error "$behaviour has no parameter real $name"
    }
}

# specify paths
set paths {}
set untimed 0
set typical [dict get $cells typ]
foreach pin [liberty_children $typical pin] {
    set pin_name [lindex [dict get $pin arguments] 0]
    set enables {}
    foreach timing [liberty_children $pin timing] {
        set related [liberty_attribute $timing related_pin]
        set type [liberty_attribute $timing timing_type combinational]
        switch -- $type {
            combinational {
                set sense [dict get {positive_unate + negative_unate - non_unate ""} \
                    [liberty_attribute $timing timing_sense]]
                set rise [triple [entry $cells $pin_name $related $type cell_rise]]
                set fall [triple [entry $cells $pin_name $related $type cell_fall]]
                lappend paths "    ($related $sense=> $pin_name) = ($rise, $fall);"
            }
            preset - clear {
                set sense [dict get {positive_unate + negative_unate -} [liberty_attribute $timing timing_sense]]
                set table [expr {$type eq "preset" ? "cell_rise" : "cell_fall"}]
                set delay [triple [entry $cells $pin_name $related $type $table]]
                set delays [expr {$type eq "preset" ? "$delay, 0.000:0.000:0.000" : "0.000:0.000:0.000, $delay"}]
                lappend paths "    ($related $sense=> $pin_name) = ($delays);"
                set untimed 1
            }
            three_state_enable - three_state_disable {
                lappend enables $related
            }
            default {
                error "$cell_name: no specify path for a $type arc"
            }
        }
    }
    foreach related [lsort -unique $enables] {
        set on_rise [triple [entry $cells $pin_name $related three_state_enable cell_rise]]
        set on_fall [triple [entry $cells $pin_name $related three_state_enable cell_fall]]
        set off_low [triple [entry $cells $pin_name $related three_state_disable cell_rise]]
        set off_high [triple [entry $cells $pin_name $related three_state_disable cell_fall]]
        lappend paths "    ($related => $pin_name) = ($on_rise, $on_fall, $off_low, $on_rise, $off_high, $on_fall);"
    }
}
if {[llength $paths]} {
    set specify "\n  // Each delay is its Liberty table's entry at the second input slew and the second load,\n"
    append specify "  // min from [dict get $corners min], typ from [dict get $corners typ] and max from\n"
    append specify "  // [dict get $corners max]. Three-state paths list 01, 10, 0z, z1, 1z and z0.\n"
    if {$untimed} {
        append specify "  // Liberty times one edge of a preset or clear path, and the other is written as 0.\n"
    }
    append specify "  specify\n[join $paths \n]\n  endspecify\n"
    if {[regsub {\nendmodule} $text "$specify\nendmodule" text] != 1} {
        error "$behaviour has no endmodule"
    }
}

# header
regsub {^//[^\n]*\n} $text "" text
set note "// $cell_name: generated by char/verilog.tcl from [file tail $behaviour] and [join [lmap path $sources {file tail $path}] {, }].\n// Do not edit: rerun it.\n"
file mkdir [file dirname $output]
write_text $output "$note$text"
