v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cpair: the integrating capacitors, C1 on n1 and C2 on n2} -450 -420 0 0 0.4 0.4 {}
T {5 pF each: four interleaved 1.25 pF cap_cmim units, each unit with its own rppd in series: the loop's lead on C1 (840 ohm), 21 ohm on C2; units a to d of each in the array order given at c1 unit a} -450 -370 0 0 0.2 0.2 {}
N -450 -150 1500 -150 {lab=n1}
N 0 -150 0 -90 {lab=n1}
N 500 -150 500 -90 {lab=n1}
N 1000 -150 1000 -90 {lab=n1}
N 1500 -150 1500 -90 {lab=n1}
N 2000 -150 3900 -150 {lab=n2}
N 2000 -150 2000 -90 {lab=n2}
N 2500 -150 2500 -90 {lab=n2}
N 3000 -150 3000 -90 {lab=n2}
N 3500 -150 3500 -90 {lab=n2}
N 0 -30 0 0 {lab=c1a}
N 500 -30 500 0 {lab=c1b}
N 1000 -30 1000 0 {lab=c1c}
N 1500 -30 1500 0 {lab=c1d}
N 2000 -30 2000 0 {lab=c2a}
N 2500 -30 2500 0 {lab=c2b}
N 3000 -30 3000 0 {lab=c2c}
N 3500 -30 3500 0 {lab=c2d}
N 0 60 0 150 {lab=vss}
N 500 60 500 150 {lab=vss}
N 1000 60 1000 150 {lab=vss}
N 1500 60 1500 150 {lab=vss}
N 2000 60 2000 150 {lab=vss}
N 2500 60 2500 150 {lab=vss}
N 3000 60 3000 150 {lab=vss}
N 3500 60 3500 150 {lab=vss}
N -450 150 3500 150 {lab=vss}
C {iopin.sym} -450 -150 0 1 {name=p1 lab=n1}
C {iopin.sym} 3900 -150 0 0 {name=p2 lab=n2}
C {iopin.sym} -450 150 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1A w=0.5u l=6.27u b=0 m=1 body=vss value=3360 model=rppd spiceprefix=X}
T {c1's units: 3.36 kohm each, 840 ohm on c1, the lead
of both integrators' loop, about 6.1 deg at 4 MHz
(rs c w); rs c follows rppd times cap_cmim, as the
x loops' lag does with its gm from the beta multiplier
on rppd (bias) and its compensation on cap_cmim;
0.5/6.27 um (260 ohm/sq, 35 ohm.um a head); set where
the notch at slow_hot and fast_cold meet; c2's units
82 ohm (4/1 um), 21 ohm on c2: the bandpass output
is c2's current, and a lead there turned it against
the input's copy, the notch 1.3 to 2.4% below the
peak (doc/failures.md)} 110 -100 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 -15 0 0 {name=l1 sig_type=std_logic lab=c1a}
C {sg13g2_pr/cap_cmim.sym} 0 30 0 0 {name=C1A w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c1 unit a, 1.25 pf, array order
a b b a / b a a b} 120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=R1B w=0.5u l=6.27u b=0 m=1 body=vss value=3360 model=rppd spiceprefix=X}
C {lab_wire.sym} 500 -15 0 0 {name=l2 sig_type=std_logic lab=c1b}
C {sg13g2_pr/cap_cmim.sym} 500 30 0 0 {name=C1B w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c1 unit b} 620 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=R1C w=0.5u l=6.27u b=0 m=1 body=vss value=3360 model=rppd spiceprefix=X}
C {lab_wire.sym} 1000 -15 0 0 {name=l3 sig_type=std_logic lab=c1c}
C {sg13g2_pr/cap_cmim.sym} 1000 30 0 0 {name=C1C w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c1 unit c} 1120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -60 0 0 {name=R1D w=0.5u l=6.27u b=0 m=1 body=vss value=3360 model=rppd spiceprefix=X}
C {lab_wire.sym} 1500 -15 0 0 {name=l4 sig_type=std_logic lab=c1d}
C {sg13g2_pr/cap_cmim.sym} 1500 30 0 0 {name=C1D w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c1 unit d} 1620 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R2A w=4u l=1u b=0 m=1 body=vss value=82.4 model=rppd spiceprefix=X}
C {lab_wire.sym} 2000 -15 0 0 {name=l5 sig_type=std_logic lab=c2a}
C {sg13g2_pr/cap_cmim.sym} 2000 30 0 0 {name=C2A w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c2 unit a} 2120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2500 -60 0 0 {name=R2B w=4u l=1u b=0 m=1 body=vss value=82.4 model=rppd spiceprefix=X}
C {lab_wire.sym} 2500 -15 0 0 {name=l6 sig_type=std_logic lab=c2b}
C {sg13g2_pr/cap_cmim.sym} 2500 30 0 0 {name=C2B w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c2 unit b} 2620 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 -60 0 0 {name=R2C w=4u l=1u b=0 m=1 body=vss value=82.4 model=rppd spiceprefix=X}
C {lab_wire.sym} 3000 -15 0 0 {name=l7 sig_type=std_logic lab=c2c}
C {sg13g2_pr/cap_cmim.sym} 3000 30 0 0 {name=C2C w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c2 unit c} 3120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3500 -60 0 0 {name=R2D w=4u l=1u b=0 m=1 body=vss value=82.4 model=rppd spiceprefix=X}
C {lab_wire.sym} 3500 -15 0 0 {name=l8 sig_type=std_logic lab=c2d}
C {sg13g2_pr/cap_cmim.sym} 3500 30 0 0 {name=C2D w=28.85u l=28.85u m=1 model=cap_cmim spiceprefix=X}
T {c2 unit d} 3620 60 0 0 0.15 0.15 {}
