# rutile

rutile is a library of radiation-tolerant standard cells for the IHP SG13G2 process. Every cell shares the row height, site, rails and well ties of sg13g2_stdcell, so you can place rutile cells in the same rows as the kit's own cells. No layout is drawn by hand. Each cell has an xschem schematic and a technology-free template that holds only relations, and the generator turns the two into GDS and LEF in the LAYGEN style: a B*-tree placement with a genetic choice of transistor modules, then an evolutionary router. Rule values are read from the kit's rule table at run time. Each cell is checked in sign-off with the kit's KLayout DRC deck and with LVS, and `rutile build` runs the kit's KLayout DRC and LVS decks as a quick loop.

## Cells

| cell | function | ports | status |
| --- | --- | --- | --- |
| rut_maj3_1 | Y = majority(A, B, C) | A B C Y | built and characterised ([datasheet](doc/datasheets/rut_maj3_1.md)) |
| rut_gg_1 | guard gate, Y = !A while A = B, high impedance otherwise | A B Y | built and characterised ([datasheet](doc/datasheets/rut_gg_1.md)) |
| rut_filt_1 | transient filter, drops pulses on A narrower than the widest suppressed pulse in its datasheet's Filtering table | A Y | built and characterised ([datasheet](doc/datasheets/rut_filt_1.md)) |
| rut_tmrdff_1 | triple-redundant D flip-flop, Q is the vote of three copies | CLK D Q | built and characterised ([datasheet](doc/datasheets/rut_tmrdff_1.md)); its SEU bench is not built yet |
| rut_maj3_2, rut_maj3_4 | majority, 2x and 4x drive | A B C Y | planned |
| rut_tmrdffr_1 | rut_tmrdff_1 with asynchronous reset (active low) | CLK D RESET_B Q | planned |
| rut_tmrdff_2 | rut_tmrdff_1 with 2x drive | CLK D Q | planned |
| rut_tmrsdff_1 | scan flip-flop, captures SI when SE is high | CLK D SE SI Q | planned |
| rut_filt_2 | transient filter, 2x drive | A Y | planned |

Every cell also has VDD and VSS.

rut_tmrdff_1 is three copies of one master-slave flip-flop (templates/rut_tmrdff_copy.toml) and the rut_maj3_1 voter, side by side in one row. Its width against the same function built from kit cells:

| layout | sites | width |
| --- | --- | --- |
| rut_tmrdff_1: two free sites for the CLK pin, three 19-site copies and the 8-site voter | 67 | 32.16 um |
| three sg13g2_dfrbpq_1 (27 sites each) and one rut_maj3_1, side by side | 89 | 42.72 um |
| the specification's limit | 81 | 38.88 um |

The widths are those of `rutile build rut_tmrdff_1` and the kit's LEF. The kit flip-flop also has a reset, which rut_tmrdff_1 lacks.

### Power grid

