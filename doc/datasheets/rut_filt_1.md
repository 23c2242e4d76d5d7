# rut_filt_1

rut_filt_1 is a transient filter, a buffer that drops pulses on A narrower than the widest suppressed pulse of its Filtering table, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing, drive, limit and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_filt_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_filt_1` wrote this page from them, and ran the studies whose figures close the page.

## Function

Y = A

| A | Y |
| --- | --- |
| 0 | 0 |
| 1 | 1 |

## Ports

| port | direction | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
| --- | --- | --- | --- |
| A | input | 5.80 | 5.52 |
| Y | output |  |  |
| VDD | supply |  |  |
| VSS | ground |  |  |

## Area

Each kit netlist gives the same function from the kit's cells, placed side by side in one row.

| layout | sites | width (um) | area (um2) |
| --- | --- | --- | --- |
| rut_filt_1 | 18 | 8.64 | 32.66 |
| Y = maj(A, dlygate4sd3(A), Y), the majority as in rut_maj3_1's first kit netlist, with the delay cell's delay: sg13g2_dlygate4sd3_1, sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 | 22 | 10.56 | 39.92 |

rut_filt_1 takes 82% of the width of the narrowest kit netlist listed.

## Timing

Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%, with a straight input ramp of 96.6 ps (20% to 80%) and a load of 23.40 fF.

| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y | 359.5 | 373.2 | 126.5 | 116.4 |
| slow_1p08V_125C | A to Y | 558.6 | 557.3 | 197.0 | 185.0 |

## Drive

The drive of an output is given by its delay at three loads of the timing tables, with the same 96.6 ps input ramp, and by the slope of delay with load. The slope is a least-squares straight line through the delays at every load of the table at that ramp. It is given in kohm, which is also ps per fF.

| corner | arc | edge | delay at 1.00 fF (ps) | delay at 64.80 fF (ps) | delay at 300.00 fF (ps) | slope (kohm) |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | A to Y | rise | 273.7 | 494.1 | 1218.4 | 3.15 |
| typ_1p20V_25C | A to Y | fall | 273.6 | 480.4 | 1011.9 | 2.42 |
| slow_1p08V_125C | A to Y | rise | 424.0 | 769.5 | 1903.0 | 4.92 |
| slow_1p08V_125C | A to Y | fall | 402.7 | 732.8 | 1621.7 | 4.01 |

## Limits

These are the limits that Liberty gives: the largest load on an output (max_capacitance) and the slowest transition at a pin (max_transition). A pin without a max_transition of its own takes the library's default_max_transition, marked default. The timing tables run to a load of 300.00 fF and an input ramp of 2507.4 ps.

| pin | limit | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- | --- |
| Y | max_capacitance (fF) | 300.00 | 300.00 |
| Y | max_transition (ps) | 2507.4 (default) | 2507.4 (default) |
| A | max_transition (ps) | 2507.4 | 2507.4 |

## Leakage

The cell's leakage is its cell_leakage_power in Liberty. It is the mean over every input state of the power that every source gives at the operating point, the input sources included.

| corner | leakage (pW) |
| --- | --- |
| typ_1p20V_25C | 437.8 |
| slow_1p08V_125C | 1723.6 |

Each input state gives the following, in pW.

| state | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- |
| !A | 395.2 | 1995.5 |
| A | 480.4 | 1451.6 |

## Filtering

The filter bench of sign-off pulses A up from 0 (high) and down from 1 (low), with edges of 96.6 ps between 20% and 80% and a load of 23.40 fF on Y. A pulse is suppressed when Y stays within 10% of its rail, and passed when Y reaches within 10% of the other rail. Widths are taken between the 50% points of the pulse. The figures below come from the same bench, run by `rutile datasheet rut_filt_1` on the netlist of `signoff extract`.

| corner | widest suppressed, high (ps) | widest suppressed, low (ps) | narrowest passed, high (ps) | narrowest passed, low (ps) |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 273.9 | 292.2 | 337.2 | 355.5 |
| slow_1p08V_125C | 407.7 | 407.7 | 528.4 | 518.4 |

Y follows a pulse only when it is wider than the passed width. Between the two widths Y moves part of the way, and a heavier load on Y widens that band.

## Keeper

The keeper check runs at slow_1p08V_125C on the netlist of `signoff extract`, flattened so that inner nodes can be held. The output inverter switches when the guard node g crosses 542 mV.

| case | g (mV) | margin (mV) |
| --- | --- | --- |
| guard gate pulls g low, keeper input held low | 17.8 | 524 below the switching point |
| guard gate pulls g high, keeper input held high | 960.2 | 419 above the switching point |
| guard gate off, keeper holds g high | 1080.0 | 0.05 from VDD |
| guard gate off, keeper holds g low | 0.01 | 0.01 from VSS |
