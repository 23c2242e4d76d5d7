# Flip-flop timing benches

The clock-to-Q, setup and toggle rows of the specification compare a rutile flip-flop with the kit's sg13g2_dfrbp_1. Sign-off runs the three benches of benches/flop.py at typ and slow on the netlist that it extracts from the flop's layout. Each bench also extracts sg13g2_dfrbp_1 and sg13g2_inv_1 from the kit's layout, with `signoff extract` into its own run folder, so both flops are simulated in the same sign-off run and under the same header.

Every deck holds both flops. Each has its own supply, clock, data source and 23.4 fF on Q, so a search can try a different point on each flop in the same run. The clock and data ramps are straight, 96.6 ps between 20% and 80% of VDD (161 ps in all). RESET_B of the kit flop is tied to its supply and Q_N is left open.

## Stored states

Two state runs, one for each written value, start from the operating point with CLK and D low (or high), write Q with one clock edge, lower CLK and then flip D. The bench keeps the voltage of every net inside each flop at two instants, before and after the D flip, as `.ic` lines. That gives four states (Q, D) = (0, 0), (0, 1), (1, 1) and (1, 0), all with CLK low. Every later deck starts from one of them, so no deck spends time writing the flop. A state is refused when Q is more than 10% of VDD off its level or a net still moves faster than 1 V/ns. Floating nets inside the transistor stacks relax under leakage at up to about 0.3 V/ns, and are stored as they are.

Edge decks last at most 3 ns and every deck caps the step at 5 ps.

## Figures

| bench | figure | how |
| --- | --- | --- |
| clk2q | the later of Q rising and Q falling, CLK at 50% to Q at 50% | one run an edge, from (0, 1) and (1, 0), D steady |
| setup | the larger of D rising and D falling | a search for the setup time at which clock-to-Q has grown by 10% over the clk2q figure of the same edge, with Q at the right level at the end of the run |
| toggle | the highest clock rate at which Q, fed back to D through sg13g2_inv_1, swings to within 10% of each rail on each of eight cycles | a search over the clock period from (0, 1) |

Each bench prints its rutile flop's figure over the kit flop's as CELL_ratio, which is the figure of the specification row, and the figures of both flops, the run count, the CPU seconds of ngspice and the longest simulated time.

### Setup search

The search starts at the time that D takes to settle the master latch, which the state run measures for each flop and edge (D at 50% to the last crossing of VDD/2 inside the flop). It steps away from that point by a quarter of it (20 ps at least), doubling the step, until one point passes and one fails. It then takes the secant of the logarithm of the push-out through the two points nearest 10%, leaning 0.5 ps to the passing side, and stops when the bracket is 1 ps wide or after six runs. The figure is the passing end of the bracket, which is the pessimistic one. The bench prints the failing end too.

A guess about four times the setup time spends most of the six runs on steps and leaves the bracket open. That case is a listed miss in tests/test_flop_timing.py. On rut_tmrdff_1 at typ before the faster copy, the guess for D falling was 150 ps against a setup point of 45 ps, and the search still closed to a 7 ps bracket in six runs.

### Toggle search

The search starts at the clock period given by clock-to-Q plus setup, which the bench measures first in the same way as the clk2q and setup benches. A failing period is multiplied by 1.25 until one passes, a passing one divided by 1.25 until one fails, and then the bracket is halved. It takes five runs. The figure is the rate of the shortest period that passed, never a point between.

A toggle deck runs eight periods and one ramp, so it lasts longer than 3 ns whenever the period is above 337 ps. At slow that is 6 to 9.4 ns. The eight checked cycles come first, so the 3 ns cap of the edge decks is not applied to this bench.

## Running a bench by hand

```
signoff sim signoff/rutile.toml toggle --corner typ_1p20V_25C
.venv/bin/rutile toggle rut_tmrdff_1 --corner typ,slow
.venv/bin/python tools/flop_table.py --corner typ,slow
```

`signoff sim` prints what a bench prints and leaves each run's deck and log under build/signoff/rutile.sim.BENCH/. `rutile toggle` extracts the flop and the kit cells into build/extracted/, runs the toggle bench at each corner and writes build/toggle/CELL.md with both rates and the ratio. tools/flop_table.py runs clock-to-Q, setup, hold and the CLK and D load of one netlist (by default the flop's own extraction) and prints the row of the table of tries in doc/templates.md. Hold is found like setup, with D leaving its level after the clock edge, from a guess of 0 ps.

Pin load is the charge drawn from the pin's source over its swing, divided by VDD. CLK pulses while D stays low, then D pulses while CLK stays low, so Q never moves. Each edge's charge is taken over its ramp and the 400 ps after it.

## Checks of the benches

tests/test_flop_timing.py holds the benches to second simulations on the kit flop's own netlist, which keeps the runs short:

| check | test |
| --- | --- |
| clock-to-Q from a stored state against a deck that writes the state with a first clock edge, within 1 ps | test_stored_state_gives_the_clock_to_q_of_a_written_state |
| the setup search against a bisection of 12 runs between 0 and 400 ps, within 2 ps | test_setup_search_agrees_with_a_bisection_of_12_runs |
| the toggle result against five fixed periods from 400 to 500 ps | test_toggle_result_against_five_fixed_periods |
| the failing end of the toggle bracket fails the eight-cycle check | test_period_just_past_the_toggle_limit_fails_the_eight_cycle_check |
| CLK and D load against the kit's own Liberty, within a factor of 1.5 | test_pin_capacitance_of_the_kit_flop_is_near_its_liberty |

The same file tests the later-of and larger-of picks in both orders, a missing netlist, a missing subcircuit, a measure that ngspice reports as failed, a waveform cut short, a deck that would pass 3 ns, a garbled rawfile and a swing short of the rail in the first and the last checked cycle. Each of them stops the bench with an error and never gives a figure.
