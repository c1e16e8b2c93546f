#!/usr/bin/env tclsh
# Compares grrng_ro_x1 with the same ring built from kit cells, at every corner of the library.

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]
source [file join $root tools text.tcl]

proc fail {message} {
    puts stderr "kit_ring: $message"
    exit 1
}

# options
set options [dict create \
    --netlist [file join $root build extracted grrng_ro_x1.spice] \
    --kit [file join $root build extracted] \
    --lef [file join $root lef grrng_ro_x1.lef] \
    --out [file join $root build kit_ring]]
if {[llength $argv] % 2} {
    fail "usage: tclsh benches/kit_ring.tcl ?--netlist FILE? ?--kit DIR|schematic? ?--lef FILE? ?--out DIR?"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key (known: [dict keys $options])"
    }
    dict set options $key [expr {$value eq "schematic" ? $value : [file normalize $value]}]
}
set netlist [dict get $options --netlist]
set kit_source [dict get $options --kit]
set our_lef [dict get $options --lef]
set out [dict get $options --out]

set load_ff 50
set kit_cells {sg13g2_nand2_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_buf_2}

# inputs
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set kit_spice [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set spiceinit [file join $kit libs.tech ngspice .spiceinit]
set limits [file join $root signoff grlib.limits.toml]

# The kit cells come from their schematic netlists or from `signoff extract` of their layouts.
if {$kit_source eq "schematic"} {
    set kit_netlists [list $kit_spice]
} else {
    set kit_netlists {}
    foreach name [lsort -unique $kit_cells] {
        lappend kit_netlists [file join $kit_source $name.spice]
    }
}
set inputs [list netlist $netlist "LEF of grrng_ro_x1" $our_lef "kit LEF" $kit_lef \
    "kit models" $models "kit .spiceinit" $spiceinit "corner list" $limits]
foreach path $kit_netlists {
    lappend inputs "kit netlist" $path
}
foreach {what path} $inputs {
    if {![file readable $path]} {
        fail "$what $path is missing or unreadable"
    }
}

proc relative {path} {
    global root
    if {[string first "$root/" $path] == 0} {
        return [string range $path [string length "$root/"] end]
    }
    return $path
}

# corners, from the limits file
set corners {}
foreach block [lrange [split [regsub -all {\[\[corner\]\]} [read_text $limits] "\x01"] "\x01"] 1 end] {
    set block [lindex [split [regsub {\n\[} $block "\x02"] "\x02"] 0]
    set corner {}
    foreach key {name process vdd temp} {
        if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s#\]+)\"?" $block -> value]} {
            fail "a corner in [relative $limits] has no $key"
        }
        dict set corner $key $value
    }
    lappend corners $corner
}
if {![llength $corners]} {
    fail "[relative $limits] lists no corner"
}

# our netlist, devices in the models' subcircuit form
set our_text [read_text $netlist]
if {![regexp -nocase -line {^\s*\.subckt\s+grrng_ro_x1\s+(.*)$} $our_text -> our_ports]} {
    fail "netlist [relative $netlist] has no .subckt grrng_ro_x1"
}
if {[string toupper [join $our_ports]] ne "EN Y VDD VSS"} {
    fail "netlist [relative $netlist] gives grrng_ro_x1 the ports '$our_ports', not EN Y VDD VSS"
}
regsub -all -line {^([Mm])} $our_text {X\1} our_text

# areas
proc macro_area {lef name} {
    set text [read_text $lef]
    if {![regexp "MACRO $name\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $text -> width height]} {
        fail "[relative $lef] has no SIZE for MACRO $name"
    }
    return [expr {$width * $height}]
}
set kit_area 0.0
foreach name $kit_cells {
    set kit_area [expr {$kit_area + [macro_area $kit_lef $name]}]
}
set our_area [macro_area $our_lef grrng_ro_x1]

# decks
# Both rings run in one deck per corner from one enable, each from its own supply source so that
# its charge can be told apart, and each Y drives the same load capacitor. The kit ring is tapped
# at its feedback node through sg13g2_buf_2, whose output devices are closest to our output stage,
# so each ring carries a buffer input on the same node.
file mkdir $out
set env(PDK) ihp-sg13g2
set runs {}
foreach corner $corners {
    dict with corner {}
    set folder [file join $out $name]
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    write_text [file join $folder grrng_ro_x1.spice] $our_text
    file delete -force [file join $folder ring.log] [file join $folder ring.err]
    write_text [file join $folder ring.sp] [string map [list \
        @NAME@ $name @PROCESS@ $process @VDD@ $vdd @TEMP@ $temp @MODELS@ $models \
        @KIT@ [join [lmap path $kit_netlists {string cat ".include " $path}] "\n"] @LOAD@ $load_ff] {* grrng_ro_x1 against a kit-cell ring at @NAME@, generated by benches/kit_ring.tcl
.lib @MODELS@ mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@
@KIT@
.include grrng_ro_x1.spice

vsupply VDD 0 {vdd}
vsupply_kit VDDK 0 {vdd}
vground VSS 0 0
venable EN 0 pwl(0 0 2n 0 2.02n {vdd})

* our cell
xdut EN Y VDD VSS grrng_ro_x1
cload Y 0 @LOAD@f

* kit ring, EN on the NAND2 input at VSS, tapped at the feedback node k5
xk1 k1 k5 EN VDDK VSS sg13g2_nand2_1
xk2 k2 k1 VDDK VSS sg13g2_inv_1
xk3 k3 k2 VDDK VSS sg13g2_inv_1
xk4 k4 k3 VDDK VSS sg13g2_inv_1
xk5 k5 k4 VDDK VSS sg13g2_inv_1
xkbuf YK k5 VDDK VSS sg13g2_buf_2
cload_kit YK 0 @LOAD@f

.tran 2p 36n

.control
set num_threads=1
set rndseed=1
run
let half = v(VDD)[0] / 2
meas tran ours_first when v(Y)=$&half rise=5
meas tran ours_last when v(Y)=$&half rise=15
meas tran kit_first when v(YK)=$&half rise=5
meas tran kit_last when v(YK)=$&half rise=15
* supply charge over the same ten periods
* i(vsupply) runs from its + node through the source, so it reads negative while the supply delivers
meas tran ours_charge integ i(vsupply) from=$&ours_first to=$&ours_last
meas tran kit_charge integ i(vsupply_kit) from=$&kit_first to=$&kit_last
let ours_freq_ghz = 10 / (ours_last - ours_first) * 1e-9
let kit_freq_ghz = 10 / (kit_last - kit_first) * 1e-9
let ours_charge_fc = ours_charge * 1e15
let kit_charge_fc = kit_charge * 1e15
print ours_freq_ghz kit_freq_ghz ours_charge_fc kit_charge_fc
.endc
.end
}]

    # one ngspice process for each corner, run side by side
    set command "cd '$folder' && exec ngspice -b ring.sp > ring.log 2> ring.err"
    set channel [open "|[list sh -c $command]" r]
    lappend runs $name $vdd $folder $channel
}

# results
set failures {}
set rows {}
foreach {name vdd folder channel} $runs {
    set log [file join $folder ring.log]
    set exited [catch {read $channel; close $channel} message]
    set text [read_text $log]
    append text [read_text [file join $folder ring.err]]
    set shown "[relative $folder]/ring.log"
    if {[regexp -line -nocase {^.*meas.*failed.*$|^\s*error: measure.*$} $text failed]} {
        lappend failures "$name: a measure failed ([string trim $failed]), see $shown"
        continue
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\y.*$|^.*(Timestep too small|simulation\(s\) aborted).*$} $text error]} {
        lappend failures "$name: ngspice reported '[string trim $error]', see $shown"
        continue
    }
    if {$exited} {
        lappend failures "$name: ngspice exited with an error ($message), see $shown"
        continue
    }
    set values {}
    foreach key {ours_freq_ghz kit_freq_ghz ours_charge_fc kit_charge_fc} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            lappend failures "$name: no number for $key in the ngspice output, see $shown"
            continue
        }
        dict set values $key $value
    }
    if {[dict size $values] != 4} {
        continue
    }
    dict with values {}
    if {$ours_freq_ghz <= 0 || $kit_freq_ghz <= 0} {
        lappend failures "$name: a frequency is not positive ($ours_freq_ghz, $kit_freq_ghz GHz), see $shown"
        continue
    }

    # A supply that delivers charge reads negative, so zero or a positive charge means a ring
    # that drew nothing or a source that is wired the wrong way round.
    set energies {}
    foreach ring {ours kit} charge [list $ours_charge_fc $kit_charge_fc] {
        if {$charge >= 0} {
            lappend failures "$name: supply charge of the $ring ring over ten periods is $charge fC, not negative, see $shown"
            continue
        }
        lappend energies [expr {-$charge / 10 * $vdd}]
    }
    if {[llength $energies] == 2} {
        lappend rows $name $ours_freq_ghz $kit_freq_ghz {*}$energies [expr {$load_ff * $vdd * $vdd}]
    }
}
if {[llength $failures]} {
    fail [join $failures "\n"]
}

