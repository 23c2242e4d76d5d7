v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_vote3_test: nesting test cell for the generator} -240 -420 0 0 0.4 0.4 {}
T {Three rut_maj3_1 voters are placed in a row. The output of the first voter (y1)
crosses the second voter to reach the third.} -240 -370 0 0 0.25 0.25 {}
N -200 -40 -100 -40 {lab=A}
N -200 0 -100 0 {lab=B}
N -200 40 -100 40 {lab=C}
N 240 -40 300 -40 {lab=D}
N 240 0 300 0 {lab=E}
N 240 40 300 40 {lab=F}
N 620 40 700 40 {lab=G}
N 900 0 980 0 {lab=Y}
N 100 0 140 0 {lab=y1}
N 140 0 140 -220 {lab=y1}
N 140 -220 400 -220 {lab=y1}
N 400 -220 660 -220 {lab=y1}
N 660 -220 660 -40 {lab=y1}
N 660 -40 700 -40 {lab=y1}
N 500 0 600 0 {lab=y2}
N 600 0 700 0 {lab=y2}
N 0 -100 0 -130 {lab=VDD}
N 400 -100 400 -130 {lab=VDD}
N 800 -100 800 -130 {lab=VDD}
N 0 100 0 130 {lab=VSS}
N 400 100 400 130 {lab=VSS}
N 800 100 800 130 {lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 40 0 0 {name=p3 lab=C}
C {ipin.sym} 240 -40 0 0 {name=p4 lab=D}
C {ipin.sym} 240 0 0 0 {name=p5 lab=E}
C {ipin.sym} 240 40 0 0 {name=p6 lab=F}
C {ipin.sym} 620 40 0 0 {name=p7 lab=G}
C {opin.sym} 980 0 0 0 {name=p8 lab=Y}
C {iopin.sym} -200 -130 0 1 {name=p9 lab=VDD}
C {iopin.sym} -200 130 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 400 -220 0 0 {name=l1 sig_type=std_logic lab=y1}
C {lab_pin.sym} 600 0 0 0 {name=l2 sig_type=std_logic lab=y2}
C {lab_pin.sym} 0 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -130 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {rut_maj3_1.sym} 0 0 0 0 {name=x1}
C {rut_maj3_1.sym} 400 0 0 0 {name=x2}
C {rut_maj3_1.sym} 800 0 0 0 {name=x3}
