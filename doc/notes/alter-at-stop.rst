Trim steps altered at a stop left the HBTs without a time step
==============================================================

The deck's own search stopped the transient at each decision and altered the trim sources in
place. At the third or fourth stop ngspice gave up with a time step of 2.5e-20 s on QA, at any
of several tolerance settings. The source stepped at the very instant the transient resumed.

Fix, in benches/search.ng: each new trial is appended to the trim sources' PWL as a step 0.1 us
in the future with a 20 ns edge, so the simulator meets it as an ordinary breakpoint.
