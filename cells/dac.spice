* typed out by tools/dacgen.py; edit the script and run it again
.subckt dac vdd vss vhp vlp vln vhn b0 b1 b2 b3 b4 tp tn
XIN0 bn0 b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter
XIP0 bn0 b0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XJN0 bp0 bn0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit
XJP0 bp0 bn0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XIN1 bn1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter
XIP1 bn1 b1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XJN1 bp1 bn1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit
XJP1 bp1 bn1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XIN2 bn2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter
XIP2 bn2 b2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XJN2 bp2 bn2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit
XJP2 bp2 bn2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XIN3 bn3 b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter
XIP3 bn3 b3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XJN3 bp3 bn3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit
XJP3 bp3 bn3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XIN4 bn4 b4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter
XIP4 bn4 b4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XJN4 bp4 bn4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit
XJP4 bp4 bn4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XRU1 vlp u1 vss rppd w=1u l=34.57u b=0 m=1 ; step 11.3% of vov
XRD1 vln d1 vss rppd w=1u l=34.57u b=0 m=1 ; mirror of the upper segment
XRU2 u1 u2 vss rppd w=1u l=38.51u b=0 m=1 ; step 11.3% of vov
XRD2 d1 d2 vss rppd w=1u l=38.51u b=0 m=1 ; mirror of the upper segment
XRU3 u2 u3 vss rppd w=1u l=8.01u b=0 m=1 ; step 2.2% of vov
XRD3 d2 d3 vss rppd w=1u l=8.01u b=0 m=1 ; mirror of the upper segment
XRU4 u3 u4 vss rppd w=1u l=8.19u b=0 m=1 ; step 2.2% of vov
XRD4 d3 d4 vss rppd w=1u l=8.19u b=0 m=1 ; mirror of the upper segment
XRU5 u4 u5 vss rppd w=1u l=8.37u b=0 m=1 ; step 2.2% of vov
XRD5 d4 d5 vss rppd w=1u l=8.37u b=0 m=1 ; mirror of the upper segment
XRU6 u5 u6 vss rppd w=1u l=8.56u b=0 m=1 ; step 2.2% of vov
XRD6 d5 d6 vss rppd w=1u l=8.56u b=0 m=1 ; mirror of the upper segment
XRU7 u6 u7 vss rppd w=1u l=8.75u b=0 m=1 ; step 2.2% of vov
XRD7 d6 d7 vss rppd w=1u l=8.75u b=0 m=1 ; mirror of the upper segment
XRU8 u7 u8 vss rppd w=1u l=8.95u b=0 m=1 ; step 2.2% of vov
XRD8 d7 d8 vss rppd w=1u l=8.95u b=0 m=1 ; mirror of the upper segment
XRU9 u8 u9 vss rppd w=1u l=9.15u b=0 m=1 ; step 2.2% of vov
XRD9 d8 d9 vss rppd w=1u l=9.15u b=0 m=1 ; mirror of the upper segment
XRU10 u9 u10 vss rppd w=1u l=9.35u b=0 m=1 ; step 2.2% of vov
XRD10 d9 d10 vss rppd w=1u l=9.35u b=0 m=1 ; mirror of the upper segment
XRU11 u10 u11 vss rppd w=1u l=9.56u b=0 m=1 ; step 2.2% of vov
XRD11 d10 d11 vss rppd w=1u l=9.56u b=0 m=1 ; mirror of the upper segment
XRU12 u11 u12 vss rppd w=1u l=9.78u b=0 m=1 ; step 2.2% of vov
XRD12 d11 d12 vss rppd w=1u l=9.78u b=0 m=1 ; mirror of the upper segment
XRU13 u12 u13 vss rppd w=1u l=9.99u b=0 m=1 ; step 2.2% of vov
XRD13 d12 d13 vss rppd w=1u l=9.99u b=0 m=1 ; mirror of the upper segment
XRU14 u13 u14 vss rppd w=1u l=10.22u b=0 m=1 ; step 2.2% of vov
XRD14 d13 d14 vss rppd w=1u l=10.22u b=0 m=1 ; mirror of the upper segment
XRU15 u14 u15 vss rppd w=1u l=10.45u b=0 m=1 ; step 2.2% of vov
XRD15 d14 d15 vss rppd w=1u l=10.45u b=0 m=1 ; mirror of the upper segment
XRU16 u15 u16 vss rppd w=1u l=10.68u b=0 m=1 ; step 2.2% of vov
XRD16 d15 d16 vss rppd w=1u l=10.68u b=0 m=1 ; mirror of the upper segment
XRU17 u16 u17 vss rppd w=1u l=10.92u b=0 m=1 ; step 2.2% of vov
XRD17 d16 d17 vss rppd w=1u l=10.92u b=0 m=1 ; mirror of the upper segment
XRU18 u17 u18 vss rppd w=1u l=11.16u b=0 m=1 ; step 2.2% of vov
XRD18 d17 d18 vss rppd w=1u l=11.16u b=0 m=1 ; mirror of the upper segment
XRU19 u18 u19 vss rppd w=1u l=11.41u b=0 m=1 ; step 2.2% of vov
XRD19 d18 d19 vss rppd w=1u l=11.41u b=0 m=1 ; mirror of the upper segment
XRU20 u19 u20 vss rppd w=1u l=11.66u b=0 m=1 ; step 2.2% of vov
XRD20 d19 d20 vss rppd w=1u l=11.66u b=0 m=1 ; mirror of the upper segment
XRU21 u20 u21 vss rppd w=1u l=11.92u b=0 m=1 ; step 2.2% of vov
XRD21 d20 d21 vss rppd w=1u l=11.92u b=0 m=1 ; mirror of the upper segment
XRU22 u21 u22 vss rppd w=1u l=12.18u b=0 m=1 ; step 2.2% of vov
XRD22 d21 d22 vss rppd w=1u l=12.18u b=0 m=1 ; mirror of the upper segment
XRU23 u22 u23 vss rppd w=1u l=12.45u b=0 m=1 ; step 2.2% of vov
XRD23 d22 d23 vss rppd w=1u l=12.45u b=0 m=1 ; mirror of the upper segment
XRU24 u23 u24 vss rppd w=1u l=12.73u b=0 m=1 ; step 2.2% of vov
XRD24 d23 d24 vss rppd w=1u l=12.73u b=0 m=1 ; mirror of the upper segment
XRU25 u24 u25 vss rppd w=1u l=13.01u b=0 m=1 ; step 2.2% of vov
XRD25 d24 d25 vss rppd w=1u l=13.01u b=0 m=1 ; mirror of the upper segment
XRU26 u25 u26 vss rppd w=1u l=13.30u b=0 m=1 ; step 2.2% of vov
XRD26 d25 d26 vss rppd w=1u l=13.30u b=0 m=1 ; mirror of the upper segment
XRU27 u26 u27 vss rppd w=1u l=13.60u b=0 m=1 ; step 2.2% of vov
XRD27 d26 d27 vss rppd w=1u l=13.60u b=0 m=1 ; mirror of the upper segment
XRU28 u27 u28 vss rppd w=1u l=13.90u b=0 m=1 ; step 2.2% of vov
XRD28 d27 d28 vss rppd w=1u l=13.90u b=0 m=1 ; mirror of the upper segment
XRU29 u28 u29 vss rppd w=1u l=14.20u b=0 m=1 ; step 2.2% of vov
XRD29 d28 d29 vss rppd w=1u l=14.20u b=0 m=1 ; mirror of the upper segment
XRU30 u29 u30 vss rppd w=1u l=14.52u b=0 m=1 ; step 2.2% of vov
XRD30 d29 d30 vss rppd w=1u l=14.52u b=0 m=1 ; mirror of the upper segment
XRU31 u30 vhp vss rppd w=1u l=106.81u b=0 m=1 ; step 15.4% of vov
XRD31 d30 vhn vss rppd w=1u l=106.81u b=0 m=1 ; mirror of the upper segment
XSP0_0 vlp bp0 p1_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_1 u1 bn0 p1_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_2 u2 bp0 p1_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_3 u3 bn0 p1_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_4 u4 bp0 p1_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_5 u5 bn0 p1_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_6 u6 bp0 p1_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_7 u7 bn0 p1_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_8 u8 bp0 p1_4 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_9 u9 bn0 p1_4 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_10 u10 bp0 p1_5 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_11 u11 bn0 p1_5 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_12 u12 bp0 p1_6 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_13 u13 bn0 p1_6 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_14 u14 bp0 p1_7 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_15 u15 bn0 p1_7 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_16 u16 bp0 p1_8 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_17 u17 bn0 p1_8 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_18 u18 bp0 p1_9 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_19 u19 bn0 p1_9 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_20 u20 bp0 p1_10 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_21 u21 bn0 p1_10 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_22 u22 bp0 p1_11 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_23 u23 bn0 p1_11 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_24 u24 bp0 p1_12 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_25 u25 bn0 p1_12 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_26 u26 bp0 p1_13 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_27 u27 bn0 p1_13 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_28 u28 bp0 p1_14 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_29 u29 bn0 p1_14 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_30 u30 bp0 p1_15 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP0_31 vhp bn0 p1_15 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_0 p1_0 bp1 p2_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_1 p1_1 bn1 p2_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_2 p1_2 bp1 p2_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_3 p1_3 bn1 p2_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_4 p1_4 bp1 p2_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_5 p1_5 bn1 p2_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_6 p1_6 bp1 p2_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_7 p1_7 bn1 p2_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_8 p1_8 bp1 p2_4 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_9 p1_9 bn1 p2_4 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_10 p1_10 bp1 p2_5 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_11 p1_11 bn1 p2_5 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_12 p1_12 bp1 p2_6 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_13 p1_13 bn1 p2_6 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_14 p1_14 bp1 p2_7 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP1_15 p1_15 bn1 p2_7 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_0 p2_0 bp2 p3_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_1 p2_1 bn2 p3_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_2 p2_2 bp2 p3_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_3 p2_3 bn2 p3_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_4 p2_4 bp2 p3_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_5 p2_5 bn2 p3_2 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_6 p2_6 bp2 p3_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP2_7 p2_7 bn2 p3_3 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP3_0 p3_0 bp3 p4_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP3_1 p3_1 bn3 p4_0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP3_2 p3_2 bp3 p4_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP3_3 p3_3 bn3 p4_1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP4_0 p4_0 bp4 tp vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSP4_1 p4_1 bn4 tp vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSN0_0 vln bn0 n1_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_1 d1 bp0 n1_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_2 d2 bn0 n1_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_3 d3 bp0 n1_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_4 d4 bn0 n1_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_5 d5 bp0 n1_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_6 d6 bn0 n1_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_7 d7 bp0 n1_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_8 d8 bn0 n1_4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_9 d9 bp0 n1_4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_10 d10 bn0 n1_5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_11 d11 bp0 n1_5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_12 d12 bn0 n1_6 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_13 d13 bp0 n1_6 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_14 d14 bn0 n1_7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_15 d15 bp0 n1_7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_16 d16 bn0 n1_8 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_17 d17 bp0 n1_8 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_18 d18 bn0 n1_9 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_19 d19 bp0 n1_9 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_20 d20 bn0 n1_10 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_21 d21 bp0 n1_10 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_22 d22 bn0 n1_11 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_23 d23 bp0 n1_11 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_24 d24 bn0 n1_12 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_25 d25 bp0 n1_12 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_26 d26 bn0 n1_13 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_27 d27 bp0 n1_13 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_28 d28 bn0 n1_14 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_29 d29 bp0 n1_14 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_30 d30 bn0 n1_15 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN0_31 vhn bp0 n1_15 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_0 n1_0 bn1 n2_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_1 n1_1 bp1 n2_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_2 n1_2 bn1 n2_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_3 n1_3 bp1 n2_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_4 n1_4 bn1 n2_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_5 n1_5 bp1 n2_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_6 n1_6 bn1 n2_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_7 n1_7 bp1 n2_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_8 n1_8 bn1 n2_4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_9 n1_9 bp1 n2_4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_10 n1_10 bn1 n2_5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_11 n1_11 bp1 n2_5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_12 n1_12 bn1 n2_6 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_13 n1_13 bp1 n2_6 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_14 n1_14 bn1 n2_7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN1_15 n1_15 bp1 n2_7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_0 n2_0 bn2 n3_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_1 n2_1 bp2 n3_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_2 n2_2 bn2 n3_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_3 n2_3 bp2 n3_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_4 n2_4 bn2 n3_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_5 n2_5 bp2 n3_2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_6 n2_6 bn2 n3_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN2_7 n2_7 bp2 n3_3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN3_0 n3_0 bn3 n4_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN3_1 n3_1 bp3 n4_0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN3_2 n3_2 bn3 n4_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN3_3 n3_3 bp3 n4_1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN4_0 n4_0 bn4 tn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSN4_1 n4_1 bp4 tn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XWP tp vss cparasitic C=10f ; tree output wiring, estimated
XWN tn vss cparasitic C=10f ; tree output wiring, estimated
.ends
