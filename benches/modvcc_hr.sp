* modvcc headroom: worst vds - vdsat of the stacked devices at rest and at the +-80 mV peaks
* It reads the devices by name, so it runs on the schematic (make crossings); a capacitance-only
* extraction leaves the operating point, and so these margins, unchanged.

.include $ROOT/benches/modvcc_fixture.inc

.control
setplot const
let hrmin = 10
let hr_mv = 0
tran 20n 30u
* at the middle control level of the modvcc bench
alter vcps dc = 1.0
alter vcns dc = 1.0
foreach vy 0 0.08 -0.08
  alter vy1 dc = $vy
  op
  let hrn = vector(10)
  let hrn[0] = @n.xdut.xnl2.nsg13_hv_nmos[vds] - @n.xdut.xnl2.nsg13_hv_nmos[vdss]
  let hrn[1] = @n.xdut.xnl2k.nsg13_hv_nmos[vds] - @n.xdut.xnl2k.nsg13_hv_nmos[vdss]
  let hrn[2] = @n.xdut.xnl1.nsg13_hv_nmos[vds] - @n.xdut.xnl1.nsg13_hv_nmos[vdss]
  let hrn[3] = @n.xdut.xnd.nsg13_hv_nmos[vds] - @n.xdut.xnd.nsg13_hv_nmos[vdss]
  let hrn[4] = @n.xdut.xndk.nsg13_hv_nmos[vds] - @n.xdut.xndk.nsg13_hv_nmos[vdss]
  let hrn[5] = @n.xdut.xn1.nsg13_hv_nmos[vds] - @n.xdut.xn1.nsg13_hv_nmos[vdss]
  let hrn[6] = @n.xdut.xn3.nsg13_hv_nmos[vds] - @n.xdut.xn3.nsg13_hv_nmos[vdss]
  let hrn[7] = abs(@n.xdut.xmf.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmf.nsg13_hv_pmos[vdss])
  let hrn[8] = abs(@n.xdut.xpe.nsg13_hv_pmos[vds]) - abs(@n.xdut.xpe.nsg13_hv_pmos[vdss])
  let hrn[9] = abs(@n.xdut.xps1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xps1.nsg13_hv_pmos[vdss])
  let hrw = vecmin(hrn)
  echo "vy1 $vy: margins nl2 nl2k nl1 nd ndk n1 n3 mf pe ps1 (V): $&hrn"
  if hrw < hrmin
    let hrmin = hrw
  end
end
let const.hr_mv = hrmin*1e3
setplot const
print hr_mv
.endc
.end
