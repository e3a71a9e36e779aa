v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pb dir=in}
T {vdd} 5 -47 0 0 0.2 0.2 {}
T {vss} 5 33 0 0 0.2 0.2 {}
T {in} -55 -27 0 0 0.2 0.2 {}
T {pb} -55 13 0 0 0.2 0.2 {}
T {@symname} 65 -10 0 0 0.3 0.3 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
