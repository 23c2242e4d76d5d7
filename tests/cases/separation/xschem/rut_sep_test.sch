v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_sep_test: two drivers of different copies, each on a gate load in the middle of the cell} -200 -420 0 0 0.3 0.3 {}
T {sg13_lv_nmos and sg13_lv_pmos, W 0.42u L 0.13u. n1 and n2 meet in the channel. The cell has no function of its own.} -200 -370 0 0 0.25 0.25 {}
N -20 -200 -60 -200 {lab=a1}
N 20 -200 60 -200 {lab=VDD}
N 20 -230 20 -250 {lab=VDD}
N 20 -170 20 -150 {lab=n1}
N 180 200 140 200 {lab=n1}
N 220 200 260 200 {lab=VSS}
N 220 170 220 150 {lab=VSS}
N 220 230 220 250 {lab=VSS}
N 180 -200 140 -200 {lab=n2}
N 220 -200 260 -200 {lab=VDD}
N 220 -230 220 -250 {lab=VDD}
N 220 -170 220 -150 {lab=VDD}
N 380 200 340 200 {lab=a2}
N 420 200 460 200 {lab=VSS}
N 420 170 420 150 {lab=n2}
N 420 230 420 250 {lab=VSS}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 60 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 200 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -200 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 200 0 0 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} 460 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 250 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=a1}
C {ipin.sym} -300 20 0 0 {name=p2 lab=a2}
C {opin.sym} 700 -20 0 0 {name=p3 lab=n1}
C {opin.sym} 700 20 0 0 {name=p4 lab=n2}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 320 0 1 {name=p6 lab=VSS}
