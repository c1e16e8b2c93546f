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
| grpuf_sram_x1 | power-up PUF bit: a cross-coupled pair with no reset and no write, read onto the three-state Z while RE is high | RE, Z, VDD, VSS | 11.04 x 7.56 |
| grrng_mlatch_x1 | metastable-latch entropy bit with a ten-bit offset trim, Q low while RESET is high | RESET, TRIM[9:0], Q, VDD, VSS | 94.08 x 7.56 |

## Use

```
make          # build the GDS and LEF into build/
make test     # the whole check: layout, extraction, characterisation, block, our tests, figures and sign-off
```

`make char verilog` characterises the cells (char/char.tcl) into build/liberty/ and generates
their Verilog into build/verilog/, and `make kitref` runs the same characteriser on three kit
cells, which `signoff run signoff/kitref.toml` then holds to the kit's own Liberty. `make test`
prints the wall and processor time of each stage and ends with a cost table
(tools/cost_table.tcl) that gives the processor time of each cell in characterisation, of the
block, of each of our tests and of each check, cell and bench in the signoff run, and each
cell's own simulations against its allowance. Each ngspice run of ours leaves its processor time
in run.cost in its folder (`tclsh tools/costs.tcl char build/char/grlib` sums them by cell and
corner), each test and stage leaves a GNU time record under build/costs, and a run that signoff
starts is costed by the time its log stayed open. After a layout or characteriser change,
`make update-views` copies the rebuilt LEF, Liberty and Verilog over the committed files.
`make trim-study` runs the entropy latch's trim study on its schematic and rewrites
doc/trim_study.rst. It takes about six processor hours, so CI does not run it. `make
trim-extracted` runs the same study at tt on the current schematic and on the extracted layout
(94 codes of the latter) and rewrites that page's section on the extracted netlist.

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
GDS in `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS` and `ADDITIONAL_GDS`. The ihp-sg13g2 platform builds
its corner lists from `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` and `ADDITIONAL_FAST_LIBS`,
so our Liberty goes into those as well. Set `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`, because
the kit's decap cells break M1.b beside other cells. grtap_dh drives no net, and the floorplan
step's dead-logic removal drops it unless it is marked with `set_dont_touch` first.
block/config.mk is a worked example.

For simulation, verilog/grrng_ro_x1.v is a behavioural oscillator. Y is 1 while EN is low and
toggles every `HALF_PERIOD` ns while EN is high. The half period is the typical corner's from
the Liberty, and a define selects another corner's (`+define+GRLIB_SLOW_1P08V_125C` or
`+define+GRLIB_FAST_1P32V_M40C` in Icarus). An instance can also set its own:

```
grrng_ro_x1 #(.HALF_PERIOD(0.696)) ring (.EN(enable), .Y(random_clock), .VDD(), .VSS());
```

verilog/grpuf_sram_x1.v holds its bit in a register set from the parameter `POWER_UP`. The
default is 0, the value that Liberty's state 0 reads, and a testbench gives each instance the
value that its die would show:

```
grpuf_sram_x1 #(.POWER_UP(1'b1)) bit7 (.RE(reading), .Z(identity_net[7]), .VDD(), .VSS());
```

Z floats while RE is low, so each Z wants a net of its own with a kit bus holder
(sg13g2_sighold, which the platform marks dont_use and so is instantiated by name). A shared
three-state bus is not possible in OpenROAD-flow-scripts, whose synthesis runs `check -assert`
and refuses several drivers on one net.

grrng_ro_x1 and grpuf_sram_x1 take nets from their lower row to their upper row on Metal2
across the VDD rail, and grrng_mlatch_x1 on Metal3, with Metal2 and Metal3 near the rail between
cell x = 26.5 and 66.9 um. Where a power stripe's via stack lands on that rail, it shorts those
nets, so the cells must be placed clear of the VDD stripes of the power grid. The block does this
for its PUF array and its latch (below). A layout that keeps Metal2 off the rail is still to come.

## The block

seal_block (block/seal_block.v) is a small entropy and identity block that a payload reads,
built from every row cell of the library beside the kit's flops. It is also the routed block
that signoff's `routed` check judges. A register drives the ring's EN from the payload's
enable. Two kit flops sample the ring's output on the system clock, and each sample is shifted
into a 16-bit register. ready is asserted once 16 samples have entered since the last read.

