v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/eres.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=a}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vcp}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcp}
T {source and n-well on vcp, so vt ignores the signal} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=M2 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=a}
T {own n-well on a (body tied to source), adds well capacitance to a} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 0 0 0 {name=C1 C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 30 0 0 {name=l10 sig_type=std_logic lab=0}
T {estimated wire load} 720 40 0 0 0.15 0.15 {}
