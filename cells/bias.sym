v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 0 -80 0 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=agnd dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=vhp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=vlp dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vln dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vhn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=nb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=pb dir=out}
B 5 97.5 57.5 102.5 62.5 {name=nc dir=out}
B 5 97.5 77.5 102.5 82.5 {name=pc dir=out}
T {vdd} 5 -117 0 0 0.2 0.2 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {agnd} -75 -7 0 0 0.2 0.2 {}
T {vhp} 75 -107 0 1 0.2 0.2 {}
T {vlp} 75 -87 0 1 0.2 0.2 {}
T {vln} 75 -67 0 1 0.2 0.2 {}
T {vhn} 75 -47 0 1 0.2 0.2 {}
T {nb} 75 13 0 1 0.2 0.2 {}
T {pb} 75 33 0 1 0.2 0.2 {}
T {nc} 75 53 0 1 0.2 0.2 {}
T {pc} 75 73 0 1 0.2 0.2 {}
T {@symname} -10 40 0 1 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
