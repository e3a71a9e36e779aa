.subckt zload vdd vss in pb
XP1 in pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; one unit of bias, so the node sits at a diode voltage
XN1 in in vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; diode, the low-impedance end of an unused z output
.ends
