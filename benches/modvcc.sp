* modvcc bench: x loop margin, port phase, tracking and x resistance

* supplies, the bench's own on vddb
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
vagnds agnds 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
ragnd agnds agnd 1

* bias fixture as the bias cell makes it
ibn vddb nb 10u
xbn nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
ibp pb 0 10u
xbp pb pb vddb vddb sg13_hv_pmos w=16u l=2u ng=1 m=1
ibnc vddb nc 10u
xbnc nc nc ncs 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
rbnc ncs 0 45k
ibpc pc 0 10u
xbpc pc pc pcs vddb sg13_hv_pmos w=16u l=1u ng=1 m=1
rbpc vddb pcs 45k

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

xdut vdd 0 agnd y1 y2 x xfb zp1 zp2 zp3 zn1 nb pb nc pc modvcc

.control
save all
setplot const
let ok = 1
let pm_deg = 1000
let phase_deg = 0
let ivdd_ua = 0
let alpha = 0
let beta = 0
let rx_ohm = 0

tran 20n 30u
let ivdd = 0
meas tran ivdd avg i(vvdd) from=25u to=30u
let const.ivdd_ua = -ivdd*1e6
foreach vc 0.85 1.0 1.22
  alter vcps dc = $vc
  alter vcns dc = $vc
  op
  let xoff = abs(v(x)-v(agnd))
  let zoff = max(max(abs(i(vzp1)-i(vix)),abs(i(vzp2)-i(vix))),max(abs(i(vzp3)-i(vix)),abs(i(vzn1)+i(vix))))
  let ixdc = i(vix)
  echo "vc $vc: x-agnd $&xoff V, x dc $&ixdc A, worst z copy offset $&zoff A"
  if xoff > 0.02
    let ok = 0
  end
  if zoff > 2e-7
    let ok = 0
  end
  if abs(ixdc) > 2e-6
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
  let dcgain = loopdb[0]
  echo "vc $vc: dc loop gain $&dcgain dB, unity $&fu Hz, margin $&margin deg"
  if fu < 0
    let ok = 0
  end
  if margin < pm_deg
    let pm_deg = margin
  end

  alter @vinj[acmag] = 0
  alter @vy1[acmag] = 1
  ac lin 1 4meg 4meg
  let port = i(vzp1)/(v(y1)-v(agnd))
  let pz = 180/pi*ph(port)
  let pn = 180/pi*ph(-i(vzn1)/(v(y1)-v(agnd)))
  let rload = real((v(x)-v(agnd))/i(vix))
  let pv = 180/pi*ph((v(x)-v(agnd))/(v(y1)-v(agnd)))
  let pl = 180/pi*ph(i(vix)/(v(x)-v(agnd)))
  let pc = 180/pi*ph(i(vzp1)/i(vix))
  echo "vc $vc: phase of x $&pv, load $&pl, copy $&pc"
  echo "vc $vc: load $&rload ohm, zp1 phase $&pz deg, zn1 phase $&pn deg"
  if abs(pz) > abs(phase_deg)
    let phase_deg = pz
  end
end

alter vcps dc = 1.0
alter vcns dc = 1.0
ac lin 1 1k 1k
let const.alpha = real(i(vzp1)/i(vix))
let const.beta = real((v(x)-v(agnd))/(v(y1)-v(agnd)))
let alpha2 = real(i(vzp2)/i(vix))
let alpha3 = real(i(vzp3)/i(vix))
let alphan = real(-i(vzn1)/i(vix))
echo "copies zp2 $&alpha2 zp3 $&alpha3 zn1 $&alphan"
alter @vy1[acmag] = 0
alter @iix[acmag] = 1
ac lin 1 1k 1k
let const.rx_ohm = real((v(x)-v(agnd))/(1-i(vix)))

setplot const
if ok > 0
  print pm_deg
  print phase_deg
  print alpha
  print beta
  print rx_ohm
  print ivdd_ua
else
  echo "operating point wrong: no figures"
end
.endc
.end
