Design review findings
======================

The design review of the architecture found fifteen ways in which the plan could fail, in ordinary operation (R1 to R5), at limits and errors (L1 to L5) and in the time budget (B1 to B5). This table gives each finding's failing case, the fix that the architecture now holds, the test or run that covers it and its status. A row is covered once that test or run is part of ``make check``. Rows for parts that are not built yet stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - With one contour for the whole row and the PMOS chain above the root, preorder packs every PMOS device before the second NMOS, so the PMOS devices drop into the NMOS band. A PMOS wider than its NMOS breaks a simple pairing too.
     - high
     - Each band has its own contour with a fixed floor, a device's type picks its band, and a nested instance raises both contours.
     - tests/test_bstar.py, on the two trees of R1 (the PMOS chain above the root, and a PMOS wider than its NMOS)
     - covered
   * - R2
     - The channel between filled bands holds one Metal1 track, which the gate-contact pads occupy, so D, CLK and the copies' outputs cannot cross a flip-flop copy in Metal1.
     - high
     - Nets that cross another copy run in Metal2 under OBS, and each copy drives the voter through its own output inverter.
     - sign-off drc, lef and routed on rut_tmrdff_1
     - open, not built yet
   * - R3
     - The budget lines added up to more than the 60 minutes that CI is given.
     - high
     - Superseded by B1 to B4.
     - the per-stage table printed by .ci/run, as for B1 to B4
     - open, not built yet
   * - R4
     - With the kit's xschemrc, ``xschem -n -s -q`` comments out the ``.subckt`` and ``.ends`` lines and writes into the working folder, which leaves LVS and extraction without a cell or a port order.
     - medium
     - ``rutile schem`` adds ``--tcl 'set top_is_subckt 1'`` and ``-o build/schem``. xschem keeps only the last ``--tcl`` option, so every setting goes into that one.
     - tests/test_schem.py, which exports rut_maj3_1 and reads a ``.subckt`` with the symbol's port order
     - covered
   * - R5
     - Every storage node connects only devices of its own copy and placement fixes where they sit, so dropping the separation term from the routing cost may leave the spacing figure unchanged and the fault uncaught.
     - medium
     - The fault runs the spacing study on a test template in tests/cases/ in which two copies' critical nets share a channel. The patched rut_tmrdff_1 is built once and its spacing figure is written in this row.
     - the ``separation_dropped`` fault (tests/faults/separation_dropped.patch, with ``command`` and ``says``) in signoff/rutile.toml, on the case in tests/cases/separation. In that case n1 (copy 1) and n2 (copy 2) meet at two stacked gate pads in the channel, and wire length pulls them together. In the sign-off run of this change the clean router kept them 0.370 um apart, and under the patch they closed to 0.195 um, under the case's limit of 0.30 um, so the study failed and caught the fault. tests/test_separation_case.py builds the clean case and holds it to that limit. The patched rut_tmrdff_1, built once outside CI, gave 3.575 um between x1_s2 (GatPoly) and x2_m1 (Activ), the same figure and pair as the clean build, because placement sets it.
     - covered
   * - L1
     - The template holds no connectivity, so a path removed from it is either routed again (LVS stays clean) or stops the build, which sign-off does not count as a catch.
     - high
     - The patch goes into the layout writer and leaves out one wire of the voter's inner net in rut_maj3_1.
     - the ``voter_node_cut`` fault (tests/faults/voter_node_cut.patch, ``fails = "lvs"``) in signoff/rutile.toml. In the sign-off run of the first cell's landing, lvs caught it: yb came out as two layout nets.
     - covered
   * - L2
     - The separation fault, found again by the limits pass. It is the case of R5.
     - as R5
     - As R5.
     - as R5
     - covered
   * - L3
     - Contour packing never overlaps, so a packer with its preorder rule reversed builds a mirrored band that is still legal, and a build that stops on a deck error is no catch.
     - high
     - The root is at the origin, every node lies at x of 0 or more, and the row frame is drawn from 0 to the packed width with no translation. A reversed rule then puts devices at negative x, outside the frame, its well and its implants. Faults build with ``rutile build --no-decks``.
     - the ``preorder_reversed`` fault (tests/faults/preorder_reversed.patch) in signoff/rutile.toml. In the sign-off run of the first cell's landing, drc caught it with NW.d at x = -0.395 um, outside the frame. Since the LEF writer follows each pin's wiring for its antenna figures, the patched build stops before any deck, because pin A reaches 1.3416 um2 of gate and 7.8816 um2 of diffusion against the 0.4472 and 0 um2 of the shapes named A. The entry now runs that build as its command and looks for that message.
     - covered
   * - L4
     - A bisection of setup and hold over the kit's range takes about 640 runs for rut_tmrdff_1 at one corner, which is 44 CPU-min.
     - high
     - Constraint tables over a base of four data slews by four clock slews, with the cell's own points between them (eight by nine for rut_tmrdff_1, C3). Each search starts from its neighbours, is bracketed by capture pass and fail and is closed by a secant on clock-to-Q push-out, in at most eight runs (H2). The trials of a column run in one ngspice session.
     - the flip-flop part of build/char/report.md. In the runs of ``rutile char`` that wrote the committed Liberty, the eight by nine constraint tables of rut_tmrdff_1 took 1554 runs and 2220 CPU-s at typ and 1603 runs and 2091 CPU-s at slow, against 2304 runs a corner, and their checks between grid points 1472 runs and 1704 CPU-s at typ and 1497 runs and 1795 CPU-s at slow. The 34 long-setup references took 71 and 64 CPU-s.
     - covered
   * - L5
     - ``rutile char`` and ``rutile verilog`` wrote into the committed folders during ``make check``, so the rebuilt check compared a fresh build with itself.
     - medium
     - Every command but ``rutile datasheet`` writes only under build/. ``make views`` copies LEF, Liberty and Verilog to lef/, lib/ and verilog/, and CI never runs it. signoff/rutile.toml has a ``[[rebuilt]]`` entry for each of the three.
     - tests/test_verilog.py (``rutile verilog`` in a copy writes build/verilog and leaves lib/ and verilog/ as they were) and the three ``[[rebuilt]]`` entries, which sign-off judges in ``make check``. The plan's test of a stale Liberty file against ``signoff run --only rebuilt`` was not written, because the project does not test sign-off's own checks.
     - covered
   * - B1
     - The budget table gave 107 to 142 CPU-min against a limit of 100. It left out install, pytest and xschem, and it ran the kit decks and the routed check twice.
     - high
     - Each budget line is runs times a measured unit cost. ``make check`` runs neither the kit decks of ``rutile build`` nor a second sign-off.
     - the Makefile's ``check`` target and the per-stage table printed by .ci/run
     - covered
   * - B2
     - Characterising the four TMR flip-flops at two corners with an 8-step bisection takes 7,290 runs, 134 to 180 CPU-min instead of 40.
     - high
     - As L4, which gives about 3,000 runs and 57 CPU-min.
     - the per-stage table and the run count in the characterisation report. In the runs of ``rutile char`` that wrote the committed Liberty, rut_tmrdff_1 took 3134 runs and 4520 CPU-s at typ and 3220 runs and 4399 CPU-s at slow, 149 CPU-min in all. Its constraint tables and their checks between grid points (C3) took 7809 of those CPU-s, at 1.2 to 1.4 CPU-s a trial in ngspice sessions. The clock-to-Q and energy tables took 390 and 302 CPU-s.
     - open, one flip-flop built at 149 CPU-min
   * - B3
     - Patches to the packer and the routing cost touch every cell, and the voter is nested in four flip-flops, so fault runs that rebuild the library cost about 100 CPU-min.
     - high
     - Each fault regenerates one cell, and the separation fault uses a test template, which gives about 12 CPU-min.
     - the per-stage table (sign-off stage)
     - open, not built yet
   * - B4
     - Sign-off needs about 70 CPU-min, mostly logic and arcs (23), SEU by bisection (31) and toggle (9).
     - high
     - The SEU and toggle searches start from a good guess and take at most five runs.
     - the per-stage table (sign-off stage). The flip-flop timing benches' runs and CPU are in the row H4 below.
     - toggle covered, SEU open, not built yet
   * - B5
     - A full region check with separation takes 78 ms on a TMR-sized cell, so 5 CPU-min of routing allows only about 3,800 candidates.
     - medium
     - The router checks a window around each mutated wire and the whole cell once per generation. Each template states population times generations.
     - the candidate count and CPU time in build/cells/CELL/report.md
     - covered

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. Each rule below is written into the reason of the pending row of the part it concerns, in signoff/pending, so it is met when that part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 20 10

   * - case
     - failing case
     - rule for the part
     - pending row
     - status
   * - 1
     - The filter's Liberty function is a buffer's, so buffer removal in setup repair may delete it and hold repair may insert it as a delay cell. The routed block then passes without its filter.
     - rut_filt_1 and rut_filt_2 are dont_touch and dont_use in Liberty, their instances are dont_touch in the block flow, and the block fails when an instantiated rutile cell is missing from its final netlist.
     - release:cell:rut_filt_1, release:cell:rut_filt_2
     - rut_filt_1's Liberty marks it dont_touch and dont_use (``dont_use = true`` in cells.toml). The block part is open, as there is no block yet
   * - 2
     - High pulses are blocked up to the chain's rising delay and low pulses up to its falling delay. A bench that only pulses A up from 0 may report the wider of the two and pass while a narrower low pulse reaches Y.
     - The filter bench applies high pulses from A = 0 and low pulses from A = 1, and reports the smaller suppressed width and the larger passed width.
     - rutile:spec:suppress_rut_filt_1, pass_rut_filt_1, suppress_rut_filt_2, pass_rut_filt_2
     - covered for rut_filt_1 by benches/filter.py, whose choice of the two polarities tests/test_filter.py tests in both orders. In the sign-off run of this change the low pulses set the larger passed width at typ and the high pulses at slow. rut_filt_2 is not built yet
   * - 3
     - rut_tmrdff_2 nesting the 1x voter has the output stage of rut_tmrdff_1, yet it passes its rows at the same load and its Liberty load range is doubled.
     - rut_tmrdff_2 nests the rut_maj3_2 template, and its Q transition at twice the load is compared with that of rut_tmrdff_1 at the normal load.
     - release:cell:rut_tmrdff_2
     - not built yet

