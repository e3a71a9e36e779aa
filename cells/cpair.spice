.subckt cpair n1 n2 vss
XC1A c1a vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit a, 1.25 pf, array order a b b a / b a a b
XR1A n1 c1a vss rppd w=4u l=1u b=0 m=1 ; 82 ohm a unit, 21 ohm a capacitor: the residual lead (0.15 deg); modvcc's cx sets the rest, since an rppd lead falls from slow to fast (230 ohm left 28 and 26 db)
XC2A c2a vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit a
XR2A n2 c2a vss rppd w=4u l=1u b=0 m=1
XC2B c2b vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit b
XR2B n2 c2b vss rppd w=4u l=1u b=0 m=1
XC1B c1b vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit b
XR1B n1 c1b vss rppd w=4u l=1u b=0 m=1
XC2C c2c vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit c
XR2C n2 c2c vss rppd w=4u l=1u b=0 m=1
XC1C c1c vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit c
XR1C n1 c1c vss rppd w=4u l=1u b=0 m=1
XC1D c1d vss cap_cmim w=28.85u l=28.85u m=1 ; c1 unit d
XR1D n1 c1d vss rppd w=4u l=1u b=0 m=1
XC2D c2d vss cap_cmim w=28.85u l=28.85u m=1 ; c2 unit d
XR2D n2 c2d vss rppd w=4u l=1u b=0 m=1
XW1 n1 vss cparasitic C=20f ; array wiring, estimated
XW2 n2 vss cparasitic C=20f ; array wiring, estimated
.ends
