v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rut_filt_1: transient filter, Y follows A but drops pulses on A shorter than the chain's delay} -240 -420 0 0 0.4 0.4 {}
T {Device sizes
The chain inverters MN1/MP1 (0.3u/0.75u) and MN2/MP2 (0.45u/0.45u) have l = 0.3u. Their long channels set the filter delay.
A pulse on A that is narrower than the chain delay has ended before ad follows it. The two guard-gate inputs then never agree on the new level, and g holds.
The first stage is skewed by its strong PMOS and the second stage is balanced, which evens out the filtering of high and low pulses.
The guard gate MN3, MN4 (0.72u) and MP3, MP4 (1u) drives g to !A while A and ad agree and leaves g floating otherwise.
The keeper MN5/MP5 (0.3u, l = 1u) is weak, so the guard gate overdrives it whenever g has to change.
The keeper takes its input gk from a small inverter MN7/MP7 (0.3u) instead of from Y. The load on Y therefore does not move the filter threshold.
The output inverter MN6/MP6 (0.72u/1u) is sized as the output stage of rut_maj3_1.} -240 400 0 0 0.25 0.25 {}
N -100 -320 20 -320 {lab=VDD}
N -100 320 20 320 {lab=VSS}
N 20 -320 220 -320 {lab=VDD}
N 20 320 220 320 {lab=VSS}
N 220 -320 420 -320 {lab=VDD}
N 220 320 420 320 {lab=VSS}
N 420 -320 620 -320 {lab=VDD}
N 420 320 620 320 {lab=VSS}
N 620 -320 820 -320 {lab=VDD}
N 620 320 820 320 {lab=VSS}
N 820 -320 1020 -320 {lab=VDD}
N 820 320 1020 320 {lab=VSS}
N 20 -130 20 -320 {lab=VDD}
N 20 130 20 320 {lab=VSS}
N 20 -70 20 0 {lab=d1}
N 20 70 20 0 {lab=d1}
N 20 -100 60 -100 {lab=VDD}
N 20 100 60 100 {lab=VSS}
N -20 -100 -40 -100 {lab=A}
N -40 -100 -40 0 {lab=A}
N -40 0 -40 100 {lab=A}
N -40 100 -20 100 {lab=A}
N -120 0 -40 0 {lab=A}
N 20 0 160 0 {lab=d1}
N 220 -130 220 -320 {lab=VDD}
N 220 130 220 320 {lab=VSS}
N 220 -70 220 0 {lab=ad}
N 220 70 220 0 {lab=ad}
N 220 -100 260 -100 {lab=VDD}
N 220 100 260 100 {lab=VSS}
N 180 -100 160 -100 {lab=d1}
N 160 -100 160 0 {lab=d1}
N 160 0 160 100 {lab=d1}
N 160 100 180 100 {lab=d1}
N 220 0 360 0 {lab=ad}
N 420 -270 420 -320 {lab=VDD}
N 420 -210 420 -170 {lab=pg}
N 420 -170 420 -130 {lab=pg}
N 420 -70 420 0 {lab=g}
N 420 70 420 0 {lab=g}
N 420 130 420 170 {lab=ng}
N 420 170 420 210 {lab=ng}
N 420 270 420 320 {lab=VSS}
N 420 -240 460 -240 {lab=VDD}
N 420 -100 460 -100 {lab=VDD}
N 420 100 460 100 {lab=VSS}
N 420 240 460 240 {lab=VSS}
N 380 -240 340 -240 {lab=A}
N 380 240 340 240 {lab=A}
N 380 -100 360 -100 {lab=ad}
N 360 -100 360 0 {lab=ad}
N 360 0 360 100 {lab=ad}
N 360 100 380 100 {lab=ad}
N 420 0 560 0 {lab=g}
N 620 -130 620 -320 {lab=VDD}
N 620 130 620 320 {lab=VSS}
N 620 -70 620 0 {lab=gk}
N 620 70 620 0 {lab=gk}
N 620 -100 660 -100 {lab=VDD}
N 620 100 660 100 {lab=VSS}
N 580 -100 560 -100 {lab=g}
N 560 -100 560 0 {lab=g}
N 560 0 560 100 {lab=g}
N 560 100 580 100 {lab=g}
N 620 0 760 0 {lab=gk}
N 820 -130 820 -320 {lab=VDD}
N 820 130 820 320 {lab=VSS}
N 820 -70 820 0 {lab=g}
N 820 70 820 0 {lab=g}
N 820 -100 860 -100 {lab=VDD}
N 820 100 860 100 {lab=VSS}
N 780 -100 760 -100 {lab=gk}
N 760 -100 760 0 {lab=gk}
N 760 0 760 100 {lab=gk}
N 760 100 780 100 {lab=gk}
N 820 0 960 0 {lab=g}
N 1020 -130 1020 -320 {lab=VDD}
N 1020 130 1020 320 {lab=VSS}
N 1020 -70 1020 0 {lab=Y}
N 1020 70 1020 0 {lab=Y}
N 1020 -100 1060 -100 {lab=VDD}
N 1020 100 1060 100 {lab=VSS}
N 980 -100 960 -100 {lab=g}
N 960 -100 960 0 {lab=g}
N 960 0 960 100 {lab=g}
N 960 100 980 100 {lab=g}
N 1020 0 1100 0 {lab=Y}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 1100 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -320 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 320 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 60 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} 260 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=ad}
C {lab_pin.sym} 420 -170 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 460 -240 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -240 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 340 240 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l23 sig_type=std_logic lab=gk}
C {lab_pin.sym} 860 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l=0.3u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN6
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.3u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2
l=0.3u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP5
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
