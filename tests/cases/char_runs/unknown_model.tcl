# An inverter built from a device model that the kit does not have.
library unknown -netlist tests/cases/char_runs/%s.spice \
    -corners tests/cases/char_runs/one_corner.toml -lef tests/cases/char_runs/stuck_inverter.lef

cell unknown_inverter {
    input A
    output Y -function "!A"
    slews {0.0966}
    loads {0.01}
}
