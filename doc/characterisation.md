# Characterising a cell

`rutile char` turns a generated cell into Liberty at the specification's corners. It simulates the netlist that `signoff extract` writes from the layout, because sign-off simulates that same netlist again when it checks the arcs. `rutile verilog` then writes the cell's Verilog model from the committed Liberty, and `rutile datasheet` writes its datasheet page.

## Running it

Build the cell first, then run:

```
.venv/bin/rutile char rut_maj3_1 --corner typ,slow
make views
.venv/bin/rutile datasheet rut_maj3_1
```

A corner is named by its full name in signoff/rutile.limits.toml or by its first word (`typ`, `slow`). `make views` copies the new Liberty to lib/, writes the models from it and copies them to verilog/. The datasheet reads the committed Liberty, so write it after `make views`.

Each corner's Liberty file holds the whole library, so you can characterise one cell at a time. The command starts from build/lib/rutile_CORNER.lib if it exists, and otherwise from the committed lib/rutile_CORNER.lib. It replaces the groups of the cells you name in their places, keeps every other cell group byte for byte, and adds a cell that the file does not hold yet after the others, in the order of cells.toml. It prints the file it started from and the cells it replaced, added and kept. If lib/ has changed since build/lib/ was written, for example after a pull, delete build/lib/ first so that the command starts from the committed files.

A kept group is only valid under the header it was written with. The command compares the file's header (corner, units, thresholds and table templates) with the one it writes now, and stops at the first line that differs. In that case, characterise every cell of the file together, and the new header is taken because nothing is kept.

Before any run the command checks its inputs, and it stops with exit status 2 and writes nothing when one of them fails:

| input | it stops when |
| --- | --- |
| kit | PDK_ROOT does not hold the kit. The message is the one that `rutile build` gives |
| cell table | cells.toml has no entry for the cell. A drawn cell without one is reported as having no characterisation entry yet |
| layout | the cell's template, a template that it nests, or one of their schematics or symbols is newer than build/gds/CELL.gds or build/lef/CELL.lef, or one of these files is missing. The message names the newer file and the older one, and `rutile build CELL` brings the layout up to date |
| starting Liberty | the file can't be parsed, is not laid out as the command writes it (every cell group on lines of its own, nothing after the cell groups but the library's closing brace), or has another header while it holds cells that are kept. The file is left as it is |

The extraction runs again on every call, and the command stops if `signoff extract` leaves a netlist older than the GDS.

| output | path |
| --- | --- |
| Liberty, one file a corner | build/lib/rutile_CORNER.lib |
| Verilog model | build/verilog/CELL.v |
| run count and CPU time | build/char/report.md |
| run folders (deck.sp, ngspice.log, one point file a transient) | build/char/runs/CORNER/CELL/RUN/ |
| datasheet | doc/datasheets/CELL.md |

A run that ngspice fails, does not finish or leaves without a full waveform stops the command with the run's name, and no Liberty is written. Look in its folder for the deck and the log.

## The cell table

cells.toml holds what the schematic does not say about a cell.

| key | meaning |
| --- | --- |
| `description` | a few words for the datasheet |
| `drive` | drive strength, which multiplies the load index |
| `function` | each output's function in Liberty syntax (`!`, `&`, `\|`, `^`, parentheses) |
| `three_state` | for a three-state output, the condition under which it floats |
| `dont_use` | true for a cell that synthesis must neither remove nor insert; Liberty marks it dont_touch and dont_use |
| `nodes` | a filter's inner nodes for its bench and keeper check: `guard` (the guard gate's output), `feedback` (the keeper's input) and `delayed` (the chain's output) |
| `[[kit]]` | kit netlists of the same function for the datasheet's area table, narrowest first, each with `netlist` and `cells` |
| `ff` | a flip-flop's `clocked_on` and `next_state` pins; its output's function is then `IQ` |

The cell's inputs are the extracted subcircuit's ports less VDD, VSS and the outputs. They must be exactly the pins that the functions and three-state conditions read.

## Runs

Every run is one ngspice process with one thread in a folder of its own, with the kit's .spiceinit, the kit's MOS, resistor and capacitor models for the corner's process, and the corner's supply and temperature. A pool of one worker a core runs them. One run covers a whole table: its control section loops over the slews and loads and writes each transient to a point file.

