v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 80 0 100 0 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=A dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=B dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=C dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=E dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=F dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=G dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {A} -75 -126 0 0 0.2 0.2 {}
T {B} -75 -86 0 0 0.2 0.2 {}
T {C} -75 -46 0 0 0.2 0.2 {}
T {D} -75 -6 0 0 0.2 0.2 {}
T {E} -75 34 0 0 0.2 0.2 {}
T {F} -75 74 0 0 0.2 0.2 {}
T {G} -75 114 0 0 0.2 0.2 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
T {VDD} -12 -135 0 0 0.2 0.2 {}
T {VSS} -12 122 0 0 0.2 0.2 {}
T {VOTE3} -30 -10 0 0 0.3 0.3 {}
T {@symname} -80 145 0 0 0.2 0.2 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
