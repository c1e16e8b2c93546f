#!/usr/bin/env tclsh
# Merges the identical parallel fingers of an extracted netlist into one instance each with m.
#
# Magic writes every finger as a device of its own, and a cell with many narrow fingers then
# simulates several times slower than its schematic. Fingers of one model, width and length whose
# gate, bulk and pair of source and drain nets agree, and whose area and perimeter on each of
# those nets agree too, become one instance with m equal to their count, which is the same
# circuit. Magic puts a net's whole diffusion on one finger and none on the others, and spreading
# it evenly instead moved the latch's RESET to Q delay by 13 %, so fingers that differ stay apart.
# Capacitors and every other line pass unchanged.
#
# A MOS capacitor (drain and source on one net) stays a device of its own, because the kit's
# mismatch library draws w and l once per instance while the other draws shrink with m, so one
# instance with m would spread several times wider than the devices drawn.

proc merge_usage {} {
    puts stderr "usage: tclsh tools/merge_parallel.tcl INPUT OUTPUT"
    exit 2
}

# Value of a SPICE number with an optional scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string first $name $suffix] == 0} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "'$text' has an unknown scale '$suffix'"
}

# Device line: name d g s b model params. Returns a dict, or an error for a line it cannot read.
proc device_line {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "device line has too few fields: $line"
    }
    lassign $fields name drain gate source bulk model
    set params [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
            error "device line has an unreadable parameter '$field': $line"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "device line has no $key: $line"
        }
    }
    if {[dict exists $params m] && [spice_number [dict get $params m]] != 1} {
        error "device line already has m: $line"
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                model $model params $params]
}

proc merge_text {text} {
    set out {}
    set devices [dict create]
    set order {}
    set inside 0
    set ended 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            if {$inside} {
                error "a second .subckt before .ends"
            }
            set inside 1
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            if {!$inside} {
                error ".ends with no .subckt"
            }
            foreach key $order {
                lappend out [merged_line [dict get $devices $key]]
            }
            set inside 0
            set ended 1
            lappend out $line
            continue
        }
        if {$inside && [regexp -nocase {^[xm]} $line]} {
            set device [device_line $line]
            set params [dict get $device params]
            set ends {}
            foreach net [list [dict get $device drain] [dict get $device source]] \
                area {ad as} perimeter {pd ps} {
                lappend ends [list $net [spice_number [dict get $params $area]] \
                                  [spice_number [dict get $params $perimeter]]]
            }
            if {[string equal -nocase [dict get $device drain] [dict get $device source]]} {
                set key [list capacitor [dict get $device name]]
            } else {
                set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
                             [spice_number [dict get $params w]] [spice_number [dict get $params l]] \
                             [lsort -index 0 $ends]]
            }
            if {![dict exists $devices $key]} {
                lappend order $key
            }
            dict lappend devices $key $device
            continue
        }
        lappend out $line
    }
    if {!$ended || $inside} {
        error "no complete .subckt in the netlist"
    }
    return [join $out \n]
}

# One instance for a group of identical parallel fingers: the first, with m their count
proc merged_line {fingers} {
    set first [lindex $fingers 0]
    set text [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
                  [dict get $first source] [dict get $first bulk] [dict get $first model]]
    dict for {key value} [dict get $first params] {
        if {$key ne "m"} {
            lappend text $key=$value
        }
    }
    lappend text m=[llength $fingers]
    return [join $text " "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        merge_usage
    }
    lassign $argv input output
    set f [open $input]
    set text [read $f]
    close $f
    set merged [merge_text $text]
    file mkdir [file dirname $output]
    set f [open $output w]
    puts -nonewline $f "$merged\n"
    close $f
}
