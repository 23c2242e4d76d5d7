# Power grid stack

The block's power grid is built by the OpenROAD flow's ihp-sg13g2 platform script pdn.tcl. Metal1 follow-pin rails run along every row boundary, and TopMetal1 stripes 2.2 um wide cross the rows. Wherever a stripe crosses a rail of its own net, pdngen drops a via stack from Metal1 to TopMetal1 on the rail. The stack's Metal2 pad is 0.29 um tall and centred on the rail, so it reaches 0.145 um into each row it touches.

A rutile cell keeps its Metal2 0.355 um from its top and bottom edges, which is that reach plus the Metal2 space Mn.b (0.21 um) and nothing more. In rut_tmrdff_1 the Metal2 ends at y = 3.425 um over almost the whole width of the cell, exactly Mn.b below the pad's lower edge at 3.635 um. `rutile stack` draws the platform's own stack over both rails of each built cell at every Metal2 track position and runs the kit's DRC deck on the result.

## Grid assumption

The library assumes the following of the block's power grid:

- a Metal2 pad of a rail via stack reaches at most 0.145 um into the row,
- that pad is under 0.39 um tall, so the wider space of Mn.e never applies to it,
- the rails carry no Metal2 strap.

The ihp-sg13g2 platform's pdn.tcl meets all three. A grid that breaks one of them can put its Metal2 closer to a cell's Metal2 than the kit's space rules allow.

## The stack drawn

The check does not hold the stack's shapes itself. It runs `openroad` with the platform's make_tracks.tcl and pdn.tcl on a floorplan of one sg13g2_inv_1 (die 120 x 120 um, core 20 to 100 um) and reads the DEF that pdngen writes. It takes the vias placed where a TopMetal1 stripe crosses a Metal1 follow-pin rail of the same net, with the Metal5 fill that pdngen adds there. Every such crossing must carry the same stack, and the vias must climb from Metal1 to TopMetal1 without a gap. The platform gave this stack:

| via | layers | lower pad | upper pad |
| --- | --- | --- | --- |
| via1_2_2200_440_1_5_410_410 | Metal1, Via1 (1 x 5 cuts), Metal2 | 1.93 x 0.44 um | 1.84 x 0.29 um |
| via2_3_2200_440_1_5_410_410 | Metal2, Via2 (1 x 5), Metal3 | 1.84 x 0.29 um | 1.93 x 0.20 um |
| via3_4_2200_440_1_5_410_410 | Metal3, Via3 (1 x 5), Metal4 | 1.93 x 0.20 um | 1.84 x 0.29 um |
| via4_5_2200_440_1_5_410_410 | Metal4, Via4 (1 x 5), Metal5 | 1.84 x 0.29 um | 1.93 x 0.20 um |
| via5_6_2200_440_1_2_840_840 | Metal5, TopVia1 (1 x 2), TopMetal1 | 1.46 x 0.62 um | 2.20 x 1.26 um |

The Metal5 fill is 1.93 x 0.62 um. Every pad is centred on the rail.

For each cell the stack is centred at x = k x 0.42 um from the cell's left edge, for every k that puts any part of the stack over the cell, and it is drawn on both rails at each of these positions. The 0.42 um step is that of the platform's Metal2 tracks in the same DEF. Each instance of the cell gets the 0.44 um follow-pin rails across its width and the stacks, and at every position a piece of the 2.2 um TopMetal1 stripe runs from the lower stack to the upper one. The stripe is drawn because the via's TopMetal1 pad alone is 1.26 um tall, under TopMetal1's least width (TM1.a, 1.64 um). Without it every stack raised one TM1.a error, over the cells and over bare rails alike, and no other rule fired.

Stacks of one layout must not meet a rule between themselves, so they stand at least 5 um apart. Every eighteenth position goes to the same instance, and the instances stand in a column 5 um apart. Each cell gets one flat GDS and one run of the kit's DRC deck (run_drc.py with `--no_density`). A control layout holds the same instances for every cell named, with the rails and stacks but without the cell, and goes through the deck in one run of its own.

Note that the grid drops stacks only on rails of the stripe's own net, so a real row sees a stack on one of its rails at a time. Drawing both rails at every position covers that case and more.

## Running the check

Build the cells first, then name them:

```
.venv/bin/rutile stack rut_maj3_1 rut_gg_1 rut_filt_1 rut_tmrdff_1
```

The deck runs on the cells and the control at once, as many at a time as the cores setting allows (see the README's section on cores). The command prints the stack it read, one row a layout and region with the positions tried and the errors by rule, and then every error with its rule, its cell and the stack nearest to it (rail, k and x). `make check` runs it on every cell after the cell builds.

| status | meaning |
| --- | --- |
| 0 | no error over any cell or over the bare rails |
| 1 | the deck found an error in a cell's layout or in the control |
| 2 | the check could not run |

The check stops with status 2 and a message when a cell's GDS is missing or can't be read, a cell has no boundary or is not one row high, `openroad` is not on PATH, the platform folder ($FLOW_HOME/platforms/ihp-sg13g2) is missing, OpenROAD fails or times out, the DEF lacks a section it reads or holds a statement it can't read, the grid has no stack at a crossing, or the deck leaves no result database. Errors of the control are reported as they are, never taken off a cell's count.

| output | what it holds |
| --- | --- |
| build/stack/grid/ | the OpenROAD script, netlist, log and the DEF that the stack is read from |
| build/stack/CELL_stack/ | the cell's layout with the stacks, the deck's run folder and log |
| build/stack/stack_control/ | the control layout, its run folder and log |

## Results

On the layouts of the pin redraw, in the `make check` run of its CI on eight cores:

| layout | positions a rail | instances | errors |
| --- | --- | --- | --- |
| rut_maj3_1 | 14 (k = -2 to 11) | 14 | none |
| rut_gg_1 | 9 (k = -2 to 6) | 9 | none |
| rut_filt_1 | 26 (k = -2 to 23) | 18 | none |
| rut_tmrdff_1 | 82 (k = -2 to 79) | 18 | none |
| control, the rails of all four | 131 | 59 | none |

The stage took 51.1 s wall and 173.5 CPU-s. On the 65-site flop before the redraw, with its six Metal2 boxes that end at y = 3.425 um raised by 5 nm, the check found 95 errors of Mn.b, which the deck reports as M2.b, at the VDD stacks k = -1 to 71. tests/test_stack.py draws a cell with one Metal2 lane whose top edge lies at 3.425 um and another 5 nm higher, and runs both through the deck in one layout. The first is clean and the second breaks Mn.b.
