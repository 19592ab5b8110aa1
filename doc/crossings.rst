Crossings of the ranges
=======================

The three corners move process, passives, temperature and supply together: typical is tt with
the typical passives and HBT at 27 C and 3.3 V, slow is ss with the worst-case passives at
-40 C and 3.0 V, and fast is ff with the best-case passives at 85 C and 3.6 V. The
specification's ranges also allow these to cross. Before the corners count as closed, each
block's shortest bench is run once at five crossings, outside CI, with ``make crossings``. The
target runs ``tests/blocks/run.tcl -cases tests/cases/crossings.tcl``, and the harness knows the
crossings as extra corner names beside the three. Every cell is simulated from its schematic
netlist in ``build/cells``.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS (lv and hv)
     - RES, CAP, HBT
     - Temperature
     - VDD
     - VDDD
   * - slow_cold_high
     - ss
     - wcs
     - -40 C
     - 3.6 V
     - 1.32 V
   * - fast_hot_low
     - ff
     - bcs
     - 85 C
     - 3.0 V
     - 1.08 V
   * - typical_cold
     - tt
     - typ
     - -40 C
     - 3.3 V
     - 1.2 V
   * - ss_bcs
     - ss
     - bcs
     - 27 C
     - 3.3 V
     - 1.2 V
   * - ff_wcs
     - ff
     - wcs
     - 27 C
     - 3.3 V
     - 1.2 V

Slow is already cold, so "slow and cold" is taken at the high supply, and "fast and hot" at the
low one. The ``.lib`` lines are those of the three corners, with the sections named in the table.

Benches and checks
------------------

The block benches run with the checks of ``tests/cases/blocks.tcl``, which the crossing cases
take from that file. The drawn cells' row benches of ``signoff/core.toml`` run with their rows'
limits, here on the schematic rather than the extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Checks
   * - bias
     - ``tests/blocks/bias.sp``
     - sinks and sources within 1% over compliance, ``iq_ua`` at most 4.5, power-down leakage at
       most 10 nA
   * - latch
     - ``tests/blocks/latch.sp``
     - 1 mV decided both ways, decision within 200 ns, at most 100 nA in reset
   * - level_up
     - ``tests/blocks/level_up.sp``
     - rests below 0.3 V while VDDD is absent, delay within 100 ns, at most 100 nA
   * - level_down
     - ``tests/blocks/level_down.sp``
     - delay within 100 ns, at most 100 nA
   * - ota_trim with the latch
     - ``tests/blocks/ota_trim_latch.sp``, +3.1 mV on M2
     - code within 1 LSB of the closed-loop ideal, input error from CAL_DONE and from DC at the
       code found at most 0.25 mV
   * - ota_trim as a follower
     - ``benches/follower.sp`` (row ota_offset)
     - offset at code 0 at most 0.5 mV
   * - npn_array
     - ``benches/dvbe.sp`` (row npn_dvbe)
     - ΔVBE within 5% of VT ln8
   * - res_array
     - ``benches/ratio.sp`` (row res_ratio)
     - R4 / R1 within 0.1% of 187 / 18, the ratio of the strings' lengths in short segments
       from ``cells/res_array_table.tcl``

The ota_trim search is the longest of the block benches, so it runs one small offset only. With
+3.1 mV on M2 the search passes at typical (code 6 against 6, 0.17 mV left at the input in
``make blocks``), which makes a miss at a crossing easy to read. The bench needs node A and the
PTAT drop across R1 at the crossing. Where a crossing keeps the HBT corner and temperature of slow
or fast, it takes that corner's levels from ``tests/cases/review.tcl`` (0.80 V and 41.8 mV,
0.55 V and 64.2 mV), so that only the supply differs from the review runs. The other three take
node A from QA's VBE in the dvbe bench at the same crossing, rounded to 10 mV (0.74, 0.63 and
0.65 V), and ΔVBE as VT ln8 (41.8 mV at -40 C, 54 mV at 27 C). Note that the review's slow level
of 0.80 V sits 57 mV above QA's VBE at slow_cold_high in the dvbe bench (0.743 V, the same as at
slow, since the array has no supply).

Results
-------