Flip-flop layout, second round
------------------------------

The review of the flip-flop's layout plan found five more cases. The generator's part of each fix came with nested templates and Metal2, the flip-flop's part with rut_tmrdff_1's own templates, and the study's part with ``rutile spacing``. The block is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - The block's power grid puts a Metal2 pad 0.145 um into the row wherever a TopMetal1 stripe crosses it, so flip-flop Metal2 near the top or bottom edge shorts to it or breaks Mn.b. The abutment check has no power grid.
     - high
     - Metal2 keeps 0.355 um (the pad's reach plus Mn.b) from the top and bottom edges and half of Mn.b from the sides. The router counts a shape past the keep-out as a violation.
     - tests/test_nest.py: a Metal2 wire at the keep-out and 5 nm past it on each edge, and every Metal2 shape of the nesting test cell rut_vote3_test. A flip-flop under a TopMetal1 stripe in the routed block is still to come.
     - generator covered, block open
   * - F2
     - With the voter between copies, too few Metal2 tracks cross its output column, and Metal2 over whole-column pins blocks the landings of D and CLK.
     - high
     - Each signal port has one access pad in LEF with no Metal2 over it, and the rest of its Metal1 goes under OBS. The parent counts the nets over each instance at the point of most demand, adds the tracks that the instance's own Metal2 takes there, and stops before routing when they outnumber the eight tracks between the keep-outs. The voter sits at the right end of rut_tmrdff_1.
     - tests/test_nest.py: the scan flip-flop's six nets over copy 3 fit, eight fit exactly, nine stop with the instance and nets named, and two copy lanes taking four tracks stop five nets. tests/test_lef.py: Metal2 5 nm clear of a pin and 5 nm over it. tests/test_flop.py: no Metal2 over the access pads of rut_tmrdff_1's CLK, D and Q. Over copy 2 of rut_tmrdff_1, CLK, D and z1 take the three tracks that the copy's own Metal2 leaves.
     - covered
   * - F3
     - The spacing figure is set by placement. Copies with output edges facing keep critical pads 0.72 um apart, against the specification's 2.0 um, and copy orientation was a free gene.
     - high
     - Copy orientation is fixed in the template (``orientation`` is a required key of every instance), no diffusion column is shared across an instance edge, and the parent placer computes the least distance between critical shapes of different copies from the nested layouts and never keeps a placement under the specification's spacing.
     - tests/test_nest.py for the shared column and the fixed orientation. tests/test_place_spacing.py: output edges facing are rejected at 0.200 um, the intended order is kept, and 1.995 um is rejected while 2.000 um is kept. ``rutile spacing rut_tmrdff_1`` reads the GDS and gives 3.575 um, between x1_s2 (copy 1, GatPoly) and x2_m1 (copy 2, Activ), now that every source and drain region carries its net. The placer gives the same figure and pair from the nested layouts, and tests/test_flop.py checks that the two agree and that the figure meets 2.0 um. Sign-off runs the study as the bench spacing but voids its runs, so the row stays open as a tool row in signoff/pending, with that test as its own check.
     - covered; sign-off's judgement of the row is open (tool)
   * - F4
     - A gate contact outside the band puts its Metal1 pad 0.105 um below the VDD rail, and a copy routed without the row frame scores that pad as clean.
     - medium
     - Nested templates are routed inside their own row frame, whose rails and ties are fixed shapes for the router. Split-gate columns take a module of their own: a narrow device against its rail with its diffusion columns set back 0.39 um from the gate, so that the NMOS and PMOS contacts of one column stack in the wide channel beside Metal1 that crosses it, and a GatPoly jog joins one gate to its neighbour's.
     - tests/test_nest.py: a gate pad 0.105 um under the VDD rail of a nested rut_maj3_1 is an M1.b violation with the frame and none without it. tests/test_split.py: two split columns with a poly jog route clean inside their frame and pass the kit's DRC and LVS decks; without the setback they leave M1.b violations and against the channel they leave shorts.
     - covered
   * - F5
     - The whole-cell check and the separation term took longer than planned, and with generation on one core CI would take about 50 minutes.
     - medium
     - A mutated candidate's separation is computed again only for the net pairs that hold a changed net, against the nets whose shapes come near it. ``rutile build`` generates cells in a worker pool, one process a cell, and sign-off runs with ``-j`` set to the machine's cores.
     - the per-stage table printed by .ci/run and the candidate count and CPU time in each cell's report. The stage timer (tools/stage.py) was run on an 8-core machine on the three library cells, first on a clone of the commit before the pool and then with the pool. The cells stage took 12.5 s wall and 12.8 CPU-s one cell after another, and 4.5 s wall and 12.3 CPU-s in the pool. Sign-off took 32.3 s wall and 113.5 CPU-s without ``-j`` and 29.9 s wall and 100.3 CPU-s with ``-j 8``. In a timing script on rut_vote3_test, a whole-cell separation pass took 3.5 ms and one net's pairs 0.8 ms on average.
     - covered

Flip-flop in a block, third round
---------------------------------

A block built outside the project with rut_tmrdff_1, and a reading of the tree as a new user reads it, found the cases below. G1 is the review's own name. The seed survivor is a miss of the router that the review found in a seed sweep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G1
     - The LEF of rut_tmrdff_1 declared Q an input, because the build took directions from the top level's transistors and the flop's top level holds only subcircuits. The block's floorplan then removed every flop as dead logic.
     - high
     - Directions come from the schematic's pins (xschem's ``*.PININFO`` line). The build stops when a port has no direction, when a supply is not an inout, and when an output reaches no drain or source in the cell or in any subcircuit it nests.
     - tests/test_directions.py: every committed LEF and Liberty against the schematic's ipin, opin and iopin, a cell whose output is driven only two subcircuits down, an output that nothing drives, a port without a direction, a garbled pin entry and an instance of a missing subcircuit. tests/test_flop.py: a fresh build of rut_tmrdff_1 gives Q as an output. The routed block is still to come.
     - generator covered, block open
   * - seed 122
     - Of rut_maj3_1's seeds 101 to 124, seed 122 places the cell in 9 sites instead of 8 and its router leaves one M1.b violation. The kit's DRC deck confirms it (one M1.b in the merged result database, LVS passes).
     - medium
     - None yet. The committed template uses seed 7, which is clean. The miss is the router's and is run again after every router change.
     - ``make seeds CELL=rut_maj3_1 SEEDS=101-124`` on this change gave 23 clean seeds of 24, and ``rutile build --seed 122 rut_maj3_1`` with the decks in that seed's project copy reported 1 error (M1.b 1) over the rule sets main and sg13g2_maximal
     - open, a listed miss of the router

