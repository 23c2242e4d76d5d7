v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_maj3_1: Y = majority(A, B, C)} -240 -420 0 0 0.4 0.4 {}
N 20 -240 60 -240 {lab=VDD}
N -20 -240 -60 -240 {lab=A}
N 220 -240 260 -240 {lab=VDD}
N 180 -240 140 -240 {lab=B}
N 220 -100 260 -100 {lab=VDD}
N 180 -100 140 -100 {lab=C}
N 420 -240 460 -240 {lab=VDD}
N 380 -240 340 -240 {lab=B}
N 420 -100 460 -100 {lab=VDD}
N 380 -100 340 -100 {lab=A}
N 660 -60 700 -60 {lab=VDD}
N 20 240 60 240 {lab=VSS}
N -20 240 -60 240 {lab=A}
N 220 240 260 240 {lab=VSS}
N 180 240 140 240 {lab=B}
N 220 100 260 100 {lab=VSS}
N 180 100 140 100 {lab=C}
N 420 240 460 240 {lab=VSS}
N 380 240 340 240 {lab=B}
N 420 100 460 100 {lab=VSS}
N 380 100 340 100 {lab=A}
N 660 60 700 60 {lab=VSS}
N -100 -320 20 -320 {lab=VDD}
N 20 -320 220 -320 {lab=VDD}
N 220 -320 420 -320 {lab=VDD}
N 420 -320 660 -320 {lab=VDD}
N 20 -320 20 -270 {lab=VDD}
N 220 -320 220 -270 {lab=VDD}
N 420 -320 420 -270 {lab=VDD}
N 660 -320 660 -90 {lab=VDD}
N -100 320 20 320 {lab=VSS}
N 20 320 220 320 {lab=VSS}
N 220 320 420 320 {lab=VSS}
N 420 320 660 320 {lab=VSS}
N 20 320 20 270 {lab=VSS}
N 220 320 220 270 {lab=VSS}
N 420 320 420 270 {lab=VSS}
N 660 320 660 90 {lab=VSS}
N 20 -210 20 -170 {lab=p1}
N 20 -170 220 -170 {lab=p1}
N 220 -210 220 -170 {lab=p1}
N 220 -170 220 -130 {lab=p1}
N 20 210 20 170 {lab=n1}
N 20 170 220 170 {lab=n1}
N 220 210 220 170 {lab=n1}
N 220 170 220 130 {lab=n1}
N 420 -210 420 -170 {lab=p2}
N 420 -170 420 -130 {lab=p2}
N 420 210 420 170 {lab=n2}
N 420 170 420 130 {lab=n2}
N 220 -70 220 0 {lab=yb}
N 420 -70 420 0 {lab=yb}
N 620 -60 620 0 {lab=yb}
N 660 -30 660 0 {lab=Y}
N 220 70 220 0 {lab=yb}
N 420 70 420 0 {lab=yb}
N 620 60 620 0 {lab=yb}
N 660 30 660 0 {lab=Y}
N 220 0 420 0 {lab=yb}
N 420 0 620 0 {lab=yb}
N 660 0 740 0 {lab=Y}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -240 0 0 0 {name=p2 lab=B}
C {ipin.sym} -240 40 0 0 {name=p3 lab=C}
C {opin.sym} 740 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -100 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 320 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 60 -240 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -240 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -240 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -100 0 0 {name=l11 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -240 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 460 -100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -100 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 240 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 240 0 0 {name=l20 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l24 sig_type=std_logic lab=B}
C {lab_pin.sym} 460 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l28 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -170 0 1 {name=l30 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 170 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 0 0 0 {name=l32 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MN2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN3
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN4
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN5
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MN6
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MP5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MP6
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
