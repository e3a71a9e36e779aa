v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/cpair.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=n1}
C {iopin.sym} -300 30 0 0 {name=p1 lab=n2}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1A w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {c1 unit a, 1.25 pf, array order a b b a / b a a b} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=R1A body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=c1a}
T {82 ohm a unit, 21 ohm a capacitor: the residual lead (0.15 deg); modvcc's cx sets the rest, since an rppd lead falls from slow to fast (230 ohm left 28 and 26 db)} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C2A w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=c2a}
C {lab_pin.sym} 680 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {c2 unit a} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R2A body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=c2a}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=C2B w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l9 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1360 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {c2 unit b} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R2B body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 30 0 0 {name=l12 sig_type=std_logic lab=c2b}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1B w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {c1 unit b} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 220 0 0 {name=R1B body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 250 0 0 {name=l16 sig_type=std_logic lab=c1b}
C {sg13g2_pr/cap_cmim.sym} 680 220 0 0 {name=C2C w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l17 sig_type=std_logic lab=c2c}
C {lab_pin.sym} 680 250 0 0 {name=l18 sig_type=std_logic lab=vss}
T {c2 unit c} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 220 0 0 {name=R2C body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 250 0 0 {name=l20 sig_type=std_logic lab=c2c}
C {sg13g2_pr/cap_cmim.sym} 1360 220 0 0 {name=C1C w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 190 0 0 {name=l21 sig_type=std_logic lab=c1c}
C {lab_pin.sym} 1360 250 0 0 {name=l22 sig_type=std_logic lab=vss}
T {c1 unit c} 1400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 220 0 0 {name=R1C body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 250 0 0 {name=l24 sig_type=std_logic lab=c1c}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1D w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l25 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 0 470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {c1 unit d} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 440 0 0 {name=R1D body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 470 0 0 {name=l28 sig_type=std_logic lab=c1d}
C {sg13g2_pr/cap_cmim.sym} 680 440 0 0 {name=C2D w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l29 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 680 470 0 0 {name=l30 sig_type=std_logic lab=vss}
T {c2 unit d} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 440 0 0 {name=R2D body=vss w=4u l=1u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 470 0 0 {name=l32 sig_type=std_logic lab=c2d}
C {sg13g2_pr/cap_cpara.sym} 1360 440 0 0 {name=W1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 410 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 470 0 0 {name=l34 sig_type=std_logic lab=vss}
T {array wiring, estimated} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 440 0 0 {name=W2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 470 0 0 {name=l36 sig_type=std_logic lab=vss}
T {array wiring, estimated} 1740 480 0 0 0.15 0.15 {}
