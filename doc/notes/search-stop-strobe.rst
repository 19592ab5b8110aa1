Search stopped at a strobe after the test select went in
========================================================

Adding the test select to ota_trim (a series NMOS in the path from node C, the SHORT inverter and
a twelfth level shifter) changed nothing at DC, but it moved the transient's path enough to stop
three trim searches with "timestep too small" within a few nanoseconds of a strobe:

.. list-table::
   :header-rows: 1

   * - Run
     - Stopped at
     - Trouble with
   * - ota_trim block case at +3.1 mV on M1 (``make blocks``, CI on 75c2447)
     - 95.03 us, strobe of bit 2
     - VDD
   * - spread sample 8 (CI on e2c05aa)
     - 79.04 us, strobe of bit 4
     - QA1
   * - spread sample 13 (CI on e2c05aa)
     - 111.04 us, strobe of bit 0
     - QA1

The same runs with gmin at 1e-15 S instead of 1e-12 S went through. The spread samples were rerun
from CI's own decks with ``.option gmin=1e-15`` added. Sample 8 gave trim -2 and VREF
1005.01 mV, and sample 13 trim -1 and 999.06 mV. Both also went through with ``option trtol=1``
set in the deck, with the same codes. The block case went through with either
option as well, and with trtol=1 it gave the same codes in all twelve typical cases as before.

While trying these we found that ngspice 45 ignored trtol set in a sourced script, and that a
``reset`` drops an option set before it. A 300 us RC transient gave 3367 points with trtol 0.1
set in a sourced file, the same as with no option, and 3464 with it set in the deck. So
``option chgtol=1e-16`` in ``benches/search.ng`` most likely never took effect either. That was
not measured on chgtol itself, whose effect a step count does not show.

A retry was tried first: every search deck checked whether its transient reached t_stop and, if
not, reset, set gmin 1e-15 and ran the search again. It carried the block case and both spread
samples through (sample 8 to 1005.01 mV, sample 13 to 999.06 mV in CI on ee43314), but signoff
counts a run whose log holds a time step error as a run with no value, so vref_spread still had
2 of 30 samples missing there and the row ended in an error. The retry was taken out.

Fix: the spread bench sets gmin 1e-15 before its search, and the ota_trim block bench sets trtol 1
before its search (the twelve typical cases give the same codes as before). The other search
benches (tc, psrr, noise, compliance, iq) keep ngspice's defaults, with which every corner of them
passed in CI on ee43314. The chgtol line was removed from search.ng, and the search now prints its
trim_code only when its transient reached the end. Eight more spread samples (1 to 7 and 9) were
run from CI's decks of ee43314 with gmin 1e-15 set before the search. All eight ran through with
the same codes as in that CI run and VREF within 0.01 mV of it. The whole spread row
with gmin has not been run in CI yet.

The lasting fix is a search driven by the logic through d_cosim, as in the powerup bench, with no
stops and resumes (signoff/pending, solver_stops_at_strobes).

Replaced
--------

In CI on bc547ee spread sample 25 stopped at 103.047 us even with gmin 1e-15. The benches of the
whole IP now run the search with the logic in d_cosim, with no stop
(doc/notes/ci-time-and-search-stops.rst). The stepped search stays in the ota_trim block bench
alone (tests/blocks/search.ng).
