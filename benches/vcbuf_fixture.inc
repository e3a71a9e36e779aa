* vcbuf fixture: the six buffers of the macro on eres loads, fed from the bias cell with the dac
* strings' load, as in place; included by benches/vcbuf.sp (loop margin, |Zout|) and
* benches/vcbuf_offset.sp (offset under mismatch), each of which includes the bias cell first

* replica currents of codes 0, 16 and 31 (vov about 0.23, 0.38 and 0.60 V)
.param ilo=4.4u imid=11.9u ihi=29.7u

* supply, and analog ground for the taps and the eres loads (ideal, so the loads share nothing)
vsup vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vagnd agnd 0 dc {vdd/2} pwl(0 0 5u {vdd/2})


* bias from the bias cell, with its real load: the dac strings, 128 kohm each, two per side
vagb agb 0 dc {vdd/2} pwl(0 0 5u {vdd/2})
ragb agb agndb 50
xbias vdd 0 agndb vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
* gate load of the other blocks on the bias lines
cnb nb 0 2p
cpb pb 0 2p
.nodeset v(xbias.pg)={vdd-1} v(nb)=0.9

* dac taps: replica diodes at agnd +- (vt + vov), 40 kohm source impedance
itplo vdd tplo dc {ilo} pwl(0 0 5u {ilo})
xrplo agnd agnd tplo tplo sg13_hv_pmos w=6u l=1u ng=1 m=1
rtplo tplo inplo 40k
itnlo tnlo 0 dc {ilo} pwl(0 0 5u {ilo})
xrnlo tnlo tnlo agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1
rtnlo tnlo innlo 40k
itpmid vdd tpmid dc {imid} pwl(0 0 5u {imid})
xrpmid agnd agnd tpmid tpmid sg13_hv_pmos w=6u l=1u ng=1 m=1
rtpmid tpmid inpmid 40k
itnmid tnmid 0 dc {imid} pwl(0 0 5u {imid})
xrnmid tnmid tnmid agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1
rtnmid tnmid innmid 40k
itphi vdd tphi dc {ihi} pwl(0 0 5u {ihi})
xrphi agnd agnd tphi tphi sg13_hv_pmos w=6u l=1u ng=1 m=1
rtphi tphi inphi 40k
itnhi tnhi 0 dc {ihi} pwl(0 0 5u {ihi})
xrnhi tnhi tnhi agnd agnd sg13_hv_pmos w=6u l=1u ng=1 m=1
rtnhi tnhi innhi 40k

* buffers: one eres (r1, r2) or two in parallel (r3), loop opened at fb by a series source
vddplo1 vdd vddplo1 0
xplo1 vddplo1 0 inplo oplo1 fbplo1 nb pb nc pc vcbufp
vlplo1 oplo1 fbplo1 dc 0 ac 0
izplo1 0 oplo1 dc 0 ac 0
vmplo1 oplo1 lplo1 0
vddnlo1 vdd vddnlo1 0
xnlo1 vddnlo1 0 innlo onlo1 fbnlo1 nb pb nc pc vcbufn
vlnlo1 onlo1 fbnlo1 dc 0 ac 0
iznlo1 0 onlo1 dc 0 ac 0
vmnlo1 lnlo1 onlo1 0
xrlo11 agnd lplo1 lnlo1 eres
cwlo1p lplo1 0 20f
cwlo1n lnlo1 0 20f
vddplo2 vdd vddplo2 0
xplo2 vddplo2 0 inplo oplo2 fbplo2 nb pb nc pc vcbufp
vlplo2 oplo2 fbplo2 dc 0 ac 0
izplo2 0 oplo2 dc 0 ac 0
vmplo2 oplo2 lplo2 0
vddnlo2 vdd vddnlo2 0
xnlo2 vddnlo2 0 innlo onlo2 fbnlo2 nb pb nc pc vcbufn
vlnlo2 onlo2 fbnlo2 dc 0 ac 0
iznlo2 0 onlo2 dc 0 ac 0
vmnlo2 lnlo2 onlo2 0
xrlo21 agnd lplo2 lnlo2 eres
xrlo22 agnd lplo2 lnlo2 eres
cwlo2p lplo2 0 20f
cwlo2n lnlo2 0 20f
vddpmid1 vdd vddpmid1 0
xpmid1 vddpmid1 0 inpmid opmid1 fbpmid1 nb pb nc pc vcbufp
vlpmid1 opmid1 fbpmid1 dc 0 ac 0
izpmid1 0 opmid1 dc 0 ac 0
vmpmid1 opmid1 lpmid1 0
vddnmid1 vdd vddnmid1 0
xnmid1 vddnmid1 0 innmid onmid1 fbnmid1 nb pb nc pc vcbufn
vlnmid1 onmid1 fbnmid1 dc 0 ac 0
iznmid1 0 onmid1 dc 0 ac 0
vmnmid1 lnmid1 onmid1 0
xrmid11 agnd lpmid1 lnmid1 eres
cwmid1p lpmid1 0 20f
cwmid1n lnmid1 0 20f
vddpmid2 vdd vddpmid2 0
xpmid2 vddpmid2 0 inpmid opmid2 fbpmid2 nb pb nc pc vcbufp
vlpmid2 opmid2 fbpmid2 dc 0 ac 0
izpmid2 0 opmid2 dc 0 ac 0
vmpmid2 opmid2 lpmid2 0
vddnmid2 vdd vddnmid2 0
xnmid2 vddnmid2 0 innmid onmid2 fbnmid2 nb pb nc pc vcbufn
vlnmid2 onmid2 fbnmid2 dc 0 ac 0
iznmid2 0 onmid2 dc 0 ac 0
vmnmid2 lnmid2 onmid2 0
xrmid21 agnd lpmid2 lnmid2 eres
xrmid22 agnd lpmid2 lnmid2 eres
cwmid2p lpmid2 0 20f
cwmid2n lnmid2 0 20f
vddphi1 vdd vddphi1 0
xphi1 vddphi1 0 inphi ophi1 fbphi1 nb pb nc pc vcbufp
vlphi1 ophi1 fbphi1 dc 0 ac 0
izphi1 0 ophi1 dc 0 ac 0
vmphi1 ophi1 lphi1 0
vddnhi1 vdd vddnhi1 0
xnhi1 vddnhi1 0 innhi onhi1 fbnhi1 nb pb nc pc vcbufn
vlnhi1 onhi1 fbnhi1 dc 0 ac 0
iznhi1 0 onhi1 dc 0 ac 0
vmnhi1 lnhi1 onhi1 0
xrhi11 agnd lphi1 lnhi1 eres
cwhi1p lphi1 0 20f
cwhi1n lnhi1 0 20f
vddphi2 vdd vddphi2 0
xphi2 vddphi2 0 inphi ophi2 fbphi2 nb pb nc pc vcbufp
vlphi2 ophi2 fbphi2 dc 0 ac 0
izphi2 0 ophi2 dc 0 ac 0
vmphi2 ophi2 lphi2 0
vddnhi2 vdd vddnhi2 0
xnhi2 vddnhi2 0 innhi onhi2 fbnhi2 nb pb nc pc vcbufn
vlnhi2 onhi2 fbnhi2 dc 0 ac 0
iznhi2 0 onhi2 dc 0 ac 0
vmnhi2 lnhi2 onhi2 0
xrhi21 agnd lphi2 lnhi2 eres
xrhi22 agnd lphi2 lnhi2 eres
cwhi2p lphi2 0 20f
cwhi2n lnhi2 0 20f

