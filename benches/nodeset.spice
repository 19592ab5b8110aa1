* Starting point of the core for the DC analyses that follow a trim search. Without it the
* solver, started from zero away from 27 C, either stalls or settles in a false state with VREF
* near 0.9 V or 2.4 V. The values need only be
* near the operating point. ngspice takes no temperature in a .param, so the corner is read from
* its supply: 3.0 V is the cold slow corner and 3.6 V the hot fast one.
.param set_vsg={1.27 + 0.55*(3.3 - vdd)} set_vbe={0.64 + 0.36*(3.3 - vdd)}
.nodeset v(xdut.xcore.vgp)={vdd-set_vsg} v(xdut.xcore.vgc)={vdd-set_vsg-0.03} v(xdut.xcore.vgt)={vdd-0.02}
+ v(xdut.xcore.a)={set_vbe} v(xdut.xcore.b)={set_vbe} v(xdut.xcore.c)={set_vbe-0.054}
+ v(xdut.xcore.d)={set_vbe} v(xdut.xcore.e)={set_vbe} v(xdut.xcore.p)={set_vbe} v(xdut.xcore.k)={set_vbe}
+ v(vref)=1.0
