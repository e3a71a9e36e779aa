* modvcc as fed in place, for the model's fit (simtester/model.py): the bias cell with its real load
* (the two dacs' strings), the electronic resistor on x at a control level {vcx} about agnd, y inputs and
* z outputs held at agnd by 0 V sources that each carry an ac stimulus in turn
* the deck gives vdd and vcx; each run drives one stimulus, so the fit reads the cell as a two-port:
*   v(x) = H v(y) - Zx i(x),  i(z) = Ai i(x) + Yv v(x)    (i(x) out of x into its load)

vvdd vdd 0 dc {vdd}
vagnds agnds 0 dc {vdd/2}
ragnd agnds agnd 1

* bias as in place: the bias cell and the two 128 kohm dac strings on each span
xbias vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1

* y1 and y2 about agnd; iix injects into x for Zx
vy1 y1 agnd dc 0 ac 0
vy2 y2 agnd dc 0 ac 0
iix 0 x dc 0 ac 0

* x load: the electronic resistor at the code's control level; vix reads the current into it
vix x xa 0
xr xa vcp vcn eres
vcps vcp agnd dc {vcx}
vcns agnd vcn dc {vcx}

* z outputs held at agnd, as the filter's nodes sit; each source can drive its output for the output admittance
vzp1 zp1 agnd dc 0 ac 0
vzp2 zp2 agnd dc 0 ac 0
vzp3 zp3 agnd dc 0 ac 0
vzn1 zn1 agnd dc 0 ac 0

.nodeset v(nb)=0.9 v(pb)={vdd-1.1} v(xbias.pg)={vdd-1} v(xbias.nt)=0.9
* x joined to xfb as at the level above
xdut vdd 0 agnd y1 y2 x x zp1 zp2 zp3 zn1 nb pb nc pc modvcc
