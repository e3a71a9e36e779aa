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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit reference, iu = vgs(m1)/rr; w/l 1 puts 0.3 v of overdrive in vgs, whose rise with t offsets vt's fall} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 360 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {follower, holds vgs(m1) across rr} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RR body=vss w=0.5u l=199u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {rr, about 100 kohm, sets iu = 10 ua (9.7 to 10.7 ua over the corners)} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=P3 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1000 0 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {unit source diode, makes pb} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=P5 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 1340 0 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {unit into m1} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=P12 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 0 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {unit into the nb diode} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 220 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {unit sink diode, makes nb} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=P4 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l27 sig_type=std_logic lab=nc}
C {lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 220 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {half unit, 5 ua into the nc stack} 380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 220 0 0 {name=N4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l31 sig_type=std_logic lab=nc}
C {lab_pin.sym} 660 220 0 1 {name=l32 sig_type=std_logic lab=nc}
C {lab_pin.sym} 700 250 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {half cascode diode} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=N5 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 220 0 1 {name=l36 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1040 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 220 0 0 {name=l38 sig_type=std_logic lab=vss}
T {triode foot, lifts nc by vdsat plus 0.25 v} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=N6 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 0 {name=l39 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1340 220 0 1 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 220 0 0 {name=l42 sig_type=std_logic lab=vss}
T {half unit, 5 ua out of the pc stack} 1400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 220 0 0 {name=P6 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l43 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1680 220 0 1 {name=l44 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1720 190 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1720 220 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {half cascode diode} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=P7 w=4u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 440 0 1 {name=l48 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {triode foot} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 440 0 0 {name=P1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 440 0 1 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 360 410 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {span reference: beta multiplier 1x side, eres device so it tracks 1/(k rb^2) of eres} 380 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 440 0 0 {name=P2A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l55 sig_type=std_logic lab=nt}
C {lab_pin.sym} 660 440 0 1 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 410 0 0 {name=l57 sig_type=std_logic lab=r}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=r}
T {4x side, n-well on its source like eres} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 440 0 0 {name=P2B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l59 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1000 440 0 1 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1040 410 0 0 {name=l61 sig_type=std_logic lab=r}
C {lab_pin.sym} 1040 440 0 0 {name=l62 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 440 0 0 {name=P2C w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 470 0 0 {name=l63 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1340 440 0 1 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 410 0 0 {name=l65 sig_type=std_logic lab=r}
C {lab_pin.sym} 1380 440 0 0 {name=l66 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 440 0 0 {name=P2D w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l67 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1680 440 0 1 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 410 0 0 {name=l69 sig_type=std_logic lab=r}
C {lab_pin.sym} 1720 440 0 0 {name=l70 sig_type=std_logic lab=r}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RB body=vss w=1u l=72.5u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 690 0 0 {name=l72 sig_type=std_logic lab=r}
T {rb, about 18 kohm, sets it = 10 ua} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 660 0 0 {name=NT w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 630 0 0 {name=l73 sig_type=std_logic lab=nt}
C {lab_pin.sym} 320 660 0 1 {name=l74 sig_type=std_logic lab=nt}
C {lab_pin.sym} 360 690 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {tracking sink diode, makes nt} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 660 0 0 {name=N2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 630 0 0 {name=l77 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 660 0 1 {name=l78 sig_type=std_logic lab=nt}
C {lab_pin.sym} 700 690 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l80 sig_type=std_logic lab=vss}
T {tracking sink, closes the loop} 720 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 660 0 0 {name=N7 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l81 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1000 660 0 1 {name=l82 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1040 690 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 660 0 0 {name=l84 sig_type=std_logic lab=vss}
T {10 ua into the pw diode, shared by both hi levels so its error is common} 1060 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 660 0 0 {name=P11 w=128u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 690 0 0 {name=l85 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1340 660 0 1 {name=l86 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1380 630 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 660 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {hi reference diode, low overdrive leaves vhp headroom at 3.0 v; l=4 and 512 um2 halve the span mirrors' ratio and vt errors} 1400 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 660 0 0 {name=P8 w=440u l=4u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l89 sig_type=std_logic lab=vhp}
C {lab_pin.sym} 1680 660 0 1 {name=l90 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1720 630 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 660 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {i_hi plus the dac strings, 37 ua; fingers near p11's 32 um} 1740 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=R1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l93 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -20 880 0 1 {name=l94 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 20 850 0 0 {name=l95 sig_type=std_logic lab=vhp}
C {lab_pin.sym} 20 880 0 0 {name=l96 sig_type=std_logic lab=vhp}
T {eres replica at i_hi, vhp = agnd + vsg; one eres device, as a stack changes vsg and a second would cost 31 ua} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 880 0 0 {name=P13 w=45.6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 910 0 0 {name=l97 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 320 880 0 1 {name=l98 sig_type=std_logic lab=pw}
C {lab_pin.sym} 360 850 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 880 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {i_lo less 1 ua, 0.36 of p11, so that with the strings' 5.8 ua each lo replica keeps i_lo} 380 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 880 0 0 {name=R2A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 910 0 0 {name=l101 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 660 880 0 1 {name=l102 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 700 850 0 0 {name=l103 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 700 880 0 0 {name=l104 sig_type=std_logic lab=vlp}
T {eres replica at i_lo; two separate devices at the eres density cut the vt spread by 1/sqrt(2)} 720 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 880 0 0 {name=R2B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 910 0 0 {name=l105 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1000 880 0 1 {name=l106 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1040 850 0 0 {name=l107 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 1040 880 0 0 {name=l108 sig_type=std_logic lab=vlp}
T {second replica at i_lo} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 880 0 0 {name=R3A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 910 0 0 {name=l109 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1340 880 0 1 {name=l110 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1380 850 0 0 {name=l111 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1380 880 0 0 {name=l112 sig_type=std_logic lab=agnd}
T {eres replica at i_lo, vln = agnd - vsg} 1400 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 880 0 0 {name=R3B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 910 0 0 {name=l113 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1680 880 0 1 {name=l114 sig_type=std_logic lab=vln}
C {lab_pin.sym} 1720 850 0 0 {name=l115 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1720 880 0 0 {name=l116 sig_type=std_logic lab=agnd}
T {second replica at i_lo} 1740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=N11 w=45.6u l=8u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l117 sig_type=std_logic lab=vln}
C {lab_pin.sym} -20 1100 0 1 {name=l118 sig_type=std_logic lab=nw}
C {lab_pin.sym} 20 1130 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {i_lo less 1 ua out of vln, as p13; fingers near n10's 16 um} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1100 0 0 {name=R4 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1130 0 0 {name=l121 sig_type=std_logic lab=vhn}
C {lab_pin.sym} 320 1100 0 1 {name=l122 sig_type=std_logic lab=vhn}
C {lab_pin.sym} 360 1070 0 0 {name=l123 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 360 1100 0 0 {name=l124 sig_type=std_logic lab=agnd}
T {eres replica at i_hi} 380 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1100 0 0 {name=P10 w=128u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l125 sig_type=std_logic lab=q10}
C {lab_pin.sym} 660 1100 0 1 {name=l126 sig_type=std_logic lab=pw}
C {lab_pin.sym} 700 1070 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1100 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {copy of p11, 10 ua into the nw diode} 720 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1100 0 0 {name=P10K w=64u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l129 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1000 1100 0 1 {name=l130 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1040 1070 0 0 {name=l131 sig_type=std_logic lab=q10}
C {lab_pin.sym} 1040 1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {cascode, holds p10's vds near p11's} 1060 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1100 0 0 {name=N10 w=128u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 0 {name=l133 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1340 1100 0 1 {name=l134 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1380 1130 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1100 0 0 {name=l136 sig_type=std_logic lab=vss}
T {hi sink diode, low overdrive leaves vhn headroom; l=8 and 1024 um2 for the ratio and matching} 1400 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1100 0 0 {name=N9 w=442.4u l=8u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 0 {name=l137 sig_type=std_logic lab=vhn}
C {lab_pin.sym} 1680 1100 0 1 {name=l138 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1720 1130 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1100 0 0 {name=l140 sig_type=std_logic lab=vss}
T {i_hi plus the dac strings; 442.4 um centres vhp - agnd against agnd - vhn over the corners (+1.8, 0, -2.0 mV)} 1740 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=S1 w=0.5u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l141 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 1320 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1290 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.8 ua} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1320 0 0 {name=S2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1290 0 0 {name=l145 sig_type=std_logic lab=su}
C {lab_pin.sym} 320 1320 0 1 {name=l146 sig_type=std_logic lab=nt}
C {lab_pin.sym} 360 1350 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1320 0 0 {name=l148 sig_type=std_logic lab=vss}
T {holds su low once nt is up} 380 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1320 0 0 {name=S3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1290 0 0 {name=l149 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 1320 0 1 {name=l150 sig_type=std_logic lab=su}
C {lab_pin.sym} 700 1350 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1320 0 0 {name=l152 sig_type=std_logic lab=vss}
T {start-up, pulls pg down from the zero state} 720 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1320 0 0 {name=S4 w=0.5u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 0 {name=l153 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1000 1320 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1290 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1320 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.8 ua} 1060 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1320 0 0 {name=S5 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1290 0 0 {name=l157 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1340 1320 0 1 {name=l158 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 1350 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1320 0 0 {name=l160 sig_type=std_logic lab=vss}
T {holds sv low once nb is up} 1400 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1320 0 0 {name=S6 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1290 0 0 {name=l161 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1680 1320 0 1 {name=l162 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1720 1350 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1320 0 0 {name=l164 sig_type=std_logic lab=vss}
T {start-up, pulls pb down from the zero state} 1740 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=W1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l165 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 1570 0 0 {name=l166 sig_type=std_logic lab=vss}
T {estimated} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 1540 0 0 {name=W2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 1510 0 0 {name=l167 sig_type=std_logic lab=r}
C {lab_pin.sym} 340 1570 0 0 {name=l168 sig_type=std_logic lab=vss}
T {estimated} 380 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 1540 0 0 {name=W3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 1510 0 0 {name=l169 sig_type=std_logic lab=su}
C {lab_pin.sym} 680 1570 0 0 {name=l170 sig_type=std_logic lab=vss}
T {estimated} 720 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1540 0 0 {name=W4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 0 {name=l171 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 1570 0 0 {name=l172 sig_type=std_logic lab=vss}
T {estimated} 1060 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1540 0 0 {name=W5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 1510 0 0 {name=l173 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1360 1570 0 0 {name=l174 sig_type=std_logic lab=vss}
T {estimated} 1400 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1540 0 0 {name=W6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 0 {name=l175 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1700 1570 0 0 {name=l176 sig_type=std_logic lab=vss}
T {estimated} 1740 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=W7 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l177 sig_type=std_logic lab=nw}
C {lab_pin.sym} 0 1790 0 0 {name=l178 sig_type=std_logic lab=vss}
T {estimated} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 1760 0 0 {name=W8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 1730 0 0 {name=l179 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 1790 0 0 {name=l180 sig_type=std_logic lab=vss}
T {estimated} 380 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 1760 0 0 {name=W9 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 1730 0 0 {name=l181 sig_type=std_logic lab=y}
C {lab_pin.sym} 680 1790 0 0 {name=l182 sig_type=std_logic lab=vss}
T {estimated} 720 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1760 0 0 {name=W10 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l183 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1020 1790 0 0 {name=l184 sig_type=std_logic lab=vss}
T {estimated} 1060 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1760 0 0 {name=W12 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 1730 0 0 {name=l185 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1360 1790 0 0 {name=l186 sig_type=std_logic lab=vss}
T {estimated} 1400 1800 0 0 0.15 0.15 {}
