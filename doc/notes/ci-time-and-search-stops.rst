CI over its time, and the stepped search replaced by the logic
===============================================================

Two faults ended the CI run on commit bc547ee.

- Time: CI stopped at its limit of 7200 s. The spec group of hanvex.toml alone had taken 6778 s.
  Every bench that needs the trimmed circuit (spread with 30 samples, tc, psrr, noise, iq,
  compliance) ran a transient of 140 us or more, and so did powerup (260 us). All of them held
  the time step to 10 ns, and all used ngspice's default sparse solver. At 8 runs at once, a
  spread sample took 13 to 15 minutes and a powerup 27.
- Stops: spread sample 25 stopped at 103.047 us with a time step too small on QA1, although
  spread.sp set gmin 1e-15 before its search (doc/notes/search-stop-strobe.rst). A rerun of
  spread.sp from that commit on another seed (signoff sim --samples 2 --seed 3, sample 30001)
  stopped at 79.04 us, at the strobe of bit 4, in the same way.

Cause
-----

The time goes into the matrix. With rusage on the first 20 us of a spread sample (2067 time
points, 6514 iterations), ngspice spent 57 s loading the matrix and 53 s factoring it, of 132 s.
res_array alone brings over 500 rppd segments, each an r3_cmc device with two internal nodes,
and with C extracted over 5800 capacitors. The 10 ns step was set for the CTAT overshoot after
the kick in the first circuit (doc/notes/ctat-overshoot-after-kick.rst), which the revised
circuit no longer has.

The stops come from the stepped search (benches/search.ng at the time), which stopped the
transient at every decision, put the next trial into the trim sources and resumed. Each change of
the circuit or of a solver option moved which runs stopped, at a resume, at an edge or at a
strobe. powerup, whose logic runs in d_cosim and needs no stop, did not stop in any CI run that
these notes record.

Fix
---

- ``option klu`` for the transients of the decks that run one (powerup, startup, and the
  calibration transient of spread, tc, psrr, noise, iq and compliance). The same 20 us gave the
  same 2067 time points and 6514 iterations in 61 s instead of 132 s (factor time 13.6 s against
  53 s). It is set in each deck's control, not in hanvex.toml: with it there, loop's operating
  point from zero failed (singular matrix, then NaN), and ngspice's noise analysis does not run
  on KLU. hold.ng's reset drops the option, so the AC and noise analyses after the calibration
  run on the sparse solver, as before. tc sets KLU again for its temperature sweeps: with the
  logic in the circuit, the sparse solver found no operating point at 25 C at slow (gmin and
  source stepping failed, in runs of 2026-12-26), and KLU found one at every corner.
- The benches that need the trimmed circuit run the power-up calibration with the logic in
  d_cosim, as powerup does (benches/calibrate.spice and calibrate.ng), in one transient with no
  stop. The trim inputs reach the IP through hold sources at 0 V. A co-simulation runs once only:
  in an analysis after the transient it prints "mismatched XSPICE/co-simulator input counts" and
  its outputs read 0, and signoff counts a run whose log holds those lines as a run with no value
  (tc, psrr_1k and noise_10k had no value at any corner in the CI run on e27416d, stopped by hand
  during the faults). So the logic sits in a ``.if (logic == 1)`` block of calibrate.spice, and
  benches/hold.ng, which tc, psrr and noise source, sets ``alterparam logic = 0`` before its
  reset: the reset takes the logic and its bridges out and puts 0 V sources on their outputs,
  and the code goes on the hold sources. spread, iq and compliance take every figure from the
  transient and need no hold.
- The circuit is reset once only after the transient. A first version of hold.ng, with the
  logic still in the circuit after its reset, reset it twice (the second time so that the next
  analysis would start from the nodeset), and in the CI run on 7fcb84a (stopped by hand) spread
  samples 1 and 2 waited for ever in that second reset, in a futex wait after the operating
  point, while samples 3 to 11 went through. tc, which reset the
  circuit again before its hot sweep, now walks from the corner's temperature to 25 C after
  hold.ng, then sweeps from 25 C down to -40 C and from 25 C up to 85 C. Each DC sweep solves its
  first point with gmin stepping, which KLU carried through at 25 C at every corner, while a walk
  back from -40 C failed at -40 C at typical.
- The calibration transient and powerup hold the step to 50 ns. On spread sample 30001 with the
  logic, 10, 50 and 100 ns gave code -2 and VREF 997.836 mV at 149 us, with 24728, 13994 and
  12989 time points, in 8.4, 5.2 and 4.9 minutes with KLU (17 minutes at 10 ns without it).
  Sample 30001 is the one that stopped at 79.04 us in the stepped search.
- The stepped search stays only in the ota_trim block bench, which has no logic and no core
  (tests/blocks/search.ng, search_drive.spice and hold.ng), with trtol 1.

The spread bench now reads VREF at 179 us, 70 us after the calibration releases the loop at
typical. The stepped search read it at 139 us, 25 us after its release, where VREF was still
rising by 1 to 2 mV: sample 30001 gave code -2 and 995.90 mV there against 997.78 mV now,
sample 30002 code -9 and 997.06 mV against 998.06 mV now.

A start of the calibration from the operating point of the untrimmed core, in place of the
ramp, was tried and not adopted, and so were steps of up to 1 us on the startup bench's 1 ms
ramp (``calibration-from-operating-point.rst``) and a res_array of long segments
(``res-array-long-unit.rst``).

With npn_array's own extraction tc's sweeps found no first point at fast on KLU, and stalled
at slow on the sparse solver, so npn_array stays on its schematic in the whole-circuit benches
(``tc-sweep-klu-fast.rst``).
