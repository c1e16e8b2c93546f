granite-seal specification
==========================

granite-seal is a library of double-height standard cells for IHP SG13G2 that gives a space
payload its own identity, entropy and tamper sensing. This part of the specification covers the
cell frame that every cell is drawn on, the tap policy, the limits of the guard deck, and the
first two cells, grtap_dh and grrng_ro_x1. The rows that signoff judges are repeated in the
sign-off configuration, and the frame values are checked on every built cell by our frame test.

Cell frame
----------

A cell is two kit rows tall. The lower row is drawn as a kit cell is drawn, with VSS at the
bottom and VDD at the top, and the upper row is its mirror image. So VSS runs on both outer
rails and VDD on the shared middle rail, and the cell can be placed in R0 or MX on the even row
boundaries of a kit floorplan. All values are in um, in the cell's own coordinates, with W the
cell width.

Each NMOS sits in a hole of a closed ptap ring and each PMOS in a hole of a closed ntap ring.
The outer side of each ring is the full-width tie strip under a rail, the inner side is a strip
next to the NWell edge, and two vertical segments close the ring inside the cell edges. Gate
poly cannot cross a ring, so every gate has a poly pad in each ring and the two pads are joined
on Metal1 across the inner strips.

Each row names its source. The rows taken from a kit cell are measured by the frame test on
sg13g2_inv_1 and sg13g2_fill_1 in the kit's GDS, and the rest were measured on our built
grtap_dh and grrng_ro_x1. The pSD edges are given as Magic writes them. Magic grows pSD by 0.03
round a ptap and keeps it off an ntap, so the kit's drawn PMOS pSD edge at 1.76 has no
counterpart in our GDS.

.. csv-table:: Frame values
   :file: frame.csv
   :header-rows: 1
   :widths: 30 15 55

The rows are read in two places. The layout procedures draw with these values, and the frame
test reads this table and checks every built GDS and LEF against it.

Notes on the rows:

