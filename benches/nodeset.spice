* Starting point of the core for the operating point that starts the calibration transient, and
* for the DC analyses that follow it. Without it the solver, started from zero away from 27 C,
* either stalls or settles in a false state. The values need only be near the operating point at
* the corner, or at 25 C where tc's sweeps start. ngspice takes no temperature in a .param, so
* the slow and fast corners are told by their 3.0 V and 3.6 V supplies. The fast corner's values
* come from an operating point at 85 C with the logic out: from the typical ones, the
* calibration's operating point there failed (gmin and source stepping, then the transient one).
.param hot={vdd > 3.45 ? 1 : 0}
.param set_vsg={vdd < 3.15 ? 1.29 : (hot ? 1.30 : 1.25)}
.nodeset v(xdut.xcore.vgp)={vdd-set_vsg} v(xdut.xcore.vba)={vdd-set_vsg}
+ v(xdut.xcore.vgc)={hot ? vdd-1.21 : vdd-set_vsg-0.03} v(xdut.xcore.vgt)={hot ? vdd-0.59 : vdd-0.45}
+ v(xdut.xcore.vcp)={hot ? vdd-1.55 : vdd-1.8}
+ v(xdut.xcore.gp)={hot ? 1.67 : 1.55} v(xdut.xcore.gc)={hot ? 1.33 : 1.52}
+ v(xdut.xcore.gt)={hot ? 0.38 : 0.06}
+ v(xdut.xcore.a)={hot ? 0.553 : 0.645} v(xdut.xcore.b)={hot ? 0.553 : 0.645}
+ v(xdut.xcore.c)={hot ? 0.486 : 0.59} v(xdut.xcore.d)={hot ? 0.553 : 0.645}
+ v(xdut.xcore.e)={hot ? 0.505 : 0.605} v(xdut.xcore.p)={hot ? 0.505 : 0.605}
+ v(xdut.xcore.k)={hot ? 0.499 : 0.605} v(vref)=1.0
* The latch's output stage holds its last decision, so DC has two answers there; either serves.
.nodeset v(xdut.dec_h)=0 v(xdut.xcore.xlatch.decb)={vdd}
