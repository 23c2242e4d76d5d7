# rut_tmrdff_1

rut_tmrdff_1 is a triple-redundant D flip-flop, three master-slave copies voted by a rut_maj3_1 onto Q, with the row height, site and rails of sg13g2_stdcell. Its capacitance, timing, energy and leakage figures are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_tmrdff_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. Those of sg13g2_dfrbp_1 are read from the kit's Liberty of the same corners, ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib under $PDK_ROOT. `rutile datasheet rut_tmrdff_1` wrote this page from them and from the files named in each section, and runs no simulation itself.

## Function

Q takes the level that D has at the rising edge of CLK, and keeps it until the next rising edge. The cell has no reset.

| CLK | D | Q after |
| --- | --- | --- |
| rising edge | 0 | 0 |
| rising edge | 1 | 1 |
| 0, 1 or falling edge | any | unchanged |

## Ports

| port | direction | function |
| --- | --- | --- |
| CLK | input | clock |
| D | input | data, sampled at the rising edge of CLK |
| Q | output | the vote of the three copies |
| VDD | supply | |
| VSS | ground | |

## Area

The widths are those of lef/rut_tmrdff_1.lef and lef/rut_maj3_1.lef, and of the kit's LEF for the kit cells. Every layout is one row high (3.78 um). Both kit flops also have a reset, which rut_tmrdff_1 lacks, and sg13g2_dfrbp_1 also has Q_N.

| layout | sites | width (um) | area (um2) | rut_tmrdff_1 over it |
| --- | --- | --- | --- | --- |
| rut_tmrdff_1 | 67 | 32.16 | 121.56 | |
| three sg13g2_dfrbpq_1 and one rut_maj3_1, side by side | 89 | 42.72 | 161.48 | 0.75 |
| one sg13g2_dfrbp_1 | 29 | 13.92 | 52.62 | 2.31 |

## Against sg13g2_dfrbp_1

Every figure but the toggle rate is read from Liberty with a straight ramp of 96.6 ps (20% to 80%) on CLK and D and a load of 23.40 fF on Q, linear between the entries of each table. A ratio is rut_tmrdff_1's figure over sg13g2_dfrbp_1's, and it is left out where either figure is zero or below.

| corner | figure | rut_tmrdff_1 | sg13g2_dfrbp_1 | ratio |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | clock to Q rising (ps) | 319.9 | 286.6 | 1.12 |
| typ_1p20V_25C | clock to Q falling (ps) | 325.3 | 261.6 | 1.24 |
| typ_1p20V_25C | setup (ps) | 88.1 | 125.8 | 0.70 |
| typ_1p20V_25C | hold (ps) | -15.2 | -40.8 |  |
| typ_1p20V_25C | toggle rate (MHz) | 1930 | 2212 | 0.87 |
| typ_1p20V_25C | CLK capacitance (fF) | 17.19 | 2.80 | 6.15 |
| typ_1p20V_25C | D capacitance (fF) | 13.38 | 1.55 | 8.63 |
| typ_1p20V_25C | energy a clock cycle (fJ) | 76.49 at D = 1 | 31.05 at D = 1 | 2.46 |
| typ_1p20V_25C | leakage (pW) | 1416.8 | 567.0 | 2.50 |
| slow_1p08V_125C | clock to Q rising (ps) | 492.4 | 429.1 | 1.15 |
| slow_1p08V_125C | clock to Q falling (ps) | 506.9 | 398.3 | 1.27 |
| slow_1p08V_125C | setup (ps) | 147.8 | 205.2 | 0.72 |
| slow_1p08V_125C | hold (ps) | -18.0 | -55.3 |  |
| slow_1p08V_125C | toggle rate (MHz) | 1149 | 1363 | 0.84 |
| slow_1p08V_125C | CLK capacitance (fF) | 16.76 | 2.61 | 6.41 |
| slow_1p08V_125C | D capacitance (fF) | 13.16 | 1.46 | 9.00 |
| slow_1p08V_125C | energy a clock cycle (fJ) | 61.87 at D = 1 | 25.94 at D = 1 | 2.39 |
| slow_1p08V_125C | leakage (pW) | 7468.4 | 2633.7 | 2.84 |

