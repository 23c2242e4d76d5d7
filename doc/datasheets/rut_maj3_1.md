# rut_maj3_1

rut_maj3_1 is a three-input majority gate, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_maj3_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_maj3_1` wrote this page from them.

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
| A | input | 4.72 | 4.54 |
| B | input | 4.75 | 4.55 |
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
| typ_1p20V_25C | A to Y | 174.9 | 182.1 | 115.7 | 87.3 |
| typ_1p20V_25C | B to Y | 173.5 | 178.6 | 115.7 | 86.2 |
| typ_1p20V_25C | C to Y | 166.9 | 170.9 | 115.4 | 87.5 |
| slow_1p08V_125C | A to Y | 258.7 | 272.9 | 179.4 | 142.7 |
| slow_1p08V_125C | B to Y | 258.9 | 271.3 | 179.4 | 141.4 |
| slow_1p08V_125C | C to Y | 245.8 | 255.1 | 178.7 | 142.9 |

## Leakage

Leakage is the power that every source gives in a steady state, inputs included.

| state | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
| --- | --- | --- |
| !A&!B&!C | 164.8 | 526.7 |
| !A&!B&C | 174.2 | 689.5 |
| !A&B&!C | 204.2 | 690.5 |
| !A&B&C | 211.4 | 1120.0 |
| A&!B&!C | 179.2 | 674.6 |
| A&!B&C | 235.7 | 990.0 |
| A&B&!C | 221.8 | 1256.9 |
| A&B&C | 183.7 | 625.9 |
| mean | 196.9 | 821.8 |
