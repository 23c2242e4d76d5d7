v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_gg_1: guard gate, Y = !A while A = B, high impedance otherwise} -240 -360 0 0 0.4 0.4 {}
N 20 -200 60 -200 {lab=VDD}
N -20 -200 -60 -200 {lab=A}
N 20 -80 60 -80 {lab=VDD}
N -20 -80 -60 -80 {lab=B}
N 20 200 60 200 {lab=VSS}
N -20 200 -60 200 {lab=A}
N 20 80 60 80 {lab=VSS}
N -20 80 -60 80 {lab=B}
N -100 -280 20 -280 {lab=VDD}
N 20 -280 20 -230 {lab=VDD}
N -100 280 20 280 {lab=VSS}
N 20 280 20 230 {lab=VSS}
N 20 -170 20 -140 {lab=p1}
N 20 -140 20 -110 {lab=p1}
N 20 170 20 140 {lab=n1}
N 20 140 20 110 {lab=n1}
N 20 -50 20 0 {lab=Y}
N 20 50 20 0 {lab=Y}
N 20 0 200 0 {lab=Y}
C {ipin.sym} -240 -20 0 0 {name=p1 lab=A}
C {ipin.sym} -240 20 0 0 {name=p2 lab=B}
C {opin.sym} 200 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -100 -280 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 280 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -200 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -80 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 200 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 80 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -140 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 140 0 0 {name=l15 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
