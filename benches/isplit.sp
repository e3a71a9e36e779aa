* isplit: input swing, distortion, phase and copy matching at 4 MHz; the input's
* regulation loop (phase margin) with the pin's largest load, and what that load costs
* fed as in place: its bias from the bias cell, o2 into a node held at agnd,
* o4 into the next stage's isplit input (benches/harness.inc), the input from
* a current source with 1 Mohm and 0.5 pF to vss (the fixture's input); the loop,
* the 4 MHz cost and the step run with 10 pF there instead (the coil's front end
* puts 0.5 to 10 pF on the pin), the swing, distortion and matching figures with 0.5 pF
vdut vdd 0 {vdd}
vagnd ag 0 {vdd/2}
ragnd ag agnd 50
xb vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1

* input: 20 uA p-p at 4 MHz, ac 1 for the phase and gain figures
isig 0 iin dc 0 ac 1 sin(0 10u 4meg)
rin iin 0 1meg
cin iin 0 0.5p
xdut vdd 0 iin o2 o4 nb pb nc pc g gc isplit
* Tian's probe between the cell's loop pins: vtian, 0 V from the amplifier's output g to the
* common-gate device's gate gc, is the series injection; itian the shunt injection into g. Both are 0 in dc,
* so the operating point is the closed loop's
vtian g gc dc 0 ac 0
itian 0 g dc 0 ac 0
* a 10 uA step for the step response, zero until the step run
istep 0 iin dc 0 pulse(0 0 100n 1n 1n 1 2)

* o2 into a node held at agnd (the filter's n3), o4 into the next stage
vo2 o2 agnd 0
vo4 o4 nin 0
vddl vddl 0 {vdd}
xnext vddl nin nextstage

.subckt nextstage vsup in
rg1 vsup ag 200k
rg2 ag 0 200k
cg ag 0 10p
xb vsup 0 ag vhp vlp vln vhn nb pb nc pc bias
xs vsup 0 in o2 o4 nb pb nc pc gs gs isplit
ro2 o2 ag 1k
ro4 o4 ag 1k
.ends nextstage

.nodeset v(xb.pg)={vdd-1} v(xb.nt)=0.9 v(pb)={vdd-1} v(nb)=0.9
.nodeset v(xnext.xb.pg)={vdd-1} v(xnext.xb.nt)=0.9 v(xnext.pb)={vdd-1} v(xnext.nb)=0.9
.control
* the figures that later analyses set, kept in the constants plot
setplot const
let okloop = vector(2)
let pmloop = vector(2)
let fuloop = vector(2)
let nloop = 0
let zin10 = 0
let g2_10 = 0
let ph2_10 = 0
op
let vin_dc = v(iin)
let io2_dc = i(vo2)
let io4_dc = i(vo4)
* the copies' bias: the current of the o2 copy's mirror device
let icopy = abs(@n.xdut.xp2.nsg13_hv_pmos[ids])
let okop = (icopy gt 20u) and (vin_dc gt 0.5) and (vin_dc lt 1.4) and (abs(io2_dc) lt 3u) and (abs(io4_dc) lt 3u)

ac lin 1 4meg 4meg
* the copies are inverted: -i(vo) / iin is 1 at 0 deg when ideal
let g2 = -i(vo2)
let g4 = -i(vo4)
let ph2 = 180/pi*cph(g2)
let ph4 = 180/pi*cph(g4)
let gerr = 100*(mag(g4)/mag(g2) - 1)
let zin = mag(v(iin))

* the regulation loop, at the pin's largest load (10 pF) and at the fixture's 0.5 pF:
* run 1 drives vtian (v1, i1), run 2 drives itian (v2, i2), v at g, i through vtian;
* T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), positive at dc for negative feedback;
* the margin is read at T's one fall through unity, with T's phase near 0 at dc and over
* 20 dB of gain there; a loop that misses any of these prints nothing
alter @isig[acmag] = 0
foreach cl 10p 0.5p
  alter @cin[capacitance] = $cl
  alter @vtian[acmag] = 1
  ac dec 40 1k 3g
  set pv = $curplot
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 40 1k 3g
  alter @itian[acmag] = 0
  let v1 = {$pv}.v(g)
  let i1 = {$pv}.vtian#branch
  let v2 = v(g)
  let i2 = vtian#branch
  let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let lf = log10(real(frequency))
  let k = 0
  let crossings = 0
  let pm = 0
  let fu = 0
  while k < length(tdb) - 1
    if tdb[k] > 0
      if tdb[k + 1] <= 0
        let crossings = crossings + 1
        let x = tdb[k] / (tdb[k] - tdb[k + 1])
        let pm = 180 + tph[k] + x*(tph[k + 1] - tph[k])
        let fu = 10^(lf[k] + x*(lf[k + 1] - lf[k]))
      end
    end
    let k = k + 1
  end
  let t0 = tdb[0]
  let p0 = tph[0]
  echo "loop with $cl at iin: dc gain $&t0 dB at $&p0 deg, unity crossings $&crossings, fu $&fu Hz, margin $&pm deg"
  let nl = const.nloop
  let const.okloop[nl] = (crossings eq 1) and (t0 gt 20) and (abs(p0) lt 30)
  let const.pmloop[nl] = pm
  let const.fuloop[nl] = fu
  let const.nloop = nl + 1
end

* what 10 pF at iin costs at 4 MHz: the node's impedance (isplit with the 10 pF beside it,
* as the source sees it) and the current into the filter (o2) against the source's
alter @cin[capacitance] = 10p
alter @isig[acmag] = 1
ac lin 1 4meg 4meg
let const.zin10 = mag(v(iin))
let const.g2_10 = mag(-i(vo2))
let const.ph2_10 = 180/pi*cph(-i(vo2))
alter @cin[capacitance] = 0.5p

