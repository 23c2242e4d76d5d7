v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_tmrdff_1: triple-redundant D flip-flop, Q is the vote of three copies} -240 -520 0 0 0.4 0.4 {}
T {Each copy x1, x2 and x3 captures D on the rising edge of CLK, and the voter x4 passes the value that at least two copies hold.
The voter takes z3 on A and z1 on C, because its A pad lies nearest copy 3 in the layout and the three outputs then reach it without crossing.} -240 -470 0 0 0.25 0.25 {}
N -100 -340 -140 -340 {lab=CLK}
N -100 -300 -140 -300 {lab=D}
N 100 -300 140 -300 {lab=z1}
N 0 -400 0 -420 {lab=VDD}
N 0 -200 0 -180 {lab=VSS}
N -100 -40 -140 -40 {lab=CLK}
N -100 0 -140 0 {lab=D}
N 100 0 140 0 {lab=z2}
N 0 -100 0 -120 {lab=VDD}
N 0 100 0 120 {lab=VSS}
N -100 260 -140 260 {lab=CLK}
N -100 300 -140 300 {lab=D}
N 100 300 140 300 {lab=z3}
N 0 200 0 180 {lab=VDD}
N 0 400 0 420 {lab=VSS}
N 300 -40 260 -40 {lab=z3}
N 300 0 260 0 {lab=z2}
N 300 40 260 40 {lab=z1}
N 500 0 600 0 {lab=Q}
N 400 -100 400 -120 {lab=VDD}
N 400 100 400 120 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -360 0 0 0 {name=p2 lab=D}
C {opin.sym} 600 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -360 -420 0 1 {name=p4 lab=VDD}
C {iopin.sym} -360 420 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -140 -340 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -140 -300 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 140 -300 0 1 {name=l3 sig_type=std_logic lab=z1}
C {lab_pin.sym} 0 -420 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -180 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -40 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -140 0 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 140 0 0 1 {name=l8 sig_type=std_logic lab=z2}
C {lab_pin.sym} 0 -120 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 260 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -140 300 0 0 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 140 300 0 1 {name=l13 sig_type=std_logic lab=z3}
C {lab_pin.sym} 0 180 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l16 sig_type=std_logic lab=z3}
C {lab_pin.sym} 260 0 0 0 {name=l17 sig_type=std_logic lab=z2}
C {lab_pin.sym} 260 40 0 0 {name=l18 sig_type=std_logic lab=z1}
C {lab_pin.sym} 400 -120 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {rut_tmrdff_copy.sym} 0 -300 0 0 {name=x1}
C {rut_tmrdff_copy.sym} 0 0 0 0 {name=x2}
C {rut_tmrdff_copy.sym} 0 300 0 0 {name=x3}
C {rut_maj3_1.sym} 400 0 0 0 {name=x4}