Clock to Q runs from CLK at 50% to Q at 50%. Setup and hold are each the larger of D rising and D falling.

The energy of a clock cycle is the internal energy of CLK in Liberty, rise plus fall, in the states in which D equals Q and no reset acts, so Q stays put. Of the two such states, D and Q at 0 and at 1, the page gives the larger and names it. The ratio compares the two figures given. For rut_tmrdff_1, `rutile char` takes this energy from VDD over CLK's rise and fall, less the static draw.

Leakage is cell_leakage_power, the mean over each flop's leakage states. Those of sg13g2_dfrbp_1 include the states with RESET_B low.

The toggle rate is the highest clock rate at which Q, fed back to D through an extracted sg13g2_inv_1, swings to within 10% of each rail on each of 8 cycles, with 96.6 ps clock ramps and 23.4 fF on Q. It is the rate of the shortest period that passed, and the ratio is that of the bench. The rates are read from doc/datasheets/rut_tmrdff_1.toggle.toml, which `rutile datasheet --toggle rut_tmrdff_1` wrote from the toggle bench of `rutile toggle`, run on build/extracted/rut_tmrdff_1.spice (sha256 420d9b1c6f78) and the extracted sg13g2_dfrbp_1 side by side (21 runs and 111 CPU-s at typ_1p20V_25C, 21 runs and 134 CPU-s at slow_1p08V_125C).

## Critical charge

A particle strike is taken as a double-exponential current, with time constants of 5 ps and 50 ps, from a storage node to the rail that the node does not hold. Every copy starts from the same state with CLK and D held, and only the struck copy can flip. The critical charge is the smallest charge that flipped the node in a bisection of 12 runs from 0 to 100 fC, 0.10 fC above the largest that it held. m1 and m2 are the two nodes of a copy's master latch, and s1 and s2 those of its slave latch. A copy that flips is outvoted at Q, and the next rising edge of CLK writes it again.

The figures come from doc/datasheets/rut_tmrdff_1.qcrit.toml, which `tools/qcrit_node.py --table doc/datasheets/rut_tmrdff_1.qcrit.toml --copy x1 --copy x2 --copy x3` wrote from runs at typ_1p20V_25C on the netlist build/extracted/rut_tmrdff_1.spice (sha256 420d9b1c6f78), 887 CPU-s of ngspice in all.

| copy | node | holding 0 (fC) | holding 1 (fC) |
| --- | --- | --- | --- |
| x1 | m1 | 13.67 | 12.60 |
| x1 | m2 | 26.56 | 26.95 |
| x1 | s1 | 13.67 | 12.70 |
| x1 | s2 | 24.71 | 25.20 |
| x2 | m1 | 13.67 | 12.70 |
| x2 | m2 | 26.56 | 27.05 |
| x2 | s1 | 13.67 | 12.70 |
| x2 | s2 | 24.71 | 25.20 |
| x3 | m1 | 13.67 | 12.60 |
| x3 | m2 | 26.56 | 26.95 |
| x3 | s1 | 13.67 | 12.70 |
| x3 | s2 | 25.00 | 25.39 |

The least is 12.60 fC, at m1 of x1 holding 1 and m1 of x3 holding 1.

## Power grid

rut_tmrdff_1 keeps its Metal2 0.355 um from its top and bottom edges, which is the reach of a rail via stack's Metal2 pad into the row (0.145 um) plus the Metal2 space Mn.b (0.21 um) and nothing more. It therefore assumes the following of the block's power grid:

- a Metal2 pad of a rail via stack reaches at most 0.145 um into the row,
- that pad is under 0.39 um tall, so the wider space of Mn.e never applies to it,
- the rails carry no Metal2 strap.

The ihp-sg13g2 platform of the OpenROAD flow meets all three, and `rutile stack` checks the cell against that platform's own stack (see the power grid stack guide, section Grid assumption). The reach is m2_grid_pad of the rutile row table, and 0.21 um and 0.39 um are Mn.b and the width above which Mn.e applies in the kit's rule table.