# report
if {$kit_source eq "schematic"} {
    set kit_words "from the kit's schematic netlists"
} else {
    set kit_words "from the netlists that signoff extract wrote of the kit's layouts in [relative $kit_source]"
}
set lines [list \
    "<!-- Generated by benches/kit_ring.tcl, do not edit. -->" \
    "# grrng_ro_x1 against a kit-cell ring" \
    "" \
    "Our cell is simulated from [relative $netlist]. The kit ring is sg13g2_nand2_1 and four sg13g2_inv_1,\
buffered by sg13g2_buf_2 from its feedback node, as our output stage is, $kit_words. Both rings run in one deck from\
one enable, each from its own supply, and each Y drives $load_ff fF. The kit ring's cells abut, so no wiring between\
them is simulated. Frequency and supply charge are taken over the same ten periods after start-up. Energy is the\
supply charge per period times VDD, and the load column is $load_ff fF times VDD squared." \
    "" \
    "| corner | ours (GHz) | kit (GHz) | ours / kit | ours (fJ) | kit (fJ) | load (fJ) | ours less load (fJ) | kit less load (fJ) |" \
    "|---|---|---|---|---|---|---|---|---|"]
foreach {name ours kit_frequency ours_energy kit_energy load_energy} $rows {
    lappend lines [format "| %s | %.3f | %.3f | %.2f | %.1f | %.1f | %.1f | %.1f | %.1f |" $name $ours $kit_frequency \
        [expr {$ours / $kit_frequency}] $ours_energy $kit_energy $load_energy \
        [expr {$ours_energy - $load_energy}] [expr {$kit_energy - $load_energy}]]
}
lappend lines "" "| ring | area (um2) |" "|---|---|"
lappend lines [format "| grrng_ro_x1 | %.2f |" $our_area]
lappend lines [format "| kit ring (%s) | %.2f |" [join $kit_cells " + "] $kit_area]
lappend lines "" [format "Our cell takes %.2f times the area of the kit ring." [expr {$our_area / $kit_area}]] ""
write_text [file join $out report.md] [join $lines "\n"]
puts [join $lines "\n"]
