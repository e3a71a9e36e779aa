v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcbufp: unity-gain buffer for a vcp control line (dac tap in, eres control pair out)} -1250 -600 0 0 0.5 0.5 {}
T {NMOS-input folded-cascode error amplifier, dominant pole and lead zero on g (C1, R1), flipped-voltage-follower output (M10, M12) with a level-shifted shunt gate} -1250 -550 0 0 0.3 0.3 {}
T {bias lines, joined by name
to the gates they feed} -1240 -360 0 0 0.15 0.15 {}
N -1250 -440 1700 -440 {lab=vdd}
N -1250 400 1700 400 {lab=vss}
N -1250 60 -1020 60 {lab=in}
N -1250 340 -600 340 {lab=fb}
N -600 340 -600 60 {lab=fb}
N -600 60 -620 60 {lab=fb}
N -980 30 -980 -250 {lab=d1}
N -980 -250 -140 -250 {lab=d1}
N -660 30 -660 -210 {lab=d2}
N -660 -210 220 -210 {lab=d2}
N -980 90 -980 130 {lab=tail}
N -660 90 -660 130 {lab=tail}
N -980 130 -820 130 {lab=tail}
N -820 130 -660 130 {lab=tail}
N -820 130 -820 170 {lab=tail}
N -820 230 -820 400 {lab=vss}
N -820 200 -820 230 {lab=vss}
N -860 200 -880 200 {lab=nb}
N -980 60 -972 60 {lab=vss}
N -972 60 -972 15 {lab=vss}
N -660 60 -668 60 {lab=vss}
N -668 60 -668 15 {lab=vss}
N -140 -330 -140 -440 {lab=vdd}
N -140 -300 -140 -330 {lab=vdd}
N 220 -330 220 -440 {lab=vdd}
N 220 -300 220 -330 {lab=vdd}
N -100 -300 180 -300 {lab=pb}
N -140 -270 -140 -250 {lab=d1}
N -140 -250 -140 -190 {lab=d1}
N 220 -270 220 -210 {lab=d2}
N 220 -210 220 -190 {lab=d2}
N -100 -160 180 -160 {lab=pc}
N -140 -160 -148 -160 {lab=vdd}
N -148 -160 -148 -115 {lab=vdd}
N 220 -160 228 -160 {lab=vdd}
N 228 -160 228 -115 {lab=vdd}
N -140 -130 -140 200 {lab=m}
N -140 200 -140 230 {lab=m}
N -140 200 -80 200 {lab=m}
N -80 200 -80 260 {lab=m}
N -100 260 -80 260 {lab=m}
N -80 260 180 260 {lab=m}
N -140 290 -140 400 {lab=vss}
N -140 260 -140 290 {lab=vss}
N 220 290 220 400 {lab=vss}
N 220 260 220 290 {lab=vss}
N 220 -130 220 -100 {lab=g}
N 220 -100 220 230 {lab=g}
N 220 -100 760 -100 {lab=g}
N 760 -100 1060 -100 {lab=g}
N 760 -40 760 40 {lab=gz}
N 760 100 760 400 {lab=vss}
N 1100 -330 1100 -440 {lab=vdd}
N 1100 -300 1100 -330 {lab=vdd}
N 1100 -270 1100 -210 {lab=out}
N 1100 -210 1100 -130 {lab=out}
N 1100 -210 2350 -210 {lab=out}
N 1100 -100 1108 -100 {lab=vdd}
N 1108 -100 1108 -55 {lab=vdd}
N 1100 -70 1100 -20 {lab=d}
N 1100 -20 1100 70 {lab=d}
N 1060 100 1040 100 {lab=nb}
N 1100 130 1100 400 {lab=vss}
N 1100 100 1100 130 {lab=vss}
N 1100 -20 1420 -20 {lab=d}
N 1420 -20 1660 -20 {lab=d}
N 1420 40 1420 400 {lab=vss}
N 1140 -300 1700 -300 {lab=a}
N 1700 -390 1700 -440 {lab=vdd}
N 1700 -360 1700 -390 {lab=vdd}
N 1660 -360 1640 -360 {lab=pb}
N 1700 -330 1700 -300 {lab=a}
N 1700 -300 1700 -50 {lab=a}
N 1700 -20 1708 -20 {lab=vdd}
N 1708 -20 1708 25 {lab=vdd}
N 1700 10 1700 400 {lab=vss}
C {iopin.sym} -1250 -440 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1250 400 0 1 {name=p1 lab=vss}
C {ipin.sym} -1250 60 0 0 {name=p2 lab=in}
C {opin.sym} 2350 -210 0 0 {name=p3 lab=out}
C {ipin.sym} -1250 340 0 0 {name=p4 lab=fb}
C {ipin.sym} -1250 -300 0 0 {name=p5 lab=nb}
C {ipin.sym} -1250 -270 0 0 {name=p6 lab=pb}
C {ipin.sym} -1250 -240 0 0 {name=p7 lab=nc}
C {ipin.sym} -1250 -210 0 0 {name=p8 lab=pc}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 60 0 0 {name=M1 w=10u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {error pair, 25 um2 at the old W/L:
2 mV of the offset sigma; more gate
area costs zout phase} -1040 0 0 1 0.15 0.15 {}
C {lab_pin.sym} -972 15 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 60 0 1 {name=M2 w=10u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {error pair, sense side} -590 20 0 0 0.15 0.15 {}
C {lab_pin.sym} -668 15 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} -740 130 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_wire.sym} -560 -250 0 0 {name=l4 sig_type=std_logic lab=d1}
C {lab_wire.sym} -400 -210 0 0 {name=l5 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 200 0 0 {name=M3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, half unit, 5 uA} -740 176 0 0 0.15 0.15 {}
C {lab_pin.sym} -880 200 0 0 {name=l6 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -300 0 1 {name=M4 w=17u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold source, half unit, 5 uA; its gm is
the pair's, so 68 um2 (0.55 mV sigma(VT));
17 not 16 for the long device's lower
current} -220 -334 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M5 w=17u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold source, half unit, 5 uA} 300 -328 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 -300 0 0 {name=l7 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -160 0 1 {name=M6 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold cascode, 2.5 uA; short and narrow,
so the fold-node pole moves up and pays
for part of the mirror's lag} -220 -188 0 1 0.15 0.15 {}
C {lab_pin.sym} -148 -115 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=M7 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold cascode, 2.5 uA} 300 -188 0 0 0.15 0.15 {}
C {lab_pin.sym} 228 -115 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 40 -160 0 0 {name=l10 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 260 0 1 {name=M8 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode, the old 2/2 gate area at a
quarter of the W/L: half the gm, so half
its offset, mirror pole near 70 MHz} -220 232 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=M9 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror output; long, so g above m
leaves a quarter of the systematic
offset} 300 232 0 0 0.15 0.15 {}
C {lab_wire.sym} -100 200 0 0 {name=l11 sig_type=std_logic lab=m}
C {lab_wire.sym} 360 -100 0 0 {name=l12 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} 760 -70 0 0 {name=R1 body=vss w=0.5u l=30u b=0 m=1 model=rppd spiceprefix=X}
T {15 kohm, zero near 140 MHz: lead at
crossing for the slower mirror; more
lifts the loop gain at the shunt loop's
130 MHz peak} 860 -98 0 0 0.15 0.15 {}
C {lab_wire.sym} 760 20 3 0 {name=l13 sig_type=std_logic lab=gz}
C {sg13g2_pr/cap_cmim.sym} 760 70 0 0 {name=C1 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
T {dominant pole, outer loop near 30 MHz:
its gain at 4 MHz divides the follower's
zout; less C1 leaves zout less inductive
but costs gain margin} 860 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -100 0 0 {name=M10 w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, fixed current so fixed vsg;
wider only adds cgs on out} 1180 -128 0 0 0.15 0.15 {}
C {lab_pin.sym} 1108 -55 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 100 0 0 {name=M11 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower sink, two units, 20 uA: gm10
and the shunt's floor current set zout} 1180 72 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 100 0 0 {name=l15 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -20 0 0 {name=M13 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {level shift, lets out fall to
vdd - vsg of the shunt - 0.8 V} 1780 -48 0 0 0.15 0.15 {}
C {lab_pin.sym} 1708 25 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -360 0 0 {name=M14 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {level shift source, half unit, 5 uA} 1780 -388 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 -360 0 0 {name=l17 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -300 0 1 {name=M12 w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shunt source, carries load plus 20 uA,
near triode at 3.0 V} 1020 -328 0 1 0.15 0.15 {}
C {lab_wire.sym} 1300 -300 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_wire.sym} 1640 -20 0 0 {name=l19 sig_type=std_logic lab=d}
C {sg13g2_pr/cap_cmim.sym} 1420 10 0 0 {name=C2 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {dominant pole of the shunt loop,
set against the out-node pole;
more costs inductive zout} 1435 42 0 0 0.15 0.15 {}
