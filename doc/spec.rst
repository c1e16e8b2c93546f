granite-seal specification
==========================

granite-seal is a library of double-height standard cells for IHP SG13G2 that gives a space
payload its own identity, entropy and tamper sensing. This part of the specification covers the
cell frame that every cell is drawn on, the tap policy, the limits of the guard deck, and the
first three cells, grtap_dh, grrng_ro_x1 and grpuf_sram_x1, with their Liberty and Verilog and
the characteriser that writes them. The rows that signoff judges are repeated in the sign-off configuration, and
the frame values are checked on every built cell by our frame test.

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

In grpuf_sram_x1, the first cell with a storage pair, the nearest diffusions of the two nodes
are 7.95 apart (below).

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
50 fF capacitor on Y (the stated load, and Y's max_capacitance in the Liberty).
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
or z gives Y = x. The half period is the parameter ``HALF_PERIOD`` in ns, which the Verilog
generator takes from the cell's ``ro_half_period_ns`` in each corner's Liberty (below). The
typical corner's value is the default, and a define picks another corner's
(``GRLIB_SLOW_1P08V_125C`` or ``GRLIB_FAST_1P32V_M40C``). Icarus rounds every delay to the
model's 1 ps step, so the model's period can differ from the Liberty's by up to 2 ps.

grpuf_sram_x1
-------------

A power-up PUF bit. Two inverters in a loop hold the nodes a and b, and nothing writes them, so
the value after power-up is set by the mismatch of the pair. A three-state inverter reads a onto
Z while RE is high, so Z is the complement of a. Node b carries the mirror image of that read
stage with its enable tied to VSS, so that both nodes see the same devices and neither is
favoured by its load.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - RE
     - input
     - high drives Z
   * - Z
     - output, three-state
     - the complement of a while RE is high, floating while RE is low
   * - VDD, VSS
     - supply
     -

.. list-table:: Devices
   :header-rows: 1

   * - stage
     - NMOS
     - PMOS
   * - storage inverters (a from b, b from a)
     - 2 x 0.31 / 0.13
     - 2 x 0.68 / 0.13
   * - read enable inverter (RE to re_b)
     - 0.31 / 0.13
     - 0.68 / 0.13
   * - read stage (a to Z)
     - 2 in series, 2 x 0.31 / 0.13 each, a at VSS and RE at Z
     - 2 in series, 2 x 0.68 / 0.13 each, a at VDD and re_b at Z
   * - dummy read stage on b and its enable inverter
     - as the read side, enable input tied to VSS
     - as the read side

The pair is sized for critical charge, not for area. Mismatch and noise scale together with
device size, so the larger pair costs the PUF nothing. Two fingers a device is the least that
gives twice the kit latch's critical charge with margin at every corner (the upset rows below).

Each device of the read stage is two fingers wide, so that Z reaches its rail against the kit's
bus holder sg13g2_sighold, which the block puts on every Z (the held-read row below). At ss,
1.08 V and -40 C two single-finger PMOS in series pass less current than the holder's keeper
NMOS sinks with Z near mid-rail.

The cell is 23 sites (11.04) wide. The lower row holds the storage pair, with the inverter that
drives a at the left end and the one that drives b at the right end, their gate pads facing the
centre. The upper row holds the read enable inverter and the read stage in its left half and
their mirror image on b in its right half. Each device of the read stage has its two fingers on
either side of its own column (the rail or Z), and the three series-node columns between them
are joined on Metal2. a and b rise to the upper row on Metal2. The two halves are mirror images
about x = 5.52 except in three places: the crossing of a's and b's runs at the centre line, the
stub that ties the dummy's enable input to VSS, and the pins. Each run leaves its node on the
lower of two Metal2 lanes 0.46 apart and reaches the other inverter's pad line on the upper one,
so both runs spend the same length on each lane, and at the twist a's run bridges over b's on
Metal3. RE sits on the track at x = 3.84, and Z reaches the track at x = 2.88.

The nearest diffusions of a and b are the storage NMOS drains at x = 1.165 to 1.545 and 9.495
to 9.875, 7.95 apart. These are the places that the layout script draws, mirrored about the
centre line. Apart from the storage inverters, no diffusion lies on either node, because the
read stage and its mirror image take a and b on their gates only. The guard deck, when it is
built, checks the spacing against its 2.0 limit.

The wiring capacitance that ``signoff extract`` gives the two nodes is close but not equal. Most
of the difference is a's coupling to RE (0.040 fF), whose pin lies beside a's wiring only.

.. list-table:: Wiring capacitance of the storage nodes (fF)
   :header-rows: 1

   * - to
     - a
     - b
   * - VDD
     - 1.902
     - 1.912
   * - VSS
     - 1.809
     - 1.808
   * - every net but the other node
     - 4.181
     - 4.145
   * - the other node
     - 1.492
     - 1.492

With no imbalance source the extracted cell's bit powers up as Z = 1. On the power-up bench's
ramp it takes a source of -1.4 mV (tt), -1.0 mV (ss) or -1.4 mV (ff) to turn it over, against
-0.1 mV on the schematic. The lean raises the share of ones that a population of bits gives,
which the PUF bias study is to measure. We found these sources by running the power-up bench's
deck at nine imbalances and narrowing the interval where Z turns three times, to 0.08 mV, in a
script that is not part of the repository.

Rows
~~~~

The rows hold at each corner on the netlist that ``signoff extract`` writes, except the
repeatability row, which holds at typ_1p20V_25C on eight mismatch samples. That row is not a
bound on every bit. A bit whose mismatch lies near its flip point is not repeatable, so some
bits of any population exceed 0.1, and another draw of eight samples can fail the row. The
share of such bits is the figure of the repeatability study, which is still to come.

.. list-table:: PUF bit rows
   :header-rows: 1

   * - row
     - figure
     - min
     - max
   * - puf_powerup_settle
     - VDD at 90 % of a 1 us ramp to the bit settled for good, worse sign of the imbalance (ns)
     -
     - 100
   * - puf_powerup_favoured
     - power-ups of the two that read on Z the value their imbalance favours
     - 2
     -
   * - puf_read
     - RE rising through half VDD to Z crossing half VDD into 20 fF, worse stored state (ns)
     -
     - 0.5
   * - puf_read_held
     - share of the swing that Z has made 10 ns after RE rises, against sg13g2_sighold and
       20 fF, at -40, 25 and 125 C and 1.08, 1.2 and 1.32 V, worse stored state (of VDD)
     - 0.9
     -
   * - puf_z_leak
     - current into Z with RE low, Z held at 0 and at VDD, both stored states (nA)
     -
     - 1
   * - puf_idd_idle
     - supply current with Z free, RE low and RE high, both stored states (nA)
     -
     - 5
   * - puf_qcrit_ratio
     - least critical charge of our four node states over the least of sg13g2_dlhq_1's
     - 2
     -
   * - puf_repeatability
     - chance that a sample's noisy power-up differs from its noise-free one, from its margin and the noise
     -
     - 0.1

**Power-up.** The powerup bench (``benches/grpuf_power.tcl``) ramps VDD linearly from 0 to the
corner's supply in 1 us with RE low, then raises RE and reads Z. A 30 mV source sits in series
with the input of the inverter that drives a. The bench copies the netlist and moves the gates
of that inverter onto a net fed from b through the source, and it fails unless it finds exactly
two NMOS fingers of 0.62 in all and two PMOS fingers of 1.36 in all. A positive source raises
that inverter's input, so a falls and Z reads 1, and a negative one gives Z = 0. The settle time
runs from VDD's 90 % point until both nodes stay within 10 % of VDD of their final rails, and it
is floored at 0. Reading Z rather than the nodes means that a read of the wrong node or an
inverted read loses the favoured count.

**Read.** The read deck (``benches/grpuf_read.sp``) sets each stored state by ``.ic`` and starts
Z at the level opposite to the one read. Leakage and idle current come from operating points
with ``.nodeset``. A transient would do for them only after hundreds of ns, because the nodes
between two off devices decay slowly.

**Held read.** The held-read deck (``benches/grpuf_held.sp``) loads Z with the kit's bus holder,
as the block does, and 20 fF. It sets each stored state by ``.ic`` and starts Z and the holder's
inner node at the level opposite to the one read, so the holder fights the read from its start.
RE rises at 1 ns, and Z is judged 10 ns later, one cycle of the block's clock. The row runs at
every combination of three temperatures and three supplies at each corner, which spans the
specification's range with typical, slow and fast transistors.

**Upset.** The upset bench (``benches/grpuf_upset.tcl``) finds the critical charge of a, b and
the kit latch's qint and qint_b, each in both states. The current pulse is a double exponential
with a 5 ps rise and a 50 ps fall. Our cell's state is set by ``.ic``. The kit latch is written
through D while GATE is high and then closed, so that its own loop holds the state. Each node is
first run without a pulse and its level read, and that level sets the sense: current out of a
node that holds 1 and into a node that holds 0. A run that is not at the expected rail fails. A
bisection runs the bracket's bottom (1 fC) and top (160 fC) first and fails unless the bottom
leaves the node alone and the top flips it, then halves the bracket geometrically inside one
ngspice process until it is within 1 % (nine steps), which gives the ratio to 2 %. A flip is
judged at half VDD 1 ns after the pulse starts, and the runs take a longest step of 2 ps.

.. list-table:: Critical charge (fC)
   :header-rows: 1

   * - corner
     - a high
     - a low
     - b high
     - b low
     - qint high
     - qint low
     - qint_b high
     - qint_b low
     - ratio
   * - typ_1p20V_25C
     - 34.94
     - 33.58
     - 34.94
     - 33.58
     - 8.636
     - 12.34
     - 34.94
     - 36.35
     - 3.888
   * - slow_1p08V_125C
     - 27.00
     - 24.94
     - 27.00
     - 24.70
     - 6.876
     - 8.985
     - 27.27
     - 25.70
     - 3.592
   * - fast_1p32V_m40C
     - 46.58
     - 43.02
     - 46.58
     - 43.02
     - 11.29
     - 16.13
     - 45.21
     - 47.98
     - 3.812

The kit latch's weak node is qint, which its clocked feedback holds. Its qint_b, driven by a
full inverter, is as hard to upset as our nodes.

**Repeatability.** The repeat bench (``benches/grpuf_repeat.tcl``) computes, for one mismatch
sample, the chance that a power-up with noise ends on the other value than the noise-free one. It
powers the sample up without noise, on the same 1 us ramp with RE low, and finds the decision
point, the last time at which a and b come apart through a tenth of VDD. The margin is the
charge that, moved from one node to the other in 1 ns when the noise window opens, turns that
power-up over. It is bisected inside one ngspice process between no charge, which must leave the
bit, and 1 fC, which must flip it. The noise's sigma in the same charge comes from the response of a - b
at the decision point to small charges (kicks of 1 aC) at six times through the window, through
which the noise of every step is summed. The chance is the normal distribution's upper tail at
the margin over sigma, and the bisection stops once it is known to 0.001 of power-ups, a
hundredth of the row's limit, so a sample far from its flip ends with a wide bracket.
ngspice's transistor models have no transient noise, so the noise is a model of its own:

* Each node gets the shot noise of the pair's current at the decision point, 2q(In + Ip),
  measured on a copy of the cell with a and b joined, which puts both inverters at their trip
  point. The level follows the ramp as the square root of that current. As a cross-check, on
  sample 2 of the schematic this gives 0.95 mV rms on a node of about 3.15 fF, against
  sqrt(kT/C) = 1.14 mV.
* The noise is on from 300 ns before the decision point. From the response of a - b at the
  decision point to charge placed on either node earlier, that window holds 97 to 98 % of the
  noise's effect, against about 70 % for a window opening 150 ns before. Noise after the
  decision point is left out of sigma: on sample 1 a kick ending there moved a - b by a
  thirteenth of what one at the window's opening did.
* The noise is held for steps of 0.5 ns, halved until 2 pi f T is at most 0.1, with f the
  node's bandwidth from an AC run of the joined copy at the decision voltage. On the extracted
  samples f was 6.8 to 18.4 MHz, so no step was halved. As a second simulation, the spread of
  a - b at the decision point with a 0.5 ns and a 0.25 ns step agreed within its statistical
  error (0.115 and 0.121 over 96 power-ups on the schematic, 0.136 and 0.162 over 48 on the
  extracted cell).

Kicks of 2 and 4 aC, or eight kicks, changed sigma by under 1 %, and responses taken on a
power-up held near its flip by an added imbalance gave a sigma within about 1 % of the
noise-free one's. These checks of the noise model, the window's share and the step comparison
above were made on the extracted cell with one finger a device in its read stage, and we have
not repeated them on the present layout. The bench runs with a reltol of 1e-5,
because with the default of 1e-3 the integration error on the slow ramp moved the margin by as
much as the noise sigma.

The computed chance is compared with noisy power-ups in ``tests/test_puf_repeat.tcl``. There one
sample's margin, bisected finely, less 1.2 sigma is moved against its bit, and 64 power-ups with
``trrandom`` noise on both nodes, held for each step, are run in one ngspice process. The share
that turns over must lie between the normal tails at 1.41 and 0.71 times the computed margin
over sigma, a band that a sigma off by a factor of 2 leaves. In the test's run the computed
chance was 0.126 and 6 of the 64 power-ups turned over. In ngspice 45 successive ``tran``
commands without ``reset`` give ``trrandom`` new draws, and two processes with the same
``.option seed`` give the same draws, so the test repeats. A plain ``reset`` sometimes
restarted the sequence, and a ``trrandom`` current source with a delay never drew, so the deck
draws a voltage and turns it into each node's current with a source that is off until the
window opens. Every deck's noise-free power-up must decide within 1 ps of the first, which shows
that the sample's mismatch did not move.

.. list-table:: Repeatability at typ_1p20V_25C
   :header-rows: 1

   * - sample
     - noise-free value of Z
     - decision (ns)
     - margin (aC)
     - sigma (aC)
     - chance of a flip
   * - 1
     - 1
     - 453.40
     - 31.3 to 62.5
     - 5.36
     - 0.0000
   * - 2
     - 0
     - 434.39
     - 31.3 to 62.5
     - 4.42
     - 0.0000
   * - 3
     - 0
     - 426.01
     - 62.5 to 125
     - 4.65
     - 0.0000
   * - 4
     - 0
     - 417.59
     - 62.5 to 125
     - 4.22
     - 0.0000
   * - 5
     - 1
     - 405.11
     - 62.5 to 125
     - 4.17
     - 0.0000
   * - 6
     - 0
     - 408.19
     - 31.3 to 62.5
     - 3.82
     - 0.0000
   * - 7
     - 0
     - 457.93
     - 15.4
     - 4.82
     - 0.0007
   * - 8
     - 1
     - 413.69
     - 62.5 to 125
     - 4.93
     - 0.0000

Sample 7 lies 3.2 sigma from its flip, with a chance of 0.0007 against the limit of 0.1, and the
others lie more than 5 sigma from it. The row holds on these eight samples. A bit whose
margin is below 1.28 sigma exceeds 0.1, and any population holds such bits, so another draw of
eight can fail the row. The noise model is shot noise alone, at 25 C and tt. The
repeatability study over temperature, supply and ramp rate, which is to give the share of bits
that exceed 0.1, is still to come.

The figures in this section come from the revision that gave the read stage two fingers a
device. The wiring capacitance is that of the netlist that ``signoff extract`` wrote of its
layout, and the critical charges and the repeatability table come from ``signoff sim
signoff/grlib.toml upset`` and ``signoff sim signoff/grlib.toml repeat --corner typ_1p20V_25C``
on the merged netlist.

grrng_mlatch_x1
---------------

A metastable-latch entropy bit with a ten-bit offset trim. The latch is a sense amplifier with no
input. While RESET is high, the inverted line release is low, so two PMOS devices hold the nodes
a and b at VDD, a third holds the pair's common source (tail) at VDD, and the footer is off.
When RESET falls the footer turns on, the precharge devices turn off, and the cross-coupled pair
regenerates from the equal state on noise and the trimmed mismatch. Q is a inverted, so it is
low while the nodes are precharged and rises when a loses. Node b carries the same inverter,
unused, so that neither node is favoured by its load while Q drives a light load.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - RESET
     - input
     - high precharges both nodes, falling releases the latch
   * - TRIM[9:0]
     - input
     - binary trim code. A higher code moves the offset up, and the middle code 512 leaves a
       latch with no mismatch within 2 mV of balance.
   * - Q
     - output
     - low while RESET is high, and after release 1 when a has fallen
   * - VDD, VSS
     - supply
     -

.. list-table:: Devices
   :header-rows: 1

   * - stage
     - NMOS
     - PMOS
   * - release inverter (RESET to release)
     - 2 x 0.31 / 0.13
     - 2 x 0.68 / 0.13
   * - footer
     - 8 x 0.31 / 0.13
     -
   * - pair (a from b, b from a)
     - 4 x 0.31 / 0.13
     - 2 x 0.68 / 0.13
   * - precharge of a and of b
     -
     - 2 x 0.68 / 0.13 each
   * - precharge of tail
     -
     - 2 x 0.34 / 0.13
   * - output inverter on a, unused copy on b
     - 0.31 / 0.13
     - 0.31 / 0.13
   * - coarse unit (TRIM[9:5], 2^k units a bit, on a)
     - load, gate 0.15 / 0.13
     - switch from a, 0.15 / 0.13
   * - fine coupling device (on a)
     - 3 x 0.31 / 0.17, gate on a
     -
   * - fine unit (TRIM[4:0], 2^k units a bit, on the island)
     - switch from the island, 0.15 / 0.13
     - load, gate 0.15 / 0.13
   * - island reset
     - 0.15 / 0.13, gate RESET
     -
   * - trim drivers
     - one inverter a fine bit and two a coarse bit, the last stage as wide in all as 2^k x
       0.15 / 0.13, in fingers of up to 0.30
     - as the NMOS, in fingers of up to 0.60

The trim loads node a. Each coarse bit that is low joins 2^k units to a through their switches,
and each unit is a gate capacitance. The fine bits use a capacitive divider. The coupling device
ties a to an island, which RESET holds at VSS during precharge, and each fine bit that is low
joins 2^k units to the island. The island's load then sets how much of the coupling capacitance
a sees, so a fine unit moves a's load by a small fraction of its own capacitance. Node b carries
copies of every coarse and fine unit, held at code 512 (coarse 10000, fine 00000), so that a
latch with no mismatch sits within 2 mV of balance there at every corner. The switch gates come
from drivers inside the cell, sized to their switches, so the TRIM pins are plain gate inputs
and the weights do not depend on the driver outside.

Three parts of this schematic came from the benches. The precharge devices are 2 x 0.68 because
a single 0.31 device left a at 0.83 V 0.6 ns after RESET rose. The tail has its own precharge
device because without it the tail started the first release at 1.04 V and later ones at
0.76 V, which moved one mismatch sample's offset by 0.29 mV between its first and twentieth
release. The fine drivers are sized to their switches because with minimum inverters the 16
units of TRIM[4] moved the offset less than the 15 units of TRIM[3:0], so the code fell from
527 to 528.

The layout changed the schematic in two ways that do not touch the trim. The drivers' last
stages are drawn in fingers of up to 0.30 (NMOS) and 0.60 (PMOS) of the same total width, which
halves their length, and the tail precharge is two fingers of 0.34 so that it sits on the centre
line. ``signoff sim signoff/grlib.toml trim --schematic --samples 0`` on the changed schematic
gave offsets of -64.39, 0.98 and 97.22 mV at codes 0, 512 and 1023 at typ_1p20V_25C.

Noise model
~~~~~~~~~~~

PSP gives no transient noise, so the share bench computes the share from the node noise, and
tests/test_mlatch.tcl checks that computation once against noisy releases. In that test each
release, each node gets one Gaussian draw of its kT/C charge, sqrt(kTC), from a seeded
``trrandom`` source (which repeats under a fixed seed, unlike ``trnoise``). The charge goes in
over 10 ps that start 20 ps after RESET falls through half VDD, when the precharge devices have
just turned off. C is the node's capacitance with RESET high, from the imaginary part of its
admittance at 100 MHz.

A charge put in there moves the latch less than the same charge held on the node at release.
The test therefore bisects the offset with and without a fixed charge of C times 1 mV on a and
divides its draws by the shift in mV, which we call the gain. The gain was 0.813 at tt on the
schematic and 0.778 on the extracted cell. The node then holds a differential noise sigma of
sqrt(kT (1/Ca + 1/Cb)) at release.

The test releases the merged extracted netlist at code 512 with no mismatch 200 times in a row,
with the differential source at the level for which the bench's procedures give 0.75 ones. The
count must lie within three binomial sigmas (0.092), and the test first checks that a noise
twice or half as large or a swapped sign would fall outside that band (0.596, 0.973 and 0.250
in our run). There the offsets were 0.457 and 1.606 mV after a 0 and a 1, the source held the
nodes 0.890 mV apart, and 164 of 200 releases gave a 1 (0.820, 2.3 binomial sigmas above 0.75),
one of them still open when read.

A first comparison that took the offset of a release from rest alone, 1.04 mV, predicted
0.8413 ones with the source one sigma below it and counted 0.965, which is how the dependence
on the previous decision was found. The chain's figures predict 0.969 for that run.

The same test compares, on the schematic, the node capacitance by AC with the capacitance that
a slow ramp on the precharge supply draws through the precharge devices, whose own junctions it
also charges (23.15 and 24.80 fF in CI's run of commit 9c00520), and checks that releases
0.02 mV either side of a bisected offset end on either side.

Trim
~~~~

The study page, Entropy latch trim study, holds the sweep. ``make trim-study`` ran on the
schematic and scripts of commit c4fa68f. It bisected the offset at every code at tt, ss and ff
and the rival release skew at the fine codes, and it took the node capacitance and 20 mismatch
samples at code 512. The page was then written again from those runs with ``--read-only``,
which adds a column.

We chose switched loads for the five coarse bits and the divider for the five fine bits. The
trim is monotonic over all 1024 codes at all three corners. Its range runs from -64.78 to
96.95 mV at tt, -54.26 to 79.04 mV at ss and -77.76 to 118.48 mV at ff, so at every corner it
reaches past four sigmas of the mismatch run (4 x 12.86 = 51.4 mV) on both sides of code 512.
The rival release skew failed on both counts. At tt its 31 fine steps ranged over only 0.06 mV
and 16 of them fell, and at ss the fine field ran backwards by 2.0 mV.

The steps are not even. Over all codes and corners a step within a fine field is 0.028 to
0.76 mV, the largest at the top of the range, where node a carries the least load. Where the
fine bits roll over into the next coarse code, the fine field covers a little less than one
coarse step, which leaves a larger step there. At code 512 that step is 0.53 mV at tt, 0.87 mV
at ss and 0.23 mV at ff, and it grows towards the top of the range. Within four sigmas of code
512 the greatest step is 0.786 mV at tt (code 800), 1.273 mV at ss (code 864) and 0.587 mV at
ff (code 767), so the first two exceed the specification's 0.7 mV. An instance whose offset
falls in such a step can miss the bias window, and the miss is on signoff/pending. A larger
fine field would close these steps at tt and ss but turn the trim back at ff, where the divider
moves the offset most against the coarse units. That is why we sized it short of one coarse
step.

Half the noise sigma is 0.298 mV at tt, 0.345 mV at ss and 0.263 mV at ff, and 902, 987 and
780 of the 1023 steps are no larger. We did not sweep a nine-bit trim. With four fine bits the
fine step would double, and with four coarse bits the range would halve.

Layout
~~~~~~

``layout/grrng_mlatch_x1.tcl`` draws the cell, 94.08 x 7.56 um (711.2 um2), from the frame and
device procedures that the other cells use. Node a is the left half and node b its mirror image
about the centre line. The lower row holds the latch itself. The footer and the tail precharge
sit on the centre line, and each side has the pair NMOS, above it the pair PMOS and precharge as
one four-finger device, the output inverter, the coupling device and the island reset. The fine
units run from there to the cell's edge. The upper row holds the coarse units at both edges, and
the trim drivers and the release inverter between them. The drivers are the only devices with
no mirror image, and they lie on neither node's wiring.

Each unit is drawn as its switch and its load at the same x, with one line from the switch's far
columns to the load's gate. Narrow devices (0.15 um) get a 0.30 um dogbone from the kit's
generator, so their fingers are 0.57 um apart. A fine switch sits low in its hole, so that its
island columns meet on a Metal2 spine below a Metal1 comb that joins its unit columns, and only
one line per unit crosses the ring's strips. The strips need a contact at least every 1.0 um,
which sets the 1.5 um gap between units (a contact between the two lines that cross there).

Node wiring is mirrored line for line, down to copies of a's trim lanes on b, which are tied to
b's switch gates and so to VDD or VSS. The cross-coupling runs between the two halves twist at
the centre line, so that each node's run spends the same length on each of its two lanes, and
RESET's lane lies below both. Two parts of a's wiring have no mirror image on b: the drivers'
Metal3 lines and the ends of their lanes. b's copy of TRIM[4]'s lane therefore runs 4.6 um past
its mirror image, which adds that static load to b. We set the length from the extracted
netlist, which first put 0.45 fF more on a than on b and an offset of -4.4 mV at code 512. Nets
that change rows (a, b, RESET, release and the fine trim lines) cross the VDD rail on Metal3.

The least distance between diffusion of a and diffusion of b is 6.48 um, between the pair's inner
drains across the footer and the tail precharge, in both the NMOS and the PMOS row. The coarse
switches, the other diffusion on the nodes, lie at the two edges, more than 40 um apart. We
measured the distance on the built GDS, from the active not under poly at the pair's drains.

On the extracted cell the trim is no longer binary. The Entropy latch trim study page gives
the sweep (section Offset on the extracted netlist). At typ_1p20V_25C the coarse units of
TRIM[5] and TRIM[6] move the offset by 5.5 and 7.1 mV, while TRIM[9]'s 16 units move it by
46.4 mV, 2.9 mV a unit. Each coarse bit's line from its switches to its loads' gates carries
about the same wiring whatever the bit's size, and that wiring joins the node with the units.
Seven of the 31 coarse steps therefore fall, the largest by 5.21 mV from code 480 to 512. The
fine field shrank from 4.316 to 0.774 mV at code 512, because the island carries 9.4 fF of
wiring against a coupling device of about 1.6 fF, so the step from 512 to 513 is lost in the
bisection. The trim still spans -45.38 to 66.35 mV. Drawing each coarse unit as a cell of its
own, a switch with its own load and line, would keep the weights binary, and a shorter island
would restore the fine field. Both misses are on signoff/pending.

The pins are Metal1 lines on the platform's vertical tracks: RESET on the island reset's gate
line in the lower row, Q on the output inverter's output line, and TRIM[9:0] on the drivers'
input lines in the upper row. Metal2 track 4.62 um stays free over the drivers for the router.
Metal2 and Metal3 come within 0.21 um of the VDD rail's via band between cell x = 26.5 and
66.9 um. A block must keep the via stacks under its VDD stripes out of that span, as
``block/place_latch.tcl`` does.

Rows
~~~~

The rows are taken at every corner, except the share of ones, which is taken at typ_1p20V_25C
on eight mismatch samples. signoff judges them on the extracted netlist, and every row that
misses is on signoff/pending with its numbers.

.. list-table:: Entropy latch rows
   :header-rows: 1

   * - row
     - figure
     - min
     - max
   * - mlatch_q_reset
     - highest Q while RESET is high, before the first release and from 0.4 ns after RESET
       rises again, both outcomes (of VDD)
     -
     - 0.1
   * - mlatch_restored
     - lower of a and b 0.59 ns after RESET rises, both outcomes (of VDD)
     - 0.98
     -
   * - mlatch_settle
     - RESET falling through half VDD to Q within 10 % of VDD of its final level for good, the
       nodes 1 mV from balance either way (ns)
     -
     - 1
   * - mlatch_offset_mid
     - offset at code 512 (mV)
     - -2
     - 2
   * - mlatch_offset_low
     - offset at code 0 (mV)
     -
     - -52
   * - mlatch_offset_high
     - offset at code 1023 (mV)
     - 52
     -
   * - mlatch_step_mid
     - rise in offset from code 512 to 513 (mV)
     - 0
     - 0.7
   * - mlatch_share
     - share of ones at the sample's best code, from its offsets and the kT/C noise
     - 0.4
     - 0.6

The end-code limits are four offset sigmas of the mismatch run, rounded up. The step limit is
the specification's 0.7 mV. The share bench finds each sample's code by a noise-free search for
the code at which the latch turns from 0 to 1. At that code and the one below it bisects the
offset of a release after a 0 and after a 1, and it keeps the code whose share of ones lies
nearer one half. Each release precharges for 0.6 ns and resolves for 1.0 ns.

The share follows from those offsets and the noise. The offset is the source, a above b, at
which the latch turns, and Q = 1 when a ends below b, so a release gives a 1 with the chance
Phi(offset / sigma), where sigma = sqrt(kT (1/Ca + 1/Cb)) is the differential kT/C noise of the
two nodes at the corner's temperature. A release's offset depends on the decision before it:
on the extracted cell at code 512 with no mismatch it is 0.46 mV after a 0 and 1.60 mV after a
1, against 1.04 mV for a release from rest. The decisions therefore form a two-state chain,
which turns from 0 to 1 with the chance r after a 0 and from 1 to 0 with the chance f after a
1, and which holds r / (r + f) ones in the long run. The bench prints that share, and the
correlation of each decision with the one before, 1 - r - f. The row needs the share to about
0.005, so every offset is bisected to 0.0125 sigma (3.9 uV), and the bench refuses a node
capacitance for which that is too coarse.

The release, trim and share benches drive RESET with edges of 20 ps and leave Q unloaded. The
rows and the two tables below are taken that way, as are the share bench's offsets after a 0 and
after a 1. With a load on Q the clear takes the RESET to Q delay that the Liberty gives, and Q
settles later after a release. At slow_1p08V_125C, with RESET at its max_transition and one flop
input on Q, Q is still high 0.4 ns after RESET rises and the nodes are not restored 0.59 ns
after it, so mlatch_q_reset and mlatch_restored fail there. A release sequence must therefore
precharge for longer than 0.6 ns. The block precharges for a whole clock cycle.

.. list-table:: Entropy latch figures on the schematic
   :header-rows: 1

   * - row
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - mlatch_q_reset
     - 0
     - 0.0003
     - 0
   * - mlatch_restored
     - 0.9993
     - 0.9989
     - 0.9993
   * - mlatch_settle (ns)
     - 0.3912
     - 0.6715
     - 0.2446
   * - mlatch_offset_mid (mV)
     - 0.609
     - 0.466
     - 0.831
   * - mlatch_offset_low (mV)
     - -64.776
     - -54.263
     - -77.757
   * - mlatch_offset_high (mV)
     - 96.954
     - 79.038
     - 118.485
   * - mlatch_step_mid (mV)
     - 0.0476
     - 0.0357
     - 0.0635

.. list-table:: Entropy latch figures on the extracted cell
   :header-rows: 1

   * - row
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - mlatch_q_reset
     - 0.0002
     - 0.0026
     - 0
   * - mlatch_restored
     - 0.9984
     - 0.9801
     - 0.9991
   * - mlatch_settle (ns)
     - 0.6624
     - 1.178
     - 0.3994
   * - mlatch_offset_mid (mV)
     - 1.041
     - 0.768
     - 1.430
   * - mlatch_offset_low (mV)
     - -45.384
     - -38.782
     - -53.425
   * - mlatch_offset_high (mV)
     - 66.351
     - 56.167
     - 78.971
   * - mlatch_step_mid (mV)
     - -0.0079
     - -0.0040
     - 0

These are the spec check's figures in CI's run of commit 6196003 on a clean clone (its
spec/values.csv and the benches' logs). The mirror symmetry holds: the offset at code 512 is
within 0.13 mV of the changed schematic's at every corner. The settle time at slow_1p08V_125C, the
low end of the trim at typ_1p20V_25C and slow_1p08V_125C and the step at code 512 miss, for
the reasons given under Layout, and each miss is on signoff/pending. On the extracted cell the
share bench found every sample's turning code at the last fine code below a coarse step, with
no ones there and 200 of 200 one code up, and sample 7 ended releases unresolved after 1.0 ns,
which fails its run. The eight schematic samples below are of the schematic of c4fa68f.

.. list-table:: Share of ones at typ_1p20V_25C
   :header-rows: 1

   * - sample
     - best code
     - share at the best code
     - share at the other code
     - gain
   * - 1
     - 469
     - 0.540
     - 0.430
     - 0.825
   * - 2
     - 504
     - 0.480
     - 0.415
     - 0.837
   * - 3
     - 671
     - 0.560
     - 0.285
     - 0.821
   * - 4
     - 471
     - 0.445
     - 0.395
     - 0.841
   * - 5
     - 439
     - 0.480
     - 0.405
     - 0.829
   * - 6
     - 520
     - 0.565
     - 0.430
     - 0.821
   * - 7
     - 285
     - 0.470
     - 0.705
     - 0.845
   * - 8
     - 577
     - 0.510
     - 0.435
     - 0.813

Every sample's share at its best code lies within 0.4 to 0.6. Eight samples is a small draw,
and none of them fell in one of the larger steps above. The figures in this section come from
the spec check of ``signoff run signoff/grlib.toml`` in CI's runs of commits c4fa68f and 9c00520
on clean clones, which gave the same figures, read from their spec/values.csv and each share
run's log.

Liberty and Verilog
-------------------

Our characteriser (``char/char.tcl``, in Tcl) writes one Liberty file per corner,
``liberty/grlib_CORNER.lib``, from ngspice 45 runs on the netlists that ``signoff extract``
writes, with the kit's cornerMOSlv.lib at the corner's section, its .spiceinit and its OSDI
models. It simulates with the solver options that signoff's arcs check uses (gear, reltol
1e-3, trtol 0.15). A description file per library (``char/grlib.tcl``) lists each cell's pins
and functions, and the characteriser derives the arcs and their side states from the
functions. ``char/verilog.tcl`` then writes ``verilog/CELL.v`` from the behaviour in
``cells/CELL.v`` and the three Liberty files. Both outputs say that they are generated, and
signoff's rebuilt check holds the committed files to the ones that ``make char verilog``
rebuilds.

Measurements
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - how we measure it
   * - delay, output slew
     - One ngspice run per arc, side state and input slew, with one instance of the cell for
       each load. The input is a straight ramp whose 20 % to 80 % time is the slew, and it rises
       and then falls, so one run gives the rise and fall tables. Delay is taken at 50 % of VDD
       and slew from 20 % to 80 %. Each output must settle within 1 % of VDD of its rail
       before the next edge, or the run fails.
   * - side states
     - Every state of the other inputs that lets the input switch the output is run, and each
       table entry takes the slowest state's delay with that state's slew and energy.
   * - enable arcs
     - The output starts at the opposite rail while it is disabled, and the enabling edge
       drives it to the level that the data inputs give.
   * - disable arcs
     - The output is held at half VDD by a source, so the table does not depend on the load.
       The delay runs from the input's 50 % crossing until the source's current has fallen to
       10 % of its enabled value, and the slew is that current's fall from 80 % to 20 %.
   * - pin capacitance
     - Charge over swing. Every input (and a three-state output, while disabled) is ramped
       up and down at 0.0966 ns with the other inputs in a state that lets it switch an
       output. The charge is averaged over the last 1.5 ns of each edge's window, because an
       input that starts an oscillator keeps exchanging charge with it.
   * - leakage
     - An operating point in every input state. An oscillator's running state has no
       operating point, so grrng_ro_x1 with EN high is given the average power of the running
       ring, unloaded, over ten periods. A power report then counts the running ring.
   * - internal energy
     - The supply energy of each output edge over its window, less the supply's static current
       over the window and, on a rising output, less the load's C VDD^2.

The delay tables use the kit's 7 by 7 grid with points added. On the kit's grid alone,
signoff's arcs check found linear interpolation between grid points up to 13 % from ngspice on
the kit cells (sg13g2_inv_1 at 0.9519 ns and 12.2 fF at the fast corner). With the slews 0.2517,
0.4851, 0.9519 and 1.8852 ns and the loads 3.8, 6.6, 9.4, 12.2 and 17.8 fF added, every point
that it checks lies within 5 % or 2 ps. The added loads are more instances in the same runs,
and the added slews are more runs, 11 instead of 7 for each arc and side state (5 for the
latch's RESET, whose slews stop at its ``max_transition``).

grrng_ro_x1 in the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~

Y has no function and no arc, as above. EN has its capacitance and Y its ``max_capacitance`` of
0.05 pF, the load of the ro bench's swing rows, which the characteriser reads from the bench.
``ro_half_period_ns`` is half the period that the ro bench measures, run by the characteriser
at each corner. The values below come from ``make char``.

.. list-table::
   :header-rows: 1

   * - corner
     - EN capacitance (fF)
     - leakage, EN low (pW)
     - power running, EN high (uW)
     - ro_half_period_ns
   * - typ_1p20V_25C
     - 2.660
     - 324
     - 67.2
     - 0.4293
   * - slow_1p08V_125C
     - 2.604
     - 1625
     - 32.9
     - 0.6957
   * - fast_1p32V_m40C
     - 2.738
     - 745
     - 126.3
     - 0.2854

grpuf_sram_x1 in the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stored bit is the state variable IQ of a latch whose enable is the constant 0, so it keeps
its power-up value. Z has the function IQ and is driven while RE is high. Liberty's state 0 is
signoff's ``start`` (a high, b low), which reads as Z = 0. Of the forms we tried, this one and an
``ff`` clocked by the constant 0 passed signoff's liberty, logic and arcs checks. A
``statetable`` drew OpenSTA warnings on leakage conditions that name IQ, and a constant function
misstates every instance that powers up as 1.

The characteriser sets a and b by ``.ic`` in the state that each run needs, and a run fails if
either node ends more than 10 % of VDD from its level. The enable arc has cell_rise and
cell_fall, because an instance can power up either way. signoff simulates cell_fall, from its
start state, and notes cell_rise as not reachable by any input sequence. The read stage's inner
nodes keep the charge of the last read, so each enable run reads, disables and holds Z at the
other rail for 1 ns before the enable that it measures, as signoff's arcs check does. Released
from low, the disable delay is below zero at slow input slews, because RE turns the output NMOS
off directly, and the Verilog generator writes such a delay as 0. Z comes from two stacked
devices on each side, so its loads and max_capacitance end at 0.108 pF. There its slowest slew
is 1.50 ns at slow_1p08V_125C, within the grid's input slews, and its runs settle for 80 ns per
pF. Leakage is given for each level of RE and stored value.

.. list-table::
   :header-rows: 1

   * - corner
     - RE capacitance (fF)
     - Z capacitance, RE low (fF)
     - leakage, RE low (pW)
     - leakage, RE high, stored 0 and 1 (pW)
   * - typ_1p20V_25C
     - 4.463
     - 1.773
     - 202.0
     - 291.1, 256.9
   * - slow_1p08V_125C
     - 4.354
     - 1.818
     - 844.9
     - 1766.2, 1144.1
   * - fast_1p32V_m40C
     - 4.585
     - 1.740
     - 383.2
     - 492.3, 468.6

These figures are the committed Liberty files, which ``make char`` wrote from the extracted
layout of the revision that gave the read stage two fingers a device.

The Verilog model holds the bit in a register set from the parameter ``POWER_UP``, whose
default 0 is Liberty's state 0, so a testbench can give each instance its own value. Z is the
bit while RE is 1, z while RE is 0, and x for an x or z on RE. ``tests/test_puf_model.tcl``
checks this in Icarus with the specify delays against the typical Liberty, and checks that four
broken models fail.

grrng_mlatch_x1 in the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch is a ``latch`` group whose enable is the constant 0 and whose preset is RESET, and Q
has the function !IQ. Liberty's state 0 is signoff's ``start`` (a and tail low, b at VDD),
which reads as Q = 1, so RESET rising presets IQ and drives Q low. That is the one arc, of
timing_type clear and negative_unate, with cell_fall and fall_transition only. Q's value after a
release comes from noise and the trim, which no table can give, so no arc leaves RESET falling
and TRIM has none. The characteriser holds every TRIM bit low in the arc runs, because then
every trim unit loads a and Q falls slowest of the codes we tried (232.5 ps at typ against
189.6 ps with TRIM all high, on the schematic). Q comes from an inverter with a 0.31 um NMOS, so
its loads end at 0.108 pF, as the PUF bit's do. Those loads bound the arc's tables, but Q's
load also couples back into a while the pair decides. A load on Q well above one flop input
moves the offset at code 512 past mlatch_offset_mid's limit at slow_1p08V_125C, so Q should
drive one flop input, as it does in the block. TRIM is a Liberty bus, because single pins named
TRIM[0] made Yosys stop on an assertion and OpenSTA read them as escaped names. Leakage is given
with RESET high and, with RESET low, for each stored value.

RESET has a ``max_transition`` of 0.27 ns, and its tables stop at 0.3294 ns, the grid's first
slew above it, which takes 5 of the 11 slews. Only the block's release sequencer, a kit flop,
drives RESET. The kit's Liberty gives sg13g2_dfrbp_1 a slowest output slew of 0.265 ns (Q_N
rising) at slow_1p08V_125C into 0.039 pF, which is RESET's 10.5 fF at its largest corner, a
flop's D input of 2.5 fF and 150 um of routed wire at the platform's 0.173 fF/um. The block's
timing reports a slew over the limit at any corner as a failure.

.. list-table::
   :header-rows: 1

   * - corner
     - RESET to Q fall at 0.0966 ns and 3.8 fF (ns)
     - RESET capacitance (fF)
     - TRIM[0] to TRIM[4] capacitance (fF)
     - TRIM[5] to TRIM[9] capacitance (fF)
   * - typ_1p20V_25C
     - 0.304
     - 9.85
     - 1.68, 2.07, 3.14, 5.29, 9.42
     - 1.71 to 1.77
   * - slow_1p08V_125C
     - 0.460
     - 9.50
     - 1.66, 2.03, 3.06, 5.12, 9.10
     - 1.69 to 1.75
   * - fast_1p32V_m40C
     - 0.206
     - 10.11
     - 1.71, 2.11, 3.23, 5.46, 9.77
     - 1.73 to 1.80

The fine bits' capacitance grows with the bit because each fine driver is as wide as its
switches. The Verilog model (``cells/grrng_mlatch_x1.v``) starts Q at 1, holds it at 0 while
RESET is high, and at each fall of RESET takes the sign bit of the next ``$random`` draw from
the parameter ``SEED``, so that a testbench repeats its sequence and gives each instance its
own. The latch is 711.2 um2, 14.5 times the kit's sg13g2_dfrbpq_1 (49.0 um2). These figures are
the committed Liberty files, which ``make char`` wrote from the extracted layout of commit
760be4e.

grtap_dh has its area and its two pg_pins only.

Checks of our own
~~~~~~~~~~~~~~~~~

signoff's liberty and arcs checks judge the tables of cells with arcs. They leave out disable
arcs, and for grrng_ro_x1 the ro bench stands in for arcs, so our tests compare these figures
at typ_1p20V_25C with a second simulation or a hand value. ``tests/test_ro_bench.tcl`` holds
the two figures that come from the ro bench, and ``tests/test_char.tcl`` the rest. Each
tolerance is tight enough to catch a factor of 2, and where rise and fall are compared they
differ by more than twice the tolerance, so a swapped table shows. The figures below are those
that the tests printed in CI's run of the revision that added the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - Liberty
     - reference
     - tolerance
   * - sg13g2_inv_1 cell_rise at 0.174 ns and 0.3 pF (one-instance deck)
     - 0.9112 ns
     - 0.9117 ns
     - 2 %
   * - sg13g2_inv_1 cell_fall at the same point (one-instance deck)
     - 0.7447 ns
     - 0.7450 ns
     - 2 %
   * - grrng_ro_x1 EN rise and fall capacitance (one-instance deck)
     - 2.640, 2.680 fF
     - 2.614, 2.721 fF
     - 5 %, 3 %
   * - grrng_ro_x1 EN capacitance (gate area times oxide capacitance, plus wiring)
     - 2.660 fF
     - 3.529 fF
     - ratio 0.5 to 1.0
   * - grrng_ro_x1 leakage with EN low (one operating point)
     - 324.3 pW
     - 324.3 pW
     - 2 %
   * - sg13g2_ebufn_2 disable from low and from high at 0.174 ns (one-instance deck)
     - 85.2, 25.1 ps
     - 85.1, 25.2 ps
     - 3 %
   * - ro_half_period_ns (half the ro bench's period under ``signoff sim``)
     - 0.4293 ns
     - 0.4293 ns
     - 0.5 %
   * - grrng_ro_x1 power running (the ro bench's supply power less f C VDD^2 of its 50 fF)
     - 67.2 uW
     - 63.1 uW
     - 15 %

The hand value of the EN capacitance uses the kit's oxide thickness (2.2404 nm for NMOS and
1.9704 nm for PMOS, relative permittivity 3.9) on the gate area of the two devices on EN, plus
the extracted wiring on EN. A gate swept through depletion holds less than its oxide
capacitance, so the simulated value lies below the hand value. The running power differs from
the bench's because the bench's output stage also carries crowbar current into its load.

``tests/test_char_units.tcl`` holds the characteriser's table code to hand-made values: the
slowest side state given in either order for delay and for disable tables, the delay, slew and
energy arithmetic of one edge, the arcs and side states of a NAND2 and a three-state buffer,
the Liberty writer and reader, and which table entry each specify delay takes. ``tests/test_char.tcl`` also runs the
characteriser on cases that must fail: a missing netlist, an output that never switches (a
failed measure), a device model that the kit lacks (an ngspice error), and a good run's logs
with a result line garbled or removed.

Calibration on the kit's cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same characteriser runs on the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_ebufn_2,
extracted by ``signoff extract`` (``char/kitref.tcl``, ``make kitref``), and Verilog with
specify delays is generated for them from ``char/kit/``. signoff's second configuration,
``signoff/kitref.toml`` of kind models, simulates the kit's layouts extracted with their
capacitance and holds our tables to ngspice (arcs) and to the kit's own Liberty (reference,
median error at most 10 %). The reference check leaves out disable arcs.

.. list-table::
   :header-rows: 1

   * - corner
     - median error against the kit's tables (%)
   * - typ_1p20V_25C
     - 6.27
   * - slow_1p08V_125C
     - 5.48
   * - fast_1p32V_m40C
     - 6.07

These medians are the figures ``kit_median_error_CORNER_extracted_pct`` of
``signoff run signoff/kitref.toml`` in CI's run of the revision that added the characteriser,
which passed every check of that configuration.

The block
---------

seal_block places every row cell of the library beside kit cells and is routed by
OpenROAD-flow-scripts, and signoff's routed check judges its DRC and LVS. Each row segment of
our cells ends in grtap_dh on both sides. The README gives its ports, constraints and flow.

Our timing step (block/timing.tcl) runs OpenSTA on the routed netlist and SPEF at each corner,
with the kit's Liberty and ours, and must find:

* a worst setup slack and a worst hold slack of at least 0 ns at every corner, with a 10 ns
  system clock and 0.1 ns of clock uncertainty,
* every driver's net annotated from the SPEF,
* nothing that check_setup reports (unclocked registers, unconstrained endpoints, loops), and
* no slew, capacitance or fanout violation.

``tests/test_block.tcl`` checks the step's reading of written reports, with slack just below
and at zero in both setup and hold, garbled and missing lines, an unannotated net and a
violation. On the routed block, it checks that a missing Liberty or SPEF and a SPEF cut to one
net fail. A clock uncertainty that leaves the slow corner's setup slack or the fast corner's
hold slack 2 ps below zero must fail, and one that leaves it 2 ps above zero must pass. As a second run, the step is repeated with the platform's copy of the
kit's Liberty, which the flow itself reads, and its typical setup and hold slacks must agree
within 2 ps with the worst slacks in the flow's final report. The test also checks that the
taps abut the ring on both sides on a double-height row.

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
step is at most 0.7 mV. The cell, its trim study on the schematic and on the extracted layout,
and its rows are built (see the grrng_mlatch_x1 section above).

**grtmp_shield_x1.** CHK is a toggling stimulus, not an enable. The mesh is driven to each
level in turn and checked at both, and ALARM rises when CHK has not toggled within 1 ms. The
bench has rows for an open mesh and for a short of the mesh to VDD and to VSS, each of which
must raise ALARM.

CI and budget
-------------

The budget is kept in processor minutes, so that it holds on a 2-core machine as well as on an
8-core one. ``make test`` prints the wall and processor time of each stage and ends with a cost
table (tools/cost_table.tcl) read from the runs' own records. Our ngspice runs and tests leave
GNU time records, and a run that signoff starts is costed by the time its log stayed open, which
for a one-thread ngspice run is its processor time. The characterisation, the kit calibration and
the block run side by side, because the block reads only the committed Liberty. Under a parallel
make the flow's own make had taken our jobserver and stopped on ``2_1_floorplan.sdc``, which only
its floorplan script writes, so the flow now runs with ``-j1`` and takes its threads from
``NUM_CORES``. Our tests run side by side as well.

The figures below come from ``.ci/run`` on a clean clone of commit 90a5607 with an empty HOME,
on six cores of the 8-core machine (``taskset -c 2-7``), while the 2-core run below used the
other two. It took 2379 s of wall time and 169.3 processor minutes. ``signoff run
signoff/kitref.toml`` ended in SIGNOFF PASS and ``signoff run signoff/grlib.toml`` in SIGNOFF
OPEN, with the same four latch rows on signoff/pending as before. The run then stopped in the
cost table, which took the run folder of a deck bench for one of ours, and commit a122489 mended
that.

.. list-table::
   :header-rows: 1

   * - line of the plan
     - Release 1 (processor minutes)
     - measured at 90a5607
     - measured at 9f7779a
   * - layout and extraction
     - 1
     - 0.5
     - 0.5
   * - characterisation
     - 12
     - 32.2
     - 51.5
   * - kit calibration and its signoff run
     - 5
     - 10.6
     - 11
   * - block through OpenROAD-flow-scripts and its timing
     - 8
     - 36.7
     - 33.5
   * - own tests and figures
     - 8
     - 19.5
     - 16.7
   * - signoff run (layout checks 10, simulations 36, rows with samples 10)
     - 56
     - 69.5
     - 129.5
   * - total
     - 90
     - 169.3
     - 242

Inside the signoff run, the simulations of the latch took 60.6 processor minutes: 32.5 in its
share bench (eight samples), 22.5 in signoff's arcs and logic checks, 4.4 in the trim bench and
1.3 in the release bench. The PUF bit's took 2.8 (upset 2.0, repeatability 0.5, power-up, read
and its arcs 0.3) and the ring's 1.2. The layout checks took about 4.8 minutes of wall time, most of it in abutment and the
routed block.

Each cell's own simulations, against its allowance:

.. list-table::
   :header-rows: 1

   * - cell
     - characterisation
     - signoff run
     - our tests
     - total
     - allowance
   * - grrng_mlatch_x1
     - 22.5
     - 60.6
     - 10.2
     - 93.3
     - 20
   * - grpuf_sram_x1
     - 7.6
     - 2.8
     - 4.1
     - 14.5
     - 12
   * - grrng_ro_x1
     - 2.1
     - 1.2
     - 3.2
     - 6.5
     - 12

The PUF bit's read stage and its held-read row came after these runs. In ``.ci/run`` on a clean
clone of commit f24312d, alone on all eight cores with an empty HOME, its own simulations took
20.3 processor minutes against its 12: characterisation 10.5, signoff run 4.6 (upset 2.7,
repeatability 0.8, held read 0.6, read, power-up, arcs and logic 0.5) and our tests 5.3
(repeatability 3.0, upset 1.3, power-up and read decks 0.9). The netlist that the characteriser
reads grew with the read stage, and the held-read row runs nine conditions at each corner. That
run ended green in 2138 s of wall time and 171.1 processor minutes, with the same four latch
rows open.

The total is still far over the plan, and the entropy latch holds most of it. Its share row now
follows from bisected offsets instead of 400 noisy releases a sample, and the PUF bit's
repeatability from a bisected margin instead of eight noisy power-ups a sample, each with its
noisy version kept as the second simulation in our tests. RESET's arcs stop at 0.3294 ns, five
slews of eleven, and every ngspice run of ours is held to one thread. Against that, the merge
now leaves the latch's MOS capacitors as devices of their own, so the netlist that signoff
simulates grew from 132 to 221 devices, and the share bench took 243 s a sample here against 141
s on the 132-device netlist in an earlier run on a loaded machine. What is left follows the
latch's netlist (its characterisation, arcs, share bench and test) and its layout. In a run of
the block alone on three cores, the detailed router spent about 16 of its 35 processor minutes
clearing two or three Metal2 faults at TRIM[0] to TRIM[2], whose Metal1 pins sit between the
latch's own Metal2 lines with no room for a Via2 above, and pin access took about 7 in each
routing step. No true LEF can open that, since the metal is there, so the fix is in the latch's
trim layout, which comes next. A LEF without GatPoly shortened pin access but left one short
that the router had not cleared after ten iterations, so the LEF stays as Magic writes it. The
miss is on signoff/pending as ``plan:budget``.

2-core run
~~~~~~~~~~

The same commit ran ``.ci/run`` on a clean clone under ``taskset -c 0,1``, with an empty HOME,
beside the run above. It took 5645 s (94.1 minutes) of wall time and 176.1 processor minutes,
against 55 minutes, and it too stopped in the cost table after the signoff run. The packages were
already installed, so the install step took no time.

.. list-table::
   :header-rows: 1

   * - stage
     - wall (minutes)
     - processor (minutes)
     - half the processor time (minutes)
   * - layout and extraction
     - 0.5
     - 0.5
     - 0.3
   * - characterisation, kit calibration and block, side by side
     - 36.2
     - 71.4
     - 35.7
   * - kit calibration's signoff run
     - 0.3
     - 0.4
     - 0.2
   * - own tests
     - 14.6
     - 19.7
     - 9.8
   * - figures
     - 0.6
     - 0.9
     - 0.5
   * - signoff run
     - 41.9
     - 83.1
     - 41.5
   * - total
     - 94.1
     - 176.1
     - 88.0

Each stage took about half its processor time, as the plan's rule gives, except our tests, whose
wall time is the latch test's own 12.1 minutes in one ngspice run of 200 releases. The block's
flow ran for the whole of its stage (36.2 minutes, 31.9 of them processor time on its own). A
second run of the 6-core kind, of commit a122489, which mended the cost table, ended green in
2601 s and 184.6 processor minutes while the 2-core run's signoff stage ran beside it. Its signoff
run took 88.3 processor minutes against 69.5 in the first, so figures taken on a shared machine
moved by up to a quarter between runs. A last run of commit 3057f5b, alone on all eight cores,
ended green in 2186 s and 183.0 processor minutes (characterisation 32.2, kit calibration 10.0,
block 36.5, own tests and figures 21.0, signoff run 82.5).

Most of the kit calibration goes to the delay tables of sg13g2_ebufn_2 (7.8 of its 10.1
minutes of characterisation).
