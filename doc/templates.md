# Writing a cell template

A template, templates/CELL.toml, tells the generator how a designer would lay the cell out, without a single dimension. The generator reads the rule values from the kit, places the schematic's transistors with a B*-tree, picks a module for each transistor with a genetic search, and routes the nets by moving the template's preferred paths onto the placed pins (see the reference "LAYGEN template-driven layout generation", sections III to V). `rutile build CELL` runs the whole path and then the kit's DRC and LVS decks.

## Sections

| section | holds |
| --- | --- |
| `cell`, `schematic`, `seed` | the cell name, its xschem schematic and the seed of every random choice |
| `[genetic]` | `population` and `generations` of the module search |
| `[routing]` | `population` and `generations` of the routing search |
| `[[device]]` | a schematic transistor by name, with `fingers` (list of counts, default `[1]`) and `flip` (list, default `[false, true]`) |
| `[tree]` | for each node, `above` and `right`; the root is the node no other names |
| `[[group]]` | `kind` (`matching` or `symmetry`) and `devices`, which then take the same module |
| `[[pin]]` | `net`, `x`, `y`: where an input's Metal1 pad should sit, as fractions of the cell |
| `[[net]]` | `name`, `class` (`sensitive`, `immune`, `generating`) and, for a critical node, its `copy` |
| `[[path]]` | `net`, `layer` (`Metal1` or `GatPoly`), `from`, `to` and `points`, in fractions of the cell, and an optional `width` in um |
| `[[instance]]` | a nested template; read, but not placed yet |

Every schematic transistor must be in the template and every template device in the schematic. An unknown section, a garbled file or a name that the schematic lacks stops the reader with the file and the reason.

## Placement

NMOS devices sit in the lower band with their active edges on the channel, PMOS devices in the upper band. The usual tree has the NMOS chain on the root's right spine and the PMOS chain on the right spine of the root's above child. Two neighbours whose facing diffusions carry one net share a column. A shared net with no other connection (a series node) gets no contact, which brings the two gates to poly spacing.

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

Note that the gate-contact channel between the bands holds one row of pads. An input that drives two gates far apart is best joined in GatPoly under the NMOS band or over the PMOS band, where the other gates' end caps leave room (rut_maj3_1 does so for A and B).

## Output

| file | contents |
| --- | --- |
| build/gds/CELL.gds | the layout, every shape with its net in GDS property 1 |
| build/lef/CELL.lef | the abstract |
| build/cells/CELL/report.md | width, candidates, CPU time and the router's cost by generation |
| build/place/CELL/ | placement.json, report.md and placement.png from `rutile place` |
