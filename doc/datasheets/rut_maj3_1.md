# rut_maj3_1

rut_maj3_1 is a three-input majority gate, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing, drive, limit and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_maj3_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_maj3_1` wrote this page from them, and ran the studies whose figures close the page.

## Function

Y = (A&B)|(A&C)|(B&C)

| A | B | C | Y |
| --- | --- | --- | --- |
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Ports

| port | direction | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
| --- | --- | --- | --- |
| A | input | 4.73 | 4.55 |
| B | input | 4.76 | 4.56 |
| C | input | 2.29 | 2.21 |
| Y | output |  |  |
| VDD | supply |  |  |
| VSS | ground |  |  |

## Area

Each kit netlist gives the same function from the kit's cells, placed side by side in one row.

| layout | sites | width (um) | area (um2) |
| --- | --- | --- | --- |
| rut_maj3_1 | 8 | 3.84 | 14.52 |
| nand2(nand2(A, B), o21ai(A, B, C)): sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 | 13 | 6.24 | 23.59 |
| nand3(nand2(A, B), nand2(A, C), nand2(B, C)): sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_nand3_1 | 17 | 8.16 | 30.84 |

rut_maj3_1 takes 62% of the width of the narrowest kit netlist listed.

## Timing

Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%, with a straight input ramp of 96.6 ps (20% to 80%) and a load of 23.40 fF.

| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y | 175.1 | 182.2 | 115.8 | 87.5 |
| typ_1p20V_25C | B to Y | 173.7 | 178.7 | 115.9 | 86.3 |
| typ_1p20V_25C | C to Y | 167.1 | 171.0 | 115.6 | 87.8 |
| slow_1p08V_125C | A to Y | 259.0 | 273.1 | 179.8 | 142.9 |
| slow_1p08V_125C | B to Y | 259.2 | 271.5 | 179.7 | 141.7 |
| slow_1p08V_125C | C to Y | 246.1 | 255.3 | 179.0 | 143.1 |

## Drive

The drive of an output is given by its delay at three loads of the timing tables, with the same 96.6 ps input ramp, and by the slope of delay with load. The slope is a least-squares straight line through the delays at every load of the table at that ramp. It is given in kohm, which is also ps per fF.

| corner | arc | edge | delay at 1.00 fF (ps) | delay at 64.80 fF (ps) | delay at 300.00 fF (ps) | slope (kohm) |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y | rise | 100.4 | 303.5 | 1027.9 | 3.09 |
| typ_1p20V_25C | A to Y | fall | 118.6 | 277.7 | 809.9 | 2.30 |
| typ_1p20V_25C | B to Y | rise | 99.3 | 301.7 | 1025.8 | 3.09 |
| typ_1p20V_25C | B to Y | fall | 114.9 | 274.2 | 806.7 | 2.30 |
| typ_1p20V_25C | C to Y | rise | 92.8 | 295.2 | 1019.3 | 3.09 |
| typ_1p20V_25C | C to Y | fall | 107.7 | 266.5 | 798.3 | 2.29 |
| slow_1p08V_125C | A to Y | rise | 142.0 | 460.0 | 1594.0 | 4.84 |
| slow_1p08V_125C | A to Y | fall | 169.7 | 432.3 | 1323.0 | 3.84 |
| slow_1p08V_125C | B to Y | rise | 143.0 | 460.0 | 1594.0 | 4.84 |
| slow_1p08V_125C | B to Y | fall | 167.8 | 430.9 | 1322.0 | 3.84 |
| slow_1p08V_125C | C to Y | rise | 129.6 | 446.3 | 1579.6 | 4.84 |
| slow_1p08V_125C | C to Y | fall | 152.0 | 414.5 | 1304.2 | 3.83 |

## Limits

These are the limits that Liberty gives: the largest load on an output (max_capacitance) and the slowest transition at a pin (max_transition). A pin without a max_transition of its own takes the library's default_max_transition, marked default. The timing tables run to a load of 300.00 fF and an input ramp of 2507.4 ps.

| pin | limit | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- | --- |
| Y | max_capacitance (fF) | 300.00 | 300.00 |
| Y | max_transition (ps) | 2507.4 (default) | 2507.4 (default) |
| A | max_transition (ps) | 2507.4 | 2507.4 |
| B | max_transition (ps) | 2507.4 | 2507.4 |
| C | max_transition (ps) | 2507.4 | 2507.4 |

## Leakage

The cell's leakage is its cell_leakage_power in Liberty. It is the mean over every input state of the power that every source gives at the operating point, the input sources included.

| corner | leakage (pW) |
| --- | --- |
| typ_1p20V_25C | 196.9 |
| slow_1p08V_125C | 821.8 |

Each input state gives the following, in pW.

| state | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- |
| !A&!B&!C | 164.8 | 526.7 |
| !A&!B&C | 174.2 | 689.5 |
| !A&B&!C | 204.2 | 690.5 |
| !A&B&C | 211.4 | 1120.0 |
| A&!B&!C | 179.2 | 674.6 |
| A&!B&C | 235.7 | 990.0 |
| A&B&!C | 221.8 | 1256.9 |
| A&B&C | 183.7 | 625.9 |

## Against the kit netlist

`rutile datasheet rut_maj3_1` runs rut_maj3_1 and the kit netlist nand2(nand2(A, B), o21ai(A, B, C)) side by side in one ngspice run a corner, on the netlists of `signoff extract`. Both see the same inputs, with 96.6 ps edges between 20% and 80%, and drive 23.40 fF. Each input switches up and down in every state of the other inputs in which it moves the output. An output cycle is one rise and one fall, and its energy includes the load's. The last column is the power drawn from VDD alone, the mean over every input state, so that both netlists are measured alike. It is not the cell's leakage given above, which also counts the power that the input sources give.

| corner | netlist | worst delay (ps) | mean delay (ps) | energy an output cycle (fJ) | power from VDD at rest (pW) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | rut_maj3_1 | 182.1 | 173.4 | 50.03 | 144.7 |
| typ_1p20V_25C | kit netlist | 243.1 | 185.3 | 52.58 | 220.7 |
| slow_1p08V_125C | rut_maj3_1 | 273.1 | 259.4 | 40.63 | 812.8 |
| slow_1p08V_125C | kit netlist | 374.3 | 279.7 | 42.66 | 1314.2 |
