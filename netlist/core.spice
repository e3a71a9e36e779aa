* winquad filter core: two mo-dvccs, three electronic resistors, the capacitor pair
* x1/xfb1 and x2/xfb2 are ports of core_open so that a bench can open each x loop

.subckt core_open vdd vss agnd x1 xfb1 x2 xfb2 vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc n3 ibp ibr ihp

* integrator 1: v(x1) = agnd + v(n2) - v(n3), i(x1) into n1 and ihp
xdvcc1 vdd vss agnd n2 n3 x1 xfb1 n1 ihp zd1 zd2 nb pb nc pc modvcc
xload1 vdd vss zd1 pb zload
xload2 vdd vss zd2 pb zload

* integrator 2: v(x2) = agnd + v(n1) - agnd, -i(x2) into n2, +i(x2) into n3, ibp, ibr
xdvcc2 vdd vss agnd n1 agnd x2 xfb2 n3 ibp ibr n2 nb pb nc pc modvcc

* r1, r2, and r3 as two pairs (twice w/l, so equal codes give q = 2)
xr1 x1 vcp1 vcn1 eres
xr2 x2 vcp2 vcn2 eres
xr3a n3 vcp3 vcn3 eres
xr3b n3 vcp3 vcn3 eres

xc n1 n2 vss cpair

* wiring between the cells: lengths from the floorplan (layout/core.py, build/layout/core_nets.txt)
* times 67.5 aF/um of 0.4 um metal3 over substrate; the cells' own wiring is in their extraction
xw1 n1 vss cparasitic C=6.1f ; 91 um: modvcc 1 zp1, modvcc 2 y1, cpair n1
xw2 n2 vss cparasitic C=9.1f ; 136 um: modvcc 1 y1, modvcc 2 zn1, cpair n2
xw3 n3 vss cparasitic C=7.7f ; 113 um: modvcc 1 y2, modvcc 2 zp1, both r3 halves
xwx1 x1 vss cparasitic C=1.3f ; 19 um: modvcc 1 x, r1
xwx2 x2 vss cparasitic C=1.6f ; 24 um: modvcc 2 x, r2

* n-wells on signal nets: the kit's MOS model has no well junction and the capacitance-only
* extraction leaves n-well to substrate out, so neither the schematic nor the extracted cell
* carries them; they stand here, on the net, so that both runs do (an ideal element inside a
* leaf schematic would fail LVS). Areas and perimeters are drawn (build/layout/*.gds, layer
* NWell 31/0): modvcc's x follower MF 136.3 um2 and 52.7 um; each eres half 22.5 um2 and 19.3 um,
* two halves with source and well on a (x or n3), two halves and two dummies on vcp.
* Junction figures: the kit's only n-well to substrate junction, the isolation box's outer one
* (diodes.lib, doutcaparea_mod): 70.13 aF/um2 (mj 0.3874, vj 0.3357) and 471.3 aF/um
* (mjsw 0.2843, php 0.6372) at 0 V, an upper estimate for a plain n-well (its buried layer
* is more doped). Each is taken at its net's mid-supply level at 3.3 V: x and n3 at agnd,
* 1.65 V (35.2 aF/um2, 327.7 aF/um); vcp about agnd + 1.2 V, 2.85 V (29.3 aF/um2, 290.7 aF/um).
*   MF well on x:         136.3 * 35.2 + 52.7 * 327.7 = 4.8 + 17.3 = 22.1 fF
*   eres, two wells on a:  2 * (22.5 * 35.2 + 19.3 * 327.7) = 2 * 7.1 = 14.2 fF
*   eres, four on vcp:     4 * (22.5 * 29.3 + 19.3 * 290.7) = 4 * 6.3 = 25.1 fF
xnw1 x1 vss cparasitic C=36.3f ; MF of modvcc 1 and r1's two a wells
xnw2 x2 vss cparasitic C=36.3f ; MF of modvcc 2 and r2's two a wells
xnw3 n3 vss cparasitic C=28.4f ; the a wells of both r3 halves
xnwp1 vcp1 vss cparasitic C=25.1f ; r1's vcp wells
xnwp2 vcp2 vss cparasitic C=25.1f ; r2's vcp wells
xnwp3 vcp3 vss cparasitic C=50.2f ; the vcp wells of both r3 halves
.ends core_open

.subckt core vdd vss agnd vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc n3 ibp ibr ihp
xcore vdd vss agnd x1 x1 x2 x2 vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc n3 ibp ibr ihp core_open
.ends core
