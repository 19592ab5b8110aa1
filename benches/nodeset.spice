* Starting point of the core for the DC analyses that follow a trim search. Without it the
* solver, started from zero away from 27 C, either stalls or settles in a false state with VREF
* near 0.9 V or 2.4 V. The values need only be near the operating point at every corner.
.nodeset v(xdut.xcore.vgp)={vdd-1.27} v(xdut.xcore.vgc)={vdd-1.3} v(xdut.xcore.vgt)={vdd-0.02}
+ v(xdut.xcore.a)=0.64 v(xdut.xcore.b)=0.64 v(xdut.xcore.c)=0.586 v(xdut.xcore.d)=0.64
+ v(xdut.xcore.e)=0.637 v(xdut.xcore.p)=0.636 v(xdut.xcore.k)=0.637 v(vref)=1.0
