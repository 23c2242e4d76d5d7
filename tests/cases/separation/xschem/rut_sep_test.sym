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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=a2 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=n1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=n2 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {a1} -75 -26 0 0 0.2 0.2 {}
T {a2} -75 14 0 0 0.2 0.2 {}
T {n1} 75 -26 0 1 0.2 0.2 {}
T {n2} 75 14 0 1 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {SEP} -18 -6 0 0 0.3 0.3 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
