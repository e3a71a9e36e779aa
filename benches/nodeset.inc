* starting guesses at the designed state: the op's homotopy alone can end in a nan
.nodeset v(agnd)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.xmacro.xcore.n1)={vdd/2} v(xdut.xmacro.xcore.n2)={vdd/2}
+ v(xdut.xmacro.i2)={vdd/2} v(xdut.xmacro.nb)=0.92 v(xdut.xmacro.pb)={vdd-0.94} v(xdut.xmacro.nc)=1.42 v(xdut.xmacro.pc)={vdd-1.42}
+ v(iin)=0.92 v(ibp_l)=0.92 v(ibr_l)=0.92 v(ihp_l)=0.92
+ v(xdut.vcp1)={vdd/2+1} v(xdut.vcp2)={vdd/2+1} v(xdut.vcp3)={vdd/2+1} v(xdut.vcn1)={vdd/2-1} v(xdut.vcn2)={vdd/2-1} v(xdut.vcn3)={vdd/2-1}