| run | count per cell and corner | what it does |
| --- | --- | --- |
| arc | one per input and side state in which that input switches an output | every slew by every load of the cell's index, the input rising and then falling in each transient |
| capacitance | one per input | every state of the other inputs, at the second slew (96.6 ps) and the first load |
| enable or disable | one per input edge that enables or disables a three-state output | every slew by every load of the cell's index, one edge |
| between grid points | two for each arc, enable and disable run | the same transients at the middle of every edge and every cell of the grid |
| output capacitance | one per three-state output | the output driven from outside in every state that disables it |
| leakage | one | an operating point in every input state |

The index starts from the slews and loads of the kit's TIMING_DELAY_7x7ds1 template at the same corner, read from the kit's Liberty, with the points that the cell's `index` entry in cells.toml adds. The loads are multiplied by the cell's drive.

### Between the grid points

OpenSTA reads a table between its points by bilinear interpolation, so a table must hold there too. For every arc, enable and disable run, two more runs simulate the same transients at the middle of every edge and every cell of the grid: every slew and every mid slew by every mid load, and every mid slew by every load. A point misses where the interpolated table is more than 4% or 1.6 ps from that run, inside sign-off's 5% or 2 ps. When a point misses, the cell's index gains the point's load where the point lies on a grid slew, its slew where it lies on a grid load, and both inside a cell, and the cell is characterised again. An axis holds at most 12 points, and the growth stops after three rounds. `rutile char` then prints the index that it took, so that you can put the new points into cells.toml and the next run starts from them. A point that still misses after three rounds is printed as a listed miss, with the worst point of each cell in build/char/report.md.

The kit's grid has no load between 1 fF and 23.4 fF, where the enable delay of rut_gg_1 bends sharply with load and the loads of most real fanouts lie. The combinational cells therefore add 2.5, 5 and 10 fF to the kit's loads. rut_gg_1 also adds 1.75 and 3.75 fF and the slews 57.6, 951.9, 1574.1, 1885.2 and 2196.3 ps, the points that its growth took at typ. Its enable tables then hold within sign-off's 5% or 2 ps at every check point, and seven points at typ (at 2351.9 ps and 2507.4 ps) stay within 1.7 ps or 4.1%, outside the growth's own 4% or 1.6 ps.

The disable tables of rut_gg_1 are checked like the others, but their misses do not grow the index. At small slews the forced output's current includes the gate-drain coupling of the input ramp, so it falls through its threshold when the ramp ends, and the delay then jumps with slew (17.6 ps at 18.6 ps and 35.5 ps at 42.6 ps, back to 18.8 ps at 48.6 ps, A rising with B low at typ). No index point can follow a jump. These tables are listed misses, and sign-off does not simulate disable arcs.

## Measurements

| figure | how it is taken |
| --- | --- |
| delay | from 50% of the input to 50% of the output. The input is a straight ramp whose 20% to 80% time is the table's slew, so the whole ramp lasts the slew over 0.6 |
| transition | from 20% to 80% of the output swing |
| side state | each delay and transition entry is the largest over the side states in which the input switches the output |
| internal energy | supply energy over the edge, less the static power times the window and, on a rising output, less the load capacitance times VDD times the output's swing. It is the mean over the side states |
| capacitance | charge that the input's source delivers over the edge, over VDD. Rise and fall capacitance are each the mean over every state of the other inputs, and the capacitance is the mean of both |
| leakage | power that every source gives at the operating point, the inputs included, in each input state. The cell's leakage is the mean over the states |

A three-state output has no plain arc where every edge of an input enables or disables it, as in the guard gate.

| figure | how it is taken |
| --- | --- |
| enable delay and transition | as a plain arc, with the floating output held at the other rail through the operating point. Rise is Z to 1 and fall is Z to 0 |
| disable delay | a source holds the output 10% of the supply off its driven rail, so the driver gives a steady current into it. The delay runs from 50% of the input to the fall of that current to 20% of its steady value. Rise is 0 to Z and fall is 1 to Z. The tables do not depend on the load |
| disable transition | the fall of the driver's current from 80% to 20% of its steady value |
| sense | positive or negative when only rising or only falling input edges enable (or disable) the output, non_unate when both do |
| output capacitance | charge over swing of the output, driven by its own source, in every state that disables it |

Sign-off simulates the enable arcs again but not the disable arcs, so the disable tables rest on the hand check below.

