CTAT overshoot after the kick releases
======================================

At the end of the supply ramp VREF overshoots to about 2.9 V before it settles, and at -40 C
(typical) and on some mismatch samples ngspice then stopped with a time step too small in QA.
While the kick is active the CTAT line is preset high and node D sits at zero. When the kick
releases, the CTAT amplifier sees D far below A and pulls its line down with the full current of
its common-source stage, while the pull-up that must bring it back is the 1 uA load into the
line's 3 pF. The slew is about thirty times faster down than up.

What was done: the cascode line is now held low during the kick (MK4), so that no branch waits
for its cascode, and the benches hold the transient time step to 10 ns, with which the runs at
-40 C and the failing samples complete. A current limit on the CTAT amplifier's pull-down,
tried in a copy of the netlist, did not remove the overshoot on its own. The overshoot itself is
still there, and it is the reason for the start-up and ready-time misses at the slow corner.

Gone in the revised circuit
---------------------------

With the gate lines on diodes the CTAT amplifier no longer pulls a gate line, it drives a
degenerated transconductor, whose current is bounded by its source resistor. In the start-up
bench's fast ramp at the slow corner VREF peaks at 1.015 V and settles at 1.0077 V, 43.7 us after
the ramp (`signoff sim signoff/hanvex.toml startup --corner slow`).

A powerup at slow (-40 C, 3.0 V) with ota_trim and res_array extracted, run from the deck that
`signoff sim signoff/hanvex.toml powerup --corner slow` wrote at commit 8417c20 with the gate
lines, VBA and VREF saved, shows what is left. The start-up kicks twice: VREF reaches 0.78 V at
12 us, falls back while the kick releases, rises again to 1.05 V at 27 us, dips to 0.85 V and is
settled by about 45 us. CAL at 60 us pulls VREF down to 0.89 V for a few microseconds, and the
release at 110 us bumps it to 1.065 V, after which it settles at 1.0054 V by about 130 us, before
CAL_DONE at 134 us. The T·lnT gate drifts from 0.6 V to 0.2 V over the run, which is expected at
-40 C, well below the crossover, where that amplifier can only source and its line carries no
current. No gate line rings or relaxes after 45 us.