Where a TopMetal1 stripe of the block's power grid crosses a row, the OpenROAD flow's ihp-sg13g2 grid drops a via stack from the Metal1 rail to TopMetal1, and the stack's Metal2 pad reaches 0.145 um into the row. rutile cells keep their Metal2 0.355 um from the top and bottom edges, which is that reach plus the Metal2 space Mn.b (0.21 um) with no margin. The cells therefore assume that a grid's Metal2 stack pads reach at most 0.145 um into the row and are under 0.39 um tall (so Mn.e's wider space never applies), and that the rails carry no Metal2 strap. `rutile stack` checks every cell against the platform's own stack (see doc/stack.md).

## Tools

Every tool below must be on PATH, and the kit must be installed as $PDK_ROOT/ihp-sg13g2. On a fresh machine of the kind that CI runs on, all of them come with the machine image (the tools in /usr/local/bin, the kit in /opt/pdk), and `make library` adds only the Python packages of pyproject.toml, from PyPI, to .venv. .ci/run prints each version before it starts. The versions in the table are those that .ci/run printed on this machine in the CI run of the pin direction change.

| tool | version in CI | used for |
| --- | --- | --- |
| Python | 3.11.7 | the generator and its tests (`python3` or `python3.11`, which must be 3.11) |
| xschem | 3.4.7 | schematic export |
| KLayout | 0.30.8, and the klayout module 0.30.12 in .venv | GDS writing and the kit's DRC and LVS decks |
| Magic | 8.3.629 | extraction in sign-off |
| Netgen | 1.5.321 | LVS in sign-off |
| ngspice | 45 | characterisation and the benches |
| Icarus Verilog | 13.0 | the model tests |
| Yosys | 0.69 | the routed block (not built yet) |
| OpenROAD | 26Q2 | the grid run of `rutile stack`, the pin access check, and the routed block (not built yet) |
| OpenSTA (`sta`) | 3.1.0 | the routed block (not built yet) |
| `signoff` | 1.6c | the sign-off command |
| IHP SG13G2 PDK | the kit's CHANGELOG opens with "[Unreleased] - 2024-10-14" | $PDK_ROOT/ihp-sg13g2 |

## Building the library

Run this from the repository's root. Every rutile command takes the project from the current folder, which must hold templates/ and xschem/.

```
make library
```

It creates the virtual environment .venv, installs the package with its test extras, exports every schematic, generates every cell, characterises every cell and writes the Verilog models. Set `PYTHON` if `python3` is not Python 3.11 on your machine (for example `make library PYTHON=python3.11`). Every file a command writes goes under build/:

| output | path |
| --- | --- |
| schematic netlist | build/schem/CELL.spice |
| placement | build/place/CELL/ |
| layout | build/gds/CELL.gds |
| abstract | build/lef/CELL.lef |
| cell report (width, candidates, CPU time) | build/cells/CELL/report.md |
| extracted netlist, from `signoff extract` | build/extracted/CELL.spice |
| Liberty at each corner | build/lib/rutile_CORNER.lib |
| characterisation report (runs, CPU time) | build/char/report.md |
| pin access run, from `rutile access` | build/access/CELLS/ |
| copy spacing report, from `rutile spacing` | build/spacing/CELL.md |
| grid run and stack layouts, from `rutile stack` | build/stack/ |
| toggle report, from `rutile toggle` | build/toggle/CELL.md |
| test case projects, from tools/case.py | build/cases/CASE/ |
| Verilog model | build/verilog/CELL.v |

`make clean` removes build/.

## Checking the library

```
make check
```

It runs the unit and model tests, exports every schematic, regenerates every cell, checks every cell with the power grid's via stack over its rails (see doc/stack.md) and the pin access of every cell (see doc/access.md), builds the separation case of tests/cases/separation (see doc/spacing.md), characterises every cell, writes the Verilog models from the committed Liberty, checks that every committed datasheet is current and then runs the project's sign-off, `signoff run signoff/rutile.toml`. Sign-off runs the filter bench, benches/filter.py, for the specification's filter rows, the clock-to-Q, setup and toggle benches of benches/flop.py for rut_tmrdff_1's timing rows (see doc/timing.md), and `rutile spacing rut_tmrdff_1` for the spacing row. It stops at the first stage that fails, and it fails when sign-off ends in FAIL or ERROR. The wall and CPU seconds of each stage are appended to build/ci/stages.tsv. CI runs the same command through .ci/run, which prints the open items and a table of those times at the end.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. Items that are not met yet are listed in signoff/pending. A run in which everything that failed is on that list ends with SIGNOFF OPEN. That lets `make check` pass, but the library is not signed off until the verdict is SIGNOFF PASS.

`make check` repeats every step of `make library` but the install (the schematic export, the cell builds, characterisation and the models), so that sign-off judges a build of its own. You need not run `make library` first. On this 8-core machine, `.ci/run` took these times on a clean clone of the setup and hold check between grid points, with the default cores. In that run the flip-flop's characterisation started after the combinational cells'; it now runs beside them. `make library` was not timed on that change; its main steps are the cell builds and characterisation below.

| stage of `make check`, through .ci/run | wall | CPU |
| --- | --- | --- |
| all | 2921 s | 15535 s |
| pytest | 505 s | 1624 s |
| the cell builds | 92 s | 118 s |
| the stack check | 64 s | 214 s |
| the pin access check | 41 s | 243 s |
| characterisation | 1853 s | 12393 s |
| sign-off | 264 s | 839 s |

Characterisation is the longest stage. In that run, rut_tmrdff_1's setup and hold tables and their check between grid points took 8260 of its CPU-s, over both corners (the characterisation guide, under Flip-flops).

### Cores

One setting bounds every pool: the tests, the cell builds, characterisation, `make seeds` and sign-off. By default it is every core that the process may use (its affinity mask, as `taskset` sets it). Set fewer on the make line, for example `make check CORES=4` or `make library CORES=2`. Make passes it to rutile as the environment variable RUTILE_CORES, which you can also set yourself when you run rutile by hand. During the tests each pytest worker gets one core for its own pools, so that the workers together stay within the setting.

## Working on a cell

| command | what it does |
| --- | --- |
| `.venv/bin/rutile schem CELL` | exports the schematic to build/schem/CELL.spice |
| `.venv/bin/rutile place TEMPLATE --seed N` | places a template's devices and writes a report and a picture to build/place/CELL/ |
| `.venv/bin/rutile build CELL` | generates the cell and runs the kit's DRC and LVS decks on it |
| `.venv/bin/rutile build --no-decks CELL` | generates the cell only |
| `.venv/bin/rutile char CELL --corner typ,slow` | characterises the cell and puts its group into each corner's Liberty in build/lib/, keeping the other cells of the library (see doc/characterisation.md) |
| `.venv/bin/rutile verilog` | writes build/verilog/CELL.v from the committed typ Liberty (see doc/verilog.md) |
| `.venv/bin/rutile access CELL...` | places each cell at the seven offsets from the Metal2 tracks in four orientations, runs OpenROAD's pin access, prints a table of the pins without an access point and the access points on a track, and exits with 1 when a pin has none (see doc/access.md) |
| `.venv/bin/rutile spacing CELL` | measures the least distance between critical nodes of different copies in build/gds/CELL.gds, writes build/spacing/CELL.md and exits with 1 under the specification's spacing (see doc/spacing.md) |
| `.venv/bin/rutile stack CELL...` | draws the power grid's via stack, as the platform's pdn.tcl builds it, over both rails of each cell in build/gds at every Metal2 track position, runs the kit's DRC deck on it and on the bare rails, and exits with 1 on any error (see doc/stack.md) |
| `.venv/bin/rutile toggle CELL --corner typ,slow` | finds the flip-flop's highest toggle rate beside sg13g2_dfrbp_1 on both extracted netlists and writes build/toggle/CELL.md (see doc/timing.md) |
| `.venv/bin/python tools/case.py CASE COMMAND...` | runs a rutile command in a copy of a test case project from tests/cases/, under build/cases/ |
| `.venv/bin/rutile datasheet CELL` | writes doc/datasheets/CELL.md from the committed Liberty, and runs the studies that the page reports (the comparison with a kit netlist, a filter's bench and keeper check). A flip-flop's page runs nothing and reads its toggle and critical charge figures from the committed doc/datasheets/CELL.toggle.toml and CELL.qcrit.toml |
| `.venv/bin/rutile datasheet --toggle CELL` | runs a flip-flop's toggle bench beside sg13g2_dfrbp_1 at every corner and writes doc/datasheets/CELL.toggle.toml for its page |
| `.venv/bin/rutile datasheet --check CELL` | compares the committed page with one written now, and writes nothing |
| `python3 tools/flop_templates.py` | writes templates/rut_tmrdff_copy.toml, templates/rut_tmrdff_1.toml and the split-gate test template from their points in nm; `--check` compares and writes nothing |
| `.venv/bin/python tools/qcrit_node.py NODE VALUE [--copy x1]` | finds the critical charge of one storage node (m1, m2, s1 or s2) of the flip-flop copy holding 0 or 1, at typ, on the copy's schematic netlist or, with `--copy`, in that copy of the extracted rut_tmrdff_1 |
| `.venv/bin/python tools/qcrit_node.py --table FILE --copy x1 --copy x2 --copy x3` | runs that search for every storage node holding 0 and 1 in each copy named, and writes the brackets with the command and netlist to FILE (doc/datasheets/rut_tmrdff_1.qcrit.toml for the datasheet) |
| `.venv/bin/python tools/flop_table.py` | runs clock-to-Q, setup, hold and CLK and D load of the extracted rut_tmrdff_1 beside sg13g2_dfrbp_1 and prints a row of the sizing table in doc/templates.md (see doc/timing.md) |
| `make seeds CELL=CELL SEEDS=1-24` | builds a template for each seed without the decks, in copies under build/seeds/, and prints the width, router violations and opens of each and the clean count |

`rutile build` with the decks is your quick loop while you edit a template. It prints the verdict of the kit's decks and exits non-zero when a deck reports an error. `make check` generates cells with `--no-decks`, because sign-off runs the decks once.

When you give `rutile build` more than one cell, each cell is built in its own process, as many at once as there are cores. The output of each cell is held back and printed whole, in the order you named the cells. A cell that stops with an error does not stop the others, and the failed cells are named again at the end. The exit status is the worst of the cells:

| status | meaning |
| --- | --- |
| 0 | every cell was generated and, with the decks, is clean |
| 1 | a cell is not clean in the kit's decks |
| 2 | a cell stopped with an error, such as a missing schematic or a template fault |
| 3 | a build crashed, and its traceback is printed with its output |

The committed views in lef/, lib/ and verilog/ are copied from build/ by `make views`, which also writes the models again from the Liberty it has just copied. Run it after `make library`, or after `rutile char` on some of the cells, when you mean to commit new views, and then write the datasheets again. build/lib/ holds every cell of the library in either case. CI never runs it, so sign-off compares the views you committed with the ones CI has just built, and `make check` compares each committed datasheet with one written from the committed Liberty.

## Repository layout

| path | contents |
| --- | --- |
| rutile/ | the Python package (placement, routing, layout and LEF writers, characterisation, Verilog and datasheet writers, command line) |
| xschem/ | cell schematics and symbols |
| templates/ | cell templates, templates/CELL.toml |
| cells.toml | each cell's function, drive and the kit netlists its datasheet compares it with |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, written by `make views` |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| benches/ | sign-off benches (the filter bench) |
| tests/ | pytest tests, with own inputs in cases/ (among them the separation case, a small project of its own), files from elsewhere in fixtures/ and deliberate faults in faults/ |
| tools/ | CI helpers |
| doc/ | how to write a template (doc/templates.md), how cells are characterised (doc/characterisation.md), the copy spacing study (doc/spacing.md), the power grid stack check (doc/stack.md), the pin access check (doc/access.md), the Verilog models (doc/verilog.md), the datasheets and the design review table |
| .ci/run | the CI script |