At the largest slews and the smallest loads, an enable delay is the end of a long charge of the output, and it follows small differences in the set-up closely. In rut_gg_1 at the slow corner, with A falling over 2.5074 ns, B low and 1 fF on Y, the pull-up starts to conduct when A is at 0.635 V, 366 ps before A's midpoint, and Y has made 37% of its swing when A reaches it. Nothing pulls against that charge, so an error in Y's start level or in the charge it needs carries through to the delay in full. The table gives the delay from runs of the bench tests/cases/gg_enable.sp at that point, with one setting changed at a time.

| bench setting | delay (ps) |
| --- | --- |
| as committed (Y clamped at 0 V until 20 ps) | 68.7 |
| Y clamped at 10 mV | 64.4 |
| Y clamped at 37 mV | 52.4 |
| 1.2 fF load | 85.7 |
| 130 C | 51.2 |
| 1.09 V supply | 52.3 |
| 2.4 ns slew | 79.2 |

The committed Liberty entry is 67.7 ps. Sign-off's arcs check reported 51.0 ps for the same entry, and a gap of that size takes no more than 37 mV of start level, 0.2 fF of load, 5 degrees or 10 mV of supply. Which setting of sign-off's bench gives the gap was not found, because that bench was neither run nor read. Without the clamp, Y floats at 1.032 V in this state, on the rail that the enable drives it to, so the start at the other rail is the worst case and not the level at which Y is found.

Each edge has a window that holds the ramp and then 1.5 ns plus 60 ns per pF of load (divided by the drive) before the next edge. The output must be within 2% of its rail at the end of the window, and every steady input must stay within 1% of its level, or the run fails.

The supply's charge is integrated by the simulator on a capacitor that a current-controlled source feeds with the supply current. A sum over the written current samples does not conserve charge under ngspice's integration rule. In a run of tests/test_char_hand.py that summed the samples, ideal_inv gave 12.4 fJ instead of 14.4 fJ at a 0.3 pF load, and an error of 2 fJ is most of rut_maj3_1's internal rise energy of about 3 fJ.

The time step is at most 3% of the ramp plus the load's time constant through 5 kohm, and lies between 1 ps and 50 ps, with `reltol=1e-4`. In a run of `rutile char rut_maj3_1 --corner typ` with `reltol=1e-3`, transitions moved by up to 9% from the run with `1e-4`. At the largest slew, the 50 ps cap puts rut_gg_1's enable entry 1.0 ps under the bench of the check below, which caps the step at 1 ps.

## Flip-flops

A cell with an `ff` entry gets an `ff (IQ, IQN)` group and the sequential tables below instead of the combinational runs. Its decks differ from the combinational ones in three ways, so that a triple-redundant flop stays within the budget:

- Every deck starts from a stored state. Two state runs write Q = 0 and Q = 1, then flip D while CLK is low, and keep the voltage of every net of the flop as `.ic` lines, as the timing benches do (see doc/timing.md). No deck spends time writing the flop.
- The step is capped at 5 ps.
- The flip-flop runs go on a pool of their own, beside the combinational cells' runs, so that the two parts share the cores until both end.
- Pulse-width decks and the long-setup references stop 1.3 ns after their last clock edge. A constraint trial stops 0.3 ns after the 10% limit of its clock-to-Q, because a later Q fails it either way. None of these decks runs past 3 ns.
- The trials of one constraint column, and of one batch of eight check points, run as transients of one ngspice session in pipe mode (rutile/char/session.py). The session reads the deck once, and each trial alters the PWL points of CLK and D and runs its own transient. A trial gives the same wave as in a deck of its own (tests/test_flop_char.py). Because the kit's models and the netlist are read once a session, a trial cost 1.2 to 1.4 CPU-s in the runs of `rutile char` that wrote the committed Liberty.

