v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {agnd_buf: analog ground, vdd/2 from an rppd divider through a two-stage Miller follower} -1000 -560 0 0 0.5 0.5 {}
T {PMOS input pair on an NMOS mirror, NMOS second stage with four PMOS sources, Miller RC from d2 to out (RZ, CC); fb is joined to out at the level above} -1000 -510 0 0 0.3 0.3 {}
T {bias lines, joined by name
to the gates they feed} -990 240 0 0 0.15 0.15 {}
N -1000 -400 820 -400 {lab=vdd}
N -1000 400 920 400 {lab=vss}
N -700 -280 -700 -400 {lab=vdd}
N -700 -220 -700 -160 {lab=t1}
N -700 -100 -700 -60 {lab=mid}
N -700 -60 -700 30 {lab=mid}
N -700 90 -700 150 {lab=t3}
N -700 210 -700 400 {lab=vss}
N -560 -190 -560 -400 {lab=vdd}
N -560 -130 -560 -60 {lab=mid}
N -700 -60 -560 -60 {lab=mid}
N -560 -60 -120 -60 {lab=mid}
N -560 -60 -560 90 {lab=mid}
N -560 150 -560 400 {lab=vss}
N -120 -60 -120 0 {lab=mid}
N -120 0 -100 0 {lab=mid}
N -1000 0 -380 0 {lab=fb}
N -200 -210 -200 -400 {lab=vdd}
N -200 -180 -200 -210 {lab=vdd}
N -240 -180 -260 -180 {lab=pb}
N -200 -150 -200 -90 {lab=tail}
N -340 -30 -340 -90 {lab=tail}
N -60 -30 -60 -90 {lab=tail}
N -340 -90 -200 -90 {lab=tail}
N -200 -90 -60 -90 {lab=tail}
N -340 0 -332 0 {lab=vdd}
N -332 0 -332 45 {lab=vdd}
N -60 0 -52 0 {lab=vdd}
N -52 0 -52 45 {lab=vdd}
N -340 30 -340 150 {lab=d1}
N -340 150 -340 190 {lab=d1}
N -340 150 -280 150 {lab=d1}
N -280 150 -280 220 {lab=d1}
N -300 220 -280 220 {lab=d1}
N -280 220 -100 220 {lab=d1}
N -340 250 -340 400 {lab=vss}
N -340 220 -340 250 {lab=vss}
N -60 250 -60 400 {lab=vss}
N -60 220 -60 250 {lab=vss}
N -60 30 -60 120 {lab=d2}
N -60 120 -60 190 {lab=d2}
N -60 120 40 120 {lab=d2}
N 40 120 120 120 {lab=d2}
N 120 120 160 120 {lab=d2}
N 160 120 160 220 {lab=d2}
N 160 220 180 220 {lab=d2}
N 40 180 40 400 {lab=vss}
N 120 60 120 30 {lab=cz}
N 120 -30 220 -30 {lab=out}
N 220 250 220 400 {lab=vss}
N 220 220 220 250 {lab=vss}
N 220 -180 220 -30 {lab=out}
N 220 -30 220 190 {lab=out}
N 220 -280 220 -400 {lab=vdd}
N 220 -250 220 -280 {lab=vdd}
N 180 -250 160 -250 {lab=pb}
N 420 -280 420 -400 {lab=vdd}
N 420 -250 420 -280 {lab=vdd}
N 380 -250 360 -250 {lab=pb}
N 620 -280 620 -400 {lab=vdd}
N 620 -250 620 -280 {lab=vdd}
N 580 -250 560 -250 {lab=pb}
N 820 -280 820 -400 {lab=vdd}
N 820 -250 820 -280 {lab=vdd}
N 780 -250 760 -250 {lab=pb}
N 220 -220 220 -180 {lab=out}
N 420 -220 420 -180 {lab=out}
N 620 -220 620 -180 {lab=out}
N 820 -220 820 -180 {lab=out}
N 220 -180 420 -180 {lab=out}
N 420 -180 620 -180 {lab=out}
N 620 -180 820 -180 {lab=out}
N 820 -180 920 -180 {lab=out}
N 920 -180 1000 -180 {lab=out}
N 920 -120 920 400 {lab=vss}
C {iopin.sym} -1000 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1000 400 0 1 {name=p1 lab=vss}
C {opin.sym} 1000 -180 0 0 {name=p2 lab=out}
C {ipin.sym} -1000 0 0 0 {name=p3 lab=fb}
C {ipin.sym} -1000 280 0 0 {name=p4 lab=nb}
C {ipin.sym} -1000 310 0 0 {name=p5 lab=pb}
C {sg13g2_pr/rppd.sym} -700 -250 0 1 {name=R1 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
T {divider, four equal segments,
10 ua at 3.3 v} -815 -279 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -700 -130 0 1 {name=R2 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 60 0 1 {name=R3 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 180 0 1 {name=R4 body=vss w=0.5u l=155u b=0 m=1 model=rppd spiceprefix=X}
C {lab_wire.sym} -700 -200 1 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_wire.sym} -620 -60 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_wire.sym} -700 110 1 0 {name=l3 sig_type=std_logic lab=t3}
C {sg13g2_pr/cap_cmim.sym} -560 -160 0 1 {name=CF1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pf each side, filters the
divider without favouring a rail} -545 -189 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -560 120 0 1 {name=CF2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -180 0 0 {name=P0 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, one unit, 10 ua} -120 -208 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 -180 0 0 {name=l4 sig_type=std_logic lab=pb}
C {lab_wire.sym} -120 -90 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 0 0 0 {name=P1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input pair, pmos so that it sits
comfortably at vdd/2; fb on the
diode side} -400 -44 0 1 0.15 0.15 {}
C {lab_pin.sym} -332 45 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 0 0 0 {name=P2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -52 45 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 220 0 1 {name=N1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load, 5 ua} -420 192 0 1 0.15 0.15 {}
C {lab_wire.sym} -340 90 1 0 {name=l8 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 220 0 0 {name=N2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=N3 w=32u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage, 8x the load for 40 ua} 320 192 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 120 0 0 {name=l9 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=P3A w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second-stage source, four units} 235 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 -250 0 0 {name=l10 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=P3B w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -250 0 0 {name=l11 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=P3C w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -250 0 0 {name=l12 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=P3D w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -250 0 0 {name=l13 sig_type=std_logic lab=pb}
C {sg13g2_pr/rppd.sym} 120 90 2 1 {name=RZ body=vss w=1u l=10u b=0 m=1 model=rppd spiceprefix=X}
T {miller zero moved into the left half
plane, about 1/gm of n3} 240 70 0 0 0.15 0.15 {}
C {lab_wire.sym} 120 32 1 0 {name=l14 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 120 0 2 0 {name=CC w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {miller capacitor, 1 pf} 240 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 -150 0 0 {name=W1 C=20f model=cparasitic spiceprefix=X}
T {estimated} 935 -116 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 150 0 0 {name=W2 C=5f model=cparasitic spiceprefix=X}
T {estimated} 55 184 0 0 0.15 0.15 {}
