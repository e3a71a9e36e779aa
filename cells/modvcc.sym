v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -60 120 -60 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ref dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=y1 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=y2 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=x dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=xfb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=zp1 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=zp2 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=zp3 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=zn1 dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=nb dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=pb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=nc dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=pc dir=in}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {y1} -95 -87 0 0 0.2 0.2 {}
T {y2} -95 -67 0 0 0.2 0.2 {}
T {ref} -95 -47 0 0 0.2 0.2 {}
T {xfb} -95 -27 0 0 0.2 0.2 {}
T {nb} -95 13 0 0 0.2 0.2 {}
T {pb} -95 33 0 0 0.2 0.2 {}
T {nc} -95 53 0 0 0.2 0.2 {}
T {pc} -95 73 0 0 0.2 0.2 {}
T {x} 85 -67 0 0 0.2 0.2 {}
T {zp1} 70 -7 0 0 0.2 0.2 {}
T {zp2} 70 13 0 0 0.2 0.2 {}
T {zp3} 70 33 0 0 0.2 0.2 {}
T {zn1} 70 53 0 0 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 105 0 0 0.2 0.2 {}
