# An inverter whose output never falls, so its delay measure fails.
library stuck -netlist tests/cases/char_runs/%s.spice \
    -corners tests/cases/char_runs/one_corner.toml -lef tests/cases/char_runs/%s.lef

cell stuck_inverter {
    input A
    output Y -function "!A"
    slews {0.0966}
    loads {0.01}
}
