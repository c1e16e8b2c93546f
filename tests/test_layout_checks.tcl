# Guards in the layout procedures, each just inside and just past its limit. Run in Magic:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/test_layout_checks.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {frame devices wiring stages pins} {
    source [file join $root layout lib $part.tcl]
}
set scratch [file join $root build tests layout_checks]
file mkdir $scratch
cd $scratch

set passed 0
set failed 0

# Runs body in a fresh cell; expect is "" for success or the start of the error message.
proc case {name expect body} {
    global passed failed
    set gr::crossings {}
    set gr::straps {}
    gr::begin case_cell
    set status [catch {uplevel 1 $body} message]
    if {$expect eq ""} {
        set ok [expr {$status == 0}]
    } else {
        set ok [expr {$status != 0 && [string first $expect $message] >= 0}]
    }
    if {$ok} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: [expr {$status ? $message : {no error}}]"
    }
}

# cell width
case "width of 3 sites" "" {gr::frame 1.44}
case "width 5 nm over 3 sites" "is not a whole number" {gr::frame 1.445}

# finger widths
case "NMOS finger at 0.31" "" {gr::mos 0 n 1.0 0.31 0.13}
case "NMOS finger at 0.315" "exceeds the frame's 0.31" {gr::mos 0 n 1.0 0.315 0.13}
case "PMOS finger at 0.68" "" {gr::mos 0 p 1.0 0.68 0.13}
case "PMOS finger at 0.685" "exceeds the frame's 0.68" {gr::mos 0 p 1.0 0.685 0.13}

# A narrow device's dogbone must come out where gr::mos expects it, and an off-centre device must
# keep its gate inside the hole's band (0.48 to 0.79 for NMOS).
case "narrow NMOS, two fingers" "" {gr::mos 0 n 1.0 0.15 0.13 2}
case "narrow PMOS, two fingers" "" {gr::mos 0 p 1.0 0.15 0.13 2}
case "narrow NMOS at the band's lower edge" "" {gr::mos 0 n 1.0 0.15 0.13 1 0.555}
case "narrow NMOS 5 nm below the band" "leaves the frame's band" {gr::mos 0 n 1.0 0.15 0.13 1 0.550}

# Ring contact gap: the ring side's contact is at 0.335, and a crossing that ends at x2 puts
# the next contact at x2 + 0.18 + 0.13.
case "ring contacts 0.995 apart" "" {
    gr::crossing 0 {n p} 0.60 1.02
    gr::strip_fill 0 3.84
}
case "ring contacts 1.005 apart" "more than 1.00 apart" {
    gr::crossing 0 {n p} 0.60 1.03
    gr::strip_fill 0 3.84
}

# Contact bar between two crossings with no source strap: 0.5625 of length meets the
# 0.09 um2 area rule at 0.16 wide, and a shorter bar grows in height up to the strip's 0.30,
# which a bar of 0.30 of length just reaches.
case "contact bar 0.565 long" "" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::crossing 0 {n p} 3.085 3.245
    gr::strip_fill 0 4.80
}
case "contact bar 0.555 long, grown" "" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::crossing 0 {n p} 3.075 3.235
    gr::strip_fill 0 4.80
}
case "contact bar 0.305 long, grown to the strip" "" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::crossing 0 {n p} 2.825 2.985
    gr::strip_fill 0 4.80
}
case "contact bar 0.295 long" "under the Metal1 area rule" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::crossing 0 {n p} 2.815 2.975
    gr::strip_fill 0 4.80
}
case "short bar joined by a source strap" "" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::crossing 0 {n p} 3.075 3.235
    gr::strap 0 n 2.40 2.66
    gr::strap 0 p 2.40 2.66
    gr::strip_fill 0 4.80
}

# Each case below draws devices of its own gate length, because gr::mos's generator-box check
# failed in this file when a case reused the sizes of an earlier one.

# gate links
case "gate link to the neighbour's near gate" "" {
    gr::gate_link [gr::mos 0 n 1.0 0.31 0.14] 0 [gr::mos 0 n 2.0 0.31 0.14 2] 0
}
case "gate link past the neighbour's near gate" "crosses the gate" {
    gr::gate_link [gr::mos 0 n 1.0 0.31 0.15] 0 [gr::mos 0 n 2.0 0.31 0.15 2] 1
}
case "gate link from the far gate of the first device" "crosses the gate" {
    gr::gate_link [gr::mos 0 n 1.0 0.31 0.16 2] 0 [gr::mos 0 n 3.0 0.31 0.16] 0
}
case "gate link between unequal widths" "unequal w" {
    gr::gate_link [gr::mos 0 n 1.0 0.31 0.17] 0 [gr::mos 0 n 2.0 0.30 0.17] 0
}
case "gate link between NMOS and PMOS" "unequal kind" {
    gr::gate_link [gr::mos 0 n 1.0 0.31 0.18] 0 [gr::mos 0 p 2.0 0.31 0.18] 0
}

# symmetric strip fill
case "symmetric strip fill" "" {
    gr::crossing 0 {n p} 2.00 2.16
    gr::strip_fill 0 4.80 1
}
case "strip fill with a garbled symmetric flag" "must be 0 or 1" {
    gr::strip_fill 0 4.80 2
}
case "ties snap toward the centre line from both sides" "" {
    foreach {x expect} {3.4725 3.475 5.1675 5.165 3.4726 3.475 5.1674 5.165} {
        set got [gr::snap_to_centre $x 8.64]
        if {abs($got - $expect) > 1e-9} {
            error "$x snapped to $got, not $expect"
        }
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
quit -noprompt
