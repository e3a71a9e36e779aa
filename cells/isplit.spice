.subckt isplit vdd vss iin o2 o4 nb pb nc pc
XN0 m0 nb vss vss sg13_hv_nmos w=14u l=2u ng=1 m=1 ; input bias, 3.5 x iu = 35 ua, stays over 3x the 10 ua peak at every corner (iu >= 9.7 ua)
XN0K iin nc m0 vss sg13_hv_nmos w=14u l=1u ng=1 m=1 ; cascode, puts n0's drain where the output sinks' are so the copies' dc offset cancels
XNA g iin vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; regulating amplifier, holds iin one vgs above vss like a mirror input
XPA g pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; amplifier load, 1 x iu
XCC g vss cap_cmim w=10u l=10u m=1 ; 0.15 pf, puts the regulation loop's unity gain below the input node's pole (0.7 pf with the fixture)
XNC p g iin vss sg13_hv_nmos w=40u l=1u ng=4 m=1 ; regulated common gate, weak inversion for gm; carries 35 ua less iin; zin about 300 ohm at 4 mhz
XP1 k1 p vdd vdd sg13_hv_pmos w=13u l=1.6u ng=2 m=1 ; mirror diode through its cascode; w/l 8 puts vov near 0.6 v: 21 um2 gives 0.45% copy matching with the p pole at about 3 deg
XP1K p pcl k1 vdd sg13_hv_pmos w=16u l=0.8u ng=2 m=1 ; diode-side cascode, same as the copies' so vds matches
XP2 k2 p vdd vdd sg13_hv_pmos w=13u l=1.6u ng=2 m=1 ; copy to o2
XP2K o2 pcl k2 vdd sg13_hv_pmos w=16u l=0.8u ng=2 m=1 ; output cascode, short for a small k-node pole
XP4 k4 p vdd vdd sg13_hv_pmos w=13u l=1.6u ng=2 m=1 ; copy to o4
XP4K o4 pcl k4 vdd sg13_hv_pmos w=16u l=0.8u ng=2 m=1 ; output cascode
XPX pcl pcl vdd vdd sg13_hv_pmos w=1u l=3u ng=1 m=1 ; cascode bias diode, vov 0.9 v leaves 0.44 v across p1 at slow
XNX pcl nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; half unit into the bias diode
XN2 m2 nb vss vss sg13_hv_nmos w=14u l=2u ng=1 m=1 ; o2 bias sink, cancels the copied 35 ua
XN2K o2 nc m2 vss sg13_hv_nmos w=14u l=1u ng=1 m=1 ; output cascode
XN4 m4 nb vss vss sg13_hv_nmos w=14u l=2u ng=1 m=1 ; o4 bias sink
XN4K o4 nc m4 vss sg13_hv_nmos w=14u l=1u ng=1 m=1 ; output cascode
XW1 iin vss cparasitic C=15f ; input wiring, estimated
XW2 o2 vss cparasitic C=10f ; estimated
XW4 o4 vss cparasitic C=10f ; estimated
XW5 p vss cparasitic C=10f ; estimated
XW6 g vss cparasitic C=5f ; estimated
XW7 pcl vss cparasitic C=5f ; estimated
XW8 m0 vss cparasitic C=5f ; estimated
.ends
