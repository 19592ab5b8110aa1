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

While trying these we found that ``option chgtol=1e-16`` in ``benches/search.ng`` never took
effect. ngspice 45 ignores an option set in a sourced script, and a ``reset`` drops one set
before it. A 300 us RC transient gave 3367 points with trtol 0.1 set in a sourced file, the same
as with no option, and 3464 with it set in the deck.

Fix: every deck that runs the search checks whether its transient reached t_stop. If it did not,
the deck resets, sets gmin 1e-15, applies its own alters again and runs the search once more, and
prints ``search_retried = 1``. A run that does not stop is not changed, and the search prints its
trim_code only when the transient reached its end. The chgtol line was removed from search.ng.
With this the twelve typical ota_trim block cases gave the same codes and residuals as before,
the +3.1 mV case on M1 after one retry.

The lasting fix is a search driven by the logic through d_cosim, as in the powerup bench, with no
stops and resumes (signoff/pending, solver_stops_at_strobes).
