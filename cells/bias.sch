v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/bias.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=agnd}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vhp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vlp}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vln}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vhn}
C {iopin.sym} -300 210 0 0 {name=p7 lab=nb}
C {iopin.sym} -300 240 0 0 {name=p8 lab=pb}
C {iopin.sym} -300 270 0 0 {name=p9 lab=nc}
C {iopin.sym} -300 300 0 0 {name=p10 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {beta multiplier 1x side, eres device so i tracks 1/(k rb^2) of eres} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=P2A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=r}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=r}
T {4x side, n-well on its source like eres} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=P2B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 -30 0 0 {name=l11 sig_type=std_logic lab=r}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=P2C w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 sig_type=std_logic lab=r}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=P2D w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1340 0 0 1 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 sig_type=std_logic lab=r}
C {lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=r}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RB body=vss w=1u l=72.5u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l22 sig_type=std_logic lab=r}
T {rb, about 18 kohm, sets iu = 10 ua} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 220 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {unit sink diode, makes nb} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 220 0 0 {name=N2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {unit sink, closes the loop} 380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 220 0 0 {name=N3 w=3.75u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 220 0 1 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 250 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {narrowed for ipb = 10 ua, its drain sits high at pb} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 220 0 0 {name=P3 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1000 220 0 1 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {unit source diode, makes pb} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 220 0 0 {name=P4 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l39 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1340 220 0 1 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {half unit, 5 ua into the nc stack} 1400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=N4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 0 {name=l43 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1680 220 0 1 {name=l44 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1720 250 0 0 {name=l45 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1720 220 0 0 {name=l46 sig_type=std_logic lab=vss}
T {half cascode diode} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=N5 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 440 0 1 {name=l48 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {triode foot, lifts nc by vdsat plus 0.25 v} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 440 0 0 {name=N6 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l51 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 440 0 1 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 470 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 440 0 0 {name=l54 sig_type=std_logic lab=vss}
T {half unit, 5 ua out of the pc stack} 380 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 440 0 0 {name=P6 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l55 sig_type=std_logic lab=pc}
C {lab_pin.sym} 660 440 0 1 {name=l56 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 410 0 0 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {half cascode diode} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 440 0 0 {name=P7 w=4u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l59 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1000 440 0 1 {name=l60 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1040 410 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 440 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {triode foot} 1060 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 440 0 0 {name=N7 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 410 0 0 {name=l63 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1340 440 0 1 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {half unit, 5 ua into the pw diode} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 440 0 0 {name=P11 w=32u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l67 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1680 440 0 1 {name=l68 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1720 410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {low-overdrive diode, leaves vhp headroom at 3.0 v} 1740 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=P8 w=220u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l71 sig_type=std_logic lab=vhp}
C {lab_pin.sym} -20 660 0 1 {name=l72 sig_type=std_logic lab=pw}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {i_hi plus the dac strings, 37 ua} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 660 0 0 {name=R1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 690 0 0 {name=l75 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 320 660 0 1 {name=l76 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 360 630 0 0 {name=l77 sig_type=std_logic lab=vhp}
C {lab_pin.sym} 360 660 0 0 {name=l78 sig_type=std_logic lab=vhp}
T {eres replica at i_hi, vhp = agnd + vsg} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 660 0 0 {name=N8 w=0.52u l=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 630 0 0 {name=l79 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 660 660 0 1 {name=l80 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 690 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l82 sig_type=std_logic lab=vss}
T {string current less i_lo, 1 ua} 720 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 660 0 0 {name=R2 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l83 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1000 660 0 1 {name=l84 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1040 630 0 0 {name=l85 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 1040 660 0 0 {name=l86 sig_type=std_logic lab=vlp}
T {eres replica at i_lo} 1060 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 660 0 0 {name=R3 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 690 0 0 {name=l87 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1340 660 0 1 {name=l88 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1380 630 0 0 {name=l89 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1380 660 0 0 {name=l90 sig_type=std_logic lab=agnd}
T {eres replica at i_lo, vln = agnd - vsg} 1400 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 660 0 0 {name=P9 w=2.1u l=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l91 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1680 660 0 1 {name=l92 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 630 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 660 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {string current less i_lo, 1 ua} 1740 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=R4 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l95 sig_type=std_logic lab=vhn}
C {lab_pin.sym} -20 880 0 1 {name=l96 sig_type=std_logic lab=vhn}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 20 880 0 0 {name=l98 sig_type=std_logic lab=agnd}
T {eres replica at i_hi} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 880 0 0 {name=P10 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 910 0 0 {name=l99 sig_type=std_logic lab=nw}
C {lab_pin.sym} 320 880 0 1 {name=l100 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 850 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 880 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {half unit, 5 ua into the nw diode} 380 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 880 0 0 {name=N10 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 850 0 0 {name=l103 sig_type=std_logic lab=nw}
C {lab_pin.sym} 660 880 0 1 {name=l104 sig_type=std_logic lab=nw}
C {lab_pin.sym} 700 910 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 880 0 0 {name=l106 sig_type=std_logic lab=vss}
T {low-overdrive diode, leaves vhn headroom} 720 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 880 0 0 {name=N9 w=60.5u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l107 sig_type=std_logic lab=vhn}
C {lab_pin.sym} 1000 880 0 1 {name=l108 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1040 910 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 880 0 0 {name=l110 sig_type=std_logic lab=vss}
T {i_hi plus the dac strings} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 880 0 0 {name=S1 w=0.5u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 910 0 0 {name=l111 sig_type=std_logic lab=su}
C {lab_pin.sym} 1340 880 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 850 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 880 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.8 ua} 1400 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 880 0 0 {name=S2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 850 0 0 {name=l115 sig_type=std_logic lab=su}
C {lab_pin.sym} 1680 880 0 1 {name=l116 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1720 910 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 880 0 0 {name=l118 sig_type=std_logic lab=vss}
T {holds su low once nb is up} 1740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=S3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l119 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1100 0 1 {name=l120 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 1130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {start-up, pulls pg down from the zero state} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 1100 0 0 {name=W1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l123 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 1130 0 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated} 380 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 1100 0 0 {name=W2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 1070 0 0 {name=l125 sig_type=std_logic lab=r}
C {lab_pin.sym} 680 1130 0 0 {name=l126 sig_type=std_logic lab=vss}
T {estimated} 720 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1100 0 0 {name=W3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l127 sig_type=std_logic lab=su}
C {lab_pin.sym} 1020 1130 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimated} 1060 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1100 0 0 {name=W4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 0 {name=l129 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1360 1130 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated} 1400 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1100 0 0 {name=W5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l131 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1700 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
T {estimated} 1740 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=W6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l133 sig_type=std_logic lab=pw}
C {lab_pin.sym} 0 1350 0 0 {name=l134 sig_type=std_logic lab=vss}
T {estimated} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 1320 0 0 {name=W7 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=l135 sig_type=std_logic lab=nw}
C {lab_pin.sym} 340 1350 0 0 {name=l136 sig_type=std_logic lab=vss}
T {estimated} 380 1360 0 0 0.15 0.15 {}
