# Pin access

A cell can only be used in a block when the detailed router reaches every signal pin wherever the placer puts it. The platform's Metal2 tracks run vertically at a 0.42 um pitch from x = 0, and the CoreSite is 0.48 um wide, so a cell's left edge can sit at seven offsets from the nearest Metal2 track (0.00, 0.06, 0.12, 0.18, 0.24, 0.30 and 0.36 um, site index k giving k × 0.48 mod 0.42). A cell can also be placed in four orientations (R0, MY, MX and R180). `rutile access` checks that every signal pin of a cell has at least one access point in OpenROAD's pin access at all 28 placements.

## What it places

The command writes one OpenROAD Python script and runs it in `openroad -python`. The script reads the platform's technology LEF, the kit's cell LEF for CoreSite, and the LEF of each cell. It then builds one design as follows:

- Each cell is placed 28 times, once for each orientation and offset, and each instance has a column of its own with at least 10 um of clear space on either side, so no instance sees another.
- R0 and MY instances sit in an R0 row whose bottom edge lies on a Metal1 and Metal3 track (0.48 um pitch), as in the first row of a core, and MX and R180 instances sit in the MX row above it. Every cell gets a row pair of its own at the same phase, so its result does not depend on the other cells in the run.
- The rows are of CoreSite, the tracks come from the platform's make_tracks.tcl, and the routing layers are set with `set_routing_layers -signal Metal2-Metal5` (the platform's MIN_ROUTING_LAYER and MAX_ROUTING_LAYER).

`pin_access` skips pins without a net and stops at the first pin that has no access point, which hides the other pins of that instance. The script therefore runs `pin_access` once for each signal pin of each cell, with a net on that pin only in the cell's 28 instances. When OpenROAD reports DRT-0073 (no access point), the named pins lose their net and the pass runs again, because a failed pass writes no access points. After each pass the script counts the access points of every pin from the database and counts those whose via lands on a Metal2 track. `pin_access` runs on as many threads as RUTILE_CORES allows.

Note that one pin at a time is checked, so the command does not check whether the access points of different pins of one instance can be used together.

## Running it

Run it from the project's root after `rutile build`:

```
.venv/bin/rutile access rut_maj3_1 rut_gg_1 rut_filt_1 rut_tmrdff_1
```

By default it reads build/lef/CELL.lef. Use `--lef FOLDER` to read FOLDER/CELL.lef instead, or `--lef FILE` for one LEF file that holds every cell you name. `make check` runs the command on every cell after the cell builds.

Each run writes to build/access/CELLS/, where CELLS are the cell names joined by hyphens, and clears that folder first:

| file | contents |
| --- | --- |
| access.py | the OpenROAD script, with the run's settings |
| openroad.log | everything OpenROAD printed |
| report.txt | each placement, and the access point count of each pin at each placement |
| tables.md | the tables that the command printed |

## Reading the tables

The command prints two tables for each cell. The first gives the pins without an access point by orientation and offset, where "-" means that every pin has one. For rut_tmrdff_1 before the CLK pin was redrawn it was:

| orientation | 0.00 | 0.06 | 0.12 | 0.18 | 0.24 | 0.30 | 0.36 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| R0 | CLK | - | - | CLK | CLK | - | CLK |
| MY | - | CLK | CLK | - | - | CLK | CLK |
| MX | CLK | - | - | CLK | CLK | - | CLK |
| R180 | - | CLK | CLK | - | - | CLK | CLK |

The second gives, for each orientation and pin, the access points on a Metal2 track and all access points at each offset (for example 2/13 means 13 access points, 2 of them with the via on a track). A last line counts the pin placements without an access point and those without one on a track. The count on a track is reported but does not fail the command.

The command then names every pin placement without an access point on standard error, for example `rut_tmrdff_1 pin CLK has no access point at R0, offset 0.00 um`.

| exit status | meaning |
| --- | --- |
| 0 | every signal pin has an access point at all 28 placements |
| 1 | a pin has no access point at some placement |
| 2 | the check could not run or could not read its result |

The check never passes without a result for every pin at every placement. It stops with exit status 2 when a LEF or a platform file is missing, `openroad` is not on PATH, OpenROAD exits with an error or runs past 30 minutes, the report is missing, cut short or holds a line it can't read, a pin or placement has no result, or the DRT-0073 errors in the log differ from the misses in the report.

## Results

These results come from `rutile access` on the LEF views of the four cells before the pin redraw:

| cell | pin placements | without an access point | without one on a Metal2 track |
| --- | --- | --- | --- |
| rut_maj3_1 | 112 | 0 | 44 |
| rut_gg_1 | 84 | 6 (B at MY and R180, offsets 0.12, 0.18 and 0.36 um) | 30 |
| rut_filt_1 | 56 | 0 | 28 |
| rut_tmrdff_1 | 84 | 16 (CLK, as in the table above) | 48 |

The rows meet the horizontal tracks at one phase in this check. In a run of rut_tmrdff_1 at all eight phases that a 3.78 um row can have against the 0.48 um Metal1 tracks, CLK had no access point at the same 16 placements in every phase.

tests/cases/access/rut_tmrdff_1.lef keeps the flip-flop's LEF from before the pin redraw, and tests/test_access.py checks that the command finds exactly those 16 misses in it.

After the redraw, the same command on the four built LEFs gave the results below. In the `make check` run of the redraw's CI, on eight cores, it took 39.0 s wall and 253.7 CPU-s. The redraw moved CLK to a bar in two free sites at the left edge of rut_tmrdff_1, widened the B pad of rut_gg_1, and gave every output an access bar whose Via1 landings span one Metal2 track pitch (rut_maj3_1's Y, which is also the flop's Q, rut_gg_1's Y and rut_filt_1's Y).

| cell | pin placements | without an access point | without one on a Metal2 track |
| --- | --- | --- | --- |
| rut_maj3_1 | 112 | 0 | 40 (A 12, B 16, C 12) |
| rut_gg_1 | 84 | 0 | 28 (A 8, B 20) |
| rut_filt_1 | 56 | 0 | 16 (A) |
| rut_tmrdff_1 | 84 | 0 | 16 (D) |

The inputs that miss a track at some offsets are pads on a gate contact, narrower than one track pitch plus a Via1 landing (0.63 um), and the router reaches them there through an access point off the track. None of them has the room for a wider pad in the cell as drawn:

| pin | room for Metal1 along x | why |
| --- | --- | --- |
| rut_maj3_1 A, B, C | 0.51 um between gate columns | the three gate contacts sit 0.51 um apart in one channel row, and the channel holds one row of pads |
| rut_gg_1 A, B | 0.92 um for both pads | the channel from the left edge to the Y column holds both pads |
| rut_filt_1 A | 0.59 um | from the left edge to the first inner column |
| rut_tmrdff_1 D | 0.51 um | between copy 1's cp and db columns |

A geometric reading of the kit's LEF, with the landing inside the pin and Mn.b from the cell's Metal2, found offsets without a track landing for every signal pin of sg13g2_inv_1 and sg13g2_nand2_1, four of the five of sg13g2_dfrbp_1 and three of the four of sg13g2_a21oi_1. That reading is not OpenROAD's, and the kit cells were not run through this command.