| figure | how it is taken |
| --- | --- |
| clock-to-Q | CLK rising, from 50% to 50%, over the kit's 7 slews by 7 loads, one run a slew and Q edge. Each point runs until Q is within 2% of its rail, which takes 0.8 ns plus 18 ns per pF of load after the ramp, so these decks run past 3 ns at the largest slews and loads |
| Q internal energy | from the same runs: the supply energy of the clock edge that moves Q, less the static draw and, on a rising Q, the load's C V dV |
| setup and hold | data slews by clock slews, D rising and falling, at the second load (23.4 fF). The base index is four data slews (18.6, 174, 640.8 and 1263 ps) by four clock slews (18.6, 96.6, 329.4 and 1263 ps), and cells.toml adds points between them (see Constraints between the grid points). An entry is the setup or hold at which clock-to-Q has grown by 10% over its value with D long settled |
| pulse width | the narrowest CLK high pulse, and the narrowest low pulse, through which the flop still takes a new D, at the three fastest slews (18.6, 96.6 and 174 ps). Each is the larger of Q rising and Q falling. A pulse is never narrower than its own ramps, so where a pulse as wide as its ramps passes, that width is the entry |
| CLK internal energy | CLK rising and falling with D held at Q, at each of the 7 slews, one table for Q = 0 and one for Q = 1 |
| D internal energy | D rising and falling with CLK held low, and with CLK held high, at each of the 7 slews, the mean over Q = 0 and Q = 1 |
| capacitance | charge over swing of CLK (pulsed with D at Q) and of D (pulsed while CLK is low), at 96.6 ps, in both stored values of Q |
| leakage | an operating point in each of the 8 states of CLK, D and Q. `.nodeset` holds the flop near the state that a transient wrote, and a run whose Q lands elsewhere fails |

The data and clock slews of the constraint tables stop at 1263 ps, because a 2507 ps ramp alone lasts 4.2 ns, more than a constraint deck may run. CLK and D therefore take 1263 ps as their max_transition, so that a flow keeps their slews inside the tables.

### Constraint search

Push-out can be measured only in a window of about 40 ps before the capture fails, and that window moves by about 0.3 ps for each ps of data slew. Each column of a table (one clock slew, one D edge) is searched from the fastest data slew up. The first entry of the first column starts from the time the stored-state run took to settle after D moved (setup) or from 0 ps (hold). The first entry of a later column starts on the line through the first entries of the two columns before it, or, in the second column, from the first column's value less 0.1 ps per ps of added clock slew for setup (plus for hold). In a column, the second entry starts from the first one's value plus 0.3 ps per ps of added data slew for setup (minus for hold), and every later entry starts on the line through the two entries before it. The search steps out by 20 ps from a first entry, 10 ps from one neighbour and 5 ps from a line, doubling each time, until it has one run that captures within the 10% limit and one that does not. It then closes on the limit by secant on the logarithm of the push-out, leaning to the passing side, until the bracket is 1 ps wide or it has used eight runs. The entry is the passing end of the bracket, rounded up to the next 0.1 ps. A search that has no bracket after eight runs stops `rutile char` with the entry named (kind, D edge, data and clock slew).

Hold is written as found, negative where D may leave its level before the clock edge.

Each pulse width is found by stepping out from 120 ps (by 40 ps, doubling) to a bracket of pass and fail, then bisecting to 1 ps, in at most eight runs. The search at the next slew starts from the width found at the one before, with 10 ps steps. The entry is the narrowest pulse that passed.

Each entry may take eight runs. build/char/report.md gives the runs and CPU time of each part of the flop's characterisation, and the runs and final bracket of every constraint entry.

### Constraints between the grid points

OpenSTA reads the setup and hold tables between their points by bilinear interpolation too, so they are checked at the same points as the combinational tables: the middle of every edge and every cell of each table. A check point takes two trials, at the ends of the band of figures that the interpolated value does not miss by 4% or 1.6 ps. The flop must fail at the low end and pass at the high end. Where it passes at both ends, or fails at both, the point misses, and the search goes on from those two trials for the point's own figure. A flop that passes at the low end and fails at the high end stops `rutile char`, because the point can't be judged.

When a point misses, the constraint index grows as a combinational index does: a clock slew where the point lies on a grid data slew, a data slew where it lies on a grid clock slew, and both inside a cell, the worst miss against its limit first. Growth adds no point to an axis that holds eight points or more, and it stops after three rounds. `rutile char` prints the points that it took, so that you can put them into cells.toml as `constraint_data_ns` and `constraint_clock_ns`. Points that still miss are printed as listed misses and given in build/char/report.md.

Setup and hold bend with clock slew most between 329.4 and 1263 ps, and with data slew between 174 and 640.8 ps. rut_tmrdff_1 adds the data slews 96.6, 290.7, 407.4 and 951.9 ps and the clock slews 57.6, 213, 562.8, 796.2 and 1029.6 ps, eight by nine in all, so growth adds no point to it. In the runs of `rutile char` that wrote the committed Liberty, 2 of its 732 check points miss at typ and 9 at slow, each by 2.3 ps or less:

