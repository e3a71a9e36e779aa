v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcbufn: unity-gain buffer for a vcn control line (dac tap in, eres control pair out)} -1250 -600 0 0 0.5 0.5 {}
T {PMOS-input folded-cascode error amplifier, dominant pole on g (C1), flipped-voltage-follower output (M10, M12) with a level-shifted shunt gate} -1250 -550 0 0 0.3 0.3 {}
T {bias lines, joined by name
to the gates they feed} -1240 200 0 0 0.15 0.15 {}
N -1250 -440 1700 -440 {lab=vdd}
N -1250 400 1700 400 {lab=vss}
N -1250 -100 -1020 -100 {lab=in}
N -1250 -380 -600 -380 {lab=fb}
N -600 -380 -600 -100 {lab=fb}
N -600 -100 -620 -100 {lab=fb}
N -980 -70 -980 210 {lab=d1}
N -980 210 -140 210 {lab=d1}
N -660 -70 -660 170 {lab=d2}
N -660 170 220 170 {lab=d2}
N -980 -130 -980 -170 {lab=tail}
N -660 -130 -660 -170 {lab=tail}
N -980 -170 -820 -170 {lab=tail}
N -820 -170 -660 -170 {lab=tail}
N -820 -170 -820 -210 {lab=tail}
N -820 -270 -820 -440 {lab=vdd}
N -820 -240 -820 -270 {lab=vdd}
N -860 -240 -880 -240 {lab=pb}
N -980 -100 -972 -100 {lab=vdd}
N -972 -100 -972 -55 {lab=vdd}
N -660 -100 -668 -100 {lab=vdd}
N -668 -100 -668 -55 {lab=vdd}
N -140 290 -140 400 {lab=vss}
N -140 260 -140 290 {lab=vss}
N 220 290 220 400 {lab=vss}
N 220 260 220 290 {lab=vss}
N -100 260 180 260 {lab=nb}
N -140 230 -140 210 {lab=d1}
N -140 210 -140 150 {lab=d1}
N 220 230 220 170 {lab=d2}
N 220 170 220 150 {lab=d2}
N -100 120 180 120 {lab=nc}
N -140 120 -148 120 {lab=vss}
N -148 120 -148 75 {lab=vss}
N 220 120 228 120 {lab=vss}
N 228 120 228 75 {lab=vss}
N -140 90 -140 -240 {lab=m}
N -140 -240 -140 -270 {lab=m}
N -140 -240 -80 -240 {lab=m}
N -80 -240 -80 -300 {lab=m}
N -100 -300 -80 -300 {lab=m}
N -80 -300 180 -300 {lab=m}
N -140 -330 -140 -440 {lab=vdd}
N -140 -300 -140 -330 {lab=vdd}
N 220 -330 220 -440 {lab=vdd}
N 220 -300 220 -330 {lab=vdd}
N 220 90 220 60 {lab=g}
N 220 60 220 -270 {lab=g}
N 220 60 840 60 {lab=g}
N 840 60 1060 60 {lab=g}
N 840 120 840 400 {lab=vss}
N 1100 -170 1100 -440 {lab=vdd}
N 1100 -140 1100 -170 {lab=vdd}
N 1060 -140 1040 -140 {lab=pb}
N 1100 -110 1100 -20 {lab=d}
N 1100 -20 1100 30 {lab=d}
N 1100 -20 1420 -20 {lab=d}
N 1420 -20 1660 -20 {lab=d}
N 1420 40 1420 60 {lab=vss}
N 1100 60 1108 60 {lab=vss}
N 1108 60 1108 105 {lab=vss}
N 1100 90 1100 170 {lab=out}
N 1100 170 1100 230 {lab=out}
N 1100 170 2350 170 {lab=out}
N 1100 290 1100 400 {lab=vss}
N 1100 260 1100 290 {lab=vss}
N 1140 260 1700 260 {lab=a}
N 1700 -50 1700 -440 {lab=vdd}
N 1700 -20 1708 -20 {lab=vss}
N 1708 -20 1708 -65 {lab=vss}
N 1700 10 1700 260 {lab=a}
N 1700 260 1700 290 {lab=a}
N 1700 350 1700 400 {lab=vss}
N 1700 320 1700 350 {lab=vss}
N 1660 320 1640 320 {lab=nb}
C {iopin.sym} -1250 -440 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1250 400 0 1 {name=p1 lab=vss}
C {ipin.sym} -1250 -100 0 0 {name=p2 lab=in}
C {opin.sym} 2350 170 0 0 {name=p3 lab=out}
C {ipin.sym} -1250 -380 0 0 {name=p4 lab=fb}
C {ipin.sym} -1250 240 0 0 {name=p5 lab=nb}
C {ipin.sym} -1250 270 0 0 {name=p6 lab=pb}
C {ipin.sym} -1250 300 0 0 {name=p7 lab=nc}
C {ipin.sym} -1250 330 0 0 {name=p8 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -100 0 0 {name=M1 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {error pair, short for ft; half the old
gate area keeps fb's load below out's;
1.1 mV of the offset sigma} -1040 -160 0 1 0.15 0.15 {}
C {lab_pin.sym} -972 -55 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -100 0 1 {name=M2 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {error pair, sense side} -590 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} -668 -55 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -740 -170 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_wire.sym} -560 210 0 0 {name=l4 sig_type=std_logic lab=d1}
C {lab_wire.sym} -400 170 0 0 {name=l5 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} -840 -240 0 0 {name=M3 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, half unit, 5 uA} -740 -264 0 0 0.15 0.15 {}
C {lab_pin.sym} -880 -240 0 0 {name=l6 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 260 0 1 {name=M4 w=7.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink, half unit, 5 uA; its gm is
above the pair's, so 60 um2 (0.9 mV
sigma(VT)); 7.5 not 8 for the long
device's higher current} -220 232 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=M5 w=7.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink, half unit, 5 uA} 300 232 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 260 0 0 {name=l7 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 120 0 1 {name=M6 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode, 2.5 uA} -220 92 0 1 0.15 0.15 {}
C {lab_pin.sym} -148 75 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=M7 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode, 2.5 uA} 300 92 0 0 0.15 0.15 {}
C {lab_pin.sym} 228 75 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 120 0 0 {name=l10 sig_type=std_logic lab=nc}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -300 0 1 {name=M8 w=3u l=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, W/L 2.3 for a lower gm
at about the old gate area: mirror pole
near 80 MHz} -220 -328 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M9 w=3u l=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror output} 300 -328 0 0 0.15 0.15 {}
C {lab_wire.sym} -100 -240 0 0 {name=l11 sig_type=std_logic lab=m}
C {lab_wire.sym} 360 60 0 0 {name=l12 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cmim.sym} 840 90 0 0 {name=C1 w=7.8u l=7.8u m=1 model=cap_cmim spiceprefix=X}
T {dominant pole, outer loop near 25 MHz:
its gain at 4 MHz divides the follower's
zout} 855 124 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 60 0 0 {name=M10 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, fixed current so fixed vgs} 1180 48 0 0 0.15 0.15 {}
C {lab_pin.sym} 1108 105 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -140 0 0 {name=M11 w=32u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower source, two units, 20 uA: gm10
and the shunt's floor current set zout} 1180 -168 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -140 0 0 {name=l14 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -20 0 0 {name=M13 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shift, lets out rise to
vgs of the shunt + 0.8 V} 1780 -48 0 0 0.15 0.15 {}
C {lab_pin.sym} 1708 -65 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=M14 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shift sink, half unit, 5 uA} 1780 292 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 320 0 0 {name=l16 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 260 0 1 {name=M12 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt sink, carries load plus 20 uA,
near triode at 3.0 V} 1020 232 0 1 0.15 0.15 {}
C {lab_wire.sym} 1300 260 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_wire.sym} 1640 -20 0 0 {name=l18 sig_type=std_logic lab=d}
C {sg13g2_pr/cap_cmim.sym} 1420 10 0 0 {name=C2 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {dominant pole of the shunt loop,
set against the out-node pole;
more costs inductive zout} 1435 42 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 60 0 0 {name=l19 sig_type=std_logic lab=vss}
