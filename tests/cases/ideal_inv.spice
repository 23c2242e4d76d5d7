* ideal_inv: an inverter of controlled conductances for the energy and capacitance hand checks
* The pull-up conducts 1 mS below 0.3 V on A and the pull-down 1 mS above
* 0.9 V, each fading out over 20 mV, so that the two are never on together
* and the supply current stays smooth. C1 is the only capacitance that the
* supply charges besides the load, C2 is all that A sees, and R1 gives the
* leakage that the characteriser requires of every state.
.subckt ideal_inv A Y VDD VSS
B1 VDD Y I = (V(VDD) - V(Y)) * 1m / (1 + exp((V(A) - 0.3) / 0.02))
B2 Y VSS I = (V(Y) - V(VSS)) * 1m / (1 + exp((0.9 - V(A)) / 0.02))
C1 Y VSS 10f
C2 A VSS 3f
R1 VDD VSS 1G
.ends ideal_inv
