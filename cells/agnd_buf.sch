v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/agnd_buf.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=out}
C {iopin.sym} -300 90 0 0 {name=p3 lab=fb}
C {iopin.sym} -300 120 0 0 {name=p4 lab=nb}
C {iopin.sym} -300 150 0 0 {name=p5 lab=pb}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=t1}
T {divider, four equal segments, 10 ua at 3.3 v} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=R2 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R3 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 30 0 0 {name=l6 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R4 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CF1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 30 0 0 {name=l10 sig_type=std_logic lab=mid}
T {0.5 pf each side, filters the divider without favouring a rail} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CF2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1700 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=P0 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 220 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail, one unit, 10 ua} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=P1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 220 0 1 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 360 190 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {input pair, pmos so that it sits comfortably at vdd/2; fb on the diode side} 380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 220 0 0 {name=P2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 250 0 0 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 660 220 0 1 {name=l22 sig_type=std_logic lab=mid}
C {lab_pin.sym} 700 190 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1000 220 0 1 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1040 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {mirror load, 5 ua} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=N2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 0 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 220 0 1 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 220 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=N3 w=32u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 220 0 1 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {second stage, 8x the load for 40 ua} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=P3A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 440 0 1 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 410 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {second-stage source, four units} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 440 0 0 {name=P3B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 440 0 1 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 410 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 440 0 0 {name=P3C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 440 0 1 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 440 0 0 {name=P3D w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 440 0 1 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 410 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1360 440 0 0 {name=RZ body=vss w=1u l=10u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1360 410 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1360 470 0 0 {name=l54 sig_type=std_logic lab=cz}
T {miller zero moved into the left half plane, about 1/gm of n3} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 440 0 0 {name=CC w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l55 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1700 470 0 0 {name=l56 sig_type=std_logic lab=out}
T {miller capacitor, 1 pf} 1740 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=W1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 690 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 660 0 0 {name=W2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 690 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated} 380 700 0 0 0.15 0.15 {}
