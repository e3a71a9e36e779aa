v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac: the two 5-bit trim DACs' shared part, two mirrored rppd strings (128 kohm) between the span levels and a binary switch tree on each; tp and tn follow the code on b4..b0} -300 -760 0 0 0.5 0.5 {}
T {the string segments' lengths below are typed in by tools/dacgen.py from its step law (python3 tools/dacgen.py cells/dac.sch); the rest of the sheet is drawn} -300 -710 0 0 0.3 0.3 {}
C {iopin.sym} -300 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p2 lab=vhp}
C {ipin.sym} -300 -490 0 0 {name=p3 lab=vlp}
C {ipin.sym} -300 -460 0 0 {name=p4 lab=vln}
C {ipin.sym} -300 -430 0 0 {name=p5 lab=vhn}
C {ipin.sym} -300 -380 0 0 {name=p6 lab=b0}
C {ipin.sym} -300 -350 0 0 {name=p7 lab=b1}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=b2}
C {ipin.sym} -300 -290 0 0 {name=p9 lab=b3}
C {ipin.sym} -300 -260 0 0 {name=p10 lab=b4}
C {opin.sym} 3000 270 0 0 {name=p11 lab=tp}
C {opin.sym} 3000 930 0 0 {name=p12 lab=tn}
T {bit buffers, one per bit (instance arrays of five): the code pins drive only these small gates; bn and bp swing rail to rail for the switch gates} 1200 -720 0 0 0.25 0.25 {}
N 1400 -520 1700 -520 {lab=vdd}
N 1400 -280 1700 -280 {lab=vss}
C {lab_pin.sym} 1400 -520 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -280 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -400 0 1 {name=l3 sig_type=std_logic lab=b4,b3,b2,b1,b0}
N 1340 -400 1380 -400 {lab=b4,b3,b2,b1,b0}
N 1380 -460 1380 -400 {lab=b4,b3,b2,b1,b0}
N 1380 -400 1380 -340 {lab=b4,b3,b2,b1,b0}
N 1380 -460 1400 -460 {lab=b4,b3,b2,b1,b0}
N 1380 -340 1400 -340 {lab=b4,b3,b2,b1,b0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -460 0 0 {name=IP[4:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -340 0 0 {name=IN[4:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit inverter: minimum devices, 2:1 for a mid-rail threshold} 1300 -250 0 0 0.2 0.2 {}
N 1440 -490 1440 -520 {lab=vdd}
N 1440 -460 1470 -460 {lab=vdd}
N 1470 -460 1470 -520 {lab=vdd}
N 1440 -310 1440 -280 {lab=vss}
N 1440 -340 1470 -340 {lab=vss}
N 1470 -340 1470 -280 {lab=vss}
N 1440 -430 1440 -400 {lab=bn4,bn3,bn2,bn1,bn0}
N 1440 -400 1440 -370 {lab=bn4,bn3,bn2,bn1,bn0}
N 1440 -400 1520 -400 {lab=bn4,bn3,bn2,bn1,bn0}
C {lab_pin.sym} 1520 -400 0 0 {name=l4 sig_type=std_logic lab=bn4,bn3,bn2,bn1,bn0}
N 1520 -400 1560 -400 {lab=bn4,bn3,bn2,bn1,bn0}
N 1560 -460 1560 -400 {lab=bn4,bn3,bn2,bn1,bn0}
N 1560 -400 1560 -340 {lab=bn4,bn3,bn2,bn1,bn0}
N 1560 -460 1580 -460 {lab=bn4,bn3,bn2,bn1,bn0}
N 1560 -340 1580 -340 {lab=bn4,bn3,bn2,bn1,bn0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -460 0 0 {name=JP[4:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -340 0 0 {name=JN[4:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {restores the true bit} 1560 -250 0 0 0.2 0.2 {}
N 1620 -490 1620 -520 {lab=vdd}
N 1620 -460 1650 -460 {lab=vdd}
N 1650 -460 1650 -520 {lab=vdd}
N 1620 -310 1620 -280 {lab=vss}
N 1620 -340 1650 -340 {lab=vss}
N 1650 -340 1650 -280 {lab=vss}
N 1620 -430 1620 -400 {lab=bp4,bp3,bp2,bp1,bp0}
N 1620 -400 1620 -370 {lab=bp4,bp3,bp2,bp1,bp0}
N 1620 -400 1700 -400 {lab=bp4,bp3,bp2,bp1,bp0}
C {lab_pin.sym} 1700 -400 0 0 {name=l5 sig_type=std_logic lab=bp4,bp3,bp2,bp1,bp0}
T {upper tree: pmos switches (they pass the high levels near vdd/2 + vt + vov), 2/0.45 um; bit k picks between neighbouring nodes of level k; instance arrays, E takes the even child (on when the bit is 0), O the odd one} 1200 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=SP0E[15:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l10 sig_type=std_logic lab=u30,u28,u26,u24,u22,u20,u18,u16,u14,u12,u10,u8,u6,u4,u2,vlp}
C {lab_pin.sym} 1380 200 0 1 {name=l11 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1420 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=SP0O[15:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l13 sig_type=std_logic lab=vhp,u29,u27,u25,u23,u21,u19,u17,u15,u13,u11,u9,u7,u5,u3,u1}
C {lab_pin.sym} 1380 400 0 1 {name=l14 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 1420 400 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1420 170 1500 170 {lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
N 1420 370 1500 370 {lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
N 1500 170 1500 270 {lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
N 1500 270 1500 370 {lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
N 1500 270 1540 270 {lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
C {lab_pin.sym} 1540 270 0 0 {name=l16 sig_type=std_logic lab=p1_15,p1_14,p1_13,p1_12,p1_11,p1_10,p1_9,p1_8,p1_7,p1_6,p1_5,p1_4,p1_3,p1_2,p1_1,p1_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=SP1E[7:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l20 sig_type=std_logic lab=p1_14,p1_12,p1_10,p1_8,p1_6,p1_4,p1_2,p1_0}
C {lab_pin.sym} 1680 200 0 1 {name=l21 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1720 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 0 {name=SP1O[7:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l23 sig_type=std_logic lab=p1_15,p1_13,p1_11,p1_9,p1_7,p1_5,p1_3,p1_1}
C {lab_pin.sym} 1680 400 0 1 {name=l24 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1720 400 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1720 170 1800 170 {lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
N 1720 370 1800 370 {lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
N 1800 170 1800 270 {lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
N 1800 270 1800 370 {lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
N 1800 270 1840 270 {lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
C {lab_pin.sym} 1840 270 0 0 {name=l26 sig_type=std_logic lab=p2_7,p2_6,p2_5,p2_4,p2_3,p2_2,p2_1,p2_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=SP2E[3:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l30 sig_type=std_logic lab=p2_6,p2_4,p2_2,p2_0}
C {lab_pin.sym} 1980 200 0 1 {name=l31 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2020 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=SP2O[3:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l33 sig_type=std_logic lab=p2_7,p2_5,p2_3,p2_1}
C {lab_pin.sym} 1980 400 0 1 {name=l34 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2020 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 2020 170 2100 170 {lab=p3_3,p3_2,p3_1,p3_0}
N 2020 370 2100 370 {lab=p3_3,p3_2,p3_1,p3_0}
N 2100 170 2100 270 {lab=p3_3,p3_2,p3_1,p3_0}
N 2100 270 2100 370 {lab=p3_3,p3_2,p3_1,p3_0}
N 2100 270 2140 270 {lab=p3_3,p3_2,p3_1,p3_0}
C {lab_pin.sym} 2140 270 0 0 {name=l36 sig_type=std_logic lab=p3_3,p3_2,p3_1,p3_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=SP3E[1:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l40 sig_type=std_logic lab=p3_2,p3_0}
C {lab_pin.sym} 2280 200 0 1 {name=l41 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2320 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=SP3O[1:0] w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 1 {name=l43 sig_type=std_logic lab=p3_3,p3_1}
C {lab_pin.sym} 2280 400 0 1 {name=l44 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 2320 400 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 2320 170 2400 170 {lab=p4_1,p4_0}
N 2320 370 2400 370 {lab=p4_1,p4_0}
N 2400 170 2400 270 {lab=p4_1,p4_0}
N 2400 270 2400 370 {lab=p4_1,p4_0}
N 2400 270 2440 270 {lab=p4_1,p4_0}
C {lab_pin.sym} 2440 270 0 0 {name=l46 sig_type=std_logic lab=p4_1,p4_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=SP4E w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l50 sig_type=std_logic lab=p4_0}
C {lab_pin.sym} 2580 200 0 1 {name=l51 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 2620 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=SP4O w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 430 0 1 {name=l53 sig_type=std_logic lab=p4_1}
C {lab_pin.sym} 2580 400 0 1 {name=l54 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 2620 400 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 2620 170 2700 170 {lab=tp}
N 2620 370 2700 370 {lab=tp}
N 2700 170 2700 270 {lab=tp}
N 2700 270 2700 370 {lab=tp}
N 2700 270 2850 270 {lab=tp}
N 2850 270 3000 270 {lab=tp}
T {lower tree: nmos switches (they pass the low levels near vdd/2 - vt - vov), 1/0.45 um; the same tree with the gates swapped, E on when the bit is 0} 1200 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 860 0 0 {name=SN0E[15:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l60 sig_type=std_logic lab=d30,d28,d26,d24,d22,d20,d18,d16,d14,d12,d10,d8,d6,d4,d2,vln}
C {lab_pin.sym} 1380 860 0 1 {name=l61 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 1420 860 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1060 0 0 {name=SN0O[15:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l63 sig_type=std_logic lab=vhn,d29,d27,d25,d23,d21,d19,d17,d15,d13,d11,d9,d7,d5,d3,d1}
C {lab_pin.sym} 1380 1060 0 1 {name=l64 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1420 1060 0 0 {name=l65 sig_type=std_logic lab=vss}
N 1420 890 1500 890 {lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
N 1420 1090 1500 1090 {lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
N 1500 890 1500 990 {lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
N 1500 990 1500 1090 {lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
N 1500 990 1540 990 {lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {lab_pin.sym} 1540 990 0 0 {name=l66 sig_type=std_logic lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 860 0 0 {name=SN1E[7:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 830 0 1 {name=l70 sig_type=std_logic lab=n1_14,n1_12,n1_10,n1_8,n1_6,n1_4,n1_2,n1_0}
C {lab_pin.sym} 1680 860 0 1 {name=l71 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1720 860 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1060 0 0 {name=SN1O[7:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l73 sig_type=std_logic lab=n1_15,n1_13,n1_11,n1_9,n1_7,n1_5,n1_3,n1_1}
C {lab_pin.sym} 1680 1060 0 1 {name=l74 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1720 1060 0 0 {name=l75 sig_type=std_logic lab=vss}
N 1720 890 1800 890 {lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
N 1720 1090 1800 1090 {lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
N 1800 890 1800 990 {lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
N 1800 990 1800 1090 {lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
N 1800 990 1840 990 {lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {lab_pin.sym} 1840 990 0 0 {name=l76 sig_type=std_logic lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 860 0 0 {name=SN2E[3:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l80 sig_type=std_logic lab=n2_6,n2_4,n2_2,n2_0}
C {lab_pin.sym} 1980 860 0 1 {name=l81 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2020 860 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1060 0 0 {name=SN2O[3:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l83 sig_type=std_logic lab=n2_7,n2_5,n2_3,n2_1}
C {lab_pin.sym} 1980 1060 0 1 {name=l84 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2020 1060 0 0 {name=l85 sig_type=std_logic lab=vss}
N 2020 890 2100 890 {lab=n3_3,n3_2,n3_1,n3_0}
N 2020 1090 2100 1090 {lab=n3_3,n3_2,n3_1,n3_0}
N 2100 890 2100 990 {lab=n3_3,n3_2,n3_1,n3_0}
N 2100 990 2100 1090 {lab=n3_3,n3_2,n3_1,n3_0}
N 2100 990 2140 990 {lab=n3_3,n3_2,n3_1,n3_0}
C {lab_pin.sym} 2140 990 0 0 {name=l86 sig_type=std_logic lab=n3_3,n3_2,n3_1,n3_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 860 0 0 {name=SN3E[1:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l90 sig_type=std_logic lab=n3_2,n3_0}
C {lab_pin.sym} 2280 860 0 1 {name=l91 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 2320 860 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1060 0 0 {name=SN3O[1:0] w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l93 sig_type=std_logic lab=n3_3,n3_1}
C {lab_pin.sym} 2280 1060 0 1 {name=l94 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2320 1060 0 0 {name=l95 sig_type=std_logic lab=vss}
N 2320 890 2400 890 {lab=n4_1,n4_0}
N 2320 1090 2400 1090 {lab=n4_1,n4_0}
N 2400 890 2400 990 {lab=n4_1,n4_0}
N 2400 990 2400 1090 {lab=n4_1,n4_0}
N 2400 990 2440 990 {lab=n4_1,n4_0}
C {lab_pin.sym} 2440 990 0 0 {name=l96 sig_type=std_logic lab=n4_1,n4_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 860 0 0 {name=SN4E w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 830 0 1 {name=l100 sig_type=std_logic lab=n4_0}
C {lab_pin.sym} 2580 860 0 1 {name=l101 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 2620 860 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1060 0 0 {name=SN4O w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 1 {name=l103 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 2580 1060 0 1 {name=l104 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 2620 1060 0 0 {name=l105 sig_type=std_logic lab=vss}
N 2620 890 2700 890 {lab=tn}
N 2620 1090 2700 1090 {lab=tn}
N 2700 890 2700 930 {lab=tn}
N 2700 930 2700 1090 {lab=tn}
N 2700 930 2850 930 {lab=tn}
N 2850 930 3000 930 {lab=tn}
T {begin of the strings typed in by tools/dacgen.py} 0 -120 0 0 0.25 0.25 {}
T {upper string, vlp to vhp: 128 kohm of 1 um rppd} -20 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU1 body=vss w=1u l=34.57u b=0 m=1 model=rppd spiceprefix=X}
T {step 11.3% of vov} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RU2 body=vss w=1u l=38.51u b=0 m=1 model=rppd spiceprefix=X}
T {step 11.3% of vov} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RU3 body=vss w=1u l=8.01u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RU4 body=vss w=1u l=8.19u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RU5 body=vss w=1u l=8.37u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RU6 body=vss w=1u l=8.56u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RU7 body=vss w=1u l=8.75u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RU8 body=vss w=1u l=8.95u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RU9 body=vss w=1u l=9.15u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RU10 body=vss w=1u l=9.35u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RU11 body=vss w=1u l=9.56u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RU12 body=vss w=1u l=9.78u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RU13 body=vss w=1u l=9.99u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RU14 body=vss w=1u l=10.22u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RU15 body=vss w=1u l=10.45u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RU16 body=vss w=1u l=10.68u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RU17 body=vss w=1u l=10.92u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RU18 body=vss w=1u l=11.16u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RU19 body=vss w=1u l=11.41u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RU20 body=vss w=1u l=11.66u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RU21 body=vss w=1u l=11.92u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RU22 body=vss w=1u l=12.18u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RU23 body=vss w=1u l=12.45u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=RU24 body=vss w=1u l=12.73u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RU25 body=vss w=1u l=13.01u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=RU26 body=vss w=1u l=13.30u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RU27 body=vss w=1u l=13.60u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RU28 body=vss w=1u l=13.90u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RU29 body=vss w=1u l=14.20u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=RU30 body=vss w=1u l=14.52u b=0 m=1 model=rppd spiceprefix=X}
T {step 2.2% of vov} 20 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RU31 body=vss w=1u l=106.81u b=0 m=1 model=rppd spiceprefix=X}
T {step 15.4% of vov} 20 2990 0 0 0.2 0.2 {}
N 0 -50 0 -30 {lab=vlp}
C {lab_pin.sym} 0 -50 0 1 {name=lRU0 sig_type=std_logic lab=vlp}
N 0 30 0 50 {lab=u1}
N 0 50 0 70 {lab=u1}
C {lab_pin.sym} 0 50 0 1 {name=lRU1 sig_type=std_logic lab=u1}
N 0 130 0 150 {lab=u2}
N 0 150 0 170 {lab=u2}
C {lab_pin.sym} 0 150 0 1 {name=lRU2 sig_type=std_logic lab=u2}
N 0 230 0 250 {lab=u3}
N 0 250 0 270 {lab=u3}
C {lab_pin.sym} 0 250 0 1 {name=lRU3 sig_type=std_logic lab=u3}
N 0 330 0 350 {lab=u4}
N 0 350 0 370 {lab=u4}
C {lab_pin.sym} 0 350 0 1 {name=lRU4 sig_type=std_logic lab=u4}
N 0 430 0 450 {lab=u5}
N 0 450 0 470 {lab=u5}
C {lab_pin.sym} 0 450 0 1 {name=lRU5 sig_type=std_logic lab=u5}
N 0 530 0 550 {lab=u6}
N 0 550 0 570 {lab=u6}
C {lab_pin.sym} 0 550 0 1 {name=lRU6 sig_type=std_logic lab=u6}
N 0 630 0 650 {lab=u7}
N 0 650 0 670 {lab=u7}
C {lab_pin.sym} 0 650 0 1 {name=lRU7 sig_type=std_logic lab=u7}
N 0 730 0 750 {lab=u8}
N 0 750 0 770 {lab=u8}
C {lab_pin.sym} 0 750 0 1 {name=lRU8 sig_type=std_logic lab=u8}
N 0 830 0 850 {lab=u9}
N 0 850 0 870 {lab=u9}
C {lab_pin.sym} 0 850 0 1 {name=lRU9 sig_type=std_logic lab=u9}
N 0 930 0 950 {lab=u10}
N 0 950 0 970 {lab=u10}
C {lab_pin.sym} 0 950 0 1 {name=lRU10 sig_type=std_logic lab=u10}
N 0 1030 0 1050 {lab=u11}
N 0 1050 0 1070 {lab=u11}
C {lab_pin.sym} 0 1050 0 1 {name=lRU11 sig_type=std_logic lab=u11}
N 0 1130 0 1150 {lab=u12}
N 0 1150 0 1170 {lab=u12}
C {lab_pin.sym} 0 1150 0 1 {name=lRU12 sig_type=std_logic lab=u12}
N 0 1230 0 1250 {lab=u13}
N 0 1250 0 1270 {lab=u13}
C {lab_pin.sym} 0 1250 0 1 {name=lRU13 sig_type=std_logic lab=u13}
N 0 1330 0 1350 {lab=u14}
N 0 1350 0 1370 {lab=u14}
C {lab_pin.sym} 0 1350 0 1 {name=lRU14 sig_type=std_logic lab=u14}
N 0 1430 0 1450 {lab=u15}
N 0 1450 0 1470 {lab=u15}
C {lab_pin.sym} 0 1450 0 1 {name=lRU15 sig_type=std_logic lab=u15}
N 0 1530 0 1550 {lab=u16}
N 0 1550 0 1570 {lab=u16}
C {lab_pin.sym} 0 1550 0 1 {name=lRU16 sig_type=std_logic lab=u16}
N 0 1630 0 1650 {lab=u17}
N 0 1650 0 1670 {lab=u17}
C {lab_pin.sym} 0 1650 0 1 {name=lRU17 sig_type=std_logic lab=u17}
N 0 1730 0 1750 {lab=u18}
N 0 1750 0 1770 {lab=u18}
C {lab_pin.sym} 0 1750 0 1 {name=lRU18 sig_type=std_logic lab=u18}
N 0 1830 0 1850 {lab=u19}
N 0 1850 0 1870 {lab=u19}
C {lab_pin.sym} 0 1850 0 1 {name=lRU19 sig_type=std_logic lab=u19}
N 0 1930 0 1950 {lab=u20}
N 0 1950 0 1970 {lab=u20}
C {lab_pin.sym} 0 1950 0 1 {name=lRU20 sig_type=std_logic lab=u20}
N 0 2030 0 2050 {lab=u21}
N 0 2050 0 2070 {lab=u21}
C {lab_pin.sym} 0 2050 0 1 {name=lRU21 sig_type=std_logic lab=u21}
N 0 2130 0 2150 {lab=u22}
N 0 2150 0 2170 {lab=u22}
C {lab_pin.sym} 0 2150 0 1 {name=lRU22 sig_type=std_logic lab=u22}
N 0 2230 0 2250 {lab=u23}
N 0 2250 0 2270 {lab=u23}
C {lab_pin.sym} 0 2250 0 1 {name=lRU23 sig_type=std_logic lab=u23}
N 0 2330 0 2350 {lab=u24}
N 0 2350 0 2370 {lab=u24}
C {lab_pin.sym} 0 2350 0 1 {name=lRU24 sig_type=std_logic lab=u24}
N 0 2430 0 2450 {lab=u25}
N 0 2450 0 2470 {lab=u25}
C {lab_pin.sym} 0 2450 0 1 {name=lRU25 sig_type=std_logic lab=u25}
N 0 2530 0 2550 {lab=u26}
N 0 2550 0 2570 {lab=u26}
C {lab_pin.sym} 0 2550 0 1 {name=lRU26 sig_type=std_logic lab=u26}
N 0 2630 0 2650 {lab=u27}
N 0 2650 0 2670 {lab=u27}
C {lab_pin.sym} 0 2650 0 1 {name=lRU27 sig_type=std_logic lab=u27}
N 0 2730 0 2750 {lab=u28}
N 0 2750 0 2770 {lab=u28}
C {lab_pin.sym} 0 2750 0 1 {name=lRU28 sig_type=std_logic lab=u28}
N 0 2830 0 2850 {lab=u29}
N 0 2850 0 2870 {lab=u29}
C {lab_pin.sym} 0 2850 0 1 {name=lRU29 sig_type=std_logic lab=u29}
N 0 2930 0 2950 {lab=u30}
N 0 2950 0 2970 {lab=u30}
C {lab_pin.sym} 0 2950 0 1 {name=lRU30 sig_type=std_logic lab=u30}
N 0 3030 0 3050 {lab=vhp}
C {lab_pin.sym} 0 3050 0 1 {name=lRU31 sig_type=std_logic lab=vhp}
T {lower string, vln to vhn: the upper one mirrored about agnd} 480 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RD1 body=vss w=1u l=34.57u b=0 m=1 model=rppd spiceprefix=X}
T {mirror of the upper segment} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RD2 body=vss w=1u l=38.51u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RD3 body=vss w=1u l=8.01u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RD4 body=vss w=1u l=8.19u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RD5 body=vss w=1u l=8.37u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RD6 body=vss w=1u l=8.56u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RD7 body=vss w=1u l=8.75u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=RD8 body=vss w=1u l=8.95u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=RD9 body=vss w=1u l=9.15u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RD10 body=vss w=1u l=9.35u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=RD11 body=vss w=1u l=9.56u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=RD12 body=vss w=1u l=9.78u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=RD13 body=vss w=1u l=9.99u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=RD14 body=vss w=1u l=10.22u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1400 0 0 {name=RD15 body=vss w=1u l=10.45u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RD16 body=vss w=1u l=10.68u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1600 0 0 {name=RD17 body=vss w=1u l=10.92u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1700 0 0 {name=RD18 body=vss w=1u l=11.16u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1800 0 0 {name=RD19 body=vss w=1u l=11.41u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 1900 0 0 {name=RD20 body=vss w=1u l=11.66u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2000 0 0 {name=RD21 body=vss w=1u l=11.92u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2100 0 0 {name=RD22 body=vss w=1u l=12.18u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2200 0 0 {name=RD23 body=vss w=1u l=12.45u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2300 0 0 {name=RD24 body=vss w=1u l=12.73u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RD25 body=vss w=1u l=13.01u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2500 0 0 {name=RD26 body=vss w=1u l=13.30u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2600 0 0 {name=RD27 body=vss w=1u l=13.60u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2700 0 0 {name=RD28 body=vss w=1u l=13.90u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2800 0 0 {name=RD29 body=vss w=1u l=14.20u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 2900 0 0 {name=RD30 body=vss w=1u l=14.52u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 3000 0 0 {name=RD31 body=vss w=1u l=106.81u b=0 m=1 model=rppd spiceprefix=X}
N 500 -50 500 -30 {lab=vln}
C {lab_pin.sym} 500 -50 0 1 {name=lRD0 sig_type=std_logic lab=vln}
N 500 30 500 50 {lab=d1}
N 500 50 500 70 {lab=d1}
C {lab_pin.sym} 500 50 0 1 {name=lRD1 sig_type=std_logic lab=d1}
N 500 130 500 150 {lab=d2}
N 500 150 500 170 {lab=d2}
C {lab_pin.sym} 500 150 0 1 {name=lRD2 sig_type=std_logic lab=d2}
N 500 230 500 250 {lab=d3}
N 500 250 500 270 {lab=d3}
C {lab_pin.sym} 500 250 0 1 {name=lRD3 sig_type=std_logic lab=d3}
N 500 330 500 350 {lab=d4}
N 500 350 500 370 {lab=d4}
C {lab_pin.sym} 500 350 0 1 {name=lRD4 sig_type=std_logic lab=d4}
N 500 430 500 450 {lab=d5}
N 500 450 500 470 {lab=d5}
C {lab_pin.sym} 500 450 0 1 {name=lRD5 sig_type=std_logic lab=d5}
N 500 530 500 550 {lab=d6}
N 500 550 500 570 {lab=d6}
C {lab_pin.sym} 500 550 0 1 {name=lRD6 sig_type=std_logic lab=d6}
N 500 630 500 650 {lab=d7}
N 500 650 500 670 {lab=d7}
C {lab_pin.sym} 500 650 0 1 {name=lRD7 sig_type=std_logic lab=d7}
N 500 730 500 750 {lab=d8}
N 500 750 500 770 {lab=d8}
C {lab_pin.sym} 500 750 0 1 {name=lRD8 sig_type=std_logic lab=d8}
N 500 830 500 850 {lab=d9}
N 500 850 500 870 {lab=d9}
C {lab_pin.sym} 500 850 0 1 {name=lRD9 sig_type=std_logic lab=d9}
N 500 930 500 950 {lab=d10}
N 500 950 500 970 {lab=d10}
C {lab_pin.sym} 500 950 0 1 {name=lRD10 sig_type=std_logic lab=d10}
N 500 1030 500 1050 {lab=d11}
N 500 1050 500 1070 {lab=d11}
C {lab_pin.sym} 500 1050 0 1 {name=lRD11 sig_type=std_logic lab=d11}
N 500 1130 500 1150 {lab=d12}
N 500 1150 500 1170 {lab=d12}
C {lab_pin.sym} 500 1150 0 1 {name=lRD12 sig_type=std_logic lab=d12}
N 500 1230 500 1250 {lab=d13}
N 500 1250 500 1270 {lab=d13}
C {lab_pin.sym} 500 1250 0 1 {name=lRD13 sig_type=std_logic lab=d13}
N 500 1330 500 1350 {lab=d14}
N 500 1350 500 1370 {lab=d14}
C {lab_pin.sym} 500 1350 0 1 {name=lRD14 sig_type=std_logic lab=d14}
N 500 1430 500 1450 {lab=d15}
N 500 1450 500 1470 {lab=d15}
C {lab_pin.sym} 500 1450 0 1 {name=lRD15 sig_type=std_logic lab=d15}
N 500 1530 500 1550 {lab=d16}
N 500 1550 500 1570 {lab=d16}
C {lab_pin.sym} 500 1550 0 1 {name=lRD16 sig_type=std_logic lab=d16}
N 500 1630 500 1650 {lab=d17}
N 500 1650 500 1670 {lab=d17}
C {lab_pin.sym} 500 1650 0 1 {name=lRD17 sig_type=std_logic lab=d17}
N 500 1730 500 1750 {lab=d18}
N 500 1750 500 1770 {lab=d18}
C {lab_pin.sym} 500 1750 0 1 {name=lRD18 sig_type=std_logic lab=d18}
N 500 1830 500 1850 {lab=d19}
N 500 1850 500 1870 {lab=d19}
C {lab_pin.sym} 500 1850 0 1 {name=lRD19 sig_type=std_logic lab=d19}
N 500 1930 500 1950 {lab=d20}
N 500 1950 500 1970 {lab=d20}
C {lab_pin.sym} 500 1950 0 1 {name=lRD20 sig_type=std_logic lab=d20}
N 500 2030 500 2050 {lab=d21}
N 500 2050 500 2070 {lab=d21}
C {lab_pin.sym} 500 2050 0 1 {name=lRD21 sig_type=std_logic lab=d21}
N 500 2130 500 2150 {lab=d22}
N 500 2150 500 2170 {lab=d22}
C {lab_pin.sym} 500 2150 0 1 {name=lRD22 sig_type=std_logic lab=d22}
N 500 2230 500 2250 {lab=d23}
N 500 2250 500 2270 {lab=d23}
C {lab_pin.sym} 500 2250 0 1 {name=lRD23 sig_type=std_logic lab=d23}
N 500 2330 500 2350 {lab=d24}
N 500 2350 500 2370 {lab=d24}
C {lab_pin.sym} 500 2350 0 1 {name=lRD24 sig_type=std_logic lab=d24}
N 500 2430 500 2450 {lab=d25}
N 500 2450 500 2470 {lab=d25}
C {lab_pin.sym} 500 2450 0 1 {name=lRD25 sig_type=std_logic lab=d25}
N 500 2530 500 2550 {lab=d26}
N 500 2550 500 2570 {lab=d26}
C {lab_pin.sym} 500 2550 0 1 {name=lRD26 sig_type=std_logic lab=d26}
N 500 2630 500 2650 {lab=d27}
N 500 2650 500 2670 {lab=d27}
C {lab_pin.sym} 500 2650 0 1 {name=lRD27 sig_type=std_logic lab=d27}
N 500 2730 500 2750 {lab=d28}
N 500 2750 500 2770 {lab=d28}
C {lab_pin.sym} 500 2750 0 1 {name=lRD28 sig_type=std_logic lab=d28}
N 500 2830 500 2850 {lab=d29}
N 500 2850 500 2870 {lab=d29}
C {lab_pin.sym} 500 2850 0 1 {name=lRD29 sig_type=std_logic lab=d29}
N 500 2930 500 2950 {lab=d30}
N 500 2950 500 2970 {lab=d30}
C {lab_pin.sym} 500 2950 0 1 {name=lRD30 sig_type=std_logic lab=d30}
N 500 3030 500 3050 {lab=vhn}
C {lab_pin.sym} 500 3050 0 1 {name=lRD31 sig_type=std_logic lab=vhn}
T {end of the strings typed in by tools/dacgen.py} 0 3300 0 0 0.25 0.25 {}