Characterisation
----------------

The rows below give where the tables missed a simulation of their own cell, and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix or cause
     - covered by
     - status
   * - C1
     - At the slow corner, 2.5074 ns and 1 fF, the enable delay of rut_gg_1 from A to Y rising is 67.7 ps in the committed Liberty, and sign-off's arcs check reported 51.0 ps for it, 17 ps apart against its 5% or 2 ps. Sign-off passed the entry as a sharp bend.
     - low
     - Kept. The characteriser follows its rule, and a separate transient of that entry gives 68.7 ps with Y clamped at 0 V until 30 ps before A falls. The characteriser's 50 ps step cap accounts for the 1.0 ps between them. The bench differs from the characteriser's run in its window, its step cap and the way it holds Y at the other rail, and there is one side state (B low) to pick, so none of these is the cause. The cause of the gap is the entry itself. Y begins to rise 366 ps before A's midpoint and nothing pulls against it, so in runs of the bench the delay moved 17 ps with 37 mV of start level, 0.2 fF of load, 5 degrees or 10 mV of supply. Which setting of sign-off's bench gives the gap was not found, because that bench was neither run nor read.
     - tests/test_gg_enable.py, which runs the bench tests/cases/gg_enable.sp on a fresh extraction and holds the entry to it within 3 ps. The bench and its settings are in the three-state part of the characterisation guide, under Measurements.
     - entry covered, gap to sign-off open
   * - C2
     - Between the 1 fF and 23.4 fF load points, rut_gg_1's B to Y enable fall was 13.8% under ngspice at typ, 329.4 ps and 6 fF.
     - high
     - Load points at 2.5, 5 and 10 fF, and index growth where the points between grid points miss.
     - tests/test_between_points.py and tests/test_grid.py
     - covered, rut_gg_1's disable tables listed
   * - C3
     - rut_tmrdff_1's hold, between its two clock slews, was up to 37 ps optimistic.
     - high
     - Clock and data slews between the points, and a check between grid points.
     - tests/test_constraints_between.py
     - covered, three setup points listed

