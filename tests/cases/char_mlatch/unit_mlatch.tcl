# A precharged pair whose state R presets, with two static trim bits, at one slew and one load.
library mlatch -netlist tests/cases/char_mlatch/%s.spice \
    -corners tests/cases/char_runs/one_corner.toml -lef tests/cases/char_mlatch/%s.lef

cell unit_mlatch {
    input R
    input T\[0\] -static 0
    input T\[1\] -static 1
    output Q -function "!IQ"
    state IQ {a 0 b 1} -preset R
    slews {0.0966}
    loads {0.01}
}
