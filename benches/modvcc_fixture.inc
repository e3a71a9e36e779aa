* modvcc as fed in place, for the modvcc decks: supplies, the bias cell with its real load,
* the eres x load with its control levels, z outputs read at agnd; inputs at agnd, y1 driven

* the bias cell's schematic, for a configuration that does not list it (signoff/modvcc.toml,
* where bias has no layout); where bias is a listed cell, signoff drops this copy
.include $ROOT/build/cells/bias.spice

* supplies; the bias cell on its own vddb so that ivdd is the cell's alone
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
vagnds agnds 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
ragnd agnds agnd 1

* bias as in place: the bias cell with its real load, the two 128 kohm dac strings
xbias vddb 0 agnd vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
* unit sink read-out, cascoded as the cells use nb and nc
xun un nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xunc dn nc un 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
vdn vddb dn 0

* inputs at agnd, y1 driven; vinj breaks the loop at xfb for the loop gain
vy1 y1 agnd dc 0 ac 1
vy2 y2 agnd dc 0
vinj xfb x dc 0 ac 0
iix 0 x dc 0 ac 0

* x load: the electronic resistor with its control voltages through 20 ohm
vix x xa 0
xr xa vcp vcn eres
vcps vcpx agnd dc 1.0
rcp vcpx vcp 20
vcns agnd vcnx dc 1.0
rcn vcnx vcn 20

* z outputs read at agnd
vzp1 zp1 agnd 0
vzp2 zp2 agnd 0
vzp3 zp3 agnd 0
vzn1 zn1 agnd 0

.nodeset v(nb)=0.9 v(pb)={vdd-1.1}
xdut vdd 0 agnd y1 y2 x xfb zp1 zp2 zp3 zn1 nb pb nc pc modvcc