Flip-flop timing
----------------

The benches of benches/flop.py put rut_tmrdff_1 and the kit's sg13g2_dfrbp_1, both extracted, in the same decks (doc/timing.md). The rows below give what the review found and what the sign-off run of the clock-to-Q redraw measured. H2 and H4's characterisation part come from the flip-flop's characterisation (the characterisation guide, under Flip-flops).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G4
     - Clock-to-Q was 1.53 times the kit flop's at typ and 1.61 times at slow, against 1.35. Setup was 0.41 times the kit's and hold for D falling +8.5 ps. D and CLK loaded 14 and 13 to 15 fF, partly from 3.7 fF between their Metal2 lanes.
     - high
     - The copy's clock input inverter and output inverter fill their bands (0.96 and 1.24 um), and the second clock inverter, the slave path and both feedback inverters take 0.48 and 0.98 um. CLK runs a lane away from D over x1 and D dips away from CLK over x2, which cuts their coupling to 2.13 fF. The copy's output inverter stays for spacing. The tries are in the template guide, under Sizing for clock-to-Q.
     - the clk2q, setup and toggle benches in sign-off at typ and slow. In the sign-off run of this change: clock-to-Q 1.258 and 1.301 times the kit's, setup 0.576 and 0.565, toggle rate 0.873 and 0.843, at typ and slow. tools/flop_table.py gave a hold of -15.3 ps at typ, and 17.1 and 13.4 fF on CLK and D.
     - covered
   * - H1
     - The limit at slow is 526.2 ps. Widening only the stages after the slave latch reached 1.37 in a scaled netlist. The clock inverters had to widen too.
     - high
     - As in G4. The voter, rut_maj3_1, is unchanged. The weakest storage node keeps 12.6 fC at typ (m1 of x1 holding 1, tools/qcrit_node.py on the extracted rut_tmrdff_1), the copies stay 3.575 um apart and the cell 65 sites wide. CLK's load rose from 13.2 to 17.1 fF, and is recorded, not limited.
     - the clk2q bench at both corners: 325.3 ps against 258.5 ps at typ, 506.9 ps against 389.8 ps at slow
     - covered
   * - H4, benches
     - A TMR transient costs about 0.37 CPU-s plus 0.27 CPU-s per simulated ns at a 5 ps step. Decks that write the flop's state first, or run long, overrun the budget.
     - high
     - Every deck starts from one of four stored states (``.ic`` on every net inside both flops, taken from two state runs a corner), caps the step at 5 ps, and each edge deck ends 1.3 ns after its clock edge. No state or edge deck ran longer than 2.27 ns. The toggle decks run eight periods from a stored state and so pass 3 ns: 4.45 ns at typ and 8.49 ns at slow. Each deck holds both flops, so the kit flop costs no run of its own.
     - the runs and CPU that each bench prints. In the sign-off run of this change, at eight cores, typ then slow: clk2q 4 runs, 14.3 and 11.3 CPU-s; setup 16 runs, 49.2 and 49.1 CPU-s; toggle 21 runs, 113.0 and 129.1 CPU-s. The toggle bench repeats the clk2q and setup runs for its start. A run cost 2.8 to 6.1 CPU-s here on average by bench and corner, against the 1.2 CPU-s of a 3 ns deck in H4's count.
     - toggle decks over 3 ns, listed; the rest covered

   * - H2
     - A constraint search started from its neighbour can't bracket across data slews. Push-out is measurable only in a window of about 40 ps before capture fails, and that window moves by about 0.3 ps per ps of data slew.
     - high
     - Each column of a table is searched from the fastest data slew up. The second entry starts from the first plus 0.3 ps per ps of data slew (minus for hold), and every later one on the line through the two before it. An entry steps out to a bracket of capture pass and fail and closes by secant on the logarithm of the push-out in at most eight runs. The entry is the passing end, rounded up to 0.1 ps. The first entry of the second clock slew starts from that of the first, less 0.1 ps per ps of clock slew for setup (plus for hold), because from the stored-state settle time it once ended with a 79 ps bracket at slow; the first entry of every later clock slew starts on the line through the two before it.
     - tests/test_flop_char.py: on the kit flop's schematic at typ, one setup entry (114.18 ps in 7 runs) lies within 0.4 ps of a 12-run bisection, and a negative and a positive hold entry each capture at their value and push clock-to-Q past 10% 3 ps short. In the runs of ``rutile char`` that wrote the committed Liberty, every one of the 288 entries of rut_tmrdff_1 at each corner bracketed, in 5.4 runs on average at typ and 5.6 at slow. Every final bracket at typ is 1.0 ps or less; at slow eight are wider, the widest 7.3 ps (hold, D rising, at 18.6 ps of data and clock slew, the first entry of its table, started from 0 ps). Sign-off's arcs check found the flop working at each setup and hold it tried and disturbed 30% short of it.
     - covered
   * - H4, characterisation
     - As H4 above, for the flop's Liberty.
     - high
     - Every flop deck starts from a stored state and caps the step at 5 ps. Pulse-width decks end 1.3 ns after their last clock edge and constraint trials 0.3 ns after the 10% limit of clock-to-Q, and the deck builder refuses one past 3 ns, so the constraint tables stop at 1263 ps of slew. The clock-to-Q tables run each point until Q has settled within 2% (0.8 ns plus 18 ns per pF after the ramp), up to 10.4 ns at 2507 ps and 0.3 pF, and the CLK and D energy tables hold each edge 0.6 ns past its ramp, up to 9.6 ns at 2507 ps.
     - the flip-flop part of build/char/report.md. In the runs of ``rutile char`` that wrote the committed Liberty, at eight cores: 3134 runs and 4520 CPU-s at typ, 3220 runs and 4399 CPU-s at slow. The clock-to-Q tables took 14 runs and 277 and 217 CPU-s, the energy tables 6 runs and 113 and 86 CPU-s.
     - clock-to-Q and energy decks over 3 ns, listed; the rest covered

