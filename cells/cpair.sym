v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=n1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=n2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {n1} -55 -27 0 0 0.2 0.2 {}
T {n2} 35 -27 0 0 0.2 0.2 {}
T {vss} 5 23 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
