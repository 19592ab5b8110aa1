Spread after calibration
========================

The spread row asks for at most 3.33 mV sigma of VREF at 27 C after the power-up calibration.
Three versions of the circuit have been run against it:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Run
     - Sigma before
     - Sigma after
   * - first circuit
     - ``signoff run`` in CI on commit ce408b0, 30 samples
     - 12.9 mV
     - 5.9 mV
   * - revised core (R10 to R16), every cell on its schematic
     - ``signoff sim signoff/hanvex.toml spread``, 28 of 30 samples (two stopped with a time step
       too small during the search)
     - not kept
     - 3.41 mV
   * - revised core, ota_trim and res_array extracted
     - ``signoff run`` in CI on commit e4a4d92, 29 of 30 samples (sample 7 stopped with a time
       step too small on QA1 at a strobe)
     - 11.1 mV
     - 4.00 mV

``make mc SEED=7`` (``doc/mc.rst``) splits the spread by device group. Reading its samples one by
one shows where most of it comes from. The search nulls node A against node C, so it should
pull every sample back near the nominal 1000.9 mV whatever its VREF before calibration. It does
so for samples that start low, but a sample that starts 5 to 12 mV high keeps the nominal code
-1 and with it its whole error:

.. list-table:: Samples of make mc SEED=7 (typical, 27 C)
   :header-rows: 1

   * - Group, sample
     - VREF before
     - Code
     - VREF after
   * - npn, 70001
     - 1008.05 mV
     - -1
     - 1005.90 mV
   * - npn, 70010
     - 1011.53 mV
     - -1
     - 1009.36 mV
   * - npn, 70011
     - 1016.71 mV
     - 4
     - 1000.78 mV
   * - all, 70002
     - 1019.19 mV
     - -1
     - 1017.07 mV
   * - all, 70010
     - 1012.39 mV
     - -1
     - 1010.16 mV
   * - all, 70011
     - 1015.32 mV
     - 4
     - 999.54 mV

Code -1 is what a search gives when its first decision (bit 5, the sign) says "down" and every
later bit says "up". The ota_trim block bench shows the cause (``doc/review_runs.rst``, R2): when
the search starts, the amplifier bias line steps by 11 mV and takes about 5 us to recover, and
the strobe of bit 5 comes while NX and NY still carry that step. A sign decision that is wrong
costs the full error of the sample, where a late bit costs one step. The search also ends 0 to 2
codes below the closed-loop ideal in the block bench (R4), which adds about one step of spread
(2 to 4 mV at VREF per code in these samples).

The same shows in CI's run: samples 9 and 12 start at 1007.9 and 1009.1 mV and end at 1005.1
and 1006.4 mV with code -1.

Sample 7 of that run stopped at 103 us, within a few nanoseconds of a strobe, as five runs of
``make mc`` did (``doc/mc.rst``). A copy of its deck with ``option chgtol=1e-16`` added ahead of
the search, the charge tolerance that the ota_trim block bench uses, ran through and gave code 3
and 1001.79 mV. The spread bench does not carry that option yet.

Not fixed yet. The two fixes to try are to hold the second stage's current in a dummy branch
during the search, so that the bias line does not step when SEARCH rises, and to give bit 5 a
longer settling time than the other bits. The second costs ready time, which is at 142.4 us of
150 at slow. The groups that the search cannot see (the mirror's copies into R4, 2.11 mV, and the
resistor ratios, 0.91 mV) stay above their budgets either way. The row stays open in
``signoff/pending``.
