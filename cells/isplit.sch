v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {isplit: class-A input splitter, two inverted copies of iin on o2 and o4} -1000 -640 0 0 0.5 0.5 {}
T {regulated common-gate input (NC held by NA), PMOS mirror P1 to P2 and P4 with cascodes biased by PX, NMOS sinks N0, N2, N4 carry the 35 uA standing current} -1000 -590 0 0 0.3 0.3 {}
T {bias lines, joined by name
to the gates they feed} -990 220 0 0 0.15 0.15 {}
N -1000 -480 760 -480 {lab=vdd}
N -1000 400 1000 400 {lab=vss}
N -700 -290 -700 -480 {lab=vdd}
N -700 -260 -700 -290 {lab=vdd}
N -740 -260 -760 -260 {lab=pb}
N -700 -230 -700 -190 {lab=g}
N -700 -190 -700 -100 {lab=g}
N -700 -100 -700 -20 {lab=g}
N -700 -190 -800 -190 {lab=g}
N -800 -190 -940 -190 {lab=g}
N -940 -130 -940 -100 {lab=cz}
N -940 -40 -940 -20 {lab=vss}
N -800 -130 -800 -110 {lab=vss}
N -700 -100 -540 -100 {lab=g}
N -480 -100 -420 -100 {lab=gc}
N -700 40 -700 400 {lab=vss}
N -700 10 -700 40 {lab=vss}
N -660 10 -380 10 {lab=iin}
N -1000 50 -620 50 {lab=iin}
N -620 50 -380 50 {lab=iin}
N -620 110 -620 400 {lab=vss}
N -380 -230 -380 -180 {lab=p}
N -380 -180 -380 -130 {lab=p}
N -380 -70 -380 10 {lab=iin}
N -380 10 -380 50 {lab=iin}
N -380 50 -380 60 {lab=iin}
N -380 -100 -372 -100 {lab=vss}
N -372 -100 -372 -145 {lab=vss}
N -380 90 -372 90 {lab=vss}
N -372 90 -372 135 {lab=vss}
N -420 90 -440 90 {lab=nc}
N -380 120 -380 160 {lab=m0}
N -380 160 -380 200 {lab=m0}
N -380 160 -540 160 {lab=m0}
N -540 220 -540 400 {lab=vss}
N -420 230 -440 230 {lab=nb}
N -380 260 -380 400 {lab=vss}
N -380 230 -380 260 {lab=vss}
N -380 -410 -380 -480 {lab=vdd}
N -380 -380 -380 -410 {lab=vdd}
N -380 -350 -380 -290 {lab=k1}
N -380 -260 -372 -260 {lab=vdd}
N -372 -260 -372 -215 {lab=vdd}
N -420 -260 -440 -260 {lab=pcl}
N -340 -380 -140 -380 {lab=p}
N -140 -380 -80 -380 {lab=p}
N -80 -380 -60 -380 {lab=p}
N -140 -380 -140 -180 {lab=p}
N -140 -180 -200 -180 {lab=p}
N -200 -180 -380 -180 {lab=p}
N -200 -120 -200 -100 {lab=vss}
N -80 -380 -80 -440 {lab=p}
N -80 -440 280 -440 {lab=p}
N 280 -440 280 -380 {lab=p}
N 280 -380 300 -380 {lab=p}
N -20 -410 -20 -480 {lab=vdd}
N -20 -380 -20 -410 {lab=vdd}
N -20 -350 -20 -290 {lab=k2}
N -20 -260 -12 -260 {lab=vdd}
N -12 -260 -12 -215 {lab=vdd}
N -60 -260 -80 -260 {lab=pcl}
N -20 -230 -20 0 {lab=o2}
N -20 0 -20 60 {lab=o2}
N -20 90 -12 90 {lab=vss}
N -12 90 -12 135 {lab=vss}
N -60 90 -80 90 {lab=nc}
N -20 120 -20 200 {lab=m2}
N -60 230 -80 230 {lab=nb}
N -20 260 -20 400 {lab=vss}
N -20 230 -20 260 {lab=vss}
N 340 -410 340 -480 {lab=vdd}
N 340 -380 340 -410 {lab=vdd}
N 340 -350 340 -290 {lab=k4}
N 340 -260 348 -260 {lab=vdd}
N 348 -260 348 -215 {lab=vdd}
N 300 -260 280 -260 {lab=pcl}
N 340 -230 340 -100 {lab=o4}
N 340 -100 340 60 {lab=o4}
N 340 90 348 90 {lab=vss}
N 348 90 348 135 {lab=vss}
N 300 90 280 90 {lab=nc}
N 340 120 340 200 {lab=m4}
N 300 230 280 230 {lab=nb}
N 340 260 340 400 {lab=vss}
N 340 230 340 260 {lab=vss}
N 760 -410 760 -480 {lab=vdd}
N 760 -380 760 -410 {lab=vdd}
N 760 -350 760 -320 {lab=pcl}
N 760 -320 760 -300 {lab=pcl}
N 760 -300 760 -250 {lab=pcl}
N 760 -320 700 -320 {lab=pcl}
N 700 -320 700 -380 {lab=pcl}
N 700 -380 720 -380 {lab=pcl}
N 760 -300 880 -300 {lab=pcl}
N 880 -240 880 -220 {lab=vss}
N 720 -220 700 -220 {lab=nb}
N 760 -220 760 -190 {lab=vss}
N 760 -190 760 -170 {lab=vss}
N 340 -100 1000 -100 {lab=o4}
N 1000 -100 1100 -100 {lab=o4}
N -20 0 1000 0 {lab=o2}
N 1000 0 1100 0 {lab=o2}
N 1000 -40 1000 -20 {lab=vss}
N 1000 60 1000 400 {lab=vss}
C {iopin.sym} -1000 -480 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1000 400 0 1 {name=p1 lab=vss}
C {ipin.sym} -1000 50 0 0 {name=p2 lab=iin}
C {opin.sym} 1100 0 0 0 {name=p3 lab=o2}
C {opin.sym} 1100 -100 0 0 {name=p4 lab=o4}
C {ipin.sym} -1000 260 0 0 {name=p5 lab=nb}
C {ipin.sym} -1000 290 0 0 {name=p6 lab=pb}
C {ipin.sym} -1000 320 0 0 {name=p7 lab=nc}
C {ipin.sym} -1000 350 0 0 {name=p8 lab=pc}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 230 0 0 {name=N0 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input bias, 3.5 x iu = 35 ua, stays
over 3x the 10 ua peak at every corner
(iu >= 9.7 ua)} -280 202 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 230 0 0 {name=l1 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 90 0 0 {name=N0K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, puts n0's drain where the
output sinks' are so the copies' dc
offset cancels} -280 62 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 90 0 0 {name=l2 sig_type=std_logic lab=nc}
C {lab_pin.sym} -372 135 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 10 0 1 {name=NA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {regulating amplifier, holds iin one
vgs above vss like a mirror input;
gm 62 us at 10 ua} -720 70 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -260 0 0 {name=PA w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {amplifier load, 1 x iu} -800 -300 0 1 0.15 0.15 {}
C {lab_pin.sym} -760 -260 0 0 {name=l4 sig_type=std_logic lab=pb}
C {lab_wire.sym} -570 -100 0 0 {name=l6 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} -940 -160 0 0 {name=RZ w=0.5u l=77u b=0 m=1 body=vss model=rppd spiceprefix=X}
T {40 kohm: with cc a zero at 8 mhz, under the
input pole that 10 pf at iin makes (gm+gmb
of nc over 10 pf, 9 mhz): 61 deg or more
at every corner; gm of na x rz = 2.5 keeps
the loop flat past the zero, and rz with the
0.1 pf of nc's gate puts a pole at 30 mhz} -965 -215 0 1 0.15 0.15 {}
C {lab_wire.sym} -940 -115 3 0 {name=l5 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} -940 -70 0 0 {name=CC w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pf, top plate on cz: the dominant
pole, gm of na / cc near 20 mhz; larger
than the old 0.15 pf, which gave 24 deg
with 10 pf at iin} -965 -95 0 1 0.15 0.15 {}
C {lab_pin.sym} -940 -20 0 0 {name=l35 sig_type=std_logic lab=vss}
C {opin.sym} -540 -100 0 0 {name=p9 lab=g}
C {ipin.sym} -480 -100 0 0 {name=p10 lab=gc}
T {loop break: g and gc are pins joined
at the level above, so that a bench can
open the regulation loop (tian probe)} -690 -85 0 0 0.15 0.15 {}
C {lab_wire.sym} -450 -100 0 0 {name=l34 sig_type=std_logic lab=gc}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=NC w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {regulated common gate, weak inversion
for gm; carries 35 ua less iin; zin
about 500 ohm at 4 mhz with the loop
compensated (300 ohm before)} -425 -170 0 1 0.15 0.15 {}
C {lab_pin.sym} -372 -145 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -380 0 1 {name=P1 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode through its cascode; w/l 8
puts vov near 0.6 v: 21 um2 gives 0.45%
copy matching with the p pole at about
3 deg} -480 -408 0 1 0.15 0.15 {}
C {lab_wire.sym} -380 -330 1 0 {name=l8 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -260 0 0 {name=P1K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode-side cascode, same as
the copies' so vds matches} -280 -288 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 -260 0 0 {name=l9 sig_type=std_logic lab=pcl}
C {lab_pin.sym} -372 -215 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -260 -180 0 0 {name=l11 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -380 0 0 {name=P2 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy to o2} 80 -408 0 0 0.15 0.15 {}
C {lab_wire.sym} -20 -330 1 0 {name=l12 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -260 0 0 {name=P2K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output cascode, short for a small
k-node pole} 80 -288 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 -260 0 0 {name=l13 sig_type=std_logic lab=pcl}
C {lab_pin.sym} -12 -215 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -380 0 0 {name=P4 w=13u l=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy to o4} 440 -408 0 0 0.15 0.15 {}
C {lab_wire.sym} 340 -330 1 0 {name=l15 sig_type=std_logic lab=k4}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -260 0 0 {name=P4K w=16u l=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output cascode} 440 -288 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -260 0 0 {name=l16 sig_type=std_logic lab=pcl}
C {lab_pin.sym} 348 -215 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -380 0 0 {name=PX w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode bias diode, vov 0.9 v leaves
0.44 v across p1 at slow} 860 -408 0 0 0.15 0.15 {}
C {lab_wire.sym} 760 -270 1 0 {name=l18 sig_type=std_logic lab=pcl}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -220 0 0 {name=NX w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half unit into the bias diode} 775 -145 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -220 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 230 0 0 {name=N2 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {o2 bias sink, cancels the copied 35 ua} 80 202 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 230 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_wire.sym} -20 170 1 0 {name=l22 sig_type=std_logic lab=m2}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 90 0 0 {name=N2K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode} 80 62 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 90 0 0 {name=l23 sig_type=std_logic lab=nc}
C {lab_pin.sym} -12 135 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 230 0 0 {name=N4 w=14u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {o4 bias sink} 440 202 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 230 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_wire.sym} 340 170 1 0 {name=l26 sig_type=std_logic lab=m4}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 90 0 0 {name=N4K w=14u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode} 440 62 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 90 0 0 {name=l27 sig_type=std_logic lab=nc}
C {lab_pin.sym} 348 135 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 80 0 0 {name=W1 C=15f model=cparasitic spiceprefix=X}
T {input wiring, estimated} -605 114 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 30 0 0 {name=W2 C=10f model=cparasitic spiceprefix=X}
T {estimated} 1015 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -70 0 0 {name=W4 C=10f model=cparasitic spiceprefix=X}
T {estimated} 1035 -48 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -20 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -150 0 0 {name=W5 C=10f model=cparasitic spiceprefix=X}
T {estimated} -165 -128 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 -160 0 0 {name=W6 C=5f model=cparasitic spiceprefix=X}
T {estimated} -785 -126 0 0 0.15 0.15 {}
C {lab_pin.sym} -800 -110 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 -270 0 0 {name=W7 C=5f model=cparasitic spiceprefix=X}
T {estimated} 895 -236 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 -220 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -540 190 0 0 {name=W8 C=5f model=cparasitic spiceprefix=X}
T {estimated} -525 224 0 0 0.15 0.15 {}
C {lab_wire.sym} -460 160 0 0 {name=l33 sig_type=std_logic lab=m0}