Run with ``JOBS=3 make crossings`` on 25 Dec 2026 at commit e39c0fb, 40 cases in 144 s: 39
passed, 0 failed and 1 listed miss. Two earlier runs of the same cases, before the miss was
listed and at 5f039c8, gave the same figures. ``make blocks`` at e39c0fb, with the crossings in
the harness, still gives 14 passed, 0 failed and 10 listed misses. These runs predate commit
570bb14, which raises CAL and SEARCH four cycles ahead of the first equalise, and the ota_trim
crossings have not been run again since.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 14 26 12 12 12 12 12

   * - Block
     - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - typical_cold
     - ss_bcs
     - ff_wcs
   * - bias
     - sink spread, % (1)
     - 0.218
     - 0.057
     - 0.081
     - 0.090
     - 0.070
   * -
     - source spread, % (1)
     - 0.0094
     - 0.0027
     - 0.0021
     - 0.0026
     - 0.0018
   * -
     - ``iq_ua`` (4.5)
     - 1.251
     - 1.251
     - 1.251
     - 1.251
     - 1.251
   * -
     - power-down leakage, nA (10)
     - 0.44
     - 0.44
     - 0.40
     - 0.40
     - 0.41
   * - latch
     - decided both ways
     - yes
     - yes
     - yes
     - yes
     - yes
   * -
     - delay, ns (200)
     - 28.3
     - 49.8
     - 30.0
     - 40.3
     - 36.0
   * -
     - current in reset, nA (100)
     - 0.50
     - 0.70
     - 0.47
     - 0.52
     - 0.51
   * - level_up
     - rest level, V (0.3)
     - 0.103
     - 0.043
     - 0.089
     - 0.086
     - 0.058
   * -
     - delay, ns (100)
     - 15.1
     - 25.8
     - 15.7
     - 21.3
     - 18.8
   * -
     - static current, nA (100)
     - 0.16
     - 3.78
     - 0.16
     - 0.15
     - 0.59
   * - level_down
     - delay, ns (100)
     - 1.07
     - 1.04
     - 1.07
     - 1.12
     - 0.99
   * -
     - static current, nA (100)
     - 0.030
     - 3.60
     - 0.042
     - 0.028
     - 0.51
   * - ota_trim, +3.1 mV on M2
     - code found / ideal (1 LSB)
     - 8 / 8
     - 5 / 5
     - 8 / 8
     - 6 / 6
     - 6 / 7
   * -
     - ``release_mv`` (0.25)
     - 0.076
     - 0.096
     - -0.051
     - -0.069
     - 0.282
   * -
     - ``dc_residual_mv`` (0.25)
     - 0.051
     - 0.112
     - 0.020
     - 0.017
     - 0.283
   * -
     - ``held_ratio``
     - 1.073
     - 1.048
     - 1.075
     - 1.058
     - 1.052
   * -
     - ``step_mv``
     - 0.400
     - 0.594
     - 0.403
     - 0.523
     - 0.480
   * - ota_trim follower
     - offset at code 0, mV (0.5)
     - 0.137
     - -0.023
     - 0.135
     - 0.055
     - 0.048
   * - npn_array
     - ΔVBE error, % (5)
     - 1.23
     - 3.34
     - 1.22
     - 2.35
     - 2.37
   * - res_array
     - R4 / R1 error, % (0.1)
     - -0.0076
     - -0.0063
     - -0.0067
     - -0.0063
     - -0.0073
   * - Result
     -
     - pass
     - pass
     - pass
     - pass
     - ota_trim listed miss, the rest pass

The R4 / R1 error is worked out from the printed ``r1_kohm`` and ``r4_kohm``. The arrays have
neither supply nor MOS, so for npn_array and res_array slow_cold_high repeats slow and
fast_hot_low repeats fast.

With the supply moved to 3.6 V, the ota_trim case at slow_cold_high ends on the code of the
review's slow run at 3.0 V (8 against 8, 0.061 mV from CAL_DONE there). At fast_hot_low the
latch is slowest (49.8 ns) and level_up and level_down draw their largest static currents
(3.8 and 3.6 nA), all well inside their checks.

ota_trim at ff_wcs
~~~~~~~~~~~~~~~~~~

