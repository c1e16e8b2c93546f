# granite-seal

granite-seal is a library of radiation-tolerant identity, entropy and tamper cells for IHP
SG13G2. The cells are double height (7.56 um, two rows of the kit's 0.48 um site) and place
beside the kit's own sg13g2_stdcell cells, sharing their rails and routing tracks. Every NMOS
sits in a closed ptap ring and every PMOS in a closed ntap ring, so no gate is far from a tie.

Each cell is drawn by Tcl procedures that call Magic's device generators, and comes with a
hand-written CDL schematic, a LEF abstract, Liberty at three corners from our own ngspice runs,
Verilog generated from its behaviour and the Liberty, and its rows in the specification
(doc/spec.rst).

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| grtap_dh | double-height tap: ptap at both VSS rails, ntap under VDD | VDD, VSS | 0.96 x 7.56 |
| grrng_ro_x1 | enabled five-stage ring oscillator with a buffered output, Y toggling while EN is high and high while EN is low | EN, Y, VDD, VSS | 8.64 x 7.56 |

## Use

```
make          # build the GDS and LEF into build/
make test     # the whole check: layout, extraction, characterisation, our tests, figures and sign-off
```

`make char verilog` characterises the cells (char/char.tcl) into build/liberty/ and generates
their Verilog into build/verilog/, and `make kitref` runs the same characteriser on three kit
cells, which `signoff run signoff/kitref.toml` then holds to the kit's own Liberty. `make test`
prints the wall and processor time of each stage. After a layout or characteriser change,
`make update-views` copies the rebuilt LEF, Liberty and Verilog over the committed files.

## Using the cells in a flow

Our cells are instantiated by name in the design's Verilog and kept out of synthesis mapping.
In OpenROAD-flow-scripts that means listing them in `DONT_USE_CELLS`, and in a plain Yosys
script reading them as black boxes. A flow reads our Liberty (liberty/grlib_CORNER.lib, written
by the characteriser) with `read_liberty -lib`. A plain `read_liberty` stops on grrng_ro_x1's Y,
which toggles and so has no function.

The cells sit on rows of our own double-height site, which OpenROAD makes beside the kit's
CoreSite rows:

```
initialize_floorplan ... -site CoreSite -additional_sites GrDoubleSite
```

In OpenROAD-flow-scripts this is `ADDITIONAL_SITES = GrDoubleSite`, with our LEF, Liberty and
GDS in `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS` and `ADDITIONAL_GDS`.

For simulation, verilog/grrng_ro_x1.v is a behavioural oscillator. Y is 1 while EN is low and
toggles every `HALF_PERIOD` ns while EN is high. The half period is the typical corner's from
the Liberty, and a define selects another corner's (`+define+GRLIB_SLOW_1P08V_125C` or
`+define+GRLIB_FAST_1P32V_M40C` in Icarus). An instance can also set its own:

```
grrng_ro_x1 #(.HALF_PERIOD(0.696)) ring (.EN(enable), .Y(random_clock), .VDD(), .VSS());
```

## Tools

The project needs Magic 8.3, KLayout with its Python module (named by `PYTHON_EXE`), ngspice 45,
netgen, Icarus Verilog, OpenSTA (`sta`), tclsh, GNU make, patch, the ihp-sg13g2 kit under
`PDK_ROOT`, and the sign-off command `signoff`. `make test` runs `signoff run
signoff/grlib.toml`, which judges the kit's DRC and LVS, extraction, LEF, abutment with kit
cells, originality, logic, Liberty against fresh ngspice runs, the specification's bench rows
and the committed views, and `signoff run signoff/kitref.toml` for the kit calibration. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failing item on signoff/pending with its reason.

## Figures

Our ring against the same ring built from the kit's sg13g2_nand2_1, four sg13g2_inv_1 and a
sg13g2_buf_2 output buffer, each driving 50 fF. Both rings' figures come from the run of
`make figures` (benches/kit_ring.tcl) on the netlists that `signoff extract` writes of our
layout and of the kit's layouts. The kit ring's cells abut, so it has no wiring between cells.

| corner | grrng_ro_x1 (GHz) | kit ring (GHz) | ratio |
|---|---|---|---|
| typ_1p20V_25C | 1.165 | 3.495 | 0.33 |
| slow_1p08V_125C | 0.719 | 2.170 | 0.33 |
| fast_1p32V_m40C | 1.752 | 5.349 | 0.33 |

Each ring draws from its own supply in the deck. Its energy per period is the supply charge
over the ten periods that set the frequency, divided by ten and multiplied by VDD. The 50 fF
load takes C VDD^2 of that in either ring, and the rest is the stages' own share.

| corner | load (fJ) | grrng_ro_x1 (fJ) | grrng_ro_x1 less load (fJ) | kit ring (fJ) | kit ring less load (fJ) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 72.0 | 126.2 | 54.2 | 109.9 | 37.9 |
| slow_1p08V_125C | 58.3 | 100.8 | 42.5 | 88.4 | 30.1 |
| fast_1p32V_m40C | 87.1 | 154.6 | 67.5 | 133.8 | 46.7 |

Our stages take more energy per period than the kit's, but our ring runs at a third of the kit
ring's frequency, so it draws less supply current.

grrng_ro_x1 takes 65.32 um2 and the kit ring 38.10 um2 (1.71 times). Our ring is slower by
design: its inverters have 0.28 um gates and 0.31 um NMOS fingers, so that the output stage
swings fully into 50 fF at every corner, and its area pays for the rings round every device.