The identity comes from 32 grpuf_sram_x1 bits. A payload holds identify high for one cycle. A
register then drives RE on every bit for the next cycle, and the clock edge that ends that
cycle loads all 32 Z values into kit flops, so Z has a whole cycle to settle. From the cycle
after, identity_select picks one captured bit onto identity_bit through kit muxes. The register
keeps the identity until the next read, and a reset clears it to 0. Each bit drives a net of
its own with a kit bus holder, as described above.

| port | direction | function |
|---|---|---|
| clock | input | system clock |
| reset_n | input | asynchronous reset, active low |
| enable | input | runs the ring while high, through a register |
| latch_enable | input | runs the entropy latch while high, through a register |
| read | input | clears the sample count |
| random[15:0] | output | the last 16 samples, newest in bit 0 |
| ready | output | 16 samples have entered since the last read |
| trim_code[9:0] | output | the latch's TRIM code, as the calibration loop sets it |
| identify | input | a high cycle reads the PUF bits into the identity register |
| identity_select[4:0] | input | index of the captured bit on identity_bit |
| identity_bit | output | the captured bit that identity_select names |

The constraints (block/seal_block.sdc) give the system clock a 10 ns period with 0.1 ns of
uncertainty and put the payload's ports at a fifth of the period. The ring's output is declared
as a clock of its own, asynchronous to the system clock, so the path into the first sampling
flop is not timed. The path from the RE register through each bit's enable arc (RE to Z)
into its capture flop is timed with our Liberty.

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform (block/config.mk) into
build/block/, with the LEF and GDS of our cells as built in build/ and the committed Liberty,
on a 164 by 190 um die (a 124 by 150 um core) with `OR_SEED = 1`. Nothing that it writes is
committed. signoff's routed check reads build/block/6_final.odb and build/block/6_final.gds.

The flow's own placer placed the ring, so no explicit placement was needed. In the clean-clone
run of commit f24312d, detailed placement put it on the GrDoubleSite row at y = 90.72 um, an
even row boundary, at x = 21.12 um in R180. Three small hooks put in its taps. They are marked
dont_touch before the floorplan, because they have no nets. Before detailed placement the ring
is padded by two sites on each side, and after it the taps are moved into those sites, one at
each end of the ring, and check_placement runs again. Magic's LEF lists GatPoly shapes in EN's
pin besides the Metal1 ones. The routed DEF of that run has no GatPoly wire.

The PUF bits form 8 rows of 4 abutted cells on the GrDoubleSite rows at y = 83.16 to
136.08 um, from x = 71.52 to 117.60 um, each row with a grtap_dh at each end.
block/place_puf_array.tcl fixes them after the floorplan, before the power grid and global
placement, so the placer puts the kit cells around them. The array sits to the right of the
only VDD stripe of TopMetal1 (x = 71.56 um), because the grid's via stack there would short the
cell's Metal2 across its VDD rail. The block also sets `CTS_ARGS`, because with 57 clock sinks
the default clock tree gave its root buffer a fanout of 16 (the kit's limit is 8) and added
dummy loads that the timing step counts as unannotated drivers.

block/timing.tcl times the routed netlist in OpenSTA at each corner, with the kit's Liberty and
ours. The flow extracts one typical RC corner (the platform's rules have no other), so every
corner reads the same SPEF. The step fails on a negative slack, an unannotated net, an
unclocked or unconstrained path, or a slew, capacitance or fanout violation. The table comes
from the `make block` stage of the clean-clone run of commit f24312d.

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| typ_1p20V_25C | 4.886 | 0.090 |
| slow_1p08V_125C | 4.296 | 0.199 |
| fast_1p32V_m40C | 5.236 | 0.027 |

The worst setup path runs from identity_select through the kit muxes to identity_bit, between
two ports with 2 ns of port delay each. The worst hold path runs between the two sampling
flops. signoff's routed
check times nothing and checks neither antennas nor density. The flow's antenna check found no
violation, and the block has no metal fill, so density was not checked.

## Tools

The project needs Magic 8.3, KLayout with its Python module (named by `PYTHON_EXE`), ngspice 45,
netgen, Icarus Verilog, OpenSTA (`sta`), OpenROAD, Yosys, OpenROAD-flow-scripts (its flow
folder named by `FLOW_HOME`), GNU time, tclsh, GNU make, patch, the ihp-sg13g2 kit under
`PDK_ROOT`, and the sign-off command `signoff`. `make test` runs `signoff run
signoff/grlib.toml`, which judges the kit's DRC and LVS, extraction, LEF, abutment with kit
cells, originality, logic, Liberty against fresh ngspice runs, the specification's bench rows,
the committed views and the routed block, and `signoff run signoff/kitref.toml` for the kit
calibration. Only a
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
