# Writing a cell template

A template, templates/CELL.toml, tells the generator how a designer would lay the cell out, without a single dimension. The generator reads the rule values from the kit, places the schematic's transistors with a B*-tree, picks a module for each transistor with a genetic search, and routes the nets by moving the template's preferred paths onto the placed pins (see the reference "LAYGEN template-driven layout generation", sections III to V). `rutile build CELL` runs the whole path and then the kit's DRC and LVS decks.

## Sections

| section | holds |
| --- | --- |
| `cell`, `schematic`, `seed` | the cell name, which must match the file name, its xschem schematic, and the seed of every random choice (a whole number of 0 or more) |
| `left_sites` | sites kept free at the cell's left edge, for access pins that need more room than the devices leave (default 0); the placement starts after them |
| `[genetic]` | `population` and `generations` of the module search |
| `[routing]` | `population` and `generations` of the routing search |
| `[[device]]` | a schematic transistor by name, with `fingers` (list of counts, default `[1]`), `flip` (list, default `[false, true]`), `anchor` (`channel` or `rail`, default `channel`) and `split` (default `false`); a template of instances alone needs none |
| `[tree]` | for each node, `above` and `right`; the root is the node no other names |
| `[[group]]` | `kind` (`matching` or `symmetry`) and `devices`, which then take the same module |
| `[[pin]]` | `net`, `x`, `y`: where a port's Metal1 access pad should sit, as fractions of the cell, with an optional `width` and `height` in um for a pad of that size centred there. A port takes one at most, and a port without one is reached along its largest Metal1 shape |
| `[[net]]` | `name`, `class` (`sensitive`, `immune`, `generating`), `critical = true` for a storage node, or the `copy` it belongs to |
| `[[path]]` | `net`, `layer` (`Metal1`, `GatPoly` or `Metal2`), `from`, `to` and `points`, in fractions of the cell, and an optional `width` in um |
| `[[instance]]` | a nested template: `name` as in the schematic, `template`, `seed`, `orientation` (`R0` or `MY`) and an optional `copy` |

Every schematic transistor and subcircuit instance must be in the template, and every template device and instance in the schematic. An unknown section, a garbled file or a name that the schematic lacks stops the reader with the file and the reason.

## Placement

NMOS devices sit in the lower band with their active edges on the channel, PMOS devices in the upper band. A device with `anchor = "rail"` sits against its rail instead, so narrow devices leave a wide channel between the bands. Two neighbours share a column only when they have the same anchor. Give two neighbours that share a column one width, unless the narrower one takes a split module. The generator does not step the active inside a shared column, so the gate end cap of a narrower plain device comes 40 nm from the wider active, under Gat.d, while a split module's setback keeps it 175 nm away. In rut_tmrdff_copy the feedback devices MN5, MP5, MN9 and MP9 take the width of the inverters whose supply column they share for this reason. The usual tree has the NMOS chain on the root's right spine and the PMOS chain on the right spine of the root's above child. Two neighbours whose facing diffusions carry one net share a column. A shared net with no other connection (a series node) gets no contact, which brings the two gates to poly spacing.

## Paths

A path joins two terminals of its net:

| terminal | meaning |
| --- | --- |
| `MN1.d`, `MN1.s` | a diffusion column; Metal1 lands on contacts placed along it |
| `MN1.g` | a gate; Metal1 lands on a gate contact in the channel, GatPoly extends the gate |
| `VDD`, `VSS` | the rail |
| `pin` | the net's `[[pin]]` pad |

Write the points as you would draw the wire, from `from` to `to`. The generator scales them to the placed cell, puts the ends on the new pins and keeps each segment horizontal or vertical. A GatPoly path between two gates with no `width` is drawn at the shorter of the two gate lengths, so that a link between long-channel gates leaves no notch under the poly spacing beside a gate contact. Pairs that no path names are joined along a minimum spanning tree with plain Metal1. Every supply column is wired straight to its rail.

The router then moves wire ends along their pins, changes the shape of gate-contact pads, and shifts whole wires, in steps of 5 nm. It counts rule violations in a window around each changed wire and checks the whole cell once per generation. Besides the kit's rules it keeps every Metal1 shape but the rails half a Metal1 space inside the left and right edges, because the neighbour that a row puts there is not in the cell. Give paths that are nearly legal: the search is there to settle the last tens of nanometres, not to find a topology.

