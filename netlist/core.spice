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
xw1 n1 vss cparasitic C=6.5f ; 96 um: modvcc 1 zp1, modvcc 2 y1, cpair n1
xw2 n2 vss cparasitic C=9.5f ; 141 um: modvcc 1 y1, modvcc 2 zn1, cpair n2
xw3 n3 vss cparasitic C=7.7f ; 113 um: modvcc 1 y2, modvcc 2 zp1, both r3 halves
xwx1 x1 vss cparasitic C=1.3f ; 19 um: modvcc 1 x, r1
xwx2 x2 vss cparasitic C=1.6f ; 24 um: modvcc 2 x, r2
.ends core_open

.subckt core vdd vss agnd vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc n3 ibp ibr ihp
xcore vdd vss agnd x1 x1 x2 x2 vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc n3 ibp ibr ihp core_open
.ends core
