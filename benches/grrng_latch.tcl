# Shared parts of the grrng_mlatch_x1 benches: the probe copy of the cell, the trim code and the
# offset bisection on a differential source between the nodes.

set latch_bits 10
set latch_ports "RESET [join [lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat TRIM\[$bit\]}]] Q VDD VSS"
set bracket_volts 0.13
set bisection_steps 16

# The benches reach a and b through a copy of the cell with both as ports. The precharge devices'
# VDD terminal becomes pre_a and pre_b, so that a source between those two ports holds the
# nodes apart by a known voltage until release. A device drawn as fingers may come out of
# extraction as several, and each is split. Returns the copy's text.
#
# Nets are matched by their exact names, which extraction keeps from the schematic. A resistor
# would put a and b on several nodes, and a precharge device that reaches a or b from a net other
# than VDD would be left joined, so both fail rather than give an offset of some other circuit.
proc latch_probe {netlist} {
    global latch_ports
    if {![file readable $netlist]} {
        error "netlist $netlist is missing or unreadable"
    }
    lassign [subckt_body $netlist grrng_mlatch_x1] ports body
    if {[string toupper [join $ports]] ne [string toupper $latch_ports]} {
        error "netlist $netlist gives grrng_mlatch_x1 the ports '$ports', not $latch_ports"
    }
    set found [dict create a 0 b 0]
    set nets {}
    set lines {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [regexp {^[*.$]} [lindex $fields 0]]} {
            lappend lines $line
            continue
        }
        set device [lindex $fields 0]
        if {[string match -nocase r* $device]} {
            error "netlist $netlist holds the resistor $device, and the probe takes capacitance only"
        }
        set terminals [lrange [lsearch -all -inline -not $fields *=*] 1 end-1]
        foreach net $terminals {
            dict set nets [string tolower $net] 1
        }
        set model [lindex [lsearch -all -inline -not $fields *=*] end]
        lassign $terminals drain gate source
        if {[string equal -nocase $model sg13_lv_pmos] && [string equal -nocase $gate release]} {
            foreach node {a b} {
                foreach {here there index} [list $drain $source 3 $source $drain 1] {
                    if {![string equal -nocase $here $node]} {
                        continue
                    }
                    if {![string equal -nocase $there VDD]} {
                        error "netlist $netlist: $device precharges $node from $there, not VDD"
                    }
                    lset fields $index pre_$node
                    dict incr found $node
                }
            }
        }
        lappend lines [join $fields " "]
    }
    foreach node {a b} {
        if {![dict exists $nets $node]} {
            error "netlist $netlist has no net $node inside grrng_mlatch_x1"
        }
        if {[dict exists $nets pre_$node]} {
            error "netlist $netlist already has a net pre_$node inside grrng_mlatch_x1"
        }
        if {[dict get $found $node] < 1} {
            error "netlist $netlist has no precharge device from VDD to $node"
        }
    }
    return ".subckt grrng_mlatch_probe $latch_ports a b pre_a pre_b\n[join $lines \n]\n.ends\n"
}

# The cell's CDL as ngspice reads it, its devices being the kit's subcircuits.
proc spice_from_cdl {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^[Mm]} $line]} {
            set line "X$line"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# The TRIM levels of a code, bit 0 first, as 0 or 1.
proc code_bits {code} {
    global latch_bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $latch_bits)} {
        error "trim code '$code' is not a whole number from 0 to [expr {(1 << $latch_bits) - 1}]"
    }
    return [lmap bit [lsearch -all [lrepeat $latch_bits x] x] {expr {($code >> $bit) & 1}}]
}

# The instance and the sources that every latch deck shares. The differential source sits between
# pre_a and pre_b, half on each side of VDD. With forced set, a source in series with each half,
# vforce_a and vforce_b, is a piecewise-linear one of three points at 0 V, for decks that alter it.
proc latch_instance {vdd {forced 0}} {
    global latch_bits
    set trims [join [lmap bit [lsearch -all [lrepeat $latch_bits x] x] {string cat trim$bit}] " "]
    set text "xdut RESET $trims Q VDD VSS a b pre_a pre_b grrng_mlatch_probe\n"
    append text "vsupply VDD 0 $vdd\nvground VSS 0 0\n"
    if {$forced} {
        foreach node {a b} {
            append text "vpre_$node pre_$node force_$node $vdd\nvforce_$node force_$node 0 pwl(0 0 1n 0 2n 0)\n"
        }
    } else {
        append text "vpre_a pre_a 0 $vdd\nvpre_b pre_b 0 $vdd\n"
    }
    for {set bit 0} {$bit < $latch_bits} {incr bit} {
        append text "vtrim$bit trim$bit 0 0\n"
    }
    return $text
}

# Control lines that set the TRIM sources to a code.
proc code_lines {code vdd} {
    set lines {}
    set bit 0
    foreach level [code_bits $code] {
        lappend lines "alter vtrim$bit dc = [expr {$level * $vdd}]"
        incr bit
    }
    return [join $lines "\n"]
}