A gate's contact area runs from its own active, past Cnt.e, to the nearest active of the other band across the channel. With the usual anchor that is the channel's single row of pads. With rail-anchored devices of 0.42 um on both sides, a gate can be contacted anywhere from 1.12 um to 2.66 um, and a Metal2 path may end on a gate, where it gets a contact, a Metal1 pad and a Via1 on it. Ends of a Metal2 path and another path that land close together on one gate share one contact.

Note that the gate-contact channel between the bands holds one row of pads. An input that drives two gates far apart is best joined in GatPoly under the NMOS band or over the PMOS band, where the other gates' end caps leave room (rut_maj3_1 does so for A and B).

## Split-gate columns

A transmission gate or clocked inverter has different nets on the NMOS and PMOS gates of one column, so the two gates need two contacts. Give both devices `anchor = "rail"` and `split = true`. A split module sets its diffusion columns 0.39 um from the gate instead of 0.255 um: a wire half-width, M1.b and a gate pad's half-width. A column that carries its net across the channel in Metal1 then clears a pad centred on the gate, and the NMOS contact (low) and the PMOS contact (high) stack in the wide channel. A split module never shares a column without a contact, because that would bring the next gate back within poly spacing. Two split columns next to each other can join a gate of one with a gate of the other by a GatPoly path that jogs across the channel, between the two rows of contacts.

tests/cases/rut_split_test holds two such columns with a poly jog and is tested inside its row frame: the router leaves nothing, and the kit's DRC and LVS decks pass. Without the setback, or with the devices against the channel, the router is left with M1.b violations or shorts.

## Nested templates

An `[[instance]]` puts another template into the cell as one node of the tree. The nested template is placed and routed on its own first, with the instance's seed, inside a row frame of its own width. Its rails, ties and well edges are fixed shapes for its router, so a gate pad that comes too close to a rail is a violation there, just as in the parent. The parent then takes the nested layout as it is, without its frame, at the `orientation` you give (`MY` mirrors it left to right). Instances of one template with one seed share one layout.

In the parent, an instance spans both bands and shares no diffusion column with its neighbours. Its nets are renamed as `signoff extract` names them: a port takes the parent's net, and an inner net takes the instance name as a prefix (`yb` of x1 becomes `x1_yb`). When the instance has a `copy`, every net that its template marks `critical` carries that copy number in GDS property 2.

The parent's wires land on the nested ports. A port with a `[[pin]]` in the nested template is reached at its pad. Any other port is reached along its largest Metal1 shape, such as an output column. Name a port terminal as `x1.Y` in a path.

The build stops with the template and the reason when an instance has no seed, names a template that does not exist, or nests its own template, directly or through another.

## Metal2

The Metal1 channel between the bands holds one row of gate-contact pads, so a net that has to pass a nested instance runs in Metal2. Give it a `[[path]]` with `layer = "Metal2"` between two nested ports. Each end gets a Via1 with its Metal1 landing and Metal2 pad, sized from the kit's V1 and Vn enclosure rules. The router checks Mn.a, Mn.b, Mn.d and V1.b from the kit's table and moves Metal2 wires as it moves Metal1 ones.

Metal2 keeps 0.355 um from the top and bottom edges. The block's power grid drops a via stack on the rails wherever a TopMetal1 stripe crosses the row, and its Metal2 pad reaches 0.145 um into the row, so the keep-out is that reach plus Mn.b. At the left and right edges Metal2 keeps half of Mn.b. The router keeps Metal2 off the pad at each `[[pin]]`.

Before it routes, the parent counts the nets that run over each instance in Metal2 at the densest point and compares them with the tracks between the keep-outs. With a 0.41 um pitch the row holds eight tracks. A template that needs more stops with the instance and the nets named.

## Pins in LEF

Each signal port has one access pad, which is the PIN in LEF and the Metal1 pin shape in GDS. A port whose Metal1 is one piece is its own access pad. A port whose Metal1 lies in several pieces, joined through Metal2, takes the whole piece at its `[[pin]]`, and the other pieces go under OBS with every Metal2 shape. The pin keeps the Metal1 under its own vias, because the block router treats OBS as another net, and Metal1 of the pin's net listed as OBS beside the pin would block every landing within a Metal1 space of it. The build stops when the cell's Metal2 leaves no point of the pad where a Via1 can be centred at Mn.b from it.

The platform's Metal2 tracks have a 0.42 um pitch against the 0.48 um site, so a cell meets them at seven offsets. A pin reaches a track at every offset when its Via1 centres, with the landing inside the pin and the via's Metal2 pad at Mn.b from the cell's Metal2, span one track pitch along x. `rutile access` places every cell at the seven offsets in four orientations and runs OpenROAD's pin access (doc/access.md).

