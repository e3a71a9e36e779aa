v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: one rppd beta multiplier makes the unit bias lines nb, pb, nc, pc (constant gm, about 1/rb) and, through eres replicas about agnd, the span levels vhp, vlp, vln, vhn} -2600 -640 0 0 0.5 0.5 {}
T {left: the beta multiplier (P1, P2A to P2D, RB) and its start-up; middle: the unit source diode fed from it (N3, P3) and the mirrors that hand out nb, nc, pc; right: the span-level mirrors and replicas} -2600 -590 0 0 0.3 0.3 {}
T {beta multiplier start-up} -2200 -480 0 0 0.25 0.25 {}
T {beta multiplier, makes pg and nt} -1680 -480 0 0 0.25 0.25 {}
T {unit source diode, makes pb} -300 -480 0 0 0.25 0.25 {}
T {unit bias lines nb, nc, pc} 380 -480 0 0 0.25 0.25 {}
T {span-level mirrors (pw, nw) and eres replicas} 1640 -480 0 0 0.25 0.25 {}
T {bias lines and nodes with a label are
joined by name where they feed gates} -2590 -120 0 0 0.15 0.15 {}
N -2600 -440 3200 -440 {lab=vdd}
N -2600 440 3200 440 {lab=vss}
N -2160 -370 -2160 -440 {lab=vdd}
N -2160 -340 -2160 -370 {lab=vdd}
N -2200 -340 -2220 -340 {lab=vss}
N -2160 -310 -2160 0 {lab=su}
N -2160 0 -2160 160 {lab=su}
N -2160 160 -2160 310 {lab=su}
N -2160 370 -2160 440 {lab=vss}
N -2160 340 -2160 370 {lab=vss}
N -2200 340 -2220 340 {lab=nt}
N -2160 160 -1800 160 {lab=su}
N -1760 190 -1760 440 {lab=vss}
N -1760 160 -1760 190 {lab=vss}
N -1760 130 -1760 -200 {lab=pg}
N -1760 -200 -1640 -200 {lab=pg}
N -1640 -370 -1640 -440 {lab=vdd}
N -1640 -340 -1640 -370 {lab=vdd}
N -1680 -340 -1700 -340 {lab=pg}
N -1700 -340 -1700 -280 {lab=pg}
N -1700 -280 -1640 -280 {lab=pg}
N -1640 -310 -1640 -280 {lab=pg}
N -1640 -280 -1640 -200 {lab=pg}
N -1640 -200 -1640 0 {lab=pg}
N -1640 0 -1640 310 {lab=pg}
N -1640 370 -1640 440 {lab=vss}
N -1640 340 -1640 370 {lab=vss}
N -1600 340 -1400 340 {lab=nt}
N -1400 340 -1380 340 {lab=nt}
N -1400 340 -1400 280 {lab=nt}
N -1400 280 -1340 280 {lab=nt}
N -1340 -370 -1340 -440 {lab=vdd}
N -1340 -310 -1340 -220 {lab=r}
N -1340 -220 -1340 -190 {lab=r}
N -1340 -220 -1180 -220 {lab=r}
N -1180 -220 -1020 -220 {lab=r}
N -1020 -220 -860 -220 {lab=r}
N -1180 -220 -1180 -190 {lab=r}
N -1020 -220 -1020 -190 {lab=r}
N -860 -220 -860 -190 {lab=r}
N -1340 -160 -1340 -190 {lab=r}
N -1180 -160 -1180 -190 {lab=r}
N -1020 -160 -1020 -190 {lab=r}
N -860 -160 -860 -190 {lab=r}
N -1380 -160 -1400 -160 {lab=pg}
N -1220 -160 -1240 -160 {lab=pg}
N -1060 -160 -1080 -160 {lab=pg}
N -900 -160 -920 -160 {lab=pg}
N -1340 -130 -1340 -100 {lab=nt}
N -1180 -130 -1180 -100 {lab=nt}
N -1020 -130 -1020 -100 {lab=nt}
N -860 -130 -860 -100 {lab=nt}
N -1340 -100 -1180 -100 {lab=nt}
N -1180 -100 -1020 -100 {lab=nt}
N -1020 -100 -860 -100 {lab=nt}
N -1340 -100 -1340 100 {lab=nt}
N -1340 100 -1340 280 {lab=nt}
N -1340 280 -1340 310 {lab=nt}
N -1340 370 -1340 440 {lab=vss}
N -1340 340 -1340 370 {lab=vss}
N 420 -370 420 -440 {lab=vdd}
N 420 -340 420 -370 {lab=vdd}
N 380 -340 360 -340 {lab=pb}
N 420 -310 420 280 {lab=nb}
N 420 280 420 310 {lab=nb}
N 380 340 360 340 {lab=nb}
N 360 340 360 280 {lab=nb}
N 360 280 420 280 {lab=nb}
N 420 370 420 440 {lab=vss}
N 420 340 420 370 {lab=vss}
N 840 -370 840 -440 {lab=vdd}
N 840 -340 840 -370 {lab=vdd}
N 800 -340 780 -340 {lab=pb}
N 840 -310 840 40 {lab=nc}
N 840 40 840 90 {lab=nc}
N 840 40 780 40 {lab=nc}
N 780 40 780 120 {lab=nc}
N 780 120 780 340 {lab=nc}
N 780 120 800 120 {lab=nc}
N 780 340 800 340 {lab=nc}
N 840 120 848 120 {lab=vss}
N 848 120 848 75 {lab=vss}
N 840 150 840 230 {lab=xn}
N 840 230 840 310 {lab=xn}
N 840 370 840 440 {lab=vss}
N 840 340 840 370 {lab=vss}
N 1260 -370 1260 -440 {lab=vdd}
N 1260 -340 1260 -370 {lab=vdd}
N 1260 -310 1260 -250 {lab=xp}
N 1260 -250 1260 -150 {lab=xp}
N 1260 -120 1268 -120 {lab=vdd}
N 1268 -120 1268 -75 {lab=vdd}
N 1260 -90 1260 -40 {lab=pc}
N 1260 -40 1260 310 {lab=pc}
N 1260 -40 1200 -40 {lab=pc}
N 1200 -40 1200 -120 {lab=pc}
N 1200 -120 1200 -340 {lab=pc}
N 1200 -120 1220 -120 {lab=pc}
N 1200 -340 1220 -340 {lab=pc}
N 1220 340 1200 340 {lab=nb}
N 1260 370 1260 440 {lab=vss}
N 1260 340 1260 370 {lab=vss}
N 1680 -370 1680 -440 {lab=vdd}
N 1680 -340 1680 -370 {lab=vdd}
N 1640 -340 1620 -340 {lab=pw}
N 1620 -340 1620 -280 {lab=pw}
N 1620 -280 1680 -280 {lab=pw}
N 1680 -310 1680 -280 {lab=pw}
N 1680 -280 1680 -100 {lab=pw}
N 1680 -100 1680 310 {lab=pw}
N 1640 340 1620 340 {lab=nt}
N 1680 370 1680 440 {lab=vss}
N 1680 340 1680 370 {lab=vss}
N 2100 -370 2100 -440 {lab=vdd}
N 2100 -340 2100 -370 {lab=vdd}
N 2060 -340 2040 -340 {lab=pw}
N 2100 -310 2100 -210 {lab=q10}
N 2060 -180 2040 -180 {lab=pc}
N 2100 -180 2108 -180 {lab=vdd}
N 2108 -180 2108 -135 {lab=vdd}
N 2100 -150 2100 0 {lab=nw}
N 2100 0 2100 280 {lab=nw}
N 2100 280 2100 310 {lab=nw}
N 2060 340 2040 340 {lab=nw}
N 2040 340 2040 280 {lab=nw}
N 2040 280 2100 280 {lab=nw}
N 2100 370 2100 440 {lab=vss}
N 2100 340 2100 370 {lab=vss}
N 2620 -370 2620 -440 {lab=vdd}
N 2620 -340 2620 -370 {lab=vdd}
N 2580 -340 2560 -340 {lab=pw}
N 2620 -310 2620 -270 {lab=vlp}
N 2620 -270 2620 -220 {lab=vlp}
N 2620 -220 2620 -190 {lab=vlp}
N 2620 -220 2800 -220 {lab=vlp}
N 2800 -220 2800 -190 {lab=vlp}
N 2620 -160 2620 -190 {lab=vlp}
N 2800 -160 2800 -190 {lab=vlp}
N 2620 -130 2620 -100 {lab=agnd}
N 2800 -130 2800 -100 {lab=agnd}
N 2580 -160 2560 -160 {lab=agnd}
N 2560 -160 2560 -100 {lab=agnd}
N 2560 -100 2620 -100 {lab=agnd}
N 2620 -100 2740 -100 {lab=agnd}
N 2740 -100 2800 -100 {lab=agnd}
N 2760 -160 2740 -160 {lab=agnd}
N 2740 -160 2740 -100 {lab=agnd}
N 2620 -100 2620 -40 {lab=agnd}
N 2620 -40 2620 0 {lab=agnd}
N 2620 0 2620 30 {lab=agnd}
N 2620 0 2800 0 {lab=agnd}
N 2800 0 2800 30 {lab=agnd}
N 2620 60 2620 30 {lab=agnd}
N 2800 60 2800 30 {lab=agnd}
N 2620 90 2620 120 {lab=vln}
N 2800 90 2800 120 {lab=vln}
N 2580 60 2560 60 {lab=vln}
N 2560 60 2560 120 {lab=vln}
N 2560 120 2620 120 {lab=vln}
N 2620 120 2740 120 {lab=vln}
N 2740 120 2800 120 {lab=vln}
N 2760 60 2740 60 {lab=vln}
N 2740 60 2740 120 {lab=vln}
N 2620 120 2620 240 {lab=vln}
N 2620 240 2620 310 {lab=vln}
N 2580 340 2560 340 {lab=nw}
N 2620 370 2620 440 {lab=vss}
N 2620 340 2620 370 {lab=vss}
N 2620 -40 3200 -40 {lab=agnd}
N 2620 -270 3600 -270 {lab=vlp}
N 2620 240 3600 240 {lab=vln}
N 3200 -370 3200 -440 {lab=vdd}
N 3200 -340 3200 -370 {lab=vdd}
N 3160 -340 3140 -340 {lab=pw}
N 3200 -310 3200 -230 {lab=vhp}
N 3200 -230 3200 -190 {lab=vhp}
N 3200 -230 3600 -230 {lab=vhp}
N 3200 -160 3200 -190 {lab=vhp}
N 3160 -160 3140 -160 {lab=agnd}
N 3140 -160 3140 -100 {lab=agnd}
N 3140 -100 3200 -100 {lab=agnd}
N 3200 -130 3200 -100 {lab=agnd}
N 3200 -100 3200 -40 {lab=agnd}
N 3200 -40 3200 30 {lab=agnd}
N 3200 60 3200 30 {lab=agnd}
N 3160 60 3140 60 {lab=vhn}
N 3140 60 3140 120 {lab=vhn}
N 3140 120 3200 120 {lab=vhn}
N 3200 90 3200 120 {lab=vhn}
N 3200 120 3200 160 {lab=vhn}
N 3200 160 3200 310 {lab=vhn}
N 3200 160 3600 160 {lab=vhn}
N 3160 340 3140 340 {lab=nw}
N 3200 370 3200 440 {lab=vss}
N 3200 340 3200 370 {lab=vss}
N -180 -370 -180 -440 {lab=vdd}
N -180 -340 -180 -370 {lab=vdd}
N -220 -340 -240 -340 {lab=pb}
N -240 -340 -240 -280 {lab=pb}
N -240 -280 -180 -280 {lab=pb}
N -180 -310 -180 -280 {lab=pb}
N -180 -280 -180 0 {lab=pb}
N -180 0 -180 310 {lab=pb}
N -180 370 -180 440 {lab=vss}
N -180 340 -180 370 {lab=vss}
N -220 340 -240 340 {lab=nt}
C {iopin.sym} -2600 -440 0 1 {name=p0 lab=vdd}
C {iopin.sym} -2600 440 0 1 {name=p1 lab=vss}
C {ipin.sym} -2600 120 0 0 {name=p2 lab=agnd}
C {opin.sym} 3600 -230 0 0 {name=p3 lab=vhp}
C {opin.sym} 3600 -270 0 0 {name=p4 lab=vlp}
C {opin.sym} 3600 240 0 0 {name=p5 lab=vln}
C {opin.sym} 3600 160 0 0 {name=p6 lab=vhn}
C {opin.sym} 3600 300 0 0 {name=p7 lab=nb}
C {opin.sym} 3600 330 0 0 {name=p8 lab=pb}
C {opin.sym} 3600 360 0 0 {name=p9 lab=nc}
C {opin.sym} 3600 390 0 0 {name=p10 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -340 0 0 {name=P3 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit source diode, makes pb} -80 -368 0 0 0.15 0.15 {}
C {lab_wire.sym} -180 -140 1 0 {name=l2 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 340 0 0 {name=N3 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit current, a copy of nt's sink (4/2 as nt):
iu = it, 1/(k rb^2), so the unit devices' gm
is about 1/rb over process and temperature;
10.7 ua (7.5 to 16.5 ua over the corners)} -80 312 0 0 0.15 0.15 {}
C {lab_pin.sym} -240 340 0 0 {name=l1 sig_type=std_logic lab=nt}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -340 0 0 {name=P12 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit into the nb diode} 520 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 -340 0 0 {name=l5 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 340 0 0 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit sink diode, makes nb} 520 312 0 0 0.15 0.15 {}
C {lab_wire.sym} 420 0 1 0 {name=l6 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -340 0 0 {name=P4 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half unit, 5 ua into the nc stack} 940 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -340 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_wire.sym} 840 -150 1 0 {name=l8 sig_type=std_logic lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 120 0 0 {name=N4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half cascode diode} 940 92 0 0 0.15 0.15 {}
C {lab_pin.sym} 848 75 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 175 1 0 {name=l10 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 340 0 0 {name=N5 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode foot, holds the unit sinks' vds near 2.3 vdsat
(0.16 to 0.32 v above vdsat over the corners)} 940 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 340 0 0 {name=N6 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half unit, 5 ua out of the pc stack} 1340 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 340 0 0 {name=l11 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -120 0 0 {name=P6 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half cascode diode} 1340 -148 0 0 0.15 0.15 {}
C {lab_pin.sym} 1268 -75 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1260 100 1 0 {name=l13 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -340 0 0 {name=P7 w=4u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {triode foot} 1340 -368 0 0 0.15 0.15 {}
C {lab_wire.sym} 1260 -235 1 0 {name=l14 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} -1660 -340 0 0 {name=P1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {beta multiplier, 1x side: the eres
device, so that it tracks 1/(k rb^2)
of eres} -1540 -368 0 0 0.15 0.15 {}
C {lab_wire.sym} -1640 -140 1 0 {name=l15 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -1360 -160 0 0 {name=P2A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4x side, n-well on its source like eres} -1320 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} -1400 -160 0 0 {name=l16 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -160 0 0 {name=P2B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1240 -160 0 0 {name=l17 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -1040 -160 0 0 {name=P2C w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -160 0 0 {name=l18 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -160 0 0 {name=P2D w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -160 0 0 {name=l19 sig_type=std_logic lab=pg}
C {sg13g2_pr/rppd.sym} -1340 -340 0 0 {name=RB body=vss w=1u l=72.5u b=0 m=1 model=rppd spiceprefix=X}
T {rb, about 18 kohm, sets it = 10 ua;
with 4x, gm of p1 is 1/rb} -1220 -368 0 0 0.15 0.15 {}
C {lab_wire.sym} -1260 -220 0 0 {name=l20 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} -1360 340 0 0 {name=NT w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tracking sink diode, makes nt} -1240 312 0 0 0.15 0.15 {}
C {lab_wire.sym} -1260 -100 0 0 {name=l21 sig_type=std_logic lab=nt}
C {sg13g2_pr/sg13_hv_nmos.sym} -1620 340 0 1 {name=N2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tracking sink, closes the loop} -1590 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 340 0 0 {name=N7 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 ua into the pw diode, shared by both
hi levels so its error is common} 1760 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 340 0 0 {name=l22 sig_type=std_logic lab=nt}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -340 0 0 {name=P11 w=128u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hi reference diode, low overdrive leaves
vhp headroom at 3.0 v; l=4 and 512 um2
halve the span mirrors' ratio and vt
errors} 1760 -368 0 0 0.15 0.15 {}
C {lab_wire.sym} 1680 0 1 0 {name=l23 sig_type=std_logic lab=pw}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -340 0 0 {name=P8 w=440u l=4u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
T {i_hi plus the dac strings, 37 ua;
fingers near p11's 32 um} 3280 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 -340 0 0 {name=l24 sig_type=std_logic lab=pw}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -160 0 0 {name=R1 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eres replica at i_hi, vhp = agnd + vsg;
one eres device, as a stack changes vsg
and a second would cost 31 ua} 3280 -188 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -340 0 0 {name=P13 w=45.6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {i_lo less 1 ua, 0.36 of p11, so that
with the strings' 5.8 ua each lo replica
keeps i_lo} 2700 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 -340 0 0 {name=l25 sig_type=std_logic lab=pw}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -160 0 0 {name=R2A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eres replica at i_lo; two separate
devices at the eres density cut the
vt spread by 1/sqrt(2)} 2550 -188 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -160 0 0 {name=R2B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second replica at i_lo} 2880 -188 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 60 0 0 {name=R3A w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eres replica at i_lo, vln = agnd - vsg} 2550 32 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 60 0 0 {name=R3B w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second replica at i_lo} 2880 32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 340 0 0 {name=N11 w=45.6u l=8u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {i_lo less 1 ua out of vln, as p13;
fingers near n10's 16 um} 2700 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 340 0 0 {name=l26 sig_type=std_logic lab=nw}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 60 0 0 {name=R4 w=6u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eres replica at i_hi} 3280 32 0 0 0.15 0.15 {}
C {lab_wire.sym} 3000 -40 0 0 {name=l27 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -340 0 0 {name=P10 w=128u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of p11, 10 ua into the nw diode} 2180 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 -340 0 0 {name=l28 sig_type=std_logic lab=pw}
C {lab_wire.sym} 2100 -275 1 0 {name=l29 sig_type=std_logic lab=q10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -180 0 0 {name=P10K w=64u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, holds p10's vds near p11's} 2180 -208 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 -180 0 0 {name=l30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2108 -135 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 340 0 0 {name=N10 w=128u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hi sink diode, low overdrive leaves vhn
headroom; l=8 and 1024 um2 for the
ratio and matching} 2180 312 0 0 0.15 0.15 {}
C {lab_wire.sym} 2100 100 1 0 {name=l32 sig_type=std_logic lab=nw}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 340 0 0 {name=N9 w=442.4u l=8u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X}
T {i_hi plus the dac strings; 442.4 um
centres vhp - agnd against agnd - vhn
at slow, typical, fast (+1.9, 0, -2.4 mV)} 3280 312 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 340 0 0 {name=l33 sig_type=std_logic lab=nw}
C {sg13g2_pr/sg13_hv_pmos.sym} -2180 -340 0 0 {name=S1 w=0.5u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, 0.8 ua} -2060 -368 0 0 0.15 0.15 {}
C {lab_pin.sym} -2220 -340 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -2180 340 0 0 {name=S2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds su low once nt is up} -2060 312 0 0 0.15 0.15 {}
C {lab_pin.sym} -2220 340 0 0 {name=l35 sig_type=std_logic lab=nt}
C {lab_wire.sym} -2160 -150 1 0 {name=l36 sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_hv_nmos.sym} -1780 160 0 0 {name=S3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, pulls pg down from
the zero state} -1815 100 0 1 0.15 0.15 {}
