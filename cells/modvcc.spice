.subckt modvcc vdd vss ref y1 y2 x xfb zp1 zp2 zp3 zn1 nb pb nc pc
XPTA1 ta pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; y pair tail, 2 x iu
XPTA2 ta pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPA1 na y1 ta vdd sg13_hv_pmos w=32u l=1u ng=4 m=1 ; y pair, same size as the ref pair so that beta = 1
XPA2 g y2 ta vdd sg13_hv_pmos w=32u l=1u ng=4 m=1
XPTB1 tb pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; ref pair tail, 2 x iu
XPTB2 tb pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPB1 na ref tb vdd sg13_hv_pmos w=32u l=1u ng=4 m=1 ; ref pair, xfb on the output side for negative feedback
XPB2 g xfb tb vdd sg13_hv_pmos w=32u l=1u ng=4 m=1
XNL1 ma na vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; mirror load, unit density at short l for a fast y1 path
XNL1K na nc ma vss sg13_hv_nmos w=8u l=1u ng=1 m=1 ; low-voltage cascode
XNL2 mg na vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XNL2K g nc mg vss sg13_hv_nmos w=8u l=1u ng=1 m=1 ; cascode, first-stage gain for beta
XCC g dz cap_cmim w=3u l=3u m=1 ; small on purpose (its current leaves the sensed current); 3 um sets 45+ deg at code 0, where the light load leaves most loop gain
XPS1 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; x branch source, 3 x iu
XPS2 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPS3 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPSK x pc sx vdd sg13_hv_pmos w=48u l=1u ng=4 m=1 ; cascode, same drain voltage as the z copies' sources
XMF dz g x x sg13_hv_pmos w=40u l=0.5u ng=4 m=1 ; x follower, body on its source in its own n-well
XND ds dz vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; sense diode of the follower current, unit density at short l for speed
XNDK dz nc ds vss sg13_hv_nmos w=12u l=1u ng=1 m=1 ; low-voltage cascode, copies see the same vds
XN1 d1 dz vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; zp1 copy
XN1K zp1 nc d1 vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XP1A s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp1 source, cancels the 30 ua bias
XP1B s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1C s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1K zp1 pc s1 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN2 d2 dz vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; zp2 copy
XN2K zp2 nc d2 vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XP2A s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp2 source
XP2B s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2C s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2K zp2 pc s2 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN3 d3 dz vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; zp3 copy
XN3K zp3 nc d3 vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XP3A s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp3 source
XP3B s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3C s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3K zp3 pc s3 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN4 d4 dz vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; copy into the zn1 inverter
XN4K e nc d4 vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XPE es e vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2 m=1 ; inverter diode, unit density at short l
XPEK e pc es vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XPN s4 e vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2 m=1 ; zn1 copy
XPNK zn1 pc s4 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XPRA sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; replica of the x branch source, so the zn1 sink matches it and not an nb unit
XPRB sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPRC sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPRK r pc sr vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XNR rs r vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; replica diode
XNRK r nc rs vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XN5 d5 r vss vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1 ; zn1 sink, cancels the 30 ua bias
XN5K zn1 nc d5 vss sg13_hv_nmos w=12u l=1u ng=1 m=1
XTN vss nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; nb is not used here, gate load only so the port is not left open
XWX x vss cparasitic C=10f ; x wiring and n-well of the follower, estimated
XWG g vss cparasitic C=5f ; estimated
XWD dz vss cparasitic C=8f ; sense line to four copies, estimated
XWE e vss cparasitic C=5f ; estimated
XWZ1 zp1 vss cparasitic C=5f ; estimated
XWZ2 zp2 vss cparasitic C=5f ; estimated
XWZ3 zp3 vss cparasitic C=5f ; estimated
XWZ4 zn1 vss cparasitic C=5f ; estimated
.ends
