.subckt vcbufn vdd vss in out fb nb pb nc pc
XM1 d1 in tail vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; error pair, short for ft; half the old gate area keeps fb's load below out's; 1.1 mV of the offset sigma
XM2 d2 fb tail vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; error pair, sense side
XM3 tail pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; tail, half unit, 5 uA
XM4 d1 nb vss vss sg13_hv_nmos w=7.5u l=8u ng=1 m=1 ; fold sink, half unit, 5 uA; its gm is above the pair's, so 60 um2 (0.9 mV sigma(VT)); 7.5 not 8 for the long device's higher current
XM5 d2 nb vss vss sg13_hv_nmos w=7.5u l=8u ng=1 m=1 ; fold sink, half unit, 5 uA
XM6 m nc d1 vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; fold cascode, 2.5 uA
XM7 g nc d2 vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; fold cascode, 2.5 uA
XM8 m m vdd vdd sg13_hv_pmos w=3u l=1.3u ng=1 m=1 ; mirror diode, W/L 2.3 for a lower gm at about the old gate area: mirror pole near 80 MHz
XM9 g m vdd vdd sg13_hv_pmos w=3u l=1.3u ng=1 m=1 ; mirror output
XC1 g vss cap_cmim w=7.8u l=7.8u m=1 ; dominant pole, outer loop near 25 MHz: its gain at 4 MHz divides the follower's zout
XM10 d g out vss sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; follower, fixed current so fixed vgs
XM11 d pb vdd vdd sg13_hv_pmos w=32u l=2u ng=1 m=1 ; follower source, two units, 20 uA: gm10 and the shunt's floor current set zout
XM13 vdd d a vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; level shift, lets out rise to vgs of the shunt + 0.8 V
XM14 a nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; level shift sink, half unit, 5 uA
XM12 out a vss vss sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; shunt sink, carries load plus 20 uA, near triode at 3.0 V
XC2 d vss cap_cmim w=6u l=6u m=1 ; dominant pole of the shunt loop, set against the out-node pole; more costs inductive zout
XC3 out vss cparasitic C=10f ; estimated wire load
XC4 a vss cparasitic C=5f ; estimated wire load
XC6 d vss cparasitic C=5f ; estimated wire load
XC5 g vss cparasitic C=5f ; estimated wire load
.ends
