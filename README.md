# granite-seal

granite-seal is a library of radiation-tolerant identity, entropy and tamper cells for IHP
SG13G2. The cells are double height (7.56 um, two rows of the kit's 0.48 um site) and place
beside the kit's own sg13g2_stdcell cells, sharing their rails and routing tracks. Every NMOS
sits in a closed ptap ring and every PMOS in a closed ntap ring, so no gate is far from a tie.

Each cell is drawn by Tcl procedures that call Magic's device generators, and comes with a
hand-written CDL schematic, a LEF abstract, behavioural Verilog and its rows in the
specification (doc/spec.rst).

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| grtap_dh | double-height tap: ptap at both VSS rails, ntap under VDD | VDD, VSS | 0.96 x 7.56 |
| grrng_ro_x1 | enabled five-stage ring oscillator with a buffered output, Y high while EN is low | EN, Y, VDD, VSS | 8.64 x 7.56 |

## Use

```
make          # build every view into build/ (GDS from Magic, LEF)
make test     # the whole check: layout, extraction, our tests, figures and sign-off
```

`make test` prints the wall and processor time of each stage. After a layout change,
`make update-views` copies the rebuilt LEF over the committed one.

## Tools

The project needs Magic 8.3, KLayout with its Python module (named by `PYTHON_EXE`), ngspice 45,
netgen, tclsh, GNU make, the ihp-sg13g2 kit under `PDK_ROOT`, and the sign-off command
`signoff`. `make test` runs `signoff run signoff/grlib.toml`, which judges the kit's DRC and LVS,
extraction, LEF, abutment with kit cells, originality, logic, Liberty, the specification's
bench rows and the committed views. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has every failing item on signoff/pending with its reason.

## Figures

Our ring against the same ring built from the kit's sg13g2_nand2_1, four sg13g2_inv_1 and a
sg13g2_buf_2 output buffer, each driving 50 fF. Both come from the run of `make figures`
(benches/kit_ring.tcl) on the netlists that `signoff extract` writes of our layout and of the
kit's layouts. The kit ring's cells abut, so it has no wiring between cells.

| corner | grrng_ro_x1 (GHz) | kit ring (GHz) | ratio |
|---|---|---|---|
| typ_1p20V_25C | 1.165 | 3.495 | 0.33 |
| slow_1p08V_125C | 0.719 | 2.170 | 0.33 |
| fast_1p32V_m40C | 1.752 | 5.349 | 0.33 |

grrng_ro_x1 takes 65.32 um2 and the kit ring 38.10 um2 (1.71 times). Our ring is slower by
design: its inverters have 0.28 um gates and 0.31 um NMOS fingers, so that the output stage
swings fully into 50 fF at every corner, and its area pays for the rings round every device.
