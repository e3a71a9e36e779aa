.subckt isplit vdd vss iin o2 o4 nb pb nc pc
XP1A s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; input bias 3 x iu = 30 ua, 3x the 10 ua signal peak
XP1B s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1C s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1K iin pc s1 vdd sg13_hv_pmos w=48u l=1u ng=1 m=1 ; cascode, keeps the input node's admittance low
XN1 d1 iin vss vss sg13_hv_nmos w=12u l=2u ng=1 m=1 ; input diode of a low-voltage cascode mirror; 24 um2 balances copy matching against the input pole
XN1K iin nc d1 vss sg13_hv_nmos w=12u l=1u ng=1 m=1 ; sets d1 to the copies' drain voltage
XN2 d2 iin vss vss sg13_hv_nmos w=12u l=2u ng=1 m=1 ; copy to o2, same size as the input diode
XN2K o2 nc d2 vss sg13_hv_nmos w=12u l=1u ng=1 m=1 ; output cascode
XP2A s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; o2 bias, cancels the copied 30 ua
XP2B s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2C s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2K o2 pc s2 vdd sg13_hv_pmos w=48u l=1u ng=1 m=1 ; output cascode
XN4 d4 iin vss vss sg13_hv_nmos w=12u l=2u ng=1 m=1 ; copy to o4
XN4K o4 nc d4 vss sg13_hv_nmos w=12u l=1u ng=1 m=1 ; output cascode
XP4A s4 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; o4 bias
XP4B s4 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP4C s4 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP4K o4 pc s4 vdd sg13_hv_pmos w=48u l=1u ng=1 m=1 ; output cascode
XW1 iin vss cparasitic C=15f ; input wiring, estimated
XW2 o2 vss cparasitic C=10f ; estimated
XW4 o4 vss cparasitic C=10f ; estimated
.ends