| corner | table | data slew, ps | clock slew, ps | ngspice, ps | Liberty, ps |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | setup, D falling | 18.6 | 154.8 | 37.92 | 40.20 |
| typ_1p20V_25C | setup, D falling | 96.6 | 446.1 | 12.50 | 14.10 |
| slow_1p08V_125C | setup, D falling | 18.6 | 446.1 | 6.85 | 9.05 |
| slow_1p08V_125C | setup, D falling | 57.6 | 446.1 | 23.09 | 25.32 |
| slow_1p08V_125C | setup, D falling | 96.6 | 446.1 | 39.69 | 41.60 |
| slow_1p08V_125C | hold, D falling | 407.4 | 446.1 | -26.84 | -28.80 |
| slow_1p08V_125C | hold, D falling | 524.1 | 562.8, 796.2 and 1029.6 | -33.45, 0.65, 29.15 | -31.85, 2.25, 30.75 |
| slow_1p08V_125C | hold, D falling | 796.4 | 1029.6 and 1263 | -23.40, 1.14 | -21.80, 3.05 |

Three of them, the first setup point at typ and the first two at slow, lie past sign-off's 5% or 2 ps as well, each on the pessimistic side. They are listed misses (design review C3). tests/test_constraints_between.py holds the first against a bisection of its own (see Checks of the measurements).

## Checks of the measurements

tests/test_char_hand.py runs the characteriser on three small test cells in tests/cases/ and compares its figures with hand calculations and with a second simulation.

| figure | test cell | compared with |
| --- | --- | --- |
| delay, transition | rc_line, 3 kohm into the load | the ramp response of an RC at all 49 entries (within 1% or 0.5 ps); at the fastest ramp and largest load, 0.69 RC, ln 4 RC from 20% to 80% and 2.2 RC from 10% to 90% |
| capacitance | rc_line | the first load, 1 fF |
| leakage | rc_line | VDD squared over its 1 Gohm |
| internal energy | ideal_inv, controlled conductances and a 10 fF inner capacitor | C VDD squared, 14.4 fJ, at all 49 entries on the rising output, and 0 on the falling one |
| capacitance | ideal_inv | its 3 fF input capacitor |
| enable delay, transition and energy | ideal_gg, a guard gate of controlled conductances | 0.69 RC and ln 4 RC through 1 kohm from the other rail, C VDD squared for its 10 fF |
| disable delay and transition | ideal_gg | the input's time from 50% to the level at which the conductance falls to 20%, and from 80% to 20% |
| output capacitance | ideal_gg | its 10 fF output capacitor |
| leakage | kit_inv, two kit transistors | the end of a 20 ns transient in each state (within 1%) |

tests/test_flop_char.py checks the flip-flop method on the kit's sg13g2_dfrbp_1, from the kit's own schematic netlist at typ, because its runs are short. The figures below come from one run of that file.

| figure | compared with | result |
| --- | --- | --- |
| setup, D rising, 18.6 ps data and clock slew | a plain bisection of 12 runs of the same 10% point, within 2 ps | 114.18 ps in 7 runs, against 113.87 to 113.96 ps |
| hold, D rising, 18.6 ps and 18.6 ps (negative) | the flop captures at the entry, and clock-to-Q passes 10% 3 ps short of it | -48.1 ps |
| hold, D falling, 18.6 ps and 1263 ps (positive) | as above | +140.0 ps |
| clock-to-Q at 96.6 ps and 23.4 fF | the timing benches' own transient on a bench of the same netlist, within 1% | 280.26 against 280.27 ps rising, 248.78 against 248.78 ps falling |
| CLK energy with D at Q, rise plus fall, plus the CLK pin's C V squared | C V squared of the CLK pin and the inner clock nodes clkneg and clkpos, from their gate and drain widths, within a factor of 1.5 | 24.49 fJ against 19.97 fJ (1.23) |

The hand capacitance takes 1.542 fF per um of gate width from the kit Liberty's sg13g2_inv_1 input capacitance over its 1.86 um of gate, and 0.42 fF per um of drain width from the zero-bias junction terms of the kit's MOS model cards. The same file tests the searches on fake flops (a case just past each limit, picks in both orders) and stops on a missing netlist, a missing node, a run cut short and a garbled leakage line.

