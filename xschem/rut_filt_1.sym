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
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {A} -75 -6 0 0 0.2 0.2 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {FILT} -22 -30 0 0 0.3 0.3 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
