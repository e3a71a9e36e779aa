* modvcc alone: the x-loop phase margin, at the three control levels of the span
* the bias cell is the block's fixture here, from its schematic (build/cells/bias.spice), since it
* has no layout; modvcc and its eres load are simulated as drawn and extracted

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

.control
setplot const
let pm_deg = 1000
let ok = 1
tran 20n 30u
foreach vc 0.85 1.0 1.22
  alter vcps dc = $vc
  alter vcns dc = $vc
  op
  if abs(v(x)-v(agnd)) > 0.1
    let ok = 0
  end
  alter @vy1[acmag] = 0
  alter @vinj[acmag] = 1
  ac dec 40 10k 20g
  let loop = -(v(x)-v(agnd))/(v(xfb)-v(agnd))
  let loopdb = db(loop)
  let loopph = cph(loop)*180/pi
  let fu = -1
  meas ac fu when loopdb=0 fall=1
  let phu = 0
  meas ac phu find loopph at=fu
  let margin = 180+phu
  echo "vc $vc: unity $&fu Hz, margin $&margin deg"
  if fu < 0
    let ok = 0
  end
  if margin < pm_deg
    let pm_deg = margin
  end
end
setplot const
if ok > 0
  print pm_deg
else
  echo "operating point wrong or no unity crossing: no figure"
end
.endc
.end
