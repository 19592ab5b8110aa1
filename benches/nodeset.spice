* Starting point of the core for the DC analyses that follow a trim search. Without it the
* solver, started from zero away from 27 C, either stalls or settles in a false state. Each
* value is a parameter, which benches/hold.ng sets to the node's last value in the calibration
* transient before it resets the circuit, for the decks that ask it to (psrr and noise), so
* that their operating point starts from the calibrated state. Otherwise the values below
* stand: near the operating point at 25 C, the
* slow corner told by its 3.0 V supply (ngspice takes no temperature in a .param) and given
* its own gate-line drop, the typical values serving the others.
.param set_vsg={vdd < 3.15 ? 1.29 : 1.25}
.param ns_vgp={vdd-set_vsg} ns_vba={vdd-set_vsg} ns_vgc={vdd-set_vsg-0.03} ns_vgt={vdd-0.45}
+ ns_vcp={vdd-1.8} ns_gp=1.55 ns_gc=1.52 ns_gt=0.06 ns_a=0.645 ns_b=0.645 ns_c=0.59 ns_d=0.645
+ ns_e=0.605 ns_p=0.605 ns_k=0.605 ns_vref=1.0 ns_dec=0 ns_decb={vdd}
.nodeset v(xdut.xcore.vgp)={ns_vgp} v(xdut.xcore.vba)={ns_vba}
+ v(xdut.xcore.vgc)={ns_vgc} v(xdut.xcore.vgt)={ns_vgt} v(xdut.xcore.vcp)={ns_vcp}
+ v(xdut.xcore.gp)={ns_gp} v(xdut.xcore.gc)={ns_gc} v(xdut.xcore.gt)={ns_gt}
+ v(xdut.xcore.a)={ns_a} v(xdut.xcore.b)={ns_b} v(xdut.xcore.c)={ns_c} v(xdut.xcore.d)={ns_d}
+ v(xdut.xcore.e)={ns_e} v(xdut.xcore.p)={ns_p} v(xdut.xcore.k)={ns_k} v(vref)={ns_vref}
* The latch's output stage holds its last decision, so DC has two answers there; either serves.
.nodeset v(xdut.dec_h)={ns_dec} v(xdut.xcore.xlatch.decb)={ns_decb}