In OBS, Metal1 gaps narrower than a Metal1 wire with its space on both sides (0.52 um) are filled, except within a Metal1 space plus half a Via1 landing of any pin. OpenROAD checks each candidate via against every OBS rectangle of the cell, and the unfilled OBS of rut_tmrdff_1 made pin access take about a minute a placement.

A pin's direction in LEF is the one that the schematic gives it: an ipin is an INPUT, an opin an OUTPUT and an iopin an INOUT, with VDD and VSS as the POWER and GROUND inouts. The build stops when a port has no direction, and when an output reaches no drain or source in the cell or in any template it nests.

## The flip-flop

rut_tmrdff_1 nests three copies of templates/rut_tmrdff_copy.toml (x1, x2 and x3, `copy` 1 to 3, all `R0`) and the rut_maj3_1 voter (x4) at the right end. The placer measures the least distance between critical shapes of different copies from the nested layouts and stops when it is under the specification's spacing. The build report gives the figure as its copy spacing row, and `rutile spacing` measures it again on the finished GDS (doc/spacing.md).

The copy is 19 sites. Every device sits against its rail, and the two transmission gates, the two feedback clock devices and the second clock inverter take split modules. Each storage node (m1, m2, s1, s2) is marked `critical`. Inside the copy the clocks run in Metal2 below the parent's lanes: cn at 0.70 um and cp at 1.61 um, with cn also carried from each transmission gate to its neighbour's PMOS by a poly jog. Every copy Metal2 shape ends at 2.195 um or lower, which leaves the three lanes at 2.505, 2.915 and 3.325 um for the parent.

Most gates are contacted in two rows beside the bands, NMOS at 1.185 um and PMOS at 2.095 um. With Cnt.e this holds an NMOS to 0.48 um and a PMOS to 0.98 um, the widths of the second clock inverter and of the slave path (MN7/MP7, the slave transmission gate and MN11/MP11). The clock input inverter (MN1, MP1) and the output inverter (MN12, MP12) have their gate contacts in the channel, CLK at 1.66 um and s2 at 1.66 um, so they fill their bands at 0.96 um and 1.24 um. cn reaches the gate of MP2 on the PMOS row, 0.18 um above the CLK pad. Its wire from the drain of MN1 climbs beside the column's centre line, so that only the Via1 landing of the cn lane gets a contact there. A row of contacts up that 0.96 um drain would leave M1.b notches between their pads and the landing.

| net | parent route |
| --- | --- |
| CLK | over x1 on the 3.325 um lane and over x2 on the 2.915 um lane, down at 8.0 um in the copy and across to the next copy's pad at 1.66 um |
| D | over each copy on the 2.505 um lane, down at 6.85 um, under the next copy's CLK pad at 1.12 um, and up again before the copy's Metal2. Over x2 it dips to 2.02 um between the copy's two cp vias |
| z1, z2 | from the copy's output column, with the via between two contacts of MP12, to the voter's C and B pads on the 3.325 um and 2.915 um lanes |
| z3 | straight into the voter's A pad |

CLK must run above D, whose turns lie inside CLK's span, and under z1, which rises at the right end of x1. Over x1 the top lane is still free, so CLK keeps a lane's distance from D there. Over x2 the two run on neighbouring lanes except at the dip. The voter takes z3 on A and z1 on C, so the three outputs reach it without crossing. Each copy's CLK and D have a gate contact and a separate pad for the parent's Via1. D's access pad is x1's D gate contact with its wire up to the Via1. CLK's is a 0.35 um tall Metal1 bar in two free sites at the left edge (`left_sites = 2`), joined to x1's CLK pad. The bar's Via1 centres span 0.53 um along x, clear of the CLK via's Metal2 pad by Mn.b, so CLK meets a Metal2 track at every offset. At x1's gate, with the CLK via beside it, the pad had about 0.1 um of free Metal1.

### Sizing for clock-to-Q

The copy started with minimum devices, and rut_tmrdff_1 was then 1.54 times as slow as sg13g2_dfrbp_1 at typ and 1.60 times at slow, against the specification's 1.35. Three stages follow the slave latch (the copy's output inverter, the voter's mirror stage and its output inverter), and the copy's two local clock inverters took about a third of the delay at slow. The voter is the library's rut_maj3_1 and was left as it is. The table gives every try. Tries 1 to 3 widened devices in a copy of the extraction, scaling their diffusion areas with the width, so their wiring is that of the starting layout. Tries 4 to 6 were drawn.

