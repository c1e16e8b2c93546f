# The kit's inverter at one slew and one load, for the read-only cases.
library small -netlist build/extracted/%s.spice -corners tests/cases/char_runs/one_corner.toml \
    -lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

cell sg13g2_inv_1 {
    input A
    output Y -function "!A"
    slews {0.0966}
    loads {0.01}
}
