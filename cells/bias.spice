.subckt bias vdd vss agnd vhp vlp vln vhn nb pb nc pc
XP1 pg pg vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; beta multiplier 1x side, eres device so i tracks 1/(k rb^2) of eres
XP2A nb pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1 ; 4x side, n-well on its source like eres
XP2B nb pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XP2C nb pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XP2D nb pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XRB vdd r vss rppd w=1u l=72.5u b=0 m=1 ; rb, about 18 kohm, sets iu = 10 ua
XN1 nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; unit sink diode, makes nb
XN2 pg nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; unit sink, closes the loop
XN3 pb nb vss vss sg13_hv_nmos w=3.75u l=2u ng=1 m=1 ; narrowed for ipb = 10 ua, its drain sits high at pb
XP3 pb pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; unit source diode, makes pb
XP4 nc pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; half unit, 5 ua into the nc stack
XN4 nc nc xn vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; half cascode diode
XN5 xn nc vss vss sg13_hv_nmos w=1u l=6u ng=1 m=1 ; triode foot, lifts nc by vdsat plus 0.25 v
XN6 pc nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; half unit, 5 ua out of the pc stack
XP6 pc pc xp vdd sg13_hv_pmos w=8u l=1u ng=1 m=1 ; half cascode diode
XP7 xp pc vdd vdd sg13_hv_pmos w=4u l=6u ng=1 m=1 ; triode foot
XN7 pw nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; half unit, 5 ua into the pw diode
XP11 pw pw vdd vdd sg13_hv_pmos w=32u l=2u ng=1 m=1 ; low-overdrive diode, leaves vhp headroom at 3.0 v
XP8 vhp pw vdd vdd sg13_hv_pmos w=220u l=2u ng=8 m=1 ; i_hi plus the dac strings, 37 ua
XR1 agnd agnd vhp vhp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_hi, vhp = agnd + vsg
XN8 vlp nb vss vss sg13_hv_nmos w=0.52u l=3.2u ng=1 m=1 ; string current less i_lo, 1 ua
XR2 agnd agnd vlp vlp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_lo
XR3 vln vln agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_lo, vln = agnd - vsg
XP9 vln pb vdd vdd sg13_hv_pmos w=2.1u l=3.2u ng=1 m=1 ; string current less i_lo, 1 ua
XR4 vhn vhn agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_hi
XP10 nw pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; half unit, 5 ua into the nw diode
XN10 nw nw vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1 ; low-overdrive diode, leaves vhn headroom
XN9 vhn nw vss vss sg13_hv_nmos w=60.5u l=2u ng=4 m=1 ; i_hi plus the dac strings
XS1 su vss vdd vdd sg13_hv_pmos w=0.5u l=60u ng=1 m=1 ; weak pull-up, 0.8 ua
XS2 su nb vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1 ; holds su low once nb is up
XS3 pg su vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 ; start-up, pulls pg down from the zero state
XW1 pg vss cparasitic C=10f ; estimated
XW2 r vss cparasitic C=10f ; estimated
XW3 su vss cparasitic C=5f ; estimated
XW4 xn vss cparasitic C=5f ; estimated
XW5 xp vss cparasitic C=5f ; estimated
XW6 pw vss cparasitic C=10f ; estimated
XW7 nw vss cparasitic C=10f ; estimated
.ends
