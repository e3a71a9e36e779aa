.subckt eres a vcp vcn
* i(a) = k[(vcp-a-vt)^2 - (a-vcn-vt)^2] = -4 k vov (a-agnd), so g = 4 k vov
XM1 a a vcp vcp sg13_hv_pmos w=6u l=1u ng=1 m=1 ; source and n-well on vcp, so vt ignores the signal
XM2 vcn vcn a a sg13_hv_pmos w=6u l=1u ng=1 m=1 ; own n-well on a (body tied to source), adds well capacitance to a
XC1 a 0 cparasitic C=8f ; estimated wire load
.ends
