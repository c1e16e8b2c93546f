# Kit cells for the calibration of the characteriser against the kit's own Liberty. Each
# max_capacitance is the one that the kit's Liberty gives.
library kitref -netlist build/extracted/%s.spice -corners signoff/grlib.limits.toml \
    -lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

cell sg13g2_inv_1 {
    input A
    output Y -function "!A" -max_capacitance 0.3
}

cell sg13g2_nand2_1 {
    input A
    input B
    output Y -function "!(A&B)" -max_capacitance 0.3
}

# The kit's loads for this cell, from its cell_rise tables, with low loads added as for the others.
cell sg13g2_ebufn_2 {
    input A
    input TE_B
    output Z -function "A" -three_state "TE_B" -max_capacitance 0.6
    loads [merged {0.0055 0.0513 0.0825 0.1341 0.2205 0.3645 0.6045} {0.0112 0.0170 0.0227 0.0284 0.0398}]
}
