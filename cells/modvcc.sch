v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {modvcc: MO-DVCC, V(x) = V(ref) + V(y1) - V(y2); zp1, zp2, zp3 carry +I(x), zn1 carries -I(x)} -500 -260 0 0 0.5 0.5 {}
T {two pmos input pairs on one cascoded mirror load drive the follower MF; its drain current, the x current, is sensed by the diode ND and copied (rppd degenerated) to the z outputs
the x wire loads are not drawn: the layout extraction carries them} -500 -190 0 0 0.2 0.2 {}
C {iopin.sym} -500 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -500 1200 0 1 {name=p1 lab=vss}
C {ipin.sym} -500 440 0 0 {name=p2 lab=ref}
C {ipin.sym} -500 320 0 0 {name=p3 lab=y1}
C {ipin.sym} -500 380 0 0 {name=p4 lab=y2}
C {opin.sym} 7100 420 0 0 {name=p5 lab=x}
C {ipin.sym} -500 500 0 0 {name=p6 lab=xfb}
C {opin.sym} 7100 480 0 0 {name=p7 lab=zp1}
C {opin.sym} 7100 540 0 0 {name=p8 lab=zp2}
C {opin.sym} 7100 600 0 0 {name=p9 lab=zp3}
C {opin.sym} 7100 660 0 0 {name=p10 lab=zn1}
C {ipin.sym} -500 1060 0 0 {name=p11 lab=nb}
C {ipin.sym} -500 600 0 0 {name=p12 lab=pb}
C {ipin.sym} -500 720 0 0 {name=p13 lab=nc}
C {ipin.sym} -500 660 0 0 {name=p14 lab=pc}
T {nc: not used here, the load cascode runs on the local level kl} -480 730 0 0 0.15 0.15 {}
N -500 0 7100 0 {lab=vdd}
N -500 1200 7100 1200 {lab=vss}
T {input stage: y pair and ref pair on their own tails, one cascoded mirror load} 0 -60 0 0 0.25 0.25 {}
N 100 0 100 110 {lab=vdd}
N 100 110 100 140 {lab=vdd}
N 500 0 500 110 {lab=vdd}
N 500 110 500 140 {lab=vdd}
N 800 0 800 110 {lab=vdd}
N 800 110 800 140 {lab=vdd}
N 1200 0 1200 110 {lab=vdd}
N 1200 110 1200 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 140 0 0 {name=PTA1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 140 0 0 {name=l10 lab=pb}
T {y pair tail, 2 x iu} 210 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 1 {name=PTA2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l11 lab=pb}
N 100 170 100 230 {lab=ta}
N 100 230 100 290 {lab=ta}
N 500 170 500 230 {lab=ta}
N 500 230 500 290 {lab=ta}
N 100 230 500 230 {lab=ta}
C {lab_wire.sym} 300 230 0 0 {name=l12 lab=ta}
N -500 320 60 320 {lab=y1}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 320 0 0 {name=PA1 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 320 180 320 {lab=vdd}
C {lab_pin.sym} 180 320 0 1 {name=l13 lab=vdd}
T {y pair, same size as the ref pair
so that beta = 1} 111 362 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 1 {name=PA2 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 320 0 1 {name=l14 lab=y2}
N 500 320 420 320 {lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 140 0 0 {name=PTB1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 140 0 0 {name=l16 lab=pb}
T {ref pair tail, 2 x iu} 910 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 140 0 1 {name=PTB2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 140 0 1 {name=l17 lab=pb}
N 800 170 800 230 {lab=tb}
N 800 230 800 290 {lab=tb}
N 1200 170 1200 230 {lab=tb}
N 1200 230 1200 290 {lab=tb}
N 800 230 1200 230 {lab=tb}
C {lab_wire.sym} 1000 230 0 0 {name=l18 lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 320 0 0 {name=PB1 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 320 0 0 {name=l19 lab=ref}
N 800 320 880 320 {lab=vdd}
C {lab_pin.sym} 880 320 0 1 {name=l20 lab=vdd}
T {ref pair, xfb on the output
side for negative feedback} 811 362 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 320 0 1 {name=PB2 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 320 0 1 {name=l21 lab=xfb}
N 1200 320 1120 320 {lab=vdd}
C {lab_pin.sym} 1120 320 0 0 {name=l22 lab=vdd}
N 100 350 100 440 {lab=na}
N 100 440 100 670 {lab=na}
N 800 350 800 440 {lab=na}
N 100 440 300 440 {lab=na}
N 300 440 800 440 {lab=na}
C {lab_wire.sym} 600 440 0 0 {name=l23 lab=na}
N 500 350 500 400 {lab=g}
N 1200 350 1200 400 {lab=g}
N 500 400 1200 400 {lab=g}
C {lab_wire.sym} 700 400 0 0 {name=l24 lab=g}
N 1200 400 1200 670 {lab=g}
N 1200 400 2260 400 {lab=g}
N 300 440 300 880 {lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 700 0 1 {name=NL1K w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 700 20 700 {lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l25 lab=vss}
T {low-voltage cascode on the
local level kl, not nc} 150 712 0 0 0.15 0.15 {}
N 140 700 1100 700 {lab=kl}
N 1100 700 1160 700 {lab=kl}
C {lab_wire.sym} 700 700 0 0 {name=l26 lab=kl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 700 0 0 {name=NL2K w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 700 1280 700 {lab=vss}
C {lab_pin.sym} 1280 700 0 1 {name=l27 lab=vss}
T {cascode, first-stage gain for beta; on nc it had
24 mV left at slow, on kl 85 mV} 1330 685 0 0 0.15 0.15 {}
N 100 730 100 850 {lab=ma}
C {lab_wire.sym} 100 790 0 0 {name=l28 lab=ma}
N 1200 730 1200 850 {lab=mg}
C {lab_wire.sym} 1200 830 0 0 {name=l29 lab=mg}
N 1100 700 1100 790 {lab=kl}
N 1100 790 1640 790 {lab=kl}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 880 0 1 {name=NL1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load, unit density at short l
for a fast y1 path} 150 895 0 0 0.15 0.15 {}
N 140 880 300 880 {lab=na}
N 300 880 1160 880 {lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 880 0 0 {name=NL2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 910 100 880 {lab=vss}
N 100 910 100 1200 {lab=vss}
N 1200 910 1200 880 {lab=vss}
N 1200 910 1200 1200 {lab=vss}
T {load cascode level kl} 1600 -60 0 0 0.25 0.25 {}
N 1700 0 1700 110 {lab=vdd}
N 1700 110 1700 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=PKL w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 140 0 0 {name=l30 lab=pb}
T {half unit into the load cascode level kl} 1810 125 0 0 0.15 0.15 {}
N 1700 170 1700 620 {lab=kl}
N 1700 620 1700 670 {lab=kl}
C {lab_wire.sym} 1700 540 0 0 {name=l31 lab=kl}
N 1700 620 1640 620 {lab=kl}
N 1640 620 1640 700 {lab=kl}
N 1640 700 1660 700 {lab=kl}
N 1640 700 1640 790 {lab=kl}
N 1640 790 1640 880 {lab=kl}
N 1640 880 1660 880 {lab=kl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 700 0 0 {name=NKL w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1700 700 1780 700 {lab=vss}
C {lab_pin.sym} 1780 700 0 1 {name=l32 lab=vss}
T {replica of nl2k at its density} 1830 685 0 0 0.15 0.15 {}
N 1700 730 1700 850 {lab=kf}
C {lab_wire.sym} 1700 770 0 0 {name=l33 lab=kf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 880 0 0 {name=NKF w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode foot, half the bias cell's l: kl sits about
0.1 V below nc, sharing g's 0.26 V at slow
between nl2 and nl2k} 1810 865 0 0 0.15 0.15 {}
N 1700 910 1700 880 {lab=vss}
N 1700 910 1700 1200 {lab=vss}
N -500 1060 -280 1060 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 1060 0 0 {name=TN w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -240 1030 -240 1060 {lab=vss}
N -240 1060 -240 1090 {lab=vss}
N -240 1090 -240 1200 {lab=vss}
T {nb is not used here, gate load only
so the port is not left open} -130 1045 0 0 0.15 0.15 {}
T {x branch: source, cascode, follower MF; sense diode ND} 2200 -60 0 0 0.25 0.25 {}
N 2280 0 2280 110 {lab=vdd}
N 2280 110 2280 140 {lab=vdd}
N 2480 0 2480 110 {lab=vdd}
N 2480 110 2480 140 {lab=vdd}
N 2680 0 2680 110 {lab=vdd}
N 2680 110 2680 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 140 0 0 {name=PS1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 140 0 0 {name=l40 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 140 0 0 {name=PS2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 140 0 0 {name=l41 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 140 0 0 {name=PS3 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 140 0 0 {name=l42 lab=pb}
N 2280 170 2280 230 {lab=sx}
N 2480 170 2480 230 {lab=sx}
N 2680 170 2680 230 {lab=sx}
N 2280 230 2480 230 {lab=sx}
N 2480 230 2680 230 {lab=sx}
N 2480 230 2480 290 {lab=sx}
C {lab_wire.sym} 2580 230 0 0 {name=l43 lab=sx}
T {x branch source, 3 x iu} 2500 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 320 0 0 {name=PSK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 320 0 0 {name=l44 lab=pc}
N 2480 320 2560 320 {lab=vdd}
C {lab_pin.sym} 2560 320 0 1 {name=l45 lab=vdd}
T {cascode, same drain voltage as the z copies' sources} 2610 305 0 0 0.15 0.15 {}
N 2480 350 2480 420 {lab=x}
N 2480 420 2480 490 {lab=x}
N 2480 420 2700 420 {lab=x}
C {lab_wire.sym} 2700 420 0 0 {name=l46 lab=x}
N 2260 400 2260 520 {lab=g}
N 2260 520 2440 520 {lab=g}
N 2260 520 2260 570 {lab=g}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 520 0 0 {name=MF w=64u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 490 2480 520 {lab=x}
T {x follower, body on its source in its own n-well;
64/0.4 for a small vdsat and vsg at little more gate:
at the -80 mV peak (slow_hot) x - dz leaves it 11 mV
and g stays high enough for nl2k (at 40/0.5 mf was
16 mV out, nl2k 27; 72/0.5 lagged x 0.27 deg more)} 2610 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2260 600 0 0 {name=CC w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
T {small on purpose (its current leaves the
sensed current); 3 um sets 45+ deg at code 0,
where the light load leaves most loop gain} 2235 550 0 1 0.15 0.15 {}
N 2260 630 2260 650 {lab=dz}
N 2260 650 2380 650 {lab=dz}
N 2480 550 2480 610 {lab=dz}
N 2480 610 2480 670 {lab=dz}
C {lab_wire.sym} 2480 590 0 0 {name=l47 lab=dz}
N 2480 610 2380 610 {lab=dz}
N 2380 610 2380 650 {lab=dz}
N 2380 650 2380 880 {lab=dz}
N 2380 880 2440 880 {lab=dz}
N 2380 880 2380 960 {lab=dz}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 700 0 0 {name=NDK w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 700 0 0 {name=l48 lab=kd}
N 2480 700 2560 700 {lab=vss}
C {lab_pin.sym} 2560 700 0 1 {name=l49 lab=vss}
T {low-voltage cascode on kd, copies see the same vds;
48 um for a small vdsat and a small vgs swing hot:
at 24 um nd had 4.5 mV left at the -80 mV peak,
fast devices with wcs passives} 2610 685 0 0 0.15 0.15 {}
N 2480 730 2480 850 {lab=ds}
C {lab_wire.sym} 2480 800 0 0 {name=l50 lab=ds}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 880 0 0 {name=ND w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 880 2560 880 {lab=vss}
C {lab_pin.sym} 2560 880 0 1 {name=l51 lab=vss}
T {sense diode; 6 um2 and w/l 24 keep vgs and dz low
at slow, the copies match through their degeneration;
dz sits at 1/gm + rs, 8 kohm at every corner,
so its lag does not move with the corner} 2610 840 0 0 0.15 0.15 {}
N 2480 910 2480 1030 {lab=sd}
C {lab_wire.sym} 2480 1010 0 0 {name=l52 lab=sd}
C {sg13g2_pr/rppd.sym} 2480 1060 0 0 {name=RD body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
T {5.2 kohm, gm rs near 2, 0.16 V at 30 uA: cuts the vt
term of the copy mismatch by 3 (zp3/zp1 0.46% rms
at slow over 20 samples, was 3.6%); 80 um2 for
1.5%.um rsh mismatch} 2610 1000 0 0 0.15 0.15 {}
N 2480 1090 2480 1200 {lab=vss}
T {sense cascode level kd} 3300 -60 0 0 0.25 0.25 {}
N 3400 0 3400 110 {lab=vdd}
N 3400 110 3400 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 140 0 0 {name=PKD w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 140 0 0 {name=l60 lab=pb}
T {half unit into the sense cascode level kd} 3530 125 0 0 0.15 0.15 {}
N 3400 170 3400 450 {lab=kd}
N 3400 450 3400 620 {lab=kd}
N 3400 620 3400 670 {lab=kd}
N 3400 450 3460 450 {lab=kd}
C {lab_pin.sym} 3460 450 0 1 {name=l61 lab=kd}
N 3400 620 3340 620 {lab=kd}
N 3340 620 3340 700 {lab=kd}
N 3340 700 3360 700 {lab=kd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 700 0 0 {name=NKD w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3400 700 3480 700 {lab=vss}
C {lab_pin.sym} 3480 700 0 1 {name=l62 lab=vss}
T {replica of the sense and copy cascodes
at their density} 3530 685 0 0 0.15 0.15 {}
N 3400 730 3400 800 {lab=kdf}
N 3400 800 3400 1030 {lab=kdf}
C {lab_wire.sym} 3400 800 0 0 {name=l63 lab=kdf}
N 3400 800 3520 800 {lab=kdf}
N 3520 800 3580 800 {lab=kdf}
N 3580 800 3580 850 {lab=kdf}
N 3520 800 3520 880 {lab=kdf}
N 3520 880 3540 880 {lab=kdf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 880 0 0 {name=NKC w=2.6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3580 880 3660 880 {lab=vss}
C {lab_pin.sym} 3660 880 0 1 {name=l65 lab=vss}
N 3580 910 3580 930 {lab=vss}
N 3580 930 3660 930 {lab=vss}
C {lab_pin.sym} 3660 930 0 1 {name=l66 lab=vss}
T {clamp on kdf, off when cold; hot, where vt falls and the
unit current rises, it takes what rkd cannot, so kd stops
following i rkd: nd and ndk keep 21 and 23 mV at the
+-80 mV peaks (fast; ndk was 122 mV out), the cold
corners do not move; 2.6/2 sets the level, 5 um2 its spread} 3690 835 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3400 1060 0 0 {name=RKD body=vss w=0.5u l=200u b=0 m=1 value=102.9k model=rppd spiceprefix=X}
T {103 kohm lift: degeneration drop + vdsat of nd
+ margin; it sets kd when cold (nd keeps 12 mV at
the -80 mV peak, slow), nkc holds it when hot;
rppd, so it does not grow with vdsat when hot
(a triode foot left ndk 40 mV short at fast)} 3510 975 0 0 0.15 0.15 {}
N 3400 1090 3400 1200 {lab=vss}
N 2380 960 3960 960 {lab=dz}
C {lab_wire.sym} 3100 960 0 0 {name=l64 lab=dz}
T {copy zp1} 3900 -60 0 0 0.25 0.25 {}
N 3800 0 3800 110 {lab=vdd}
N 3800 110 3800 140 {lab=vdd}
N 4000 0 4000 110 {lab=vdd}
N 4000 110 4000 140 {lab=vdd}
N 4200 0 4200 110 {lab=vdd}
N 4200 110 4200 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 140 0 0 {name=P1A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 140 0 0 {name=l100 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 140 0 0 {name=P1B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 140 0 0 {name=l101 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 140 0 0 {name=P1C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4160 140 0 0 {name=l102 lab=pb}
N 3800 170 3800 230 {lab=s1}
N 4000 170 4000 230 {lab=s1}
N 4200 170 4200 230 {lab=s1}
N 3800 230 4000 230 {lab=s1}
N 4000 230 4200 230 {lab=s1}
N 4000 230 4000 290 {lab=s1}
C {lab_wire.sym} 4100 230 0 0 {name=l103 lab=s1}
T {zp1 source, cancels the 30 uA bias} 4030 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 320 0 0 {name=P1K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 320 0 0 {name=l104 lab=pc}
N 4000 320 4080 320 {lab=vdd}
C {lab_pin.sym} 4080 320 0 1 {name=l105 lab=vdd}
N 4000 350 4000 520 {lab=zp1}
N 4000 520 4000 670 {lab=zp1}
N 4000 520 4060 520 {lab=zp1}
C {lab_pin.sym} 4060 520 0 1 {name=l106 lab=zp1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 700 0 0 {name=N1K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 700 0 0 {name=l107 lab=kd}
N 4000 700 4080 700 {lab=vss}
C {lab_pin.sym} 4080 700 0 1 {name=l108 lab=vss}
T {cascode as ndk} 4130 685 0 0 0.15 0.15 {}
N 4000 730 4000 850 {lab=d1}
C {lab_wire.sym} 4000 790 0 0 {name=l109 lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 880 0 0 {name=N1 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3960 960 3960 880 {lab=dz}
N 4000 880 4080 880 {lab=vss}
C {lab_pin.sym} 4080 880 0 1 {name=l110 lab=vss}
T {zp1 copy, same as nd; no lead capacitor across
its rs: rs c lead fell from 1.3 deg at slow
to 0.8 at fast} 4130 865 0 0 0.15 0.15 {}
N 4000 910 4000 1030 {lab=s1n}
C {lab_wire.sym} 4000 1010 0 0 {name=l111 lab=s1n}
C {sg13g2_pr/rppd.sym} 4000 1060 0 0 {name=R1 body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
T {degeneration as rd; each copy its own
instance so mismatch shows} 4110 1045 0 0 0.15 0.15 {}
N 4000 1090 4000 1200 {lab=vss}
N 3960 960 4610 960 {lab=dz}
T {copy zp2} 4550 -60 0 0 0.25 0.25 {}
N 4450 0 4450 110 {lab=vdd}
N 4450 110 4450 140 {lab=vdd}
N 4650 0 4650 110 {lab=vdd}
N 4650 110 4650 140 {lab=vdd}
N 4850 0 4850 110 {lab=vdd}
N 4850 110 4850 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4430 140 0 0 {name=P2A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4410 140 0 0 {name=l120 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4630 140 0 0 {name=P2B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4610 140 0 0 {name=l121 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4830 140 0 0 {name=P2C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4810 140 0 0 {name=l122 lab=pb}
N 4450 170 4450 230 {lab=s2}
N 4650 170 4650 230 {lab=s2}
N 4850 170 4850 230 {lab=s2}
N 4450 230 4650 230 {lab=s2}
N 4650 230 4850 230 {lab=s2}
N 4650 230 4650 290 {lab=s2}
C {lab_wire.sym} 4750 230 0 0 {name=l123 lab=s2}
T {zp2 source} 4680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4630 320 0 0 {name=P2K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4610 320 0 0 {name=l124 lab=pc}
N 4650 320 4730 320 {lab=vdd}
C {lab_pin.sym} 4730 320 0 1 {name=l125 lab=vdd}
N 4650 350 4650 520 {lab=zp2}
N 4650 520 4650 670 {lab=zp2}
N 4650 520 4710 520 {lab=zp2}
C {lab_pin.sym} 4710 520 0 1 {name=l126 lab=zp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4630 700 0 0 {name=N2K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4610 700 0 0 {name=l127 lab=kd}
N 4650 700 4730 700 {lab=vss}
C {lab_pin.sym} 4730 700 0 1 {name=l128 lab=vss}
N 4650 730 4650 850 {lab=d2}
C {lab_wire.sym} 4650 790 0 0 {name=l129 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4630 880 0 0 {name=N2 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4610 960 4610 880 {lab=dz}
N 4650 880 4730 880 {lab=vss}
C {lab_pin.sym} 4730 880 0 1 {name=l130 lab=vss}
T {zp2 copy} 4780 865 0 0 0.15 0.15 {}
N 4650 910 4650 1030 {lab=s2n}
C {lab_wire.sym} 4650 1010 0 0 {name=l131 lab=s2n}
C {sg13g2_pr/rppd.sym} 4650 1060 0 0 {name=R2 body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
N 4650 1090 4650 1200 {lab=vss}
N 4610 960 5260 960 {lab=dz}
T {copy zp3} 5200 -60 0 0 0.25 0.25 {}
N 5100 0 5100 110 {lab=vdd}
N 5100 110 5100 140 {lab=vdd}
N 5300 0 5300 110 {lab=vdd}
N 5300 110 5300 140 {lab=vdd}
N 5500 0 5500 110 {lab=vdd}
N 5500 110 5500 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 140 0 0 {name=P3A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 140 0 0 {name=l140 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 140 0 0 {name=P3B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 140 0 0 {name=l141 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 140 0 0 {name=P3C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 140 0 0 {name=l142 lab=pb}
N 5100 170 5100 230 {lab=s3}
N 5300 170 5300 230 {lab=s3}
N 5500 170 5500 230 {lab=s3}
N 5100 230 5300 230 {lab=s3}
N 5300 230 5500 230 {lab=s3}
N 5300 230 5300 290 {lab=s3}
C {lab_wire.sym} 5400 230 0 0 {name=l143 lab=s3}
T {zp3 source} 5330 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 320 0 0 {name=P3K w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 320 0 0 {name=l144 lab=pc}
N 5300 320 5380 320 {lab=vdd}
C {lab_pin.sym} 5380 320 0 1 {name=l145 lab=vdd}
N 5300 350 5300 520 {lab=zp3}
N 5300 520 5300 670 {lab=zp3}
N 5300 520 5360 520 {lab=zp3}
C {lab_pin.sym} 5360 520 0 1 {name=l146 lab=zp3}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 700 0 0 {name=N3K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 700 0 0 {name=l147 lab=kd}
N 5300 700 5380 700 {lab=vss}
C {lab_pin.sym} 5380 700 0 1 {name=l148 lab=vss}
N 5300 730 5300 850 {lab=d3}
C {lab_wire.sym} 5300 790 0 0 {name=l149 lab=d3}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 880 0 0 {name=N3 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5260 960 5260 880 {lab=dz}
N 5300 880 5380 880 {lab=vss}
C {lab_pin.sym} 5380 880 0 1 {name=l150 lab=vss}
T {zp3 copy} 5430 865 0 0 0.15 0.15 {}
N 5300 910 5300 1030 {lab=s3n}
C {lab_wire.sym} 5300 1010 0 0 {name=l151 lab=s3n}
C {sg13g2_pr/rppd.sym} 5300 1060 0 0 {name=R3 body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
N 5300 1090 5300 1200 {lab=vss}
N 5260 960 5680 960 {lab=dz}
T {zn1: copy, inverter PE/PN, replica of the x source and sink} 5650 -60 0 0 0.25 0.25 {}
N 5720 0 5720 110 {lab=vdd}
N 5720 110 5720 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 140 0 1 {name=PE w=7.5u l=0.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter diode; 7.5/0.6 for a higher vt and vsg: the
pc cascode pek keeps 11 mV at the +80 mV peak (fast),
pe 8 mV at slow (at 12/0.5 pek was 129 mV out, fast);
small, so zn1 lags 0.2 deg more (10/0.75: 0.35)} 5830 75 0 0 0.15 0.15 {}
N 5760 140 5820 140 {lab=e}
N 5820 140 6040 140 {lab=e}
N 5820 140 5820 520 {lab=e}
N 6080 0 6080 110 {lab=vdd}
N 6080 110 6080 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6060 140 0 0 {name=PN w=7.5u l=0.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {zn1 copy, as pe} 6210 125 0 0 0.15 0.15 {}
N 5720 170 5720 290 {lab=es}
C {lab_wire.sym} 5720 230 0 0 {name=l200 lab=es}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 320 0 1 {name=PEK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5760 320 0 1 {name=l201 lab=pc}
N 5720 320 5640 320 {lab=vdd}
C {lab_pin.sym} 5640 320 0 0 {name=l202 lab=vdd}
N 5720 350 5720 520 {lab=e}
N 5720 520 5720 670 {lab=e}
N 5720 520 5820 520 {lab=e}
C {lab_wire.sym} 5770 520 0 0 {name=l203 lab=e}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 700 0 0 {name=N4K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 700 0 0 {name=l204 lab=kd}
N 5720 700 5800 700 {lab=vss}
C {lab_pin.sym} 5800 700 0 1 {name=l205 lab=vss}
N 5720 730 5720 850 {lab=d4}
C {lab_wire.sym} 5720 790 0 0 {name=l206 lab=d4}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 880 0 0 {name=N4 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5680 960 5680 880 {lab=dz}
N 5720 880 5800 880 {lab=vss}
C {lab_pin.sym} 5800 880 0 1 {name=l207 lab=vss}
T {copy into the
zn1 inverter} 5850 865 0 0 0.15 0.15 {}
N 5720 910 5720 1030 {lab=s4n}
C {lab_wire.sym} 5720 1010 0 0 {name=l208 lab=s4n}
C {sg13g2_pr/rppd.sym} 5720 1060 0 0 {name=R4 body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
N 5720 1090 5720 1200 {lab=vss}
N 6080 170 6080 290 {lab=s4}
C {lab_wire.sym} 6080 230 0 0 {name=l210 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6060 320 0 0 {name=PNK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6040 320 0 0 {name=l211 lab=pc}
N 6080 320 6160 320 {lab=vdd}
C {lab_pin.sym} 6160 320 0 1 {name=l212 lab=vdd}
N 6080 350 6080 520 {lab=zn1}
N 6080 520 6080 670 {lab=zn1}
N 6080 520 6140 520 {lab=zn1}
C {lab_pin.sym} 6140 520 0 1 {name=l213 lab=zn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 6060 700 0 0 {name=N5K w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6040 700 0 0 {name=l214 lab=kd}
N 6080 700 6160 700 {lab=vss}
C {lab_pin.sym} 6160 700 0 1 {name=l215 lab=vss}
N 6080 730 6080 850 {lab=d5}
C {lab_wire.sym} 6080 790 0 0 {name=l216 lab=d5}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 880 0 1 {name=N5 w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6080 880 6000 880 {lab=vss}
C {lab_pin.sym} 6000 880 0 0 {name=l217 lab=vss}
T {zn1 sink, cancels
the 30 uA bias} 6130 895 0 0 0.15 0.15 {}
N 6120 880 6280 880 {lab=r}
N 6280 880 6560 880 {lab=r}
N 6080 910 6080 1030 {lab=s5n}
C {lab_wire.sym} 6080 1010 0 0 {name=l218 lab=s5n}
C {sg13g2_pr/rppd.sym} 6080 1060 0 0 {name=R5 body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
N 6080 1090 6080 1200 {lab=vss}
N 6400 0 6400 110 {lab=vdd}
N 6400 110 6400 140 {lab=vdd}
N 6600 0 6600 110 {lab=vdd}
N 6600 110 6600 140 {lab=vdd}
N 6800 0 6800 110 {lab=vdd}
N 6800 110 6800 140 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6380 140 0 0 {name=PRA w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6360 140 0 0 {name=l220 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 6580 140 0 0 {name=PRB w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 140 0 0 {name=l221 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 6780 140 0 0 {name=PRC w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6760 140 0 0 {name=l222 lab=pb}
N 6400 170 6400 230 {lab=sr}
N 6600 170 6600 230 {lab=sr}
N 6800 170 6800 230 {lab=sr}
N 6400 230 6600 230 {lab=sr}
N 6600 230 6800 230 {lab=sr}
N 6600 230 6600 290 {lab=sr}
C {lab_wire.sym} 6700 230 0 0 {name=l223 lab=sr}
T {replica of the x branch source, so the zn1
sink matches it and not an nb unit} 6630 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6580 320 0 0 {name=PRK w=48u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 320 0 0 {name=l224 lab=pc}
N 6600 320 6680 320 {lab=vdd}
C {lab_pin.sym} 6680 320 0 1 {name=l225 lab=vdd}
N 6600 350 6600 520 {lab=r}
N 6600 520 6600 670 {lab=r}
N 6280 520 6600 520 {lab=r}
N 6280 520 6280 880 {lab=r}
C {lab_wire.sym} 6450 520 0 0 {name=l226 lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} 6580 700 0 0 {name=NRK w=48u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6560 700 0 0 {name=l227 lab=kd}
N 6600 700 6680 700 {lab=vss}
C {lab_pin.sym} 6680 700 0 1 {name=l228 lab=vss}
N 6600 730 6600 850 {lab=rs}
C {lab_wire.sym} 6600 790 0 0 {name=l229 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 6580 880 0 0 {name=NR w=12u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6600 880 6680 880 {lab=vss}
C {lab_pin.sym} 6680 880 0 1 {name=l230 lab=vss}
T {replica diode} 6730 865 0 0 0.15 0.15 {}
N 6600 910 6600 1030 {lab=srn}
C {lab_wire.sym} 6600 1010 0 0 {name=l231 lab=srn}
C {sg13g2_pr/rppd.sym} 6600 1060 0 0 {name=RR body=vss w=2u l=40u b=0 m=1 value=5.22k model=rppd spiceprefix=X}
T {replica and sink degenerated as the copies,
so the zn1 offset stays small} 6710 1045 0 0 0.15 0.15 {}
N 6600 1090 6600 1200 {lab=vss}
