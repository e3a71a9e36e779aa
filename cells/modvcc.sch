v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/spice2sch.py from cells/modvcc.spice; edit the source and run it again} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=ref}
C {iopin.sym} -300 90 0 0 {name=p3 lab=y1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=y2}
C {iopin.sym} -300 150 0 0 {name=p5 lab=x}
C {iopin.sym} -300 180 0 0 {name=p6 lab=xfb}
C {iopin.sym} -300 210 0 0 {name=p7 lab=zp1}
C {iopin.sym} -300 240 0 0 {name=p8 lab=zp2}
C {iopin.sym} -300 270 0 0 {name=p9 lab=zp3}
C {iopin.sym} -300 300 0 0 {name=p10 lab=zn1}
C {iopin.sym} -300 330 0 0 {name=p11 lab=nb}
C {iopin.sym} -300 360 0 0 {name=p12 lab=pb}
C {iopin.sym} -300 390 0 0 {name=p13 lab=nc}
C {iopin.sym} -300 420 0 0 {name=p14 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=PTA1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {y pair tail, 2 x iu} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=PTA2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=ta}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=PA1 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=y1}
C {lab_pin.sym} 700 -30 0 0 {name=l11 sig_type=std_logic lab=ta}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {y pair, same size as the ref pair so that beta = 1} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=PA2 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=PTB1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1340 0 0 1 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {ref pair tail, 2 x iu} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=PTB2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=PB1 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 220 0 1 {name=l26 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {ref pair, xfb on the output side for negative feedback} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 220 0 0 {name=PB2 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 220 0 1 {name=l30 sig_type=std_logic lab=xfb}
C {lab_pin.sym} 360 190 0 0 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 220 0 0 {name=NL1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l33 sig_type=std_logic lab=ma}
C {lab_pin.sym} 660 220 0 1 {name=l34 sig_type=std_logic lab=na}
C {lab_pin.sym} 700 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {mirror load, unit density at short l for a fast y1 path} 720 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=NL1K w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 1000 220 0 1 {name=l38 sig_type=std_logic lab=kl}
C {lab_pin.sym} 1040 250 0 0 {name=l39 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1040 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {low-voltage cascode on the local level kl, not nc} 1060 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=NL2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 0 {name=l41 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1340 220 0 1 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 1380 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 220 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=NL2K w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 0 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 1680 220 0 1 {name=l46 sig_type=std_logic lab=kl}
C {lab_pin.sym} 1720 250 0 0 {name=l47 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1720 220 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode, first-stage gain for beta; on nc it had 24 mV left at slow, on kl 85 mV} 1740 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=PKL w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=kl}
C {lab_pin.sym} -20 440 0 1 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 410 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {half unit into the load cascode level kl} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 440 0 0 {name=NKL w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l53 sig_type=std_logic lab=kl}
C {lab_pin.sym} 320 440 0 1 {name=l54 sig_type=std_logic lab=kl}
C {lab_pin.sym} 360 470 0 0 {name=l55 sig_type=std_logic lab=kf}
C {lab_pin.sym} 360 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {replica of nl2k at its density} 380 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 440 0 0 {name=NKF w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=l57 sig_type=std_logic lab=kf}
C {lab_pin.sym} 660 440 0 1 {name=l58 sig_type=std_logic lab=kl}
C {lab_pin.sym} 700 470 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l60 sig_type=std_logic lab=vss}
T {triode foot, half the bias cell's l: kl sits about 0.1 V below nc, sharing g's 0.26 V at slow between nl2 and nl2k} 720 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 440 0 0 {name=PKD w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l61 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1000 440 0 1 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 410 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 440 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {half unit into the sense cascode level kd} 1060 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 440 0 0 {name=NKD w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 410 0 0 {name=l65 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1340 440 0 1 {name=l66 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1380 470 0 0 {name=l67 sig_type=std_logic lab=kdf}
C {lab_pin.sym} 1380 440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {replica of the sense and copy cascodes at their density} 1400 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 440 0 0 {name=RKD body=vss w=0.5u l=200u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l69 sig_type=std_logic lab=kdf}
C {lab_pin.sym} 1700 470 0 0 {name=l70 sig_type=std_logic lab=vss}
T {103 kohm lift: degeneration drop + vdsat of nd + margin, set so that nd and ndk each keep 27 mV at the +-80 mV peaks (fast devices, wcs passives); rppd, so it does not grow with vdsat when hot (a triode foot left ndk 40 mV short at fast)} 1740 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CC w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l71 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 690 0 0 {name=l72 sig_type=std_logic lab=dz}
T {small on purpose (its current leaves the sensed current); 3 um sets 45+ deg at code 0, where the light load leaves most loop gain} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 660 0 0 {name=PS1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 690 0 0 {name=l73 sig_type=std_logic lab=sx}
C {lab_pin.sym} 320 660 0 1 {name=l74 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {x branch source, 3 x iu} 380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 660 0 0 {name=PS2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 690 0 0 {name=l77 sig_type=std_logic lab=sx}
C {lab_pin.sym} 660 660 0 1 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 660 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 660 0 0 {name=PS3 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l81 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1000 660 0 1 {name=l82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 660 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 660 0 0 {name=PSK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 690 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 660 0 1 {name=l86 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1380 630 0 0 {name=l87 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1380 660 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {cascode, same drain voltage as the z copies' sources} 1400 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 660 0 0 {name=MF w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l89 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1680 660 0 1 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 630 0 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 660 0 0 {name=l92 sig_type=std_logic lab=x}
T {x follower, body on its source in its own n-well} 1740 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RZ body=vss w=0.5u l=19.5u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 910 0 0 {name=l94 sig_type=std_logic lab=xz}
T {10 kohm: above 1/(2 pi rz cx), 64 mhz, x sees rz and not cx, so cx adds no pole to the x loop (bench margin 66 to 68 deg; a bare 200 ff left 33 to 41); 0.3% of the lead lost at 4 mhz} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 880 0 0 {name=CX w=12.8u l=12.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 850 0 0 {name=l95 sig_type=std_logic lab=xz}
C {lab_pin.sym} 340 910 0 0 {name=l96 sig_type=std_logic lab=vss}
T {248 ff lead: its current leaves x through mf, so every copy carries v(x) s cx; at the trimmed code r c is fixed by the trim, so the lead is cx/c, 2.6 deg at every corner, against the 2.3 to 2.4 deg that follower and copies lag there at every corner; rppd leads fall from slow to fast} 380 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 880 0 0 {name=ND w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 850 0 0 {name=l97 sig_type=std_logic lab=ds}
C {lab_pin.sym} 660 880 0 1 {name=l98 sig_type=std_logic lab=dz}
C {lab_pin.sym} 700 910 0 0 {name=l99 sig_type=std_logic lab=sd}
C {lab_pin.sym} 700 880 0 0 {name=l100 sig_type=std_logic lab=vss}
T {sense diode; 6 um2 and w/l 24 keep vgs and dz low at slow, the copies match through their degeneration; dz sits at 1/gm + rs, 8 kohm at every corner, so its lag does not move with the corner} 720 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 880 0 0 {name=RD body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 850 0 0 {name=l101 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1020 910 0 0 {name=l102 sig_type=std_logic lab=vss}
T {5.2 kohm, gm rs near 2, 0.16 V at 30 ua: cuts the vt term of the copy mismatch by 3 (zp3/zp1 0.46% rms at slow over 20 samples, was 3.6%); 80 um2 for 1.5%.um rsh mismatch} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 880 0 0 {name=NDK w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=l103 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1340 880 0 1 {name=l104 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1380 910 0 0 {name=l105 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1380 880 0 0 {name=l106 sig_type=std_logic lab=vss}
T {low-voltage cascode on kd, copies see the same vds; 48 um for a small vdsat and a small vgs swing hot: at 24 um nd had 4.5 mV left at the -80 mV peak, fast devices with wcs passives} 1400 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 880 0 0 {name=N1 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 850 0 0 {name=l107 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1680 880 0 1 {name=l108 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1720 910 0 0 {name=l109 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1720 880 0 0 {name=l110 sig_type=std_logic lab=vss}
T {zp1 copy, same as nd; no lead capacitor across its rs: rs c lead fell from 1.3 deg at slow to 0.8 at fast} 1740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1 body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l111 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 0 1130 0 0 {name=l112 sig_type=std_logic lab=vss}
T {degeneration as rd; each copy its own instance so mismatch shows} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1100 0 0 {name=N1K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l113 sig_type=std_logic lab=zp1}
C {lab_pin.sym} 320 1100 0 1 {name=l114 sig_type=std_logic lab=kd}
C {lab_pin.sym} 360 1130 0 0 {name=l115 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {cascode as ndk} 380 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1100 0 0 {name=P1A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l117 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 1100 0 1 {name=l118 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 1070 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1100 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {zp1 source, cancels the 30 ua bias} 720 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1100 0 0 {name=P1B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l121 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 1100 0 1 {name=l122 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1070 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1100 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1100 0 0 {name=P1C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1130 0 0 {name=l125 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 1100 0 1 {name=l126 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 1070 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1100 0 0 {name=P1K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 0 {name=l129 sig_type=std_logic lab=zp1}
C {lab_pin.sym} 1680 1100 0 1 {name=l130 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1720 1070 0 0 {name=l131 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1720 1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=N2 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l133 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 1320 0 1 {name=l134 sig_type=std_logic lab=dz}
C {lab_pin.sym} 20 1350 0 0 {name=l135 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 20 1320 0 0 {name=l136 sig_type=std_logic lab=vss}
T {zp2 copy} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 1320 0 0 {name=R2 body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=l137 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 340 1350 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1320 0 0 {name=N2K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1290 0 0 {name=l139 sig_type=std_logic lab=zp2}
C {lab_pin.sym} 660 1320 0 1 {name=l140 sig_type=std_logic lab=kd}
C {lab_pin.sym} 700 1350 0 0 {name=l141 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 1320 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1320 0 0 {name=P2A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 0 {name=l143 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1000 1320 0 1 {name=l144 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1290 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1320 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {zp2 source} 1060 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1320 0 0 {name=P2B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1350 0 0 {name=l147 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1340 1320 0 1 {name=l148 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 1290 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1320 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1320 0 0 {name=P2C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 0 {name=l151 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1680 1320 0 1 {name=l152 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 1290 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1320 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=P2K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l155 sig_type=std_logic lab=zp2}
C {lab_pin.sym} -20 1540 0 1 {name=l156 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1510 0 0 {name=l157 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1540 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1540 0 0 {name=N3 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1510 0 0 {name=l159 sig_type=std_logic lab=d3}
C {lab_pin.sym} 320 1540 0 1 {name=l160 sig_type=std_logic lab=dz}
C {lab_pin.sym} 360 1570 0 0 {name=l161 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 360 1540 0 0 {name=l162 sig_type=std_logic lab=vss}
T {zp3 copy} 380 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 1540 0 0 {name=R3 body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 680 1510 0 0 {name=l163 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 680 1570 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1540 0 0 {name=N3K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l165 sig_type=std_logic lab=zp3}
C {lab_pin.sym} 1000 1540 0 1 {name=l166 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1040 1570 0 0 {name=l167 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1040 1540 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1540 0 0 {name=P3A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 0 {name=l169 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1340 1540 0 1 {name=l170 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 1510 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1540 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {zp3 source} 1400 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1540 0 0 {name=P3B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 0 {name=l173 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1680 1540 0 1 {name=l174 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 1510 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1540 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=P3C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l177 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1760 0 1 {name=l178 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1730 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1760 0 0 {name=P3K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1790 0 0 {name=l181 sig_type=std_logic lab=zp3}
C {lab_pin.sym} 320 1760 0 1 {name=l182 sig_type=std_logic lab=pc}
C {lab_pin.sym} 360 1730 0 0 {name=l183 sig_type=std_logic lab=s3}
C {lab_pin.sym} 360 1760 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1760 0 0 {name=N4 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1730 0 0 {name=l185 sig_type=std_logic lab=d4}
C {lab_pin.sym} 660 1760 0 1 {name=l186 sig_type=std_logic lab=dz}
C {lab_pin.sym} 700 1790 0 0 {name=l187 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 700 1760 0 0 {name=l188 sig_type=std_logic lab=vss}
T {copy into the zn1 inverter} 720 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 1760 0 0 {name=R4 body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l189 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1020 1790 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1760 0 0 {name=N4K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1730 0 0 {name=l191 sig_type=std_logic lab=e}
C {lab_pin.sym} 1340 1760 0 1 {name=l192 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1380 1790 0 0 {name=l193 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1380 1760 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1760 0 0 {name=PE w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1790 0 0 {name=l195 sig_type=std_logic lab=es}
C {lab_pin.sym} 1680 1760 0 1 {name=l196 sig_type=std_logic lab=e}
C {lab_pin.sym} 1720 1730 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1760 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {inverter diode, unit density at short l} 1740 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=PEK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l199 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 1980 0 1 {name=l200 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1950 0 0 {name=l201 sig_type=std_logic lab=es}
C {lab_pin.sym} 20 1980 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1980 0 0 {name=PN w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2010 0 0 {name=l203 sig_type=std_logic lab=s4}
C {lab_pin.sym} 320 1980 0 1 {name=l204 sig_type=std_logic lab=e}
C {lab_pin.sym} 360 1950 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1980 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {zn1 copy} 380 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1980 0 0 {name=PNK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2010 0 0 {name=l207 sig_type=std_logic lab=zn1}
C {lab_pin.sym} 660 1980 0 1 {name=l208 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 1950 0 0 {name=l209 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 1980 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1980 0 0 {name=PRA w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2010 0 0 {name=l211 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1000 1980 0 1 {name=l212 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1950 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1980 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {replica of the x branch source, so the zn1 sink matches it and not an nb unit} 1060 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1980 0 0 {name=PRB w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2010 0 0 {name=l215 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1340 1980 0 1 {name=l216 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 1950 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1980 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1980 0 0 {name=PRC w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2010 0 0 {name=l219 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1680 1980 0 1 {name=l220 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 1950 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1980 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=PRK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l223 sig_type=std_logic lab=r}
C {lab_pin.sym} -20 2200 0 1 {name=l224 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 2170 0 0 {name=l225 sig_type=std_logic lab=sr}
C {lab_pin.sym} 20 2200 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2200 0 0 {name=NR w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2170 0 0 {name=l227 sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 2200 0 1 {name=l228 sig_type=std_logic lab=r}
C {lab_pin.sym} 360 2230 0 0 {name=l229 sig_type=std_logic lab=srn}
C {lab_pin.sym} 360 2200 0 0 {name=l230 sig_type=std_logic lab=vss}
T {replica diode} 380 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 2200 0 0 {name=RR body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 680 2170 0 0 {name=l231 sig_type=std_logic lab=srn}
C {lab_pin.sym} 680 2230 0 0 {name=l232 sig_type=std_logic lab=vss}
T {replica and sink degenerated as the copies, so the zn1 offset stays small} 720 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2200 0 0 {name=NRK w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l233 sig_type=std_logic lab=r}
C {lab_pin.sym} 1000 2200 0 1 {name=l234 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1040 2230 0 0 {name=l235 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1040 2200 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2200 0 0 {name=N5 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2170 0 0 {name=l237 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1340 2200 0 1 {name=l238 sig_type=std_logic lab=r}
C {lab_pin.sym} 1380 2230 0 0 {name=l239 sig_type=std_logic lab=s5n}
C {lab_pin.sym} 1380 2200 0 0 {name=l240 sig_type=std_logic lab=vss}
T {zn1 sink, cancels the 30 ua bias} 1400 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 2200 0 0 {name=R5 body=vss w=2u l=40u b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l241 sig_type=std_logic lab=s5n}
C {lab_pin.sym} 1700 2230 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2420 0 0 {name=N5K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l243 sig_type=std_logic lab=zn1}
C {lab_pin.sym} -20 2420 0 1 {name=l244 sig_type=std_logic lab=kd}
C {lab_pin.sym} 20 2450 0 0 {name=l245 sig_type=std_logic lab=d5}
C {lab_pin.sym} 20 2420 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2420 0 0 {name=TN w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2390 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2420 0 1 {name=l248 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 2450 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2420 0 0 {name=l250 sig_type=std_logic lab=vss}
T {nb is not used here, gate load only so the port is not left open} 380 2460 0 0 0.15 0.15 {}
