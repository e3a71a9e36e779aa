.subckt agnd_buf vdd vss out fb nb pb
XR1 vdd t1 vss rppd w=0.5u l=155u b=0 m=1 ; divider, four equal segments, 10 ua at 3.3 v
XR2 t1 mid vss rppd w=0.5u l=155u b=0 m=1
XR3 mid t3 vss rppd w=0.5u l=155u b=0 m=1
XR4 t3 vss vss rppd w=0.5u l=155u b=0 m=1
XCF1 vdd mid cap_cmim w=18u l=18u m=1 ; 0.5 pf each side, filters the divider without favouring a rail
XCF2 mid vss cap_cmim w=18u l=18u m=1
XP0 tail pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; tail, one unit, 10 ua
XP1 d1 fb tail vdd sg13_hv_pmos w=8u l=1u ng=1 m=1 ; input pair, pmos so that it sits comfortably at vdd/2; fb on the diode side
XP2 d2 mid tail vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
XN1 d1 d1 vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; mirror load, 5 ua
XN2 d2 d1 vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XN3 out d2 vss vss sg13_hv_nmos w=32u l=2u ng=1 m=1 ; second stage, 8x the load for 40 ua
XP3A out pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; second-stage source, four units
XP3B out pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3C out pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3D out pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XRZ d2 cz vss rppd w=1u l=10u b=0 m=1 ; miller zero moved into the left half plane, about 1/gm of n3
XCC cz out cap_cmim w=26u l=26u m=1 ; miller capacitor, 1 pf
XW1 out vss cparasitic C=20f ; estimated
XW2 d2 vss cparasitic C=5f ; estimated
.ends
