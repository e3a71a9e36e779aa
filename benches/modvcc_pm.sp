* modvcc alone: the x-loop phase margin, at the three control levels of the span
* the bias cell is the block's fixture here, from its schematic (build/cells/bias.spice), since it
* has no layout; modvcc and its eres load are simulated as drawn and extracted

.include $ROOT/build/cells/bias.spice
.include $ROOT/benches/modvcc_fixture.inc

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
