* startup: bias from all nodes at 0 V, supply ramps of 0.1 us, 10 us and 10 ms
* two currents are watched, each at a load the bias cell feeds in place, so that the deck reads the
* same on the schematic and on the extracted cell (whose devices lose their names): the unit line
* through the nb diode, at a unit sink cascoded by nc (ammeter vin), and the beta multiplier's sink
* copied through the pb diode, at a unit source cascoded by pc (ammeter vip); the start-up device
* S3 is off once its gate su is under 0.3 V (a 1/1 hv nmos passes well under 1% of the unit there)
.subckt rig vdd agnd
xdut vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
cnb nb 0 2p
cpb pb 0 2p
cnc nc 0 0.5p
cpc pc 0 0.5p
* a unit sink and a unit source of the signal path, cascoded as in modvcc and isplit
xun un nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xunc dn nc un 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
vin vdd dn 0
xup up pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
xupc dp pc up vdd sg13_hv_pmos w=16u l=1u ng=1 m=1
vip dp 0 0
.ends

* reference, at the designed state
vref vdd0 0 {vdd}
vagnd0 ag0 0 {vdd/2}
ragnd0 ag0 agnd0 50
xref vdd0 agnd0 rig

* ramps
vfast vdd1 0 pwl(0 0 0.1u {vdd})
vagnd1 ag1 0 pwl(0 0 0.1u {vdd/2})
ragnd1 ag1 agnd1 50
xfast vdd1 agnd1 rig
vmid vdd2 0 pwl(0 0 10u {vdd})
vagnd2 ag2 0 pwl(0 0 10u {vdd/2})
ragnd2 ag2 agnd2 50
xmid vdd2 agnd2 rig
vslow vdd3 0 pwl(0 0 10m {vdd})
vagnd3 ag3 0 pwl(0 0 10m {vdd/2})
ragnd3 ag3 agnd3 50
xslow vdd3 agnd3 rig

.nodeset v(xref.xdut.pg)={vdd-1} v(xref.xdut.nt)=0.9 v(xref.pb)={vdd-1} v(xref.nb)=0.9
.control
op
let iref = i(v.xref.vin)
let tref = i(v.xref.vip)
let refsu = v(xref.xdut.su)

* 40 us: the 10 us ramp's start-up is over by about 5 us at every corner, and the row's bound is 20 us
tran 10n 40u 0 20n uic
let ref = op1.iref
let tr = op1.tref
let ifast = i(v.xfast.vin)
let tfast = i(v.xfast.vip)
let sfast = v(xfast.xdut.su)
let imid = i(v.xmid.vin)
let tmid = i(v.xmid.vip)
let smid = v(xmid.xdut.su)
let last = length(time) - 1
let efast = 100*(ifast[last]/ref - 1)
let emid = 100*(imid[last]/ref - 1)
let etfast = 100*(tfast[last]/tr - 1)
let etmid = 100*(tmid[last]/tr - 1)
let okfast = (abs(efast) lt 2) and (abs(etfast) lt 2) and (sfast[last] lt 0.3)
let okmid = (abs(emid) lt 2) and (abs(etmid) lt 2) and (smid[last] lt 0.3)

* first time the 10 us ramp's currents both reach 90% of the reference
let late = time + 1*(imid lt 0.9*ref) + 1*(tmid lt 0.9*tr)
let t90 = vecmin(late)

* the 10 ms ramp on a 5 us largest step (2 ns at the start-up, held by the step control)
tran 5u 11m 0 5u uic
let islow = i(v.xslow.vin)
let tslow = i(v.xslow.vip)
let sslow = v(xslow.xdut.su)
let last = length(time) - 1
let eslow = 100*(islow[last]/tran1.ref - 1)
let etslow = 100*(tslow[last]/tran1.tr - 1)
let okslow = (abs(eslow) lt 2) and (abs(etslow) lt 2) and (sslow[last] lt 0.3)

let okref = (op1.iref gt 3u) and (op1.tref gt 3u) and (op1.refsu lt 0.3)
if okref
  let iref_ua = op1.iref*1e6
  let itrack_ua = op1.tref*1e6
  print iref_ua
  print itrack_ua
  if tran1.okfast
    let err_fast_pct = tran1.efast
    let errt_fast_pct = tran1.etfast
    print err_fast_pct
    print errt_fast_pct
  end
  if tran1.okmid
    let err_mid_pct = tran1.emid
    let errt_mid_pct = tran1.etmid
    print err_mid_pct
    print errt_mid_pct
  end
  if okslow
    let err_slow_pct = eslow
    let errt_slow_pct = etslow
    print err_slow_pct
    print errt_slow_pct
  end
  if tran1.okfast and tran1.okmid and okslow and (tran1.t90 lt 40u)
    let t_us = tran1.t90*1e6
    print t_us
  end
end
.endc
.end