# Control lines that set the TRIM sources to the code held in a vector.
proc set_code_lines {vector vdd} {
    global latch_bits
    set sources [lmap bit [lsearch -all [lrepeat $latch_bits x] x] {string cat vtrim $bit}]
    return [string map [list @VECTOR@ $vector @VDD@ $vdd @SOURCES@ $sources] {let bit = 0
foreach source @SOURCES@
  let level = @VDD@ * (floor(@VECTOR@ / 2 ^ bit) - 2 * floor(@VECTOR@ / 2 ^ (bit + 1)))
  alter $source dc = level
  let bit = bit + 1
end}]
}

# Control lines that measure both nodes' capacitance with RESET high at the code already set.
# The deck must hold the sources iprobe_a and iprobe_b, at 0 A into a and b.
proc capacitance_lines {} {
    return {
alter iprobe_a ac = 1
ac lin 1 100meg 100meg
let capacitance_a = imag(1 / v(a)) / (2 * pi * 1e8)
set capacitance_a = "$&capacitance_a"
alter iprobe_a ac = 0
alter iprobe_b ac = 1
ac lin 1 100meg 100meg
let capacitance_b = imag(1 / v(b)) / (2 * pi * 1e8)
set capacitance_b = "$&capacitance_b"
alter iprobe_b ac = 0
echo result capacitance_a $capacitance_a
echo result capacitance_b $capacitance_b
}
}

# Control lines that hold the nodes apart by the value of an expression in volts, a above b.
proc source_lines {vdd value} {
    return [join [list "let level_a = $vdd + $value / 2" "let level_b = $vdd - $value / 2" \
        "alter vpre_a dc = level_a" "alter vpre_b dc = level_b"] "\n"]
}

# Control lines that release once and keep a - b at the end in a vector.
proc release_lines {tran vector} {
    return "tran $tran\nlet $vector = v(a)\[length(time) - 1\] - v(b)\[length(time) - 1\]"
}

# Control lines that bisect the offset at the code already set. A release whose a ends above b
# counts as a high; the offset is the source, a above b, at which the latch turns from low to
# high. Both ends of the bracket are released first and printed, so that the judge can refuse a
# bracket that holds no sign change. Values that outlive a transient are kept in variables, since
# each transient starts a new plot. Options: -low and -high, the bracket in volts as control
# expressions (plus and minus bracket_volts), -steps (bisection_steps), and -widen 1, which
# retakes a bracket without a sign change as plus and minus bracket_volts in bisection_steps.
proc bisection_lines {name vdd tran args} {
    global bracket_volts bisection_steps
    set options [dict create -low -$bracket_volts -high $bracket_volts -steps $bisection_steps -widen 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown bisection option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set text ""
    foreach end {low high} {
        append text "let bracket_$end = [dict get $options -$end]\nset $end = \"\$&bracket_$end\"\n"
    }
    set ends ""
    foreach end {low high} {
        append ends [source_lines $vdd \$$end] "\n" [release_lines $tran end_$end] "\n"
        append ends "set end_$end = \"\$&end_$end\"\n"
    }
    append text $ends "set step_count = [dict get $options -steps]\n"
    if {[dict get $options -widen]} {
        set wide "set low = -$bracket_volts\nset high = $bracket_volts\n${ends}set step_count = $bisection_steps\n"
        append text "if \$end_low gt 0\n${wide}else\nif \$end_high le 0\n${wide}end\nend\n"
    }
    foreach end {low high} {
        append text "echo result ${name}_${end}_end \$end_$end\n"
    }
    append text "set step = 0\nwhile \$step lt \$step_count\n"
    append text "let middle = (\$low + \$high) / 2\nset middle = \"\$&middle\"\n"
    append text [source_lines $vdd \$middle] "\n" [release_lines $tran end_middle] "\n"
    append text [string map [list @NAME@ $name @VDD@ $vdd] {if end_middle gt 0
  set high = "$middle"
else
  set low = "$middle"
end
let next = $step + 1
set step = "$&next"
end
let offset_mv = ($low + $high) / 2 * 1000
echo result @NAME@_offset_mv $&offset_mv
alter vpre_a dc = @VDD@
alter vpre_b dc = @VDD@
}]
    return $text
}

# A bisection's offset in mV. Its bracket must hold a sign change: low at its lower end and high
# at its upper one.
proc bisected_offset {results name} {
    foreach key {low_end high_end offset_mv} {
        if {![dict exists $results ${name}_$key]} {
            error "no result ${name}_$key"
        }
        if {![string is double -strict [dict get $results ${name}_$key]]} {
            error "result ${name}_$key is '[dict get $results ${name}_$key]', not a number"
        }
    }
    set low [dict get $results ${name}_low_end]
    set high [dict get $results ${name}_high_end]
    if {!($low < 0 && $high > 0)} {
        error [format "%s: the bracket holds no sign change (a - b ends at %g V at its lower end and %g V at its upper one)" \
            $name $low $high]
    }
    return [dict get $results ${name}_offset_mv]
}

# The value of an environment variable that signoff sets, which must be there.
proc signoff_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}
