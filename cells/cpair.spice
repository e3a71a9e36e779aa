.subckt cpair n1 n2 vss
XC1A n1 vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit a, 1.25 pf, array order a b b a / b a a b
XC2A n2 vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit a
XC2B n2 vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit b
XC1B n1 vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit b
XC2C n2 vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit c
XC1C n1 vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit c
XC1D n1 vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit d
XC2D n2 vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit d
XW1 n1 vss cparasitic C=20f ; array wiring, estimated
XW2 n2 vss cparasitic C=20f ; array wiring, estimated
.ends
