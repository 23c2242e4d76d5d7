* rc_line: a 3 kohm series resistor for the delay and slew hand checks
* The load of the characterisation bench is the line's only capacitance, so
* delay and slew follow from R times the load. The 1 Gohm across the supply
* gives a leakage of vdd squared over 1 Gohm in every state.
.subckt rc_line A Y VDD VSS
R1 A Y 3k
R2 VDD VSS 1G
.ends rc_line
