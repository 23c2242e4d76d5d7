# Verilog models

`rutile verilog` writes one model for each cell of the committed typ Liberty, lib/rutile_typ_1p20V_25C.lib, to build/verilog/CELL.v, and `make views` copies the models to verilog/. Each model is a `celldefine` module with a timescale of 1ns/1ps. Its specify block carries the typ figures at 96.6 ps and 23.4 fF times the drive, read from the Liberty tables linearly between their points, the same point as the datasheet's timing table. Sign-off's liberty check compares every specify delay and limit with its tables' range, and its logic check compares the model's outputs with a simulation of the extracted netlist.

## Combinational cells

An output is its Liberty function through a `buf`, or through a `bufif0` for a three-state output. Each arc's delays are cell_rise and cell_fall at index (1, 1). A three-state output gets the six delays 01, 10, 0z, z1, 1z and z0 from its plain, disable and enable arcs.

## Flip-flops

The model of rut_tmrdff_1 keeps the state of each copy in a register of its own, named as the copy's instance in the netlist, and Q is their majority.

| signal | kind | holds |
| --- | --- | --- |
| x1, x2, x3 | reg | the state of one copy, written with D on every rising CLK edge |
| IQ | wire | the majority of x1, x2 and x3, which Q follows |
| notifier | reg | toggled by a timing check that fails, which makes all three copies unknown |

The specify block is read from the cell's Liberty group as follows.

| specify entry | Liberty source |
| --- | --- |
| `(posedge CLK => (Q +: D))` | Q's rising_edge arc from CLK, cell_rise and cell_fall at index (1, 1) |
| `$setuphold` setup limit | D's setup_rising tables, interpolated at 96.6 ps of data slew and 96.6 ps of clock slew, the larger of rise_constraint (D rising) and fall_constraint (D falling) |
| `$setuphold` hold limit | D's hold_rising tables, taken the same way |
| `$width(posedge CLK)` | CLK's min_pulse_width, rise_constraint (the high pulse) |
| `$width(negedge CLK)` | CLK's min_pulse_width, fall_constraint (the low pulse) |

A hold limit can be negative. `$hold` takes no negative limit, so the model uses `$setuphold` with delayed copies of CLK and D (CLK_delayed, D_delayed), and the registers sample those copies. A simulator that runs timing checks delays the copies so that a negative limit holds. Icarus Verilog runs no timing checks and makes the delayed signals plain copies of CLK and D. The writer stops when setup plus hold is zero or less, because no window would be left in which D must be steady. It also stops for a flip-flop with a clear or preset, a clock or data pin that is not an input, or an output that reads anything but IQ or IQN.

## Upsets in a testbench

You can upset a copy by writing its register through the hierarchy, for example `dut.x2 = ~dut.x2;` for an instance `dut`. One upset copy leaves Q as it was, two change it, and the next rising edge of CLK writes D into all three copies again.

## Tests

tests/test_verilog.py runs every model in Icarus Verilog. The combinational models go through every input vector against cells.toml. The flip-flop model is written from a test Liberty with invented figures, tests/cases/verilog/rutile_flop_1p20V_25C.lib, and clocks 64 random D bits (seed 20240611) with D inverted 1 ns after each edge, so Q must keep the bit of the last edge. It then inverts each copy and each pair of copies and reads Q. Further tests check the specify entries against the test Liberty's tables, the larger edge in both orders, a window just short of closing and one that is closed, and the faults that stop the writer.
