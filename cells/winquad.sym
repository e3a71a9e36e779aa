v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -120 -100 -120 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 120 120 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=iin dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=ibp dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=ibr dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=ihp dir=out}
B 5 117.5 117.5 122.5 122.5 {name=agnd dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=f0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=f1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=f2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=f3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=f4 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=q0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=q1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=q2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=q3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=q4 dir=in}
T {iin} -95 -127 0 0 0.2 0.2 {}
T {ibp} 95 -127 0 1 0.2 0.2 {}
T {ibr} 95 -107 0 1 0.2 0.2 {}
T {ihp} 95 -87 0 1 0.2 0.2 {}
T {agnd} 95 113 0 1 0.2 0.2 {}
T {f0} -95 -67 0 0 0.2 0.2 {}
T {f1} -95 -47 0 0 0.2 0.2 {}
T {f2} -95 -27 0 0 0.2 0.2 {}
T {f3} -95 -7 0 0 0.2 0.2 {}
T {f4} -95 13 0 0 0.2 0.2 {}
T {q0} -95 33 0 0 0.2 0.2 {}
T {q1} -95 53 0 0 0.2 0.2 {}
T {q2} -95 73 0 0 0.2 0.2 {}
T {q3} -95 93 0 0 0.2 0.2 {}
T {q4} -95 113 0 0 0.2 0.2 {}
T {vdd} 5 -137 0 0 0.2 0.2 {}
T {vss} 5 124 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
T {f code} -60 -75 0 0 0.15 0.15 {}
T {q code} -60 25 0 0 0.15 0.15 {}
T {netlist/winquad.spice} -60 10 0 0 0.12 0.12 {}
