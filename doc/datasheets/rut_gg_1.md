# rut_gg_1

rut_gg_1 is a guard gate, an inverter of A that drives Y only while A and B agree, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_gg_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_gg_1` wrote this page from them.

## Function

Y = !A, and Y floats while (A&!B)|(!A&B)

| A | B | Y |
| --- | --- | --- |
| 0 | 0 | 1 |
| 0 | 1 | Z |
| 1 | 0 | Z |
| 1 | 1 | 0 |

## Ports

| port | direction | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
| --- | --- | --- | --- |
| A | input | 2.20 | 2.10 |
| B | input | 1.96 | 1.96 |
| Y | three-state output, capacitance with the driver off | 2.44 | 2.48 |
| VDD | supply |  |  |
| VSS | ground |  |  |

## Area

Each kit netlist gives the same function from the kit's cells, placed side by side in one row.

| layout | sites | width (um) | area (um2) |
| --- | --- | --- | --- |
| rut_gg_1 | 3 | 1.44 | 5.44 |
| einvn(A, TE_B = xor2(A, B)): sg13g2_einvn_2, sg13g2_xor2_1 | 17 | 8.16 | 30.84 |

rut_gg_1 takes 18% of the width of the narrowest kit netlist listed.

## Timing

Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%, with a straight input ramp of 96.6 ps (20% to 80%) and a load of 23.40 fF.

| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y (enable, rise Z to 1, fall Z to 0) | 202.2 | 148.4 | 225.4 | 140.5 |
| typ_1p20V_25C | B to Y (enable, rise Z to 1, fall Z to 0) | 211.1 | 153.6 | 225.4 | 140.6 |
| typ_1p20V_25C | A to Y (disable, rise 0 to Z, fall 1 to Z) | 1.2 | 15.1 | 47.0 | 48.5 |
| typ_1p20V_25C | B to Y (disable, rise 0 to Z, fall 1 to Z) | 6.1 | 33.8 | 47.0 | 56.7 |
| slow_1p08V_125C | A to Y (enable, rise Z to 1, fall Z to 0) | 303.2 | 224.8 | 350.2 | 232.0 |
| slow_1p08V_125C | B to Y (enable, rise Z to 1, fall Z to 0) | 312.9 | 230.1 | 350.3 | 232.1 |
| slow_1p08V_125C | A to Y (disable, rise 0 to Z, fall 1 to Z) | 0.8 | 19.0 | 47.5 | 52.3 |
| slow_1p08V_125C | B to Y (disable, rise 0 to Z, fall 1 to Z) | 13.5 | 80.5 | 52.6 | 100.1 |

A disable arc is timed while a source holds the output 10% of the supply off its driven rail. Its delay runs to the fall of the driver's current to 20% of its steady value, and its transition is that current's fall from 80% to 20%.

## Leakage

Leakage is the power that every source gives in a steady state, inputs included.

| state | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
| --- | --- | --- |
| !A&!B | 36.7 | 39.7 |
| !A&B | 32.4 | 114.1 |
| A&!B | 43.9 | 126.2 |
| A&B | 59.3 | 222.9 |
| mean | 43.1 | 125.7 |
