v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -50 -70 -40 {}
L 4 -70 -40 -80 -30 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {CLK} -65 -46 0 0 0.2 0.2 {}
T {D} -75 -6 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {TMRDFF} -40 20 0 0 0.3 0.3 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
