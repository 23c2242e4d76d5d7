v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_tmrdff_copy: one copy of rut_tmrdff_1, a static master-slave D flip-flop, Z = D after the rising edge of CLK} -240 -500 0 0 0.4 0.4 {}
T {The master (m1, m2) is transparent while CLK is low and holds while CLK is high. The slave (s1, s2) does the reverse.
Both feedback inverters are clocked, so a write never fights the latch. Z drives one input of the voter in rut_tmrdff_1.} -240 -450 0 0 0.25 0.25 {}
T {Device sizes
Every device has L 0.13u.
MN1 and MN12 are sg13_lv_nmos W 0.96u and MP1 and MP12 sg13_lv_pmos W 1.24u. The clock input inverter and the output inverter have their gate contacts between the bands, so they fill their bands.
MN2, MN7, MN8 and MN11 are sg13_lv_nmos W 0.48u and MP2, MP7, MP8 and MP11 sg13_lv_pmos W 0.98u, the widest that the layout's rows of gate contacts leave. With the two inverters above they carry the clock edge through cp and the slave to Z, and set the clock-to-Q delay.
MN5 and MN9 are sg13_lv_nmos W 0.48u and MP5 and MP9 sg13_lv_pmos W 0.98u, the width of the inverter whose supply column they share, because the layout steps an active within a shared column only beside a split-gate device.
MN3, MN4, MN6 and MN10 are sg13_lv_nmos W 0.42u. MP3 is sg13_lv_pmos W 0.64u and MP4 W 0.42u. The master transmission gate is off in hold and does not set the critical charge.
MP6 and MP10 are sg13_lv_pmos W 0.8u. m1 and s1 are held high only through the MP5/MP6 and MP9/MP10 stacks, and with all four at 0.42u they flipped at 7.7 fC (m1) and 7.3 fC (s1).

Critical charge
The lowest critical charge is 12.8 fC, set by m1 holding 1. The target is 10 fC, the critical charge given for the weakest node of sg13g2_dfrbp_1, which was not simulated here.
It was found by tools/qcrit_node.py on the schematic netlist at typ (tt, 1.2 V, 25 C) with a double-exponential pulse of 5 ps and 50 ps time constants, with the sizes above.
node    holding 0    holding 1
m1      13.9 fC      12.8 fC
m2      27.9 fC      28.7 fC
s1      14.0 fC      13.0 fC
s2      27.3 fC      28.0 fC
The netlist that signoff extract writes from the copy's own layout gives 12.6 fC for m1 holding 1, the lowest of its eight cases. The slow corner has not been run.} -240 420 0 0 0.25 0.25 {}
T {clock inverters} -40 -380 0 0 0.3 0.3 {}
T {input} 360 -380 0 0 0.3 0.3 {}
T {master} 560 -380 0 0 0.3 0.3 {}
T {slave} 1160 -380 0 0 0.3 0.3 {}
T {output} 1760 -380 0 0 0.3 0.3 {}
N -20 -200 -60 -200 {lab=CLK}
N 20 -200 60 -200 {lab=VDD}
N 20 -230 20 -250 {lab=VDD}
N 20 -170 20 -150 {lab=cn}
N -20 200 -60 200 {lab=CLK}
N 20 200 60 200 {lab=VSS}
N 20 170 20 150 {lab=cn}
N 20 230 20 250 {lab=VSS}
N 180 -200 140 -200 {lab=cn}
N 220 -200 260 -200 {lab=VDD}
N 220 -230 220 -250 {lab=VDD}
N 220 -170 220 -150 {lab=cp}
N 180 200 140 200 {lab=cn}
N 220 200 260 200 {lab=VSS}
N 220 170 220 150 {lab=cp}
N 220 230 220 250 {lab=VSS}
N 380 -200 340 -200 {lab=D}
N 420 -200 460 -200 {lab=VDD}
N 420 -230 420 -250 {lab=VDD}
N 420 -170 420 -150 {lab=db}
N 380 200 340 200 {lab=D}
N 420 200 460 200 {lab=VSS}
N 420 170 420 150 {lab=db}
N 420 230 420 250 {lab=VSS}
N 580 -200 540 -200 {lab=cp}
N 620 -200 660 -200 {lab=VDD}
N 620 -230 620 -250 {lab=db}
N 620 -170 620 -150 {lab=m1}
N 580 200 540 200 {lab=cn}
N 620 200 660 200 {lab=VSS}
N 620 170 620 150 {lab=m1}
N 620 230 620 250 {lab=db}
N 780 -260 740 -260 {lab=m2}
N 820 -260 860 -260 {lab=VDD}
N 820 -290 820 -310 {lab=VDD}
N 820 -230 820 -200 {lab=xp}
N 820 -200 820 -170 {lab=xp}
N 780 -140 740 -140 {lab=cn}
N 820 -140 860 -140 {lab=VDD}
N 820 -110 820 -90 {lab=m1}
N 780 140 740 140 {lab=cp}
N 820 140 860 140 {lab=VSS}
N 820 110 820 90 {lab=m1}
N 820 170 820 200 {lab=xn}
N 820 200 820 230 {lab=xn}
N 780 260 740 260 {lab=m2}
N 820 260 860 260 {lab=VSS}
N 820 290 820 310 {lab=VSS}
N 980 -200 940 -200 {lab=m1}
N 1020 -200 1060 -200 {lab=VDD}
N 1020 -230 1020 -250 {lab=VDD}
N 1020 -170 1020 -150 {lab=m2}
N 980 200 940 200 {lab=m1}
N 1020 200 1060 200 {lab=VSS}
N 1020 170 1020 150 {lab=m2}
N 1020 230 1020 250 {lab=VSS}
N 1180 -200 1140 -200 {lab=cn}
N 1220 -200 1260 -200 {lab=VDD}
N 1220 -230 1220 -250 {lab=m2}
N 1220 -170 1220 -150 {lab=s1}
N 1180 200 1140 200 {lab=cp}
N 1220 200 1260 200 {lab=VSS}
N 1220 170 1220 150 {lab=s1}
N 1220 230 1220 250 {lab=m2}
N 1380 -260 1340 -260 {lab=s2}
N 1420 -260 1460 -260 {lab=VDD}
N 1420 -290 1420 -310 {lab=VDD}
N 1420 -230 1420 -200 {lab=yp}
N 1420 -200 1420 -170 {lab=yp}
N 1380 -140 1340 -140 {lab=cp}
N 1420 -140 1460 -140 {lab=VDD}
N 1420 -110 1420 -90 {lab=s1}
N 1380 140 1340 140 {lab=cn}
N 1420 140 1460 140 {lab=VSS}
N 1420 110 1420 90 {lab=s1}
N 1420 170 1420 200 {lab=yn}
N 1420 200 1420 230 {lab=yn}
N 1380 260 1340 260 {lab=s2}
N 1420 260 1460 260 {lab=VSS}
N 1420 290 1420 310 {lab=VSS}
N 1580 -200 1540 -200 {lab=s1}
N 1620 -200 1660 -200 {lab=VDD}
N 1620 -230 1620 -250 {lab=VDD}
N 1620 -170 1620 -150 {lab=s2}
N 1580 200 1540 200 {lab=s1}
N 1620 200 1660 200 {lab=VSS}
N 1620 170 1620 150 {lab=s2}
N 1620 230 1620 250 {lab=VSS}
N 1780 -200 1740 -200 {lab=s2}
N 1820 -200 1860 -200 {lab=VDD}
N 1820 -230 1820 -250 {lab=VDD}
N 1820 -170 1820 -150 {lab=Z}
N 1780 200 1740 200 {lab=s2}
N 1820 200 1860 200 {lab=VSS}
N 1820 170 1820 150 {lab=Z}
N 1820 230 1820 250 {lab=VSS}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -240 0 0 0 {name=p2 lab=D}
C {opin.sym} 2000 0 0 0 {name=p3 lab=Z}
C {iopin.sym} -240 -320 0 1 {name=p4 lab=VDD}
C {iopin.sym} -240 320 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=cn}
C {lab_pin.sym} -60 200 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -200 0 0 {name=l9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 260 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l12 sig_type=std_logic lab=cp}
C {lab_pin.sym} 140 200 0 0 {name=l13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 260 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 250 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -200 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -250 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 0 {name=l20 sig_type=std_logic lab=db}
C {lab_pin.sym} 340 200 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l23 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 250 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -200 0 0 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 660 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -250 0 0 {name=l27 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 -150 0 0 {name=l28 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 200 0 0 {name=l29 sig_type=std_logic lab=cn}
C {lab_pin.sym} 660 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l31 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=db}
C {lab_pin.sym} 740 -260 0 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 860 -260 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -310 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l36 sig_type=std_logic lab=xp}
C {lab_pin.sym} 740 -140 0 0 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 860 -140 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -90 0 0 {name=l39 sig_type=std_logic lab=m1}
C {lab_pin.sym} 740 140 0 0 {name=l40 sig_type=std_logic lab=cp}
C {lab_pin.sym} 860 140 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 200 0 0 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=m2}
C {lab_pin.sym} 860 260 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 310 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -200 0 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -250 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -150 0 0 {name=l50 sig_type=std_logic lab=m2}
C {lab_pin.sym} 940 200 0 0 {name=l51 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 150 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020 250 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -200 0 0 {name=l55 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1260 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -250 0 0 {name=l57 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 -150 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1140 200 0 0 {name=l59 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1260 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l61 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 250 0 0 {name=l62 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1340 -260 0 0 {name=l63 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1460 -260 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -310 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l66 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1340 -140 0 0 {name=l67 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1460 -140 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -90 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 140 0 0 {name=l70 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1460 140 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 90 0 0 {name=l72 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 200 0 0 {name=l73 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1340 260 0 0 {name=l74 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1460 260 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 310 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -200 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1660 -200 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -250 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -150 0 0 {name=l80 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1540 200 0 0 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1660 200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 150 0 0 {name=l83 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 250 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -200 0 0 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1860 -200 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -250 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -150 0 0 {name=l88 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1740 200 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1860 200 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=l91 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1820 250 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MP5
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=MP6
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=MN6
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MN5
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP7
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN7
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP8
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN8
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=MP9
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -140 0 0 {name=MP10
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=MN10
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MN9
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP11
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN11
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP12
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN12
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
