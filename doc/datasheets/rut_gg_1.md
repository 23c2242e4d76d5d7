# rut_gg_1

rut_gg_1 is a guard gate, an inverter of A that drives Y only while A and B agree, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing, drive, limit and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_gg_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_gg_1` wrote this page from them.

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
| A | input | 2.21 | 2.11 |
| B | input | 2.01 | 2.00 |
| Y | three-state output, capacitance with the driver off | 2.53 | 2.57 |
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
| typ_1p20V_25C | A to Y (enable, rise Z to 1, fall Z to 0) | 202.8 | 148.8 | 226.2 | 141.0 |
| typ_1p20V_25C | B to Y (enable, rise Z to 1, fall Z to 0) | 212.2 | 154.3 | 226.2 | 141.0 |
| typ_1p20V_25C | A to Y (disable, rise 0 to Z, fall 1 to Z) | 1.2 | 15.0 | 47.0 | 48.3 |
| typ_1p20V_25C | B to Y (disable, rise 0 to Z, fall 1 to Z) | 6.9 | 38.6 | 47.3 | 60.7 |
| slow_1p08V_125C | A to Y (enable, rise Z to 1, fall Z to 0) | 304.1 | 225.4 | 351.5 | 232.9 |
| slow_1p08V_125C | B to Y (enable, rise Z to 1, fall Z to 0) | 314.7 | 231.3 | 351.5 | 232.9 |
| slow_1p08V_125C | A to Y (disable, rise 0 to Z, fall 1 to Z) | 0.8 | 18.8 | 47.5 | 51.9 |
| slow_1p08V_125C | B to Y (disable, rise 0 to Z, fall 1 to Z) | 16.5 | 80.5 | 54.8 | 98.8 |

A disable arc is timed while a source holds the output 10% of the supply off its driven rail. Its delay runs to the fall of the driver's current to 20% of its steady value, and its transition is that current's fall from 80% to 20%.

## Drive

The drive of an output is given by its delay at three loads of the timing tables, with the same 96.6 ps input ramp, and by the slope of delay with load. The slope is a least-squares straight line through the delays at every load of the table at that ramp. It is given in kohm, which is also ps per fF.

| corner | arc | edge | delay at 1.00 fF (ps) | delay at 64.80 fF (ps) | delay at 300.00 fF (ps) | slope (kohm) |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y | rise, Z to 1 | 55.9 | 468.0 | 1974.4 | 6.41 |
| typ_1p20V_25C | A to Y | fall, Z to 0 | 49.2 | 322.1 | 1306.4 | 4.20 |
| typ_1p20V_25C | B to Y | rise, Z to 1 | 66.0 | 477.5 | 1983.9 | 6.41 |
| typ_1p20V_25C | B to Y | fall, Z to 0 | 55.2 | 327.5 | 1311.8 | 4.19 |
| slow_1p08V_125C | A to Y | rise, Z to 1 | 77.8 | 721.7 | 3094.1 | 10.09 |
| slow_1p08V_125C | A to Y | fall, Z to 0 | 67.9 | 513.5 | 2150.2 | 6.96 |
| slow_1p08V_125C | B to Y | rise, Z to 1 | 87.5 | 732.4 | 3104.9 | 10.09 |
| slow_1p08V_125C | B to Y | fall, Z to 0 | 74.0 | 519.3 | 2156.1 | 6.96 |

The disable arcs are left out because their delay does not depend on the load.

## Limits

These are the limits that Liberty gives: the largest load on an output (max_capacitance) and the slowest transition at a pin (max_transition). A pin without a max_transition of its own takes the library's default_max_transition, marked default. The timing tables run to a load of 300.00 fF and an input ramp of 2507.4 ps.

| pin | limit | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- | --- |
| Y | max_capacitance (fF) | 300.00 | 300.00 |
| Y | max_transition (ps) | 2507.4 (default) | 2507.4 (default) |
| A | max_transition (ps) | 2507.4 | 2507.4 |
| B | max_transition (ps) | 2507.4 | 2507.4 |

## Leakage

The cell's leakage is its cell_leakage_power in Liberty. It is the mean over every input state of the power that every source gives at the operating point, the input sources included.

| corner | leakage (pW) |
| --- | --- |
| typ_1p20V_25C | 43.1 |
| slow_1p08V_125C | 125.7 |

Each input state gives the following, in pW.

| state | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- |
| !A&!B | 36.7 | 39.7 |
| !A&B | 32.4 | 114.1 |
| A&!B | 43.9 | 126.2 |
| A&B | 59.3 | 222.9 |
