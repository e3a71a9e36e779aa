v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {zload: dummy load for an unused z output of modvcc} -200 -300 0 0 0.4 0.4 {}
N -200 -200 20 -200 {lab=vdd}
N 20 -200 20 -150 {lab=vdd}
N 20 -150 20 -120 {lab=vdd}
N -200 -120 -20 -120 {lab=pb}
N 20 -90 20 -50 {lab=in}
N 20 -50 20 -30 {lab=in}
N -200 -50 -40 -50 {lab=in}
N -40 -50 20 -50 {lab=in}
N -40 -50 -40 0 {lab=in}
N -40 0 -20 0 {lab=in}
N 20 0 20 30 {lab=vss}
N 20 30 20 100 {lab=vss}
N -200 100 20 100 {lab=vss}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=pb}
C {ipin.sym} -200 -50 0 0 {name=p3 lab=in}
C {iopin.sym} -200 100 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=P1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit of bias, so the node sits at a diode voltage} 120 -135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, the low-impedance end of an unused z output} 120 -15 0 0 0.15 0.15 {}
