Calibration benches from the settled core
=========================================

The benches that need the trimmed circuit (spread, tc, psrr, noise, iq and compliance) no longer
ramp the supplies. Their transient starts from the operating point of the untrimmed core with
every supply at its final level, and the logic, in d_cosim as in powerup, runs the calibration
from there with the timing it has after power-up: RST_N rises at 2 us with a 20 ns edge, the
clock's first edge follows 0.5 us later, and since bg_ok is already high the logic's own
synchroniser, 12 + 4 cycles of settle, 48 cycles of search and 24 cycles of settle after the
release follow at fixed times (``benches/calibrate.spice``). Only powerup and startup keep their
ramps.

.. list-table:: Calibration events, typical
   :header-rows: 1

   * - Event
     - powerup (ramp)
     - calibration benches
   * - RST_N released
     - 12 us
     - 2 us
   * - CAL rises
     - 51.5 us
     - 15.5 us
   * - loop released
     - 105.5 us
     - 69.5 us
   * - CAL_DONE rises
     - 129.5 us
     - 93.5 us

Every read point keeps its place relative to these events.

.. list-table::
   :header-rows: 1

   * - Bench
     - Read
     - Before
     - Now
   * - spread
     - VREF, 73.5 us after the release
     - 179 us
     - 143 us
   * - iq
     - average, 35.5 to 50.5 us after CAL_DONE
     - 165 to 180 us
     - 129 to 144 us
   * - tc
     - vref_cal_v, 19.5 us after CAL_DONE; then the code is held
     - 149 us
     - 113 us
   * - psrr, noise
     - the code only; end of the transient
     - 150 us
     - 96 us
   * - compliance (slow)
     - output ramp from 162.5 to 262.5 us after CAL_DONE
     - 300 to 400 us
     - 256 to 356 us

The compliance ramp was placed by the slow corner, where CAL rose at 59.5 us in powerup, so its
times there shift by the same 44 us.

Start check
-----------

``benches/calibrate.ng`` prints VREF 1 us before CAL rises as ``vref_start_v``, the untrimmed
value, and removes the plots and the circuit, as for a calibration that did not finish, when it
lies outside 0.85 to 1.15 V. An operating point has no start-up to lean on and can settle in a
false state (VREF near 0 V or 0.27 V, or latched high), which must never pass for a calibrated
die. The window comes from the trim's reach: the untrimmed VREF moves about 7.4 mV per mV at
ota_trim's input, whose trim range is ±16 mV, so ±118 mV at VREF, and a core outside the window
could not be trimmed into the vref row's 0.97 to 1.03 V. spread's ``raw_mv`` and tc's
``vref_raw_v`` are now this same value.

Operating point
---------------

Two hazards were met on the way, each on one-corner runs of a short copy of the deck
(operating point and 3 us of transient) on 2026-12-26:

- Through the 20 ohm supply resistors the solver found no operating point, with the logic in the
  circuit or out (gmin stepping failed, then source stepping, and the run was stopped in the
  transient operating point that followed). Through 1 ohm it found one at typical and slow within a minute. The resistors are
  now 1 ohm at t = 0 and rise to 20 ohm within the first microsecond, so that the calibration
  still runs on the 20 ohm source. The analyses after hold.ng run at time 0 and see 1 ohm, as
  before, so hold.ng no longer alters them.
- At the fast corner, with the logic in the circuit, neither solver found an operating point
  until the latch's output was given a decision to start from (an ``.ic``, which applies to the
  transient's operating point only), and KLU found none even then. The decks therefore set
  ``option klu`` from a source of calibrate.spice (vklu), which reads 0 at the fast corner only.
  The fast corner's calibration transient runs on the sparse solver. Nodeset values taken from
  an operating point at 85 C did not help, and hold.ng's operating point at the fast corner then
  failed (psrr run of 2026-12-27), so ``benches/nodeset.spice`` keeps its values.

Two deliberately wrong nodesets on a scratch copy of psrr at typical, one with the core at 0 V
and every gate line at VDD, one with the gate lines at 0 V and VREF at 2.4 V, both still gave
the right operating point (VREF 1.00187 V): the solver's gmin stepping forgets the nodeset, and
the start-up leaves the core no other state at DC. A scratch copy with the CTAT amplifier's
inputs swapped (``tests/faults/circuit_ctat_inputs_swapped.patch``) shows the check at work. Its
operating point has VREF at 0.389 V, bg_ok rises all the same and the logic calibrates, and the
deck printed ``core not up before the search: VREF 0.389103 V`` and no figure, so signoff gave
psrr_1k no value.

Where the time goes
-------------------

Most of a calibration transient is the search itself, not the ramp. In the powerup run of
``make typ TEMP=-40`` on commit aa9de4c (15498 time points to 260 us), the 54 us of search took
8132 points: three clock edges in each bit, where the latch and the level shifters switch, took
about 300 points each, at steps down to 10 ps. The 56 us from the ramp to CAL took 2052 points
and the 120 us after CAL_DONE 4313, of which the clock's edges, two breakpoints a microsecond,
add nearly half. So leaving out the ramp saves about 14 to 20% of the points.
