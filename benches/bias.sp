* bias: operating point with the dac strings and gate loads
vdut vdd 0 {vdd}
vaux aux 0 {vdd}
vagnd ag 0 {vdd/2}
ragnd ag agnd 50
xdut vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias

* dac strings, 128 kohm each, two per side
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
cnb nb 0 2p
cpb pb 0 2p

* unit sink and source, cascoded
xun un nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xunc dn nc un 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
vdn dn 0 1.0
xup up pb aux aux sg13_hv_pmos w=16u l=2u ng=1 m=1
xupc dp pc up aux sg13_hv_pmos w=16u l=1u ng=1 m=1
vdp aux dp 1.0

* replica of the eres device, for its threshold
vts ts 0 2.5
vtg tg 0 1.4
xrt tg tg ts ts sg13_hv_pmos w=6u l=1u ng=1 m=1

.nodeset v(xdut.pg)={vdd-1} v(xdut.nt)=0.9 v(pb)={vdd-1} v(nb)=0.9
.control
* threshold of the eres device, from sqrt(id) at vsg = 1.1 V (point 100)
dc vtg 1.9 1.0 -0.005
let sq = sqrt(-i(vts))
let slope = abs(deriv(sq))
let vt = 1.1 - sq[100]/slope[100]

op
let ib = @n.xdut.xn1.nsg13_hv_nmos[ids]
let it = @n.xdut.xnt.nsg13_hv_nmos[ids]
* the unit current, into the pb diode (p3), a copy of the beta multiplier's sink
let iu = @n.xdut.xp3.nsg13_hv_pmos[ids]
let isu = @n.xdut.xs3.nsg13_hv_nmos[ids]
let hp = v(vhp) - v(agnd)
let lp = v(vlp) - v(agnd)
let ln = v(agnd) - v(vln)
let hn = v(agnd) - v(vhn)
let ok = (iu gt 3u) and (iu lt 30u) and (ib gt 3u) and (ib lt 30u) and (it gt 3u) and (it lt 30u) and (abs(isu) lt 0.01*it) and (hp gt lp) and (ln gt 0.3) and (hn gt ln)

if ok
  let iunit_ua = iu*1e6
  let ibias_ua = ib*1e6
  let itrack_ua = it*1e6
* asymmetry of the span about agnd, (vhp - agnd) - (agnd - vhn) and (vlp - agnd) - (agnd - vln)
  let asym_hi_mv = (hp - hn)*1e3
  let asym_lo_mv = (lp - ln)*1e3
  let vhp_mv = hp*1e3
  let vlp_mv = lp*1e3
  let vln_mv = -ln*1e3
  let vhn_mv = -hn*1e3
  let vt_mv = dc1.vt*1e3
  let vov_lo_mv = (lp + ln)/2*1e3 - vt_mv
  let vov_hi_mv = (hp + hn)/2*1e3 - vt_mv
  let inb_ua = -i(vdn)*1e6
  let ipb_ua = -i(vdp)*1e6
  let ivdd_ua = -i(vdut)*1e6
  print iunit_ua
  print ibias_ua
  print itrack_ua
  print asym_hi_mv
  print asym_lo_mv
  print vov_lo_mv
  print vov_hi_mv
  print vhp_mv
  print vlp_mv
  print vln_mv
  print vhn_mv
  print vt_mv
  print inb_ua
  print ipb_ua
  print ivdd_ua
end
.endc
.end
