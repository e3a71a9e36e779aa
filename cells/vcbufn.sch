v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/vcbufn.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=in}
C {iopin.sym} -300 90 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=fb}
C {iopin.sym} -300 150 0 0 {name=p5 lab=nb}
C {iopin.sym} -300 180 0 0 {name=p6 lab=pb}
C {iopin.sym} -300 210 0 0 {name=p7 lab=nc}
C {iopin.sym} -300 240 0 0 {name=p8 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {error pair, short for ft; half the old gate area keeps fb's load below out's; 1.1 mV of the offset sigma} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=M2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {error pair, sense side} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=M3 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail, half unit, 5 uA} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=M4 w=7.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1040 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fold sink, half unit, 5 uA; its gm is above the pair's, so 60 um2 (0.9 mV sigma(VT)); 7.5 not 8 for the long device's higher current} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=M5 w=7.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 0 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fold sink, half unit, 5 uA} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M6 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 sig_type=std_logic lab=m}
C {lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1720 30 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {fold cascode, 2.5 uA} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M7 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 220 0 1 {name=l26 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {fold cascode, 2.5 uA} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=M8 w=3u l=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 220 0 1 {name=l30 sig_type=std_logic lab=m}
C {lab_pin.sym} 360 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror diode, W/L 2.3 for a lower gm at about the old gate area: mirror pole near 80 MHz} 380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 220 0 0 {name=M9 w=3u l=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 250 0 0 {name=l33 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 220 0 1 {name=l34 sig_type=std_logic lab=m}
C {lab_pin.sym} 700 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {mirror output} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1020 220 0 0 {name=C1 w=7.8u l=7.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {dominant pole, outer loop near 25 MHz: its gain at 4 MHz divides the follower's zout} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=M10 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 0 {name=l39 sig_type=std_logic lab=d}
C {lab_pin.sym} 1340 220 0 1 {name=l40 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 250 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 220 0 0 {name=l42 sig_type=std_logic lab=vss}
T {follower, fixed current so fixed vgs} 1400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 220 0 0 {name=M11 w=32u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 1680 220 0 1 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 190 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 220 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {follower source, two units, 20 uA: gm10 and the shunt's floor current set zout} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M13 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 1 {name=l48 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {level shift, lets out rise to vgs of the shunt + 0.8 V} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 440 0 0 {name=M14 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l51 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 440 0 1 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 470 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 440 0 0 {name=l54 sig_type=std_logic lab=vss}
T {level shift sink, half unit, 5 uA} 380 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 440 0 0 {name=M12 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 440 0 1 {name=l56 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 470 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=vss}
T {shunt sink, carries load plus 20 uA, near triode at 3.0 V} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1020 440 0 0 {name=C2 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l59 sig_type=std_logic lab=d}
C {lab_pin.sym} 1020 470 0 0 {name=l60 sig_type=std_logic lab=vss}
T {dominant pole of the shunt loop, set against the out-node pole; more costs inductive zout} 1060 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 440 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 410 0 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 470 0 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 440 0 0 {name=C4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 1700 470 0 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l65 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 690 0 0 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire load} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 660 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l67 sig_type=std_logic lab=g}
C {lab_pin.sym} 340 690 0 0 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load} 380 700 0 0 0.15 0.15 {}
