# Copy spacing

A particle strike can upset every storage node within its reach, so the three copies of a TMR flip-flop only outvote an upset when their critical nodes lie apart. The specification asks for at least 2.0 um between drawn shapes of critical nodes of different copies (rows spacing_rut_tmrdff_1 and the other flip-flops).

## The figure

`rutile spacing CELL` reads build/gds/CELL.gds and takes every shape, on every layer, whose GDS net property (attribute 1) names a critical net. The templates say which nets are critical and which copy each one belongs to. A net with `copy` in its `[[net]]` entry belongs to that copy, and a nested instance with a `copy` gives it to every net that its template marks `critical`. The figure is the least Euclidean distance, edge to edge, between two such shapes of different copies. Shapes on different layers count, so a copy's gate poly 3.6 um from another copy's diffusion is a pair like any other.

Every source and drain region of an active carries the net of its own column, and the channel under a gate carries none. A storage node's diffusion therefore counts with its metal, contacts and gate poly, and a device's other diffusion does not.

Run it after `rutile build`:

```
.venv/bin/rutile spacing rut_tmrdff_1
```

| output | what it holds |
| --- | --- |
| `rut_tmrdff_1_min_um = 3.575` on standard output | the figure, rounded down to the nm |
| build/spacing/CELL.md | the closest pair with its nets, layers and place, the least distance for each pair of copies, and each critical net with its shape count |

The command compares the figure with the specification row of the cell (`spacing.CELL_min_um` in the project's signoff/rutile.limits.toml), or with `--limit UM`. It exits with 1 when the figure is under the limit, and prints `CELL is under the limit`. A cell with no row and no `--limit` gets its figure and no verdict.

The study stops with exit 2 and a message, and never prints a figure, when the netlist build/schem/CELL.spice or the layout is missing, the GDS can't be read, no shape carries a net property, a critical net has no shape, a shape's copy property (attribute 2) disagrees with the templates, or the cell has fewer than two copies with critical nets.

## Figures of rut_tmrdff_1

These come from `rutile spacing rut_tmrdff_1` on the layout of `rutile build rut_tmrdff_1`, at the change that added the study, and sign-off's bench printed the same figure.

| copies | least distance | nets | layers |
| --- | --- | --- | --- |
| 1 and 2 | 3.575 um | x1_s2, x2_m1 | GatPoly, Activ |
| 2 and 3 | 3.575 um | x2_s2, x3_m1 | GatPoly, Activ |
| 1 and 3 | 12.695 um | x1_s2, x3_m1 | GatPoly, Activ |

The placer computes the same figure from the nested layouts before it routes (the copy spacing row of build/cells/rut_tmrdff_1/report.md), and tests/test_flop.py checks that the two agree. The nets that set it are the output inverter's gate s2 at the right edge of one copy and the master's storage node m1 at the left of the next, so the placement sets the figure and the router does not move it. A build with the separation term taken out of the routing cost gave the same 3.575 um between the same nets.

## The separation case

The router's cost has a separation term that keeps metal of different nets apart, most strongly between critical nets of different copies. In rut_tmrdff_1 it can't change the spacing figure, because no storage node leaves its copy. tests/cases/separation holds a cell in which two copies' critical nets share the channel between the bands, so that only that term keeps them apart. The case is a small project of its own, with its limit in its own signoff/rutile.limits.toml, and tools/case.py runs a rutile command in a copy of it under build/cases/:

```
.venv/bin/python tools/case.py separation build --no-decks rut_sep_test
.venv/bin/python tools/case.py separation spacing rut_sep_test
```

Sign-off's fault separation_dropped builds the case with tests/faults/separation_dropped.patch applied, which takes the separation term out of the cost, and expects the study to fail. `make check` builds the clean case before sign-off, because sign-off runs the fault's command on a clean copy without its build.

In the case, n1 (copy 1, a PMOS driver) ends on the gate of MN3 and n2 (copy 2, an NMOS driver) on the gate of MP4, and the two gates are stacked in the middle of the cell. Wire length pulls n1's pad up and n2's down, and the separation term holds them 0.36 um apart. The limit of the case is 0.30 um. These figures come from `rutile spacing rut_sep_test` on builds with `--seed N`, with and without the patch:

| routing seed | clean | patched |
| --- | --- | --- |
| 1 | 0.470 um | 0.245 um |
| 2 (the template's) | 0.370 um | 0.195 um |
| 3 | 0.360 um | 0.180 um |
| 4 | 0.360 um | 0.215 um |

Note that the separation term compares Metal1 with Metal1 and Metal2 with Metal2 only. It can't keep one copy's gate poly or diffusion from another copy's metal, which the study does count, so in a flip-flop the placer's hard limit is what keeps the copies apart.
