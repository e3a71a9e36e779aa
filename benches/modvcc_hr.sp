* modvcc headroom: worst vds - vdsat of the devices that must stay saturated, at rest and at the +-80 mV peaks
* It reads the devices by name, so it runs on the schematic (signoff/headroom.toml, make crossings); a
* capacitance-only extraction leaves the operating point, and so these margins, unchanged.
*
* Control levels on the x load (vcps = vcp - agnd, vcns = agnd - vcn):
*   1.0 V   the middle of the span (the level this deck used to run alone)
*   1.22 V  the top of the span as designed (vhp), the level the modvcc bench runs as its highest
*   top     the bias cell's own vhp - agnd and agnd - vhn at this corner, with its real dac-string load
* The top of the span sets the smallest R, so the largest x current at +-80 mV: the headroom is worst there.
*
* Devices: every MOS of modvcc that works saturated, one of each set of parallel sources. Left out,
* with reason: nkl and nkd (diodes, vds = vgs), nkf (the kl level's triode foot, by design), nkc (a clamp
* across rkd, off when cold, conducting when hot), tn (a gate
* load on nb, drain and source on vss), pta2 ptb2 ps2 ps3 p1b p1c p2b p2c p3b p3c prb prc (parallel
* copies of pta1 ptb1 ps1 p1a p2a p3a pra: same terminals, same margin).

.include $ROOT/benches/modvcc_fixture.inc

.control
setplot const
let hrmin = 10
let lw0 = 10
let lw1 = 10
let lw2 = 10
let vhp_mv = 0
let vhn_mv = 0
let ok = 1
set worst = "none"

tran 20n 30u
op
* the bias cell's span ends at this corner, loaded by the two dac strings as in place
let vtp = v(vhp) - v(agnd)
let vtn = v(agnd) - v(vhn)
let const.vhp_mv = vtp*1e3
let const.vhn_mv = vtn*1e3
set vtp = "$&vtp"
set vtn = "$&vtn"
if (vtp lt 0.9) or (vtp gt 1.6) or (vtn lt 0.9) or (vtn gt 1.6)
  echo "bias span ends out of range: vhp - agnd $&vtp V, agnd - vhn $&vtn V"
  let const.ok = 0
end

foreach lev 0 1 2
  if $lev eq 0
    set vcp = 1.0
    set vcn = 1.0
  end
  if $lev eq 1
    set vcp = 1.22
    set vcn = 1.22
  end
  if $lev eq 2
    set vcp = $vtp
    set vcn = $vtn
  end
  alter vcps dc = $vcp
  alter vcns dc = $vcn
  foreach vy 0 0.08 -0.08
    alter vy1 dc = $vy
    op
* a wrong operating point (x off agnd + vy1 by more than 20 mV) gives no figures
    let xerr = abs(v(x) - v(agnd) - $vy)
    if xerr gt 0.02
      echo "vcp $vcp vcn $vcn vy1 $vy: x is $&xerr V off agnd + vy1: no figures"
      let const.ok = 0
    end
    let lmin = 10
    set lname = "none"
    foreach d nl1k nl2k nl1 nl2 ndk nd n1k n1 n2k n2 n3k n3 n4k n4 n5k n5 nrk nr
      let dvds = @n.xdut.x{$d}.nsg13_hv_nmos[vds]
      let dvdsat = @n.xdut.x{$d}.nsg13_hv_nmos[vdss]
      let m = dvds - dvdsat
      if m lt lmin
        let lmin = m
        let lvds = dvds
        let lvdsat = dvdsat
        set lname = "$d"
      end
    end
    foreach d pta1 ptb1 pa1 pa2 pb1 pb2 pkl ps1 psk mf pkd p1a p1k p2a p2k p3a p3k pe pek pn pnk pra prk
      let dvds = abs(@n.xdut.x{$d}.nsg13_hv_pmos[vds])
      let dvdsat = abs(@n.xdut.x{$d}.nsg13_hv_pmos[vdss])
      let m = dvds - dvdsat
      if m lt lmin
        let lmin = m
        let lvds = dvds
        let lvdsat = dvdsat
        set lname = "$d"
      end
    end
    let lmv = lmin*1e3
    echo "vcp $vcp vcn $vcn vy1 $vy: worst margin $&lmv mV at $lname (|vds| $&lvds V, |vdsat| $&lvdsat V)"
    if ($lev eq 0) and (lmin lt const.lw0)
      let const.lw0 = lmin
    end
    if ($lev eq 1) and (lmin lt const.lw1)
      let const.lw1 = lmin
    end
    if ($lev eq 2) and (lmin lt const.lw2)
      let const.lw2 = lmin
    end
    if lmin lt const.hrmin
      let const.hrmin = lmin
      set worst = "$lname at vcp $vcp vcn $vcn, vy1 $vy"
    end
  end
end

setplot const
let hr_mid_mv = lw0*1e3
let hr_1v22_mv = lw1*1e3
let hr_top_mv = lw2*1e3
let hr_mv = hrmin*1e3
echo "worst margin $&hr_mv mV: $worst"
if ok gt 0
  print vhp_mv
  print vhn_mv
  print hr_mid_mv
  print hr_1v22_mv
  print hr_top_mv
  print hr_mv
else
  echo "operating point wrong: no figures"
end
.endc
.end
