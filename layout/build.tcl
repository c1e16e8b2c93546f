# Draw one cell in Magic batch mode: CELL names it, ROOT is the project's root.
set root $env(ROOT)
set cell $env(CELL)
set gds_dir [file join $root build gds]
set lef_dir [file join $root build lef raw]
file mkdir $gds_dir $lef_dir

foreach part {frame devices wiring stages pins} {
    source [file join $root layout lib $part.tcl]
}

# A failed step must stop Magic with a non-zero status, not leave it at a prompt.
if {[catch {source [file join $root layout $cell.tcl]} message]} {
    puts stderr "layout of $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
