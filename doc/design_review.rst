Design review
=============

The design review of the architecture gave findings R1 to R12 before layout began, and a second
reading of the plan gave six more cases (C1 to C6). The review of the plan's revision after the
first build revised R5 and added R13 to R17, and the review of the trim layout rules and the
budget added R18 to R22. R23 came from a read of the PUF bit against the block's bus holder, and
R24 from a read of the conditions under which the latch rows are taken. These tables keep the
result: each failing case, its severity, the fix or the reason there is none yet, and the test
or run that covers it. A row whose part is not built yet names the step that will cover it and
has a row on signoff/pending.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - the inner ptap strip's pSD breaks pSD.b to a kit neighbour's PMOS pSD, and the kit's
       pSD edges cannot appear in Magic's GDS
     - high
     - inner ptap strip at 1.12 to 1.42 with its pSD top at 1.45, ring sides inset 0.185,
       pSD edges stated as Magic writes them, sg13g2_fill_1, sg13g2_fill_2 and sg13g2_dfrbpq_1
       in ``library.abuts``, finger limits measured on the built frame (NMOS 0.31 from pSD.j,
       PMOS 0.68)
     - signoff's drc and abutment in ``make test``; the frame test's pSD, ring inset and finger
       width cases
   * - R2
     - the MOS size check's formula cannot match Magic on the planned asymmetric test device
     - high
     - test device drawn where Magic and the formula agree, hand values and the kit's KLayout
       LVS as references
     - not built; the MOS size check step (``plan:check:mos_sizes``)
   * - R3
     - Magic's ``lef write`` sizes the macro from the NWell and rail overhangs
     - medium
     - FIXED_BBOX set to the outline before ``lef write``; the LEF post-pass refuses any SIZE
       other than n x 0.48 by 7.56 and any ORIGIN but 0 0
     - signoff's lef and rebuilt; tests/test_lef_post.tcl (too wide, too short, too tall, no
       SIZE, wrong ORIGIN); the frame test's LEF case
   * - R4
     - random, oscillating and unreachable outputs give signoff no edge to time
     - medium
     - for the ring, no EN to Y arc and no function for Y, with the ro bench standing in (R5);
       for the latch, ``start`` with Q = 1 at power-up, one RESET to Q clear arc and
       ``vectors`` that judge Q while RESET is high; the glitch part comes with its cell
     - the ro bench's rows in ``make test``; the Liberty that char/char.tcl writes, with no
       function and no arc on Y, in signoff's liberty check; the latch's logic, liberty and
       arcs checks in signoff; the detector with its cell
   * - R5
     - a ``bench`` key on the ring removes its logic check
     - medium
     - The first build followed the finding (no ``bench`` key, vectors EN=0, ? EN=1, EN=0), and
       the logic check reported at every corner that the model never gave Y two known levels in
       three steps, so no vectors can pass. The finding was wrong (see R5, revised, below). The
       ring now has ``bench = "ro"`` with its reason, and the ro bench has rows for frequency,
       currents, swing, the stopped level, start-up and stop at every corner
     - signoff's logic check (the bench stands in) and spec rows in ``make test``;
       tests/test_ro_bench.tcl for the start-up and stop figures
   * - R6
     - stacked stages give the glitch detector no usable threshold
     - high
     - sensing element chosen by a ratio sweep over corners and temperatures before layout
     - not built; the glitch detector step (``plan:cell:grtmp_glitch_x1``)
   * - R7
     - Monte Carlo sections cannot be mixed, and ``setseed`` does not repeat
     - high
     - one section per run, ``.option seed``, a self-test
     - not built; the Monte Carlo step (``plan:study:monte_carlo``)
   * - R8
     - the upset bisection ignores the stored state and the pulse sense
     - medium
     - read the state first, inject in the sense that flips it, check the bracket's ends
     - the upset bench on grpuf_sram_x1 and sg13g2_dlhq_1 at every corner (spec row
       puf_qcrit_ratio); tests/test_puf_upset.tcl for a bracket that flips at its bottom or not
       at its top, a wrong sense, and a second pulse shape; the kit flop is still to come
       (``plan:study:upset``)
   * - R9
     - CI cannot end within 60 minutes on 2 cores at the planned run counts
     - high
     - processor-minute budget per stage, printed by CI; cheaper benches
     - ``make test`` prints each stage's times; the check takes 67.4 processor minutes against
       the planned 45, most of the excess in the latch's share bench, and Release 3 stages are
       not measured yet (``plan:budget``)
   * - R10
     - the entropy latch's offset is about twenty times its noise
     - medium to high
     - a ten-bit offset trim in the latch; offset bisected over plus and minus 130 mV; each
       sample's share of ones at its best code, with noise, held to 0.4 to 0.6
     - on the schematic: the trim, release and share benches (rows mlatch_offset_low,
       mlatch_offset_mid, mlatch_offset_high, mlatch_step_mid and mlatch_share, eight samples
       at tt) and the Entropy latch trim study page; the layout is the next step
       (``plan:cell:grrng_mlatch_x1``)
   * - R11
     - a near-minimum PUF pair has less critical charge than the kit's latch
     - medium
     - pair sized for twice the kit latch's critical charge, a row per node
     - grpuf_sram_x1 with two fingers a device; spec row puf_qcrit_ratio (the least of four node
       states against the kit latch's least) at every corner in ``make test``
   * - R12
     - the ring's output cannot swing fully into a routed net's load
     - medium
     - ring inverters with 0.28 gates and a two-stage output buffer (two fingers in the last
       stage); 50 fF is the stated load and Y's max_capacitance
     - spec rows ro_y_low and ro_y_high at every corner in ``make test``; max_capacitance with the
       Liberty (``grlib:liberty``); in the routed block, where Y drives one kit flop, the block's
       timing step finds no capacitance violation at any corner

Review of the revision after the first build
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - a detector whose single race senses for only part of the period is blind for most of a
       10 ns phase at ff -40 C, where a 5 ns droop to 0.8 V is missed
     - high
     - k interleaved race pairs launched in turn, k above the corner spread of the sensing
       delay (at least 4 from the review's figures); droop-start sweep at the fastest and the
       slowest corner
     - not built; the glitch study and cell steps (``plan:cell:grtmp_glitch_x1``)
   * - R14
     - the thick-to-thin delay ratio spreads more over corners (7.70 to 11.21) than it moves
       with supply, so a fixed ratio puts the threshold anywhere from 0.87 to 1.00 V
     - high
     - a calibration input SEL that selects the sensing chain's length, set at start-up at
       nominal supply; crossed-oxide runs as our own study
     - not built; the glitch study and cell steps (``plan:cell:grtmp_glitch_x1``,
       ``plan:study:monte_carlo``)
   * - R15
     - neither switched load nor a footer finger gives a trim step near 0.7 mV (the smallest
       load step gave 4.8 mV)
     - high
     - switched load for the five coarse bits and a capacitive divider for the five fine bits,
       chosen by a sweep of every code at tt, ss and ff on the schematic, where the release
       skew fell at some codes and corners; the block's loop may dither between two codes; a
       step that misses is listed with its numbers
     - the Entropy latch trim study page (``make trim-study``, and ``make trim-extracted`` for
       its section on the extracted netlist) and the row mlatch_step_mid; on the extracted
       cell the fine step at code 512 falls to 0 and the trim misses its low end
       (``grlib:spec:mlatch_step_mid``, ``grlib:spec:mlatch_offset_low``)
   * - R16
     - ``trnoise`` does not repeat under a fixed seed, and a 1 ms power-up ramp with noise
       costs about 5 processor hours
     - high
     - seeded ``trrandom``, noise only in a window round the decision point, its step checked
       by a second simulation, 1 ms ramps only in ``make mc``, the budget redone with measured
       times
     - the repeat bench on grpuf_sram_x1 (spec row puf_repeatability, eight samples at tt,
       1 us ramps); tests/test_puf_repeat.tcl for two runs with one seed; the latch's share
       bench, one seeded kT/C charge draw a node and release, held to the normal distribution
       by tests/test_mlatch.tcl; temperature, supply and 1 ms ramps are still to come
       (``plan:study:puf_repeatability``, ``plan:study:monte_carlo``, ``plan:budget``)
   * - R17
     - the ring's Verilog period has no Liberty source, and a plain Yosys ``read_liberty``
       stops on an output with no function
     - low
     - a behavioural model with its half period as a parameter; the characteriser writes each
       corner's half period from the ro bench into the Liberty as ``ro_half_period_ns``, and
       char/verilog.tcl writes it into the model, one value per corner chosen by a define; the
       README tells flows to read our Liberty with ``-lib`` and to keep our cells out of
       synthesis
     - tests/test_ro_model.tcl in Icarus on the generated model, with a constant-Y copy that must
       fail; tests/test_ro_bench.tcl compares the attribute with the bench's period under
       ``signoff sim`` and the model's default with the attribute

Review of the trim layout rules and the budget
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - the extracted latch settles in 1.178 ns at ss on about 40 fF nodes, and with no code
       below -38.8 mV a coverage figure measured between codes sees no gap at the low end
     - high
     - a fourth trim rule (each node at most about 34 fF at the middle code at ss, the end
       codes past four mismatch sigmas at every corner), and the window's two ends count as
       neighbours in the coverage figure
     - not built; the step that redraws the latch's trim after extraction
       (``grlib:spec:mlatch_settle``, ``grlib:spec:mlatch_offset_low``, ``plan:trim:steps``)
   * - R19
     - merged fingers give a MOS capacitor one draw of w and l, so a 16-finger load spreads
       2.66 % against 0.70 % for sixteen devices
     - medium to high
     - the finger merge leaves a MOS whose drain and source are one net as devices of their
       own; the latch's CDL is to write each trim load as one device or as units of their
       own, never with m
     - tests/test_merge.tcl, whose capacitor case must stay three devices while a transistor
       pair beside it merges (the latch's merged netlist grew from 132 to 221 devices); the
       CDL is the latch's next step
   * - R20
     - the repeatability bench's eight noisy power-ups cost 144 s a sample, and the share
       bench's 400 noisy releases cost most of the signoff run
     - high
     - each PUF sample's flip chance from its bisected margin against the noise sigma at the
       decision, and each latch code's share from its bisected offsets and the nodes' kT/C
       noise, each with its noisy version on one sample as the second simulation; every
       sampled row costed in the budget table
     - the rows puf_repeatability and mlatch_share in ``make test``; the noisy comparisons in
       tests/test_puf_repeat.tcl (64 power-ups against the computed chance) and
       tests/test_mlatch.tcl (200 releases against the computed share), each with a band that a
       factor of 2 in sigma or a swapped sign leaves; the Monte Carlo rows with 50 samples are
       not built (``plan:study:monte_carlo``)
   * - R21
     - 120 processor minutes on 8 cores is not 60 minutes on 2, since stages are only as
       parallel as their jobs
     - medium
     - the 2-core wall time measured with ``taskset -c 0,1`` on a clean clone whenever the
       budget is renewed; the block runs beside characterisation once its failure under
       ``make -j`` is understood (the flow's make took the parent's jobserver and stopped on a
       file that only its floorplan script writes, so it now runs with ``-j1``)
     - the 2-core run in the budget table of the specification (``plan:budget``)
   * - R22
     - the latch's RESET arcs on the 7 by 7 grid and signoff's arcs check cannot fit a
       12 minute allowance
     - medium
     - an allowance of 20 for the latch; RESET gets a max_transition of 0.27 ns (the kit flop's
       slowest output slew into 39 fF at ss), and its arcs stop at 0.3294 ns, 5 slews of 11
     - signoff's liberty and arcs checks on the committed Liberty in ``make test``; the latch's
       line of the cost table that CI prints (``plan:budget``)

PUF bit against the bus holder
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - Z read 0.42 VDD for a stored 1 against sg13g2_sighold at ss, 1.08 V, -40 C
     - high
     - read stage two fingers a device
     - the row puf_read_held at three temperatures and supplies at each corner

Latch rows against the block's RESET driver
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - RESET at its max_transition and a flop input on Q leave Q high 0.4 ns after RESET rises
       at slow_1p08V_125C
     - medium
     - the rows' conditions stated, and a precharge longer than 0.6 ns
     - no row (the block precharges for a whole cycle)

Second reading of the plan
--------------------------

Every case below concerned a part that was not built yet when it was written, so none was
simulated then. Each was checked against the plan's text and held for it. The rule that answers it is in the part's
description in the specification, and the case has its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - case
     - failing case
     - rule taken into the description
     - pending row
   * - C1
     - the glitch detector senses only from a rising CLK edge until the reference closes the
       latch, so a droop that falls between races is missed, and a supply step bench passes
     - races overlap so one runs at every moment of the period; a bench row sweeps a short
       droop's start across the whole period
     - ``plan:cell:grtmp_glitch_x1``
   * - C2
     - no figure shows that a PUF bit powers up to the same value twice; a cell that powers up
       at random scores ideally on bias and distance
     - a repeatability figure with a limit: each sample powered up repeatedly with noise, over
       temperature, supply and ramp rate, against its own 25 C response
     - the row puf_repeatability (the first figure, at tt, built; on the merged netlist that
       signoff simulates since the latch's layout, all eight samples hold, while on Magic's
       own netlist sample 6 differed in 5 of 8 power-ups, so that sample sits near its decision
       point) and ``plan:study:puf_repeatability``
   * - C3
     - with 25 mV offset sigma and 1.4 mV noise only about 6 % of latches give the rarer value
       in at least 10 % of releases (within 1.8 mV of balance is 0.07 sigma), and the target
       taken from the same estimate accepts that
     - the offset trim comes into the Release 1 latch, and the limit is on each instance's bias
       after trimming, set from the noise
     - ``grlib:spec:mlatch_share`` (held on the schematic until the layout exists) and
       ``plan:cell:grrng_mlatch_x1``
   * - C4
     - a deep droop delays the previous cycle's falling edge in the sensing chain past the next
       race, so the latch sees an early edge and ALARM stays low
     - ALARM is also set when the sensing output is still high as a race starts; the bench
       sweeps droop depth well below the threshold at the shortest CLK low time
     - ``plan:cell:grtmp_glitch_x1``
   * - C5
     - Monte Carlo loads only cornerMOSlv.lib, so the detector's thick-oxide devices get no
       mismatch, and the corners move both oxides together
     - each glitch run also loads the matching section of cornerMOShv.lib, a thick-oxide pair is
       self-tested, and threshold rows cross the thin and thick oxide corners both ways
     - ``plan:cell:grtmp_glitch_x1``, ``plan:study:monte_carlo``
   * - C6
     - the shield sensor's CHK is undefined; held high as an enable, a short to VDD or an open
       mesh reads high and ALARM never rises
     - CHK is a toggling stimulus with a greatest interval between edges, and the mesh is
       checked at both levels; bench rows for an open and a short to each rail
     - ``plan:cell:grtmp_shield_x1``