The search ends at code 6 where the closed loop is nulled nearest by 7, and 0.28 mV is left at
the input against 0.25 mV. The code is within 1 LSB, so only the two input errors miss. The case
is kept as a listed miss. The trim step is 0.48 mV here, so even the best code can leave up to
0.24 mV, and the limit is met at every offset only if the search rounds to within 0.01 mV of half
a step.

R4 explains the shortfall by the PTAT current held through the search, which carries the
untrimmed offset. To see how much of the miss at ff_wcs that accounts for, we ran trials on
copies of the decks that ``make crossings`` generated, with the corner lines and node A changed
for the other corners (not committed, one ngspice run each):

* NX - NY was read 20 ns before the strobes of bits 1 and 0 (trial codes 6 and 7). Interpolated
  between the two, it gives the search's own null, which is compared with the closed-loop null
  from the DC analyses plus the half step that the extra DAC unit into NY adds during the search.
  Without a shortfall the two are equal.
* For the "held at final" rows, node C's source was raised until 63 µs (by 2.8 mV at ff_wcs and
  3.1 mV at typical) and returned to its level before the search, so that the held current equals
  its final value (``held_ratio`` 1.001 and 0.998).

.. list-table:: Last decisions of the search, +3.1 mV on M2
   :header-rows: 1

   * - Corner
     - ``held_ratio``
     - NX - NY at code 6 / 7 (mV)
     - Search null (code)
     - Closed-loop null + 0.5 (code)
     - Shortfall (code)
     - Code found
   * - typical
     - 1.055
     - -30.1 / +22.4
     - 6.57
     - 6.82
     - 0.25
     - 6
   * - typical, held at final
     - 0.998
     - -33.1 / +15.4
     - 6.68
     - 6.82
     - 0.14
     - 6
   * - ss_bcs
     - 1.058
     - -16.3 / +45.4
     - 6.26
     - 6.53
     - 0.27
     - 6
   * - ff MOS, typ passives, 27 C, 3.3 V, node A 0.65 V
     - 1.053
     - -35.4 / +16.5
     - 6.68
     - 6.92
     - 0.24
     - 6
   * - ff_wcs
     - 1.052
     - -39.5 / +5.5
     - 6.88
     - 7.09
     - 0.21
     - 6
   * - ff_wcs, held at final
     - 1.001
     - -41.2 / +0.6
     - 6.99
     - 7.09
     - 0.10
     - 6

With the held current as the bench leaves it, the search rounds 0.21 to 0.27 code (0.1 to 0.13 mV
at the input) low at all four corners, the typical corner included. At typical and ss_bcs the
closed-loop null lies at 6.32 and 6.03, where the shortfall leaves the code unchanged. At ff_wcs it
lies at 6.59, so the code falls to 6. With the held current at its final value the shortfall halves
but does not vanish, and at ff_wcs NX - NY at trial 7 is still +0.6 mV, so the code stays at 6 and
0.281 mV is left from CAL_DONE. The remainder (0.10 code at ff_wcs, 0.14 at typical) is about the
size of the follower bench's offset at code 0 (0.048 mV or 0.10 code at ff_wcs, and 0.053 mV or
0.11 code at typical from a separate run of the harness with the follower case at typical), a
closed-loop offset that the search, which reads NX and NY, cannot see. That match was not followed
up, so the cause of the remainder is open. The miss belongs to the open R4 finding
(``trim_search_short`` in ``signoff/pending``), and no circuit change was made for it.

ota_trim at fast_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~

The case passes, but one of the seven DC analyses after the search (code 4) did not converge,
and code 3 came from ngspice's fallback to a transient operating point. This is the bench fault at
85 C already noted for fast in ``doc/review_runs.rst``. Codes 5 to 8 converged, so the ideal code
(5) and ``dc_residual_mv`` stand, but the printed ``step_min_mv`` (-0.11 mV) is void. The found
code and ``release_mv`` come from the transient.

Not run
-------

ota, mirror and startup were not run at the crossings. None of them has a bench of its own short
enough for this run, and each is simulated only inside the whole core (``benches/powerup.sp``,
``startup.sp``, ``tc.sp`` and the loop bench). The whole-core benches were not run at the crossings
either. Also not run: the other ota_trim offsets, mismatch, and the extracted cells.
