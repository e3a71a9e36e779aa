* modvcc bench: x loop margin, port phase, tracking, x resistance, and the copy gain error where the
* copies differ (mismatch, or the drawn cell extracted)
* (headroom is benches/modvcc_hr.sp: it reads devices, which an extracted netlist renumbers)

.include $ROOT/benches/modvcc_fixture.inc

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
let iu_ua = 0
let zoff_ua = 0
let xoff_mv = 0
let gerr2_dc_pct = 0
let gerr3_dc_pct = 0
let gerr2_4m_pct = 0
let gerr3_4m_pct = 0
let copy_diff = 0

tran 20n 30u
let ivdd = 0
meas tran ivdd avg i(vvdd) from=25u to=30u
let const.ivdd_ua = -ivdd*1e6
let iun = 0
meas tran iun avg i(vdn) from=25u to=30u
let const.iu_ua = iun*1e6
foreach vc 0.85 1.0 1.22
  alter vcps dc = $vc
  alter vcns dc = $vc
  op
  let xoff = abs(v(x)-v(agnd))
  let zoff = max(max(abs(i(vzp1)-i(vix)),abs(i(vzp2)-i(vix))),max(abs(i(vzp3)-i(vix)),abs(i(vzn1)+i(vix))))
  let ixdc = i(vix)
  let zo = vector(4)
  let zo[0] = (i(vzp1)-i(vix))*1e6
  let zo[1] = (i(vzp2)-i(vix))*1e6
  let zo[2] = (i(vzp3)-i(vix))*1e6
  let zo[3] = (i(vzn1)+i(vix))*1e6
  echo "vc $vc: dc offsets of zp1 zp2 zp3 zn1 (uA): $&zo"
  echo "vc $vc: x-agnd $&xoff V, x dc $&ixdc A, worst z copy offset $&zoff A"
  if xoff > xoff_mv*1e-3
    let xoff_mv = xoff*1e3
  end
* a working x loop holds x within 0.1 V of agnd; the 20 mV row is read from xoff_mv
* (a mismatch sample's input-pair offset reaches 34 mV, see x_offset_mismatch)
  if xoff > 0.1
    let ok = 0
  end
  if zoff > zoff_ua*1e-6
    let zoff_ua = zoff*1e6
  end
  if zoff > 2e-6
    let ok = 0
  end
  if abs(ixdc) > 2e-6 + xoff/4e3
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
* copy gain error against the copy into n3 (zp1): zp3 enters the notch (ibr), zp2 is ibp. Copies with
* nothing between them (the schematic without mismatch) agree to the solver's rounding, about 1e-14, and
* prove nothing; each figure is printed only where the copies differ by more than 1e-9 (1e-7 %, 180 dB):
* under mismatch, or drawn and extracted, where the copies' wiring differs
let const.gerr2_dc_pct = 100*(real(i(vzp2)/i(vzp1))-1)
let const.gerr3_dc_pct = 100*(real(i(vzp3)/i(vzp1))-1)
ac lin 1 4meg 4meg
let const.gerr2_4m_pct = 100*(real(i(vzp2)/i(vzp1))-1)
let const.gerr3_4m_pct = 100*(real(i(vzp3)/i(vzp1))-1)
* what the zp3 copy alone leaves of the notch at 4 MHz, phase included
let const.copy_diff = abs(i(vzp3)/i(vzp1)-1)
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
  print iu_ua
  if abs(gerr2_dc_pct) gt 1e-7
    print gerr2_dc_pct
  end
  if abs(gerr3_dc_pct) gt 1e-7
    print gerr3_dc_pct
  end
  if abs(gerr2_4m_pct) gt 1e-7
    print gerr2_4m_pct
  end
  if abs(gerr3_4m_pct) gt 1e-7
    print gerr3_4m_pct
  end
  if copy_diff gt 1e-9
    let notch_copy_db = -db(copy_diff)
    print notch_copy_db
  else
    echo "zp3 and zp1 identical to 1e-9 at 4 MHz: no copy notch figure"
  end
  print zoff_ua
  print xoff_mv
else
  echo "operating point wrong: no figures"
end
.endc
.end