Flip-flop pins and the power grid
---------------------------------

A block with 36 rut_tmrdff_1, 36 rut_maj3_1, three rut_filt_1 and one rut_gg_1 was run through the ihp-sg13g2 flow outside the project on the layouts of the clock-to-Q redraw. The rows below give what it found and what this change measured. Pin access figures come from ``rutile access`` (doc/access.md) and stack figures from ``rutile stack`` (doc/stack.md), both in the ``make check`` run of this change's CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G2, cells
     - CLK had no access point at one site offset in seven. The flow's pin access is the first place where a pin that the router can't reach shows up.
     - high
     - Every cell is placed at the seven offsets from the Metal2 tracks in R0, MY, MX and R180, and OpenROAD's pin access must give every signal pin an access point at all 28 placements. rut_gg_1's B pad, which had none at six of them (MY and R180 at 0.12, 0.18 and 0.36 um), now reaches 0.26 um to the left of its gate contact. Every output has an access bar whose Via1 landings span one Metal2 track pitch (a ``[[pin]]`` with a pad size).
     - ``rutile access`` on this change's LEFs: 0 of 336 pin placements of the four cells without an access point, and CLK and every output with one on a track at all 28. An access point on a Metal2 track is missing at some offsets for the inputs on gate contacts: rut_maj3_1 A, B and C (40 of 84), rut_gg_1 A and B (28 of 56), rut_filt_1 A (16 of 28) and rut_tmrdff_1 D (16 of 28). None of them has 0.63 um of Metal1 room along x in the cell as drawn (doc/access.md gives each), and the router reaches them there off the track.
     - access covered; on-track access of the inputs on gate contacts open
   * - G5
     - After the clock-to-Q redraw, CLK had no access point at four offsets in seven in every orientation (16 of 28), because the CLK net's own Via1 and Metal2 pad was OBS against the left edge of the 0.26 by 0.35 um pin.
     - high
     - A pin's LEF PIN is the whole Metal1 piece at its ``[[pin]]``, the Metal1 under its own vias included, so no Metal1 of its net is OBS beside it. CLK is a 0.35 um tall bar in two free sites at the flop's left edge (``left_sites = 2``, 67 sites), joined to x1's CLK pad, and its Via1 centres span 0.53 um along x at Mn.b from the CLK via's Metal2 pad. The OBS of Metal1 fills gaps too narrow for a Metal1 wire, away from the pins, because pin access checks each candidate via against every OBS rectangle and the flop's unfilled OBS took about a minute a placement.
     - tests/test_access.py: the LEF from before this change (tests/cases/access/rut_tmrdff_1.lef) gives exactly the 16 misses of CLK. ``rutile access`` on the new LEF: CLK, D and Q reach at all 28 placements, CLK and Q on a track at all 28. tests/test_flop.py holds CLK's span of via centres to one track pitch (531 nm measured) and every Metal1 OBS to a Metal1 space from the pins.
     - covered
   * - G6
     - The flop's Metal2 ends at y = 3.425 um over almost its whole width, exactly Mn.b from the Metal2 pad that the grid's via stack puts on the VDD rail at 3.635 um. A larger pad or a Metal2 strap along the rails breaks Mn.b.
     - medium
     - The keep-out stays at 0.355 um (J1). The library states its grid assumption in the README and in doc/stack.md: a stack's Metal2 pad at most 0.145 um into the row and under 0.39 um tall, and no Metal2 strap on the rails.
     - ``rutile stack`` in ``make check`` draws pdngen's own stack, read from a run of the platform's pdn.tcl, on both rails of every cell at every Metal2 track position and runs the kit's DRC deck: no error in any cell or in the bare-rail control, 82 positions a rail on rut_tmrdff_1, 51.1 s wall and 173.5 CPU-s. tests/test_stack.py: a lane 5 nm closer breaks Mn.b, and the lane at 3.425 um is clean.
     - covered
   * - J1
     - A keep-out from the full rail width leaves seven Metal2 lanes, and the flop needs eight over copy 2.
     - high
     - The keep-out stays at 0.355 um, with the grid assumption of G6. The parent's track count includes the lanes that each copy's own Metal2 takes.
     - tests/test_flop.py on a fresh build of rut_tmrdff_1: over x1 2 crossing nets and 5 own lanes (7 of 8), over x2 3 and 5 (8 of 8), over x3 3 and 4 (7 of 8), over the voter 3 and none. tests/test_nest.py: an instance whose own lanes push its demand past eight tracks stops the build.
     - covered for rut_tmrdff_1; the scan and reset flops open
   * - J5
     - A Metal2 pad of the rail's full 0.44 um width is a wide metal under Mn.e and wants 0.24 um, not 0.21.
     - medium
     - The stack check uses pdngen's actual pad, 1.84 by 0.29 um, and the grid assumption bounds a pad's height under 0.39 um.
     - ``rutile stack``, as in G6
     - covered
   * - H1, after the pin redraw
     - The pin redraw moved the flop's devices two sites to the right and lengthened CLK's Metal1.
     - medium
     - None needed.
     - the clk2q, setup and toggle benches in the sign-off run of this change: clock-to-Q 325.3 ps against 258.5 ps at typ (1.258) and 506.9 ps against 389.7 ps at slow (1.301), setup 0.576 and 0.565 of the kit's, toggle rate 0.873 and 0.843 of the kit's. The copies stay 3.575 um apart.
     - covered
