* Starting point of the core for the DC analyses that follow a trim search. Without it the
* solver, started from zero away from 27 C, either stalls or settles in a false state with VREF
* near 0.9 V or 2.4 V. The values need only be near the operating point. ngspice takes no
* temperature in a .param, so the cold slow corner is told by its 3.0 V supply and gets its own
* values; the typical values serve the others.
.param set_vsg={vdd < 3.15 ? 1.435 : 1.27} set_vbe={vdd < 3.15 ? 0.748 : 0.64}
.nodeset v(xdut.xcore.vgp)={vdd-set_vsg} v(xdut.xcore.vgc)={vdd-set_vsg-0.03} v(xdut.xcore.vgt)={vdd-0.02}
+ v(xdut.xcore.a)={set_vbe} v(xdut.xcore.b)={set_vbe} v(xdut.xcore.c)={set_vbe-0.054}
+ v(xdut.xcore.d)={set_vbe} v(xdut.xcore.e)={set_vbe} v(xdut.xcore.p)={set_vbe} v(xdut.xcore.k)={set_vbe}
+ v(vref)=1.0
