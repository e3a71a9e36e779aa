v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/zload.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=in}
C {iopin.sym} -300 90 0 0 {name=p3 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {one unit of bias, so the node sits at a diode voltage} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {diode, the low-impedance end of an unused z output} 380 40 0 0 0.15 0.15 {}