| try | change | clock-to-Q typ, ps | clock-to-Q slow, ps | setup typ, ps | hold typ, ps | least critical charge typ | CLK / D load typ, fF | CLK to D, fF | sites |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | the starting copy, minimum devices | 398.1 (1.54) | 625.4 (1.60) | 64.0 | +8.8 | 11.4 fC, s1 holding 1 | 13.2 / 14.1 | 3.72 | 65 |
| 1 | scaled: clock input inverter (MN1, MP1) and output inverter (MN12, MP12) at 0.96 and 1.24 um | 350.3 (1.35) | 548.5 (1.41) | 80.0 | -15.9 | not run | 18.2 / 14.1 | 3.72 | not drawn |
| 2 | scaled: try 1, with the second clock inverter, MN7/MP7, the slave transmission gate and MN11/MP11 at 0.48 and 0.98 um | 326.3 (1.26) | 506.4 (1.30) | 88.9 | -16.6 | not run | 18.2 / 14.1 | 3.72 | not drawn |
| 3 | scaled: every device of try 2 at 0.96 and 1.24 um | 307.5 (1.19) | 475.3 (1.22) | 90.2 | -17.5 | not run | 18.2 / 14.1 | 3.72 | not drawn, the gate rows leave no room |
| 4 | drawn: try 2, with MN5/MP5 and MN9/MP9 at 0.48 and 0.98 um, CLK on the top lane over x1 and x2 | | | | | | | | the copy's router left one M1.d error |
| 5 | drawn: try 4, with the cn wire moved | | | | | | | | CLK shorted to z1 in Metal2, one M1.b error |
| 6 | drawn: try 4, CLK on the top lane over x1 only, D dipped away from CLK over x2 (the committed design) | 325.3 (1.26) | 506.9 (1.30) | 89.2 | -15.3 | 12.6 fC, m1 holding 1 | 17.1 / 13.4 | 2.13 | 65 |

The ratio to sg13g2_dfrbp_1 is in brackets. Clock-to-Q is the later of the two edges, setup the larger of D rising and falling, and hold the larger of D falling and rising after the clock. The kit flop gave 258.5 ps and 389.8 ps of clock-to-Q, 154.8 ps of setup and -35.5 ps of hold at typ in the same runs. Every figure but the critical charge comes from tools/flop_table.py on the extraction of each try, beside the extracted kit flop. Hold is the passing end of a six-run bracket that can be several ps wide. The critical charge is that of tools/qcrit_node.py with `--copy x1` on the extracted rut_tmrdff_1, over the four storage nodes holding 0 and 1. For try 0 it was run on a copy of the extraction with the x1_ prefixes removed. Pin load is the charge over swing of each pin. CLK to D is the coupling capacitor between the two nets in the extraction.

Try 6 widens MN5/MP5 and MN9/MP9 beyond try 2, because the generator can't step an active down inside a shared column next to a narrower device that is not a split module (the kit's Gat.d rule fails). CLK must stay on the lane next to D over x2 (see the lane table above), so the dip is the only cut there. The wider clock inverters raise CLK's load from 13.2 to 17.1 fF, 6.1 times the kit flop's 2.8 fF in its Liberty. That load is recorded, not limited.

## Output

| file | contents |
| --- | --- |
| build/gds/CELL.gds | the layout, every shape with its net in GDS property 1 and, for a critical net, its copy in property 2. An active is drawn in pieces, each source and drain with its column's net and each channel without a net |
| build/lef/CELL.lef | the abstract |
| build/cells/CELL/report.md | width, candidates, CPU time and the router's cost by generation, with a row for each nested layout |
| build/place/CELL/ | placement.json, report.md and placement.png from `rutile place` |

## The nesting test cell

tests/cases/ holds rut_vote3_test, three rut_maj3_1 voters in a row. The first voter's output crosses the second voter in Metal2 to reach the third. pytest builds it without the decks (tests/test_nest.py). To run the kit's decks on it, build it in a scratch copy of the project:

```
mkdir -p /tmp/vote3 && cp -r templates xschem /tmp/vote3/
cp tests/cases/rut_vote3_test.sch tests/cases/rut_vote3_test.sym /tmp/vote3/xschem/
cp tests/cases/rut_vote3_test.toml /tmp/vote3/templates/
cd /tmp/vote3 && rutile build rut_vote3_test
```