* The NMOS finger limit is 0.31, not the first estimate of about 0.40. The ptap pSD lies at
  0.18 and 1.09 (0.03 round the strips' active), and pSD.j keeps every NMOS gate 0.30 from it,
  which leaves 0.91 - 0.60 = 0.31 for the gate width. The PMOS limit of 0.68 comes from the
  0.30 of pSD that Magic grows round a PMOS gate, which must stay 0.03 off the ntap strips at
  2.29 and 3.63.
* The inner ptap strip's pSD top at 1.45 keeps pSD.b (0.31) to a kit neighbour's PMOS pSD at
  1.76. With that edge the vertical segments need only the 0.185 inset that keeps pSD.b between
  the segments of two of our cells placed side by side.
* Signal pins are Metal1 lines that cover a vertical track of the ihp-sg13g2 platform
  (x = 0.48k inside the cell, the platform's make_tracks.tcl with offset 0 and pitch 0.48).
* Every point of a ring's active lies within 0.5 of a contact, so contacts are at most 1.0
  apart along the ring. The contacts of an inner strip sit on a Metal1 bar between the lines
  that cross the strip, and the bar is strapped to its rail wherever a source column or a ring
  side reaches it. A bar between two crossing lines with no source column is joined to the rail
  through the strip's active only.
* The strip contacts under the rails sit at x = 0.16 + 0.48k, where the kit's do, because a
  contact bar along the strip breaks CntB.a1 and CntB.b where a kit cell shares the rail.

Tap policy
----------

Every cell carries its own ties: ptap under both VSS rails and ntap under VDD over the full
width, and the two rings round each row's devices. No device of ours relies on a tap cell.
grtap_dh is two sites wide and ends a row of our cells in a block, where it also serves the kit
cells placed beside it, and it is named by signoff's ``tap`` key.

Guard deck limits
-----------------

Our own guard deck, which comes in a later step, holds these two limits on every cell.

.. list-table::
   :header-rows: 1

   * - rule
     - limit
     - reason
   * - greatest distance from any part of a gate to the nearest tie of its well
     - 1.0
     - the kit's LU.a and LU.b allow 20; our holes are 0.97 (NMOS) and 1.34 (PMOS) tall, so
       no gate point lies more than 0.67 from its ring
   * - least spacing between diffusion of two paired storage nodes
     - 2.0
     - one strike should not collect charge on both nodes of a pair

grtap_dh
--------

A double-height tap, two sites (0.96) wide, with ports VDD and VSS only. Its LEF names both
VSS rails as ports of one pin.

grrng_ro_x1
-----------

An enabled ring oscillator for the entropy block. A NAND2 with EN on one input closes a ring
of five stages with four inverters, and an output stage of two inverters buffers the last ring
node to Y. While EN is low the ring stops with Y high. While EN is high Y toggles and has no
settled level, so Y has no logic function and the cell declares no EN to Y arc (the last edge
after EN falls depends on the ring's phase).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - EN
     - input
     - high runs the ring
   * - Y
     - output
     - toggles while EN is high, 1 while EN is low
   * - VDD, VSS
     - supply
     -

.. list-table:: Devices
   :header-rows: 1

   * - stage
     - NMOS
     - PMOS
   * - NAND2 (EN, feedback)
     - 2 in series, 0.31 / 0.13
     - 2 in parallel, 0.68 / 0.13
   * - four ring inverters
     - 0.31 / 0.28
     - 0.68 / 0.28
   * - output inverter 1
     - 0.31 / 0.13
     - 0.68 / 0.13
   * - output inverter 2
     - 2 x 0.31 / 0.13
     - 2 x 0.68 / 0.13

The ring inverters use 0.28 gates to slow the ring, so that the two-finger output stage swings
fully into the stated load at every corner. The cell is 18 sites (8.64) wide.

The rows below hold at each corner on the netlist that ``signoff extract`` writes, with a
50 fF capacitor on Y (the stated load, and Y's max_capacitance when the Liberty is written).
The bench is ``benches/grrng_ro.sp``.

.. list-table:: Ring oscillator rows
   :header-rows: 1

   * - row
     - figure
     - corner
     - min
     - max
   * - ro_freq_tt
     - frequency of Y (GHz)
     - typ_1p20V_25C
     - 0.9
     - 1.5
   * - ro_freq_ss
     - frequency of Y (GHz)
     - slow_1p08V_125C
     - 0.55
     - 0.95
   * - ro_freq_ff
     - frequency of Y (GHz)
     - fast_1p32V_m40C
     - 1.35
     - 2.25
   * - ro_idd_on
     - average supply current enabled, load included (uA)
     - all
     -
     - 300
   * - ro_idd_off
     - supply current with EN low (nA)
     - all
     -
     - 10
   * - ro_y_low
     - lowest level of Y while running, share of VDD
     - all
     -
     - 0.1
   * - ro_y_high
     - highest level of Y while running, share of VDD
     - all
     - 0.9
     -
   * - ro_y_stopped
     - level of Y with EN low, before the first start and after the ring stops, share of VDD
     - all
     - 0.9
     -
   * - ro_start_tt
     - start-up time (ns)
     - typ_1p20V_25C
     -
     - 1.11
   * - ro_start_ss
     - start-up time (ns)
     - slow_1p08V_125C
     -
     - 1.82
   * - ro_start_ff
     - start-up time (ns)
     - fast_1p32V_m40C
     -
     - 0.74
   * - ro_stop_tt
     - stop time (ns)
     - typ_1p20V_25C
     -
     - 1.11
   * - ro_stop_ss
     - stop time (ns)
     - slow_1p08V_125C
     -
     - 1.82
   * - ro_stop_ff
     - stop time (ns)
     - fast_1p32V_m40C
     -
     - 0.74

The start-up time runs from EN rising through half VDD to Y's first crossing of half VDD. The
stop time runs from EN falling through half VDD to the moment after which Y stays above 0.9 VDD.
It depends on where the ring's edge is when EN falls, so the bench stops the ring at twelve
phases spread over one period and reports the worst. A payload that enables the ring and waits
one period of the slowest frequency that its corner allows sees the first edge, and one that
disables it and waits as long sees Y settled, so the limit at each corner is that period.

signoff's logic check wants two known levels of every output, and a running ring has none.
The cell therefore takes the route that signoff's manual gives an oscillator: its ``bench`` key
names the ro bench, whose rows above stand in for the logic and arcs checks at every corner.

The Verilog model is behavioural. Y is 1 while EN is 0. When EN rises, Y falls one half period
later and then toggles every half period, and when EN falls Y returns to 1 at once. An EN of x
or z gives Y = x. The half period is the parameter ``HALF_PERIOD`` in ns. Its default of 0.429
is the half period at typ_1p20V_25C from the ro bench on the extracted cell
(``signoff sim signoff/grlib.toml ro --corner typ_1p20V_25C``, 1.1648 GHz), and a payload's
simulation overrides it per instance for another corner. The characteriser will write each
corner's half period into the Liberty as a user attribute of the cell, and the Verilog
generator will take the default from there.

Parts not built yet
-------------------

These rules were added from the second reading of the plan and bind the parts when they are
built. Each part has its row on signoff/pending.

**grtmp_glitch_x1.** The races overlap, so that one is sensing the supply at every moment of the
clock period, and a bench row sweeps the start of a short droop across the whole period. ALARM
is also set when the sensing output is still high as a race starts, so that a deep droop that
holds the previous cycle's edge in the sensing chain cannot pass as normal, and the bench sweeps
the droop depth well below the threshold at the shortest CLK low time. Each Monte Carlo run of
the detector loads the matching mismatch section of cornerMOShv.lib beside the one of
cornerMOSlv.lib, the self-test includes a thick-oxide pair, and the threshold rows are also run
with the thin-oxide and thick-oxide corners crossed (slow with fast, both ways).

**grpuf_sram_x1.** Beside bias and distance, a repeatability figure: each mismatch sample is
powered up repeatedly with transient noise, over -40 to 125 C, 1.08 to 1.32 V and supply ramps
from 1 us to 1 ms, and at most 10 % of its bits may differ from its own response at 25 C and
1.2 V.

**grrng_mlatch_x1.** The Release 1 latch carries the offset trim. The limit is on each
instance's bias after trimming: its share of ones lies between 0.4 and 0.6, which needs a
residual offset within 0.25 noise sigma (about 0.36 mV against 1.4 mV of noise), so the trim
step is at most 0.7 mV.

**grtmp_shield_x1.** CHK is a toggling stimulus, not an enable. The mesh is driven to each
level in turn and checked at both, and ALARM rises when CHK has not toggled within 1 ms. The
bench has rows for an open mesh and for a short of the mesh to VDD and to VSS, each of which
must raise ALARM.

CI and budget
-------------

The budget is kept in processor minutes, so that it holds on a 2-core machine as well as on an
8-core one, and CI prints the wall and processor time of each stage of ``make test``. The
measured column comes from ``.ci/run`` on a clean clone of the revision that added the ring's
start-up and stop rows, on an 8-core machine with an empty HOME, which ended in SIGNOFF OPEN
after 103 s of wall time.
Stages that do not exist yet have no measured figure.

.. list-table::
   :header-rows: 1

   * - stage
     - planned for Release 1 (processor minutes)
     - measured (processor minutes)
   * - install, layout, extraction (our cells and the kit ring's cells)
     - 4
     - 0.2
   * - characterisation
     - 15
     -
   * - block through OpenROAD-flow-scripts
     - 8
     -
   * - own tests and figures (frame, LEF post-pass, layout guards, kit ring, ring model, ring
       bench)
     - 3
     - 2.6
   * - signoff run
     - 15
     - 1.4
   * - total
     - 45
     - 4.2
