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
L 4 60 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=a dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vcn dir=in}
T {a} 45 -7 0 0 0.2 0.2 {}
T {vcp} -55 -27 0 0 0.2 0.2 {}
T {vcn} -55 13 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
