.subckt vcbufp vdd vss in out fb nb pb nc pc
XM1 d1 in tail vss sg13_hv_nmos w=10u l=2.5u ng=1 m=1 ; error pair, 25 um2 at the old W/L: 2 mV of the offset sigma; more gate area costs zout phase
XM2 d2 fb tail vss sg13_hv_nmos w=10u l=2.5u ng=1 m=1 ; error pair, sense side
XM3 tail nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; tail, half unit, 5 uA
XM4 d1 pb vdd vdd sg13_hv_pmos w=17u l=4u ng=1 m=1 ; fold source, half unit, 5 uA; its gm is the pair's, so 68 um2 (0.55 mV sigma(VT)); 17 not 16 for the long device's lower current
XM5 d2 pb vdd vdd sg13_hv_pmos w=17u l=4u ng=1 m=1 ; fold source, half unit, 5 uA
XM6 m pc d1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; fold cascode, 2.5 uA; short and narrow, so the fold-node pole moves up and pays for part of the mirror's lag
XM7 g pc d2 vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; fold cascode, 2.5 uA
XM8 m m vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1 ; mirror diode, the old 2/2 gate area at a quarter of the W/L: half the gm, so half its offset, mirror pole near 70 MHz
XM9 g m vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1 ; mirror output; long, so g above m leaves a quarter of the systematic offset
XR1 g gz vss rppd w=0.5u l=30u b=0 m=1 ; 15 kohm, zero near 140 MHz: lead at crossing for the slower mirror; more lifts the loop gain at the shunt loop's 130 MHz peak
XC1 gz vss cap_cmim w=7u l=7u m=1 ; dominant pole, outer loop near 30 MHz: its gain at 4 MHz divides the follower's zout; less C1 leaves zout less inductive but costs gain margin
XM10 d g out vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1 ; follower, fixed current so fixed vsg; wider only adds cgs on out
XM11 d nb vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1 ; follower sink, two units, 20 uA: gm10 and the shunt's floor current set zout
XM13 vss d a vdd sg13_hv_pmos w=4u l=1u ng=1 m=1 ; level shift, lets out fall to vdd - vsg of the shunt - 0.8 V
XM14 a pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; level shift source, half unit, 5 uA
XM12 out a vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1 ; shunt source, carries load plus 20 uA, near triode at 3.0 V
XC2 d vss cap_cmim w=6u l=6u m=1 ; dominant pole of the shunt loop, set against the out-node pole; more costs inductive zout
XC3 out vss cparasitic C=10f ; estimated wire load
XC4 a vss cparasitic C=5f ; estimated wire load
XC6 d vss cparasitic C=5f ; estimated wire load
XC5 g vss cparasitic C=5f ; estimated wire load
.ends
