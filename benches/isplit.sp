* isplit: input swing, distortion, phase and copy matching at 4 MHz
* fed as in place: its bias from the bias cell, o2 into a node held at agnd,
* o4 into the next stage's isplit input (benches/harness.inc), the input from
* a current source with 1 Mohm and 0.5 pF to vss (the fixture's input)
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
xdut vdd 0 iin o2 o4 nb pb nc pc isplit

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
xs vsup 0 in o2 o4 nb pb nc pc isplit
ro2 o2 ag 1k
ro4 o4 ag 1k
.ends nextstage

.nodeset v(xb.pg)={vdd-1} v(xb.nt)=0.9 v(pb)={vdd-1} v(nb)=0.9
.nodeset v(xnext.xb.pg)={vdd-1} v(xnext.xb.nt)=0.9 v(xnext.pb)={vdd-1} v(xnext.nb)=0.9
.control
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
.endc
.end
