.subckt bias vdd vss agnd vhp vlp vln vhn nb pb nc pc
XM1 y x vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; unit reference, iu = vgs(m1)/rr; w/l 1 puts 0.3 v of overdrive in vgs, whose rise with t offsets vt's fall
XM2 pb y x vss sg13_hv_nmos w=4u l=1u ng=1 m=1 ; follower, holds vgs(m1) across rr
XRR x vss vss rppd w=0.5u l=199u b=0 m=1 ; rr, about 100 kohm, sets iu = 10 ua (9.7 to 10.7 ua over the corners)
XP3 pb pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; unit source diode, makes pb
XP5 y pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; unit into m1
XP12 nb pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; unit into the nb diode
XN1 nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; unit sink diode, makes nb
XP4 nc pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; half unit, 5 ua into the nc stack
XN4 nc nc xn vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; half cascode diode
XN5 xn nc vss vss sg13_hv_nmos w=1u l=6u ng=1 m=1 ; triode foot, lifts nc by vdsat plus 0.25 v
XN6 pc nb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 ; half unit, 5 ua out of the pc stack
XP6 pc pc xp vdd sg13_hv_pmos w=8u l=1u ng=1 m=1 ; half cascode diode
XP7 xp pc vdd vdd sg13_hv_pmos w=4u l=6u ng=1 m=1 ; triode foot
XP1 pg pg vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; span reference: beta multiplier 1x side, eres device so it tracks 1/(k rb^2) of eres
XP2A nt pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1 ; 4x side, n-well on its source like eres
XP2B nt pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XP2C nt pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XP2D nt pg r r sg13_hv_pmos w=6u l=1u ng=1 m=1
XRB vdd r vss rppd w=1u l=72.5u b=0 m=1 ; rb, about 18 kohm, sets it = 10 ua
XNT nt nt vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; tracking sink diode, makes nt
XN2 pg nt vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; tracking sink, closes the loop
XN7 pw nt vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; 10 ua into the pw diode, shared by both hi levels so its error is common
XP11 pw pw vdd vdd sg13_hv_pmos w=128u l=4u ng=4 m=1 ; hi reference diode, low overdrive leaves vhp headroom at 3.0 v; l=4 and 512 um2 halve the span mirrors' ratio and vt errors
XP8 vhp pw vdd vdd sg13_hv_pmos w=440u l=4u ng=14 m=1 ; i_hi plus the dac strings, 37 ua; fingers near p11's 32 um
XR1 agnd agnd vhp vhp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_hi, vhp = agnd + vsg; one eres device, as a stack changes vsg and a second would cost 31 ua
XP13 vlp pw vdd vdd sg13_hv_pmos w=45.6u l=4u ng=1 m=1 ; i_lo less 1 ua, 0.36 of p11, so that with the strings' 5.8 ua each lo replica keeps i_lo
XR2A agnd agnd vlp vlp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_lo; two separate devices at the eres density cut the vt spread by 1/sqrt(2)
XR2B agnd agnd vlp vlp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; second replica at i_lo
XR3A vln vln agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_lo, vln = agnd - vsg
XR3B vln vln agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; second replica at i_lo
XN11 vln nw vss vss sg13_hv_nmos w=45.6u l=8u ng=3 m=1 ; i_lo less 1 ua out of vln, as p13; fingers near n10's 16 um
XR4 vhn vhn agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1 ; eres replica at i_hi
XP10 q10 pw vdd vdd sg13_hv_pmos w=128u l=4u ng=4 m=1 ; copy of p11, 10 ua into the nw diode
XP10K nw pc q10 vdd sg13_hv_pmos w=64u l=1u ng=1 m=1 ; cascode, holds p10's vds near p11's
XN10 nw nw vss vss sg13_hv_nmos w=128u l=8u ng=8 m=1 ; hi sink diode, low overdrive leaves vhn headroom; l=8 and 1024 um2 for the ratio and matching
XN9 vhn nw vss vss sg13_hv_nmos w=442.4u l=8u ng=28 m=1 ; i_hi plus the dac strings; 442.4 um centres vhp - agnd against agnd - vhn over the corners (+1.8, 0, -2.0 mV)
XS1 su vss vdd vdd sg13_hv_pmos w=0.5u l=60u ng=1 m=1 ; weak pull-up, 0.8 ua
XS2 su nt vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1 ; holds su low once nt is up
XS3 pg su vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 ; start-up, pulls pg down from the zero state
XS4 sv vss vdd vdd sg13_hv_pmos w=0.5u l=60u ng=1 m=1 ; weak pull-up, 0.8 ua
XS5 sv nb vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1 ; holds sv low once nb is up
XS6 pb sv vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 ; start-up, pulls pb down from the zero state
XW1 pg vss cparasitic C=10f ; estimated
XW2 r vss cparasitic C=10f ; estimated
XW3 su vss cparasitic C=5f ; estimated
XW4 xn vss cparasitic C=5f ; estimated
XW5 xp vss cparasitic C=5f ; estimated
XW6 pw vss cparasitic C=10f ; estimated
XW7 nw vss cparasitic C=10f ; estimated
XW8 x vss cparasitic C=10f ; estimated
XW9 y vss cparasitic C=5f ; estimated
XW10 sv vss cparasitic C=5f ; estimated
XW12 nt vss cparasitic C=10f ; estimated
.ends