save v(iin) vo2#branch
tran 1n 3u 0 1n
linearize v(iin) vo2#branch
* the last four periods, 1000 points, harmonics by their sums
let n0 = length(time) - 1000
let n1 = length(time) - 1
let t = time[n0,n1]
let io2 = -vo2#branch[n0,n1]
let vi = v(iin)[n0,n1]
let w = 2*pi*4meg
let h1 = sqrt(mean(io2*cos(w*t))^2 + mean(io2*sin(w*t))^2)
let h2 = sqrt(mean(io2*cos(2*w*t))^2 + mean(io2*sin(2*w*t))^2)
let h3 = sqrt(mean(io2*cos(3*w*t))^2 + mean(io2*sin(3*w*t))^2)
let h4 = sqrt(mean(io2*cos(4*w*t))^2 + mean(io2*sin(4*w*t))^2)
let h5 = sqrt(mean(io2*cos(5*w*t))^2 + mean(io2*sin(5*w*t))^2)
let hd2 = 20*log10(h2/h1)
let thd = 10*log10((h2^2 + h3^2 + h4^2 + h5^2)/h1^2)
let ipp = vecmax(io2) - vecmin(io2)
let vpp = vecmax(vi) - vecmin(vi)
let okt = (ipp gt 16u) and (ipp lt 24u)

if op1.okop and okt
  let icopy_ua = op1.icopy*1e6
  let vin_mv = op1.vin_dc*1e3
  let swing_mv_pp = vpp*1e3
  let hd2_o2_dbc = hd2
  let thd_o2_dbc = thd
  let zin_ohm = ac1.zin
  let ph_o2_deg = ac1.ph2
  let ph_o4_deg = ac1.ph4
  let gain_o2 = mag(ac1.g2)
  let gerr_o4_o2_pct = ac1.gerr
  print icopy_ua
  print vin_mv
  print swing_mv_pp
  print zin_ohm
  print hd2_o2_dbc
  print thd_o2_dbc
  print ph_o2_deg
  print ph_o4_deg
  print gain_o2
  print gerr_o4_o2_pct
end

* a 10 uA step into 10 pF: overshoot of the o2 current past its settled step; levels from the
* 100 ns before the step and the last 200 ns (the loop's ring is gone well inside 1 us)
alter @cin[capacitance] = 10p
alter @isig[sin] = [ 0 0 4meg ]
alter @istep[pulse] = [ 0 10u 100n 1n 1n 1 2 ]
tran 0.2n 1u 0 0.2n
linearize vo2#branch
let io = -vo2#branch
let n = length(io) - 1
let nstep = floor(n/10)
let nend = floor(n*8/10)
let ibefore = mean(io[0,nstep - 1])
let iafter = mean(io[nend,n])
let ipeak = vecmax(io[nstep,n])
let istepped = iafter - ibefore
let okstep = (istepped gt 8u) and (istepped lt 12u)

if op1.okop
  if const.okloop[0]
    let pm_deg = const.pmloop[0]
    let fu_mhz = const.fuloop[0]/1e6
    print pm_deg
    print fu_mhz
  end
  if const.okloop[1]
    let pm_0p5_deg = const.pmloop[1]
    let fu_0p5_mhz = const.fuloop[1]/1e6
    print pm_0p5_deg
    print fu_0p5_mhz
  end
  let zin_10p_ohm = const.zin10
  let gain_o2_10p = const.g2_10
  let ph_o2_10p_deg = const.ph2_10
  print zin_10p_ohm
  print gain_o2_10p
  print ph_o2_10p_deg
  if okstep
    let step_os_pct = 100*(ipeak - iafter)/istepped
    print step_os_pct
  end
end
.endc
.end
