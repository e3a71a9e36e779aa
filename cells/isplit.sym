v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -30 100 -30 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iin dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=o2 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=o4 dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=nb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=nc dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=pc dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=g dir=out}
B 5 97.5 27.5 102.5 32.5 {name=gc dir=in}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {iin} -75 -67 0 0 0.2 0.2 {}
T {o2} 75 -67 0 1 0.2 0.2 {}
T {o4} 75 -37 0 1 0.2 0.2 {}
T {nb} -75 13 0 0 0.2 0.2 {}
T {pb} -75 33 0 0 0.2 0.2 {}
T {nc} -75 53 0 0 0.2 0.2 {}
T {pc} -75 73 0 0 0.2 0.2 {}
T {g} 75 -7 0 1 0.2 0.2 {}
T {gc} 75 23 0 1 0.2 0.2 {}
T {@symname} 75 0 0 1 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
