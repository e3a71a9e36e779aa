v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/isplit.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=iin}
C {iopin.sym} -300 90 0 0 {name=p3 lab=o2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=o4}
C {iopin.sym} -300 150 0 0 {name=p5 lab=nb}
C {iopin.sym} -300 180 0 0 {name=p6 lab=pb}
C {iopin.sym} -300 210 0 0 {name=p7 lab=nc}
C {iopin.sym} -300 240 0 0 {name=p8 lab=pc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N0 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=m0}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input bias, 3.5 x iu = 35 ua, stays over 3x the 10 ua peak at every corner (iu >= 9.7 ua)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=N0K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=iin}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=nc}
C {lab_pin.sym} 360 30 0 0 {name=l7 sig_type=std_logic lab=m0}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cascode, puts n0's drain where the output sinks' are so the copies' dc offset cancels} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=NA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=iin}
C {lab_pin.sym} 700 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {regulating amplifier, holds iin one vgs above vss like a mirror input} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=PA w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {amplifier load, 1 x iu} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CC w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 1360 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {0.15 pf, puts the regulation loop's unity gain below the input node's pole (0.7 pf with the fixture)} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=NC w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l19 sig_type=std_logic lab=p}
C {lab_pin.sym} 1680 0 0 1 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1720 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {regulated common gate, weak inversion for gm; carries 35 ua less iin; zin about 300 ohm at 4 mhz} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=P1 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 220 0 1 {name=l24 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {mirror diode through its cascode; w/l 8 puts vov near 0.6 v: 21 um2 gives 0.45% copy matching with the p pole at about 3 deg} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=P1K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l27 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 360 190 0 0 {name=l29 sig_type=std_logic lab=k1}
C {lab_pin.sym} 360 220 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {diode-side cascode, same as the copies' so vds matches} 380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 220 0 0 {name=P2 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 250 0 0 {name=l31 sig_type=std_logic lab=k2}
C {lab_pin.sym} 660 220 0 1 {name=l32 sig_type=std_logic lab=p}
C {lab_pin.sym} 700 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {copy to o2} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 220 0 0 {name=P2K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l35 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1000 220 0 1 {name=l36 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 1040 190 0 0 {name=l37 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1040 220 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {output cascode, short for a small k-node pole} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 220 0 0 {name=P4 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l39 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1340 220 0 1 {name=l40 sig_type=std_logic lab=p}
C {lab_pin.sym} 1380 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {copy to o4} 1400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 220 0 0 {name=P4K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l43 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1680 220 0 1 {name=l44 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 1720 190 0 0 {name=l45 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1720 220 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {output cascode} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=PX w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=pcl}
C {lab_pin.sym} -20 440 0 1 {name=l48 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {cascode bias diode, vov 0.9 v leaves 0.44 v across p1 at slow} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 440 0 0 {name=NX w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l51 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 320 440 0 1 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 470 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 440 0 0 {name=l54 sig_type=std_logic lab=vss}
T {half unit into the bias diode} 380 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 440 0 0 {name=N2 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=l55 sig_type=std_logic lab=m2}
C {lab_pin.sym} 660 440 0 1 {name=l56 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 470 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=vss}
T {o2 bias sink, cancels the copied 35 ua} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 440 0 0 {name=N2K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l59 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1000 440 0 1 {name=l60 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1040 470 0 0 {name=l61 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1040 440 0 0 {name=l62 sig_type=std_logic lab=vss}
T {output cascode} 1060 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 440 0 0 {name=N4 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 410 0 0 {name=l63 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1340 440 0 1 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {o4 bias sink} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 440 0 0 {name=N4K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 410 0 0 {name=l67 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1680 440 0 1 {name=l68 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1720 470 0 0 {name=l69 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1720 440 0 0 {name=l70 sig_type=std_logic lab=vss}
T {output cascode} 1740 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=W1 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l71 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 690 0 0 {name=l72 sig_type=std_logic lab=vss}
T {input wiring, estimated} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 660 0 0 {name=W2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l73 sig_type=std_logic lab=o2}
C {lab_pin.sym} 340 690 0 0 {name=l74 sig_type=std_logic lab=vss}
T {estimated} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 660 0 0 {name=W4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l75 sig_type=std_logic lab=o4}
C {lab_pin.sym} 680 690 0 0 {name=l76 sig_type=std_logic lab=vss}
T {estimated} 720 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1020 660 0 0 {name=W5 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l77 sig_type=std_logic lab=p}
C {lab_pin.sym} 1020 690 0 0 {name=l78 sig_type=std_logic lab=vss}
T {estimated} 1060 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 660 0 0 {name=W6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 630 0 0 {name=l79 sig_type=std_logic lab=g}
C {lab_pin.sym} 1360 690 0 0 {name=l80 sig_type=std_logic lab=vss}
T {estimated} 1400 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 660 0 0 {name=W7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l81 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 1700 690 0 0 {name=l82 sig_type=std_logic lab=vss}
T {estimated} 1740 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=W8 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l83 sig_type=std_logic lab=m0}
C {lab_pin.sym} 0 910 0 0 {name=l84 sig_type=std_logic lab=vss}
T {estimated} 40 920 0 0 0.15 0.15 {}
