# Labelled ports and the cell's output files.

namespace eval gr {
    variable ports {}
}

# Port label over a Metal1 box in cell coordinates
proc gr::pin {name x1 y1 x2 y2 direction use} {
    variable ports

    # one index a name, so that pieces of one port share it
    if {![dict exists $ports $name]} {
        dict set ports $name [expr {[dict size $ports] + 1}]
    }
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    label $name c metal1
    select area label
    port make [dict get $ports $name]
    port class $direction
    port use $use
    select clear
}

# Rails as ports. Both VSS rails carry the one VSS port; they join through the row above.
proc gr::rail_pins {width} {
    variable height
    variable row_height
    variable rail_half
    gr::pin VSS 0 [expr {-$rail_half}] $width $rail_half inout ground
    gr::pin VDD 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}] inout power
    gr::pin VSS 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] inout ground
}

# Outline, GDS and raw LEF into the given folders
proc gr::finish {name width gds_dir lef_dir} {
    gr::outline $width
    select top cell
    save $name
    gds write [file join $gds_dir $name.gds]
    lef write [file join $lef_dir $name.lef]
}
