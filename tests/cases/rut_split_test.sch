v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_split_test: two transmission gates in series with opposite enables, the layout test of split-gate columns} -200 -420 0 0 0.3 0.3 {}
T {sg13_lv_nmos and sg13_lv_pmos, W 0.42u L 0.13u. The cell has no function of its own.} -200 -370 0 0 0.25 0.25 {}
N -20 200 -60 200 {lab=en}
N 20 200 60 200 {lab=VSS}
N 20 170 20 150 {lab=b}
N 20 230 20 250 {lab=a}
N -20 -200 -60 -200 {lab=enb}
N 20 -200 60 -200 {lab=VDD}
N 20 -230 20 -250 {lab=a}
N 20 -170 20 -150 {lab=b}
N 180 200 140 200 {lab=enb}
N 220 200 260 200 {lab=VSS}
N 220 170 220 150 {lab=c}
N 220 230 220 250 {lab=b}
N 180 -200 140 -200 {lab=en}
N 220 -200 260 -200 {lab=VDD}
N 220 -230 220 -250 {lab=b}
N 220 -170 220 -150 {lab=c}
C {lab_pin.sym} -60 200 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 250 0 0 {name=l4 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -200 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 200 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 260 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l11 sig_type=std_logic lab=c}
C {lab_pin.sym} 220 250 0 0 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 0 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -150 0 0 {name=l16 sig_type=std_logic lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -300 0 0 0 {name=p2 lab=en}
C {ipin.sym} -300 40 0 0 {name=p3 lab=enb}
C {opin.sym} 500 0 0 0 {name=p4 lab=c}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 320 0 1 {name=p6 lab=VSS}
