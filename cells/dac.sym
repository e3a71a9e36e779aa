v {xschem version=3.4.8RC file_version=1.3}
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
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vhp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vlp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vln dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vhn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=b2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=b3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=b4 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=tp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=tn dir=out}
T {vdd} 5 -137 0 0 0.2 0.2 {}
T {vss} 5 124 0 0 0.2 0.2 {}
T {vhp} -75 -107 0 0 0.2 0.2 {}
T {vlp} -75 -87 0 0 0.2 0.2 {}
T {vln} -75 -67 0 0 0.2 0.2 {}
T {vhn} -75 -47 0 0 0.2 0.2 {}
T {b0} -75 13 0 0 0.2 0.2 {}
T {b1} -75 33 0 0 0.2 0.2 {}
T {b2} -75 53 0 0 0.2 0.2 {}
T {b3} -75 73 0 0 0.2 0.2 {}
T {b4} -75 93 0 0 0.2 0.2 {}
T {tp} 75 -47 0 1 0.2 0.2 {}
T {tn} 75 33 0 1 0.2 0.2 {}
T {5-bit R-string} 10 -10 0 1 0.2 0.2 {}
T {@symname} 10 60 0 1 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
