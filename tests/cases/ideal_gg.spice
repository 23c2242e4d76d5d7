* ideal_gg: a guard gate of controlled conductances for the three-state hand checks
* The pull-up conducts 1 mS while A and B are both below 0.6 V and the
* pull-down 1 mS while both are above it, each fading over 50 mV, so Y is !A
* while A and B agree and floats otherwise. C1 is all that Y carries with the
* driver off, C2 and C3 give the inputs a capacitance, and R1 gives every
* state a leakage.
.subckt ideal_gg A B Y VDD VSS
B1 VDD Y I = (V(VDD) - V(Y)) * 1m / (1 + exp((V(A) - 0.6) / 0.05)) / (1 + exp((V(B) - 0.6) / 0.05))
B2 Y VSS I = (V(Y) - V(VSS)) * 1m / (1 + exp((0.6 - V(A)) / 0.05)) / (1 + exp((0.6 - V(B)) / 0.05))
C1 Y VSS 10f
C2 A VSS 2f
C3 B VSS 2f
R1 VDD VSS 1G
.ends ideal_gg
