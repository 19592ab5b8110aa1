DC analyses after the search landed in false states
===================================================

tc, psrr, noise and compliance run a DC, AC or noise analysis after the search transient. The
DC solver, started from zero, either stalled (gmin and source stepping both failed) or settled
with VREF near 0.9 V or 2.4 V, which gave a TC of 14,000 ppm/C. Two things caused it: the 20 ohm
supply resistors, through which the solver found no path at all, and temperatures away from
27 C, where the homotopy from zero picked a state with a dead CTAT amplifier.

Fix, in the benches: after the search every source keeps its final value from t = 0, the supply
resistors drop to 1 ohm (35 uV on VDD), a nodeset (benches/nodeset.spice) starts the solver near
the operating point, and tc sweeps outward from room temperature in two halves. The circuit is
unchanged; the transient benches still see the 20 ohm sources.
