# rut_filt_1

rut_filt_1 is a transient filter, a buffer that drops pulses on A shorter than its delay, with the row height, site and rails of sg13g2_stdcell. The capacitance, timing and leakage figures on this page are read from lib/rutile_typ_1p20V_25C.lib and lib/rutile_slow_1p08V_125C.lib, which `rutile char rut_filt_1 --corner typ,slow` wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. `rutile datasheet rut_filt_1` wrote this page from them, and ran the studies whose figures close the page.

## Function

Y = A

| A | Y |
| --- | --- |
| 0 | 0 |
| 1 | 1 |

## Ports

| port | direction | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
| --- | --- | --- | --- |
| A | input | 5.81 | 5.53 |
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
| typ_1p20V_25C | A to Y | 357.4 | 370.1 | 125.1 | 115.0 |
| slow_1p08V_125C | A to Y | 555.2 | 552.3 | 194.8 | 182.8 |

## Leakage

Leakage is the power that every source gives in a steady state, inputs included.

| state | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
| --- | --- | --- |
| !A | 395.2 | 1995.5 |
| A | 480.4 | 1451.6 |
| mean | 437.8 | 1723.6 |

## Filtering

The filter bench of sign-off pulses A up from 0 (high) and down from 1 (low), with edges of 96.6 ps between 20% and 80% and a load of 23.40 fF on Y. A pulse is suppressed when Y stays within 10% of its rail, and passed when Y reaches within 10% of the other rail. Widths are taken between the 50% points of the pulse. The figures below come from the same bench, run by `rutile datasheet rut_filt_1` on the netlist of `signoff extract`.

| corner | widest suppressed, high (ps) | widest suppressed, low (ps) | narrowest passed, high (ps) | narrowest passed, low (ps) |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 273.6 | 290.3 | 334.8 | 352.5 |
| slow_1p08V_125C | 407.6 | 406.1 | 524.0 | 514.1 |

Y follows a pulse only when it is wider than the passed width. Between the two widths Y moves part of the way, and a heavier load on Y widens that band.

## Keeper

The keeper check runs at slow_1p08V_125C on the netlist of `signoff extract`, flattened so that inner nodes can be held. The output inverter switches when the guard node g crosses 542 mV.

| case | g (mV) | margin (mV) |
| --- | --- | --- |
| guard gate pulls g low, keeper input held low | 17.8 | 524 below the switching point |
| guard gate pulls g high, keeper input held high | 960.2 | 419 above the switching point |
| guard gate off, keeper holds g high | 1080.0 | 0.05 from VDD |
| guard gate off, keeper holds g low | 0.01 | 0.01 from VSS |
