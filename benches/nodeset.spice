* Starting point of the core for the DC analyses that follow a trim search. Without it the
* solver, started from zero away from 27 C, either stalls or settles in a false state. The
* values need only be near the operating point at 25 C, where each sweep starts. ngspice takes no
* temperature in a .param, so the slow corner is told by its 3.0 V supply and gets its own
* gate-line drop; the typical values serve the others.
.param set_vsg={vdd < 3.15 ? 1.29 : 1.25}
.nodeset v(xdut.xcore.vgp)={vdd-set_vsg} v(xdut.xcore.vba)={vdd-set_vsg}
+ v(xdut.xcore.vgc)={vdd-set_vsg-0.03} v(xdut.xcore.vgt)={vdd-0.45} v(xdut.xcore.vcp)={vdd-1.8}
+ v(xdut.xcore.gp)=1.55 v(xdut.xcore.gc)=1.52 v(xdut.xcore.gt)=0.06
+ v(xdut.xcore.a)=0.645 v(xdut.xcore.b)=0.645 v(xdut.xcore.c)=0.59 v(xdut.xcore.d)=0.645
+ v(xdut.xcore.e)=0.605 v(xdut.xcore.p)=0.605 v(xdut.xcore.k)=0.605 v(vref)=1.0
* The latch's output stage holds its last decision, so DC has two answers there; either serves.
.nodeset v(xdut.dec_h)=0 v(xdut.xcore.xlatch.decb)={vdd}
* The kick off at 3.0 and 3.3 V: from zero at slow the solver walked through the start-up's
* comparator and found no operating point, and with the same nodeset at 3.6 V (fast) it found
* none, where without it, it did (doc/notes/start-up-windup-cold.rst).
.if (vdd < 3.45)
.nodeset v(xdut.xcore.xstart.kick)=0.05 v(xdut.xcore.xstart.kickb)={vdd}
+ v(xdut.xcore.xstart.sense)=0.85
.endif
