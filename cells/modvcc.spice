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
XNL1K na kl ma vss sg13_hv_nmos w=8u l=1u ng=1 m=1 ; low-voltage cascode on the local level kl, not nc
XNL2 mg na vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XNL2K g kl mg vss sg13_hv_nmos w=8u l=1u ng=1 m=1 ; cascode, first-stage gain for beta; on nc it had 24 mV left at slow, on kl 85 mV
XPKL kl pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; half unit into the load cascode level kl
XNKL kl kl kf vss sg13_hv_nmos w=2u l=1u ng=1 m=1 ; replica of nl2k at its density
XNKF kf kl vss vss sg13_hv_nmos w=1u l=3u ng=1 m=1 ; triode foot, half the bias cell's l: kl sits about 0.1 V below nc, sharing g's 0.26 V at slow between nl2 and nl2k
XPKD kd pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 ; half unit into the sense cascode level kd
XNKD kd kd kdf vss sg13_hv_nmos w=8u l=1u ng=1 m=1 ; replica of the sense and copy cascodes at their density
XRKD kdf vss vss rppd w=0.5u l=200u b=0 m=1 ; 103 kohm lift: degeneration drop + vdsat of nd + margin, set so that nd and ndk each keep 27 mV at the +-80 mV peaks (fast devices, wcs passives); rppd, so it does not grow with vdsat when hot (a triode foot left ndk 40 mV short at fast)
XCC g dz cap_cmim w=3u l=3u m=1 ; small on purpose (its current leaves the sensed current); 3 um sets 45+ deg at code 0, where the light load leaves most loop gain
XPS1 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; x branch source, 3 x iu
XPS2 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPS3 sx pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPSK x pc sx vdd sg13_hv_pmos w=48u l=1u ng=4 m=1 ; cascode, same drain voltage as the z copies' sources
XMF dz g x x sg13_hv_pmos w=40u l=0.5u ng=4 m=1 ; x follower, body on its source in its own n-well
XRZ x xz vss rppd w=0.5u l=19.5u b=0 m=1 ; 10 kohm: above 1/(2 pi rz cx), 64 mhz, x sees rz and not cx, so cx adds no pole to the x loop (bench margin 66 to 68 deg; a bare 200 ff left 33 to 41); 0.3% of the lead lost at 4 mhz
XCX xz vss cap_cmim w=12.8u l=12.8u m=1 ; 248 ff lead: its current leaves x through mf, so every copy carries v(x) s cx; at the trimmed code r c is fixed by the trim, so the lead is cx/c, 2.6 deg at every corner, against the 2.3 to 2.4 deg that follower and copies lag there at every corner; rppd leads fall from slow to fast
XND ds dz sd vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; sense diode; 6 um2 and w/l 24 keep vgs and dz low at slow, the copies match through their degeneration; dz sits at 1/gm + rs, 8 kohm at every corner, so its lag does not move with the corner
XRD sd vss vss rppd w=2u l=40u b=0 m=1 ; 5.2 kohm, gm rs near 2, 0.16 V at 30 ua: cuts the vt term of the copy mismatch by 3 (zp3/zp1 0.46% rms at slow over 20 samples, was 3.6%); 80 um2 for 1.5%.um rsh mismatch
XNDK dz kd ds vss sg13_hv_nmos w=48u l=1u ng=4 m=1 ; low-voltage cascode on kd, copies see the same vds; 48 um for a small vdsat and a small vgs swing hot: at 24 um nd had 4.5 mV left at the -80 mV peak, fast devices with wcs passives
XN1 d1 dz s1n vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; zp1 copy, same as nd; no lead capacitor across its rs: rs c lead fell from 1.3 deg at slow to 0.8 at fast
XR1 s1n vss vss rppd w=2u l=40u b=0 m=1 ; degeneration as rd; each copy its own instance so mismatch shows
XN1K zp1 kd d1 vss sg13_hv_nmos w=48u l=1u ng=4 m=1 ; cascode as ndk
XP1A s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp1 source, cancels the 30 ua bias
XP1B s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1C s1 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP1K zp1 pc s1 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN2 d2 dz s2n vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; zp2 copy
XR2 s2n vss vss rppd w=2u l=40u b=0 m=1
XN2K zp2 kd d2 vss sg13_hv_nmos w=48u l=1u ng=4 m=1
XP2A s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp2 source
XP2B s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2C s2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP2K zp2 pc s2 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN3 d3 dz s3n vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; zp3 copy
XR3 s3n vss vss rppd w=2u l=40u b=0 m=1
XN3K zp3 kd d3 vss sg13_hv_nmos w=48u l=1u ng=4 m=1
XP3A s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; zp3 source
XP3B s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3C s3 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XP3K zp3 pc s3 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XN4 d4 dz s4n vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; copy into the zn1 inverter
XR4 s4n vss vss rppd w=2u l=40u b=0 m=1
XN4K e kd d4 vss sg13_hv_nmos w=48u l=1u ng=4 m=1
XPE es e vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2 m=1 ; inverter diode, unit density at short l
XPEK e pc es vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XPN s4 e vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2 m=1 ; zn1 copy
XPNK zn1 pc s4 vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XPRA sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1 ; replica of the x branch source, so the zn1 sink matches it and not an nb unit
XPRB sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPRC sr pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
XPRK r pc sr vdd sg13_hv_pmos w=48u l=1u ng=4 m=1
XNR rs r srn vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; replica diode
XRR srn vss vss rppd w=2u l=40u b=0 m=1 ; replica and sink degenerated as the copies, so the zn1 offset stays small
XNRK r kd rs vss sg13_hv_nmos w=48u l=1u ng=4 m=1
XN5 d5 r s5n vss sg13_hv_nmos w=12u l=0.5u ng=1 m=1 ; zn1 sink, cancels the 30 ua bias
XR5 s5n vss vss rppd w=2u l=40u b=0 m=1
XN5K zn1 kd d5 vss sg13_hv_nmos w=48u l=1u ng=4 m=1
XTN vss nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 ; nb is not used here, gate load only so the port is not left open
XWX x vss cparasitic C=10f ; x wiring and n-well of the follower, estimated
XWG g vss cparasitic C=5f ; estimated
XWD dz vss cparasitic C=12f ; sense line to four larger copies, estimated
XWE e vss cparasitic C=5f ; estimated
XWK kd vss cparasitic C=10f ; cascode line to seven gates, estimated
XWZ1 zp1 vss cparasitic C=5f ; estimated
XWZ2 zp2 vss cparasitic C=5f ; estimated
XWZ3 zp3 vss cparasitic C=5f ; estimated
XWZ4 zn1 vss cparasitic C=5f ; estimated
.ends
