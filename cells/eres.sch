v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {eres: electronic resistor on node a} -200 -350 0 0 0.4 0.4 {}
T {a diode-connected sg13_hv_pmos pair from vcp through a to vcn, each device in its own n-well} -200 -300 0 0 0.2 0.2 {}
T {i(a) = k[(vcp-a-vt)^2 - (a-vcn-vt)^2] = -4 k vov (a-agnd), so g = 4 k vov} -200 -275 0 0 0.2 0.2 {}
N -200 -200 20 -200 {lab=vcp}
N 20 -200 20 -150 {lab=vcp}
N 20 -150 20 -120 {lab=vcp}
N -40 -120 -20 -120 {lab=a}
N -40 -120 -40 -60 {lab=a}
N 20 -90 20 -60 {lab=a}
N -40 -60 20 -60 {lab=a}
N 20 -60 400 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 20 -30 20 0 {lab=a}
N -40 0 -20 0 {lab=vcn}
N -40 0 -40 60 {lab=vcn}
N 20 30 20 60 {lab=vcn}
N -40 60 20 60 {lab=vcn}
N 20 60 20 100 {lab=vcn}
N -200 100 20 100 {lab=vcn}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=vcp}
C {ipin.sym} -200 100 0 0 {name=p3 lab=vcn}
C {iopin.sym} 400 -60 0 0 {name=p1 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source and n-well on vcp, so vt ignores the signal} 120 -135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own n-well on a (body tied to source), adds well capacitance to a} 120 -15 0 0 0.15 0.15 {}
