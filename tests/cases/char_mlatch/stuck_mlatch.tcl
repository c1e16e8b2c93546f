# unit_mlatch with Q read from b, so that the clear arc's delay measure fails.
library stuck -netlist tests/cases/char_mlatch/%s.spice \
    -corners tests/cases/char_runs/one_corner.toml -lef tests/cases/char_mlatch/%s.lef

cell stuck_mlatch {
    input R
    input T\[0\] -static 0
    input T\[1\] -static 1
    output Q -function "!IQ"
    state IQ {a 0 b 1} -preset R
    slews {0.0966}
    loads {0.01}
}