tests/test_constraints_between.py searches the extracted rut_tmrdff_1 of a fresh build by the same 10% definition, with decks of its own: each writes the flop's state with a first clock pulse, measures with ngspice's `.meas` and bisects a fixed bracket to 0.4 ps. It holds the committed Liberty, read between its points as OpenSTA reads it, within 5% or 2 ps. The figures come from runs of that file on this Liberty.

| case | ngspice | Liberty |
| --- | --- | --- |
| typ hold, D falling, 18.6 ps on D, 329.4 ps on CLK | 60.99 ps | 60.80 ps |
| slow hold, D falling, 18.6 ps and 329.4 ps | 79.54 ps | 79.60 ps |
| typ setup, D falling, 96.6 ps and 96.6 ps | 87.50 ps | 88.10 ps |
| slow hold, D rising, 18.6 ps and 329.4 ps | -8.84 ps | -8.90 ps |
| typ setup, D falling, 18.6 ps and 154.8 ps | 37.45 ps | 40.20 ps, a listed miss |

tests/test_gg_enable.py holds rut_gg_1's enable delay from A to Y rising at the slow corner, 2.5074 ns and 1 fF, against a transient of its own. The bench, tests/cases/gg_enable.sp, runs the extracted netlist of a fresh build with a 1 ps step cap and measures with ngspice's own `.meas`. Y is clamped at 0 V by a switch through the operating point, and the switch opens 30 ps before A starts to fall. The bench must start Y within 5 mV of 0 V, end it within 2% of VDD and agree with the committed entry within 3 ps. In the run of `pytest tests/test_gg_enable.py` on this Liberty, the bench gave 68.74 ps against the entry's 67.70 ps.

tests/test_measure.py tests the measurement code on written waveforms: a threshold just missed, an output just short of settling, side states in both orders, and cut, garbled and missing simulator output.

## Datasheet pages

`rutile datasheet` writes a cell's page from cells.toml and the committed Liberty of every corner, so a new cell gets the same sections as the others once its Liberty is committed. The figures come from Liberty as follows.

| section | Liberty source |
| --- | --- |
| ports | each pin's capacitance |
| timing | the delay and transition tables at 96.6 ps and 23.4 fF times the drive, linear between their points |
| drive | the delay tables at 96.6 ps, at the kit index's first, middle and last load (1, 64.8 and 300 fF times the drive), and the least-squares slope of delay over every load of the table |
| limits | max_capacitance on each output and max_transition on each pin, or the library's default_max_transition where a pin has none |
| leakage | cell_leakage_power, which must be the mean of the leakage_power groups by input state |

rutile char writes the largest load of the tables as max_capacitance and the largest slew as max_transition. A missing or garbled attribute that the page needs stops the command with its name, and so do tables that end at other slews or loads from arc to arc or corner to corner, or whose indices do not increase. Disable arcs are left out of the drive table because their tables do not depend on the load. tests/test_datasheet.py compares the slope on rut_maj3_1's page for A to Y at the typical corner with a least-squares fit worked from the Liberty text, and renders a page for a test cell from a small Liberty whose delays are planes in slew and load.

## Filter bench and keeper check

The filter bench, benches/filter.py, is a sign-off bench that the rows suppress_rut_filt_1 and pass_rut_filt_1 read. It runs on the extracted netlist at every corner. A step on A gives the delay to the guard node g, which is the guess. Then four bisections of eight halvings each, started from half and one and a half guesses, find the widest high and low pulses that Y ignores and the narrowest that Y follows. A pulse is suppressed while Y stays within 10% of its rail, and passed when Y reaches within 10% of the other rail. Pulses have 96.6 ps edges (20% to 80%), and Y drives 23.4 fF. The bench reports the smaller suppressed width and the larger passed width, and it fails when a bracket does not hold its threshold. tests/test_filter.py compares the suppressed widths with the delay of the chain alone.

The Liberty arc from A to Y of a filter is taken from the same table runs as any other arc, whose edges are held for at least 1.5 ns, far longer than the filter's delay.

The keeper check runs when `rutile datasheet` writes a filter's page. It places the extracted netlist at the top level, so that inner nodes can be held, and takes five operating points at the slow corner:

| case | what is held | what must hold |
| --- | --- | --- |
| switching point | g swept | the output inverter's switching point on g |
| overdrive, both senses | A, and the keeper's input against the guard gate | g lies past the switching point |
| hold, both senses | A, and the chain's output against A, so that the guard gate floats | g stays within 10% of its rail |
