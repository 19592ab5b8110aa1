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
   * - the same, with CAL and SEARCH four cycles ahead of the first equalise
     - ``signoff run`` in CI on commit 5457408, 30 of 30 samples
     - 11.2 mV
     - 2.84 mV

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
later bit says "up". A sign decision that is wrong costs the full error of the sample, where a
late bit costs one step. The ota_trim block bench shows the same (``doc/review_runs.rst``, R2):
with +0.6 mV on M2 at typical, NX-NY rises to +68 mV after the search starts and still reads
+53 mV at the strobe of bit 5, although the closed loop needs a code above 0. The search also ends
0 to 2 codes below the closed-loop ideal in the block bench (R4), which adds about one step of
spread (2 to 4 mV at VREF per code in these samples).

The same shows in CI's run: samples 9 and 12 start at 1007.9 and 1009.1 mV and end at 1005.1
and 1006.4 mV with code -1.

Two trials on copies of that block deck (``ota_trim_m2_0p6``, typical, run with ngspice-45 on
main at 1779cd7, the netlist edited in the copy only) rule out the first suspect and point at
the second stage:

.. list-table:: First decision with +0.6 mV on M2, typical (ideal code 1)
   :header-rows: 1
   :widths: 40 12 14 34

   * - ota_trim netlist
     - Code
     - release_mv
     - Bias line VBA at the search start
   * - as drawn (M5S turns the second stage off while SEARCH is high)
     - -1
     - 0.55
     - steps up by 10 mV, back within 10 us
   * - as drawn, plus a 1u/8u NMOS diode switched onto o2 by SEARCH, which takes M6's current
     - -1
     - 0.55
     - no step
   * - M5S's gate on VDD, so the second stage stays on through the search
     - 1
     - 0.15
     - no step

So the bias line's step, which this note and R2 first blamed, does not decide the sign: without
it the decision is just as wrong. With the second stage on, NX carries M5's gate and its Miller
coupling to o2, and the decision comes out right. That netlist was then run on every ota_trim
case of ``make blocks`` and on the slow cases of ``make review`` (M2 side), from a worktree of
a7e7680 (the same benches, with the charge tolerance set in the block deck) whose
``build/cells/ota_trim.spice`` had the same edit:

* typical, 12 cases: 6 pass against 2 as drawn. The four ±0.6 mV cases now reach the ideal
  code, +3.1 mV on M2 (-3.1 on M1) still does, and ±12 mV and -3.1 mV on M2 still end one to
  two codes low.
* slow, 10 cases on M2: the code equals the ideal in 2 cases against 5 as drawn. +0.6 and +10 mV
  improve (1 against 2 and 24 against 25), but +3.1, -0.6, -6 and -10 mV each end one code
  further from the ideal than as drawn.

Keeping the second stage on therefore trades one error for another and is not taken. What is
left is the settling of the first stage from the edges of CAL and SEARCH themselves: the input
switch moves inn from node B to node C, the half step is steered onto NY and the output is
held, all at the first equalise. A third trial, with CAL and SEARCH raised 8 us and then 4 us
before the first equalise in a copy of ``benches/search_drive.spice``, gave the ideal code at
+0.6 mV with either head start.

Fix
---

The logic raised CAL and SEARCH, and set the trial code to zero trim, four cycles ahead of the
first equalise (12 cycles after RST_N and bg_ok), and the search's bits kept their timing, so
the ready time did not change. The benches that drive the search from their own deck follow at
60 us. With the DAC's zero code the four cycles proved too few, and the head start is now eight
cycles, which moves the ready time by 4 us (``doc/notes/dac-msb-shortfall.rst``). With the
four-cycle head start, in ``make blocks`` and in the slow ota_trim cases of ``make review``, run
on the files of commit 570bb14:

.. list-table:: ota_trim cases with the early switches
   :header-rows: 1
   :widths: 30 35 35

   * - Cases
     - As drawn, CAL on the first equalise
     - With the early switches
   * - typical, 12 cases
     - 2 passed, 10 listed misses
     - 4 passed, 8 listed misses
   * - slow, +0.6 mV on M2 and -0.6 mV on M1
     - code -1 against 2 (listed misses)
     - code 2, 0.14 mV from CAL_DONE, both passed
   * - slow, the other 9 cases on M2
     - 5 at the ideal code, 4 (±10 and ±12 mV) one to two codes low
     - the same codes

The cases left are the R4 shortfall (``trim_search_short`` in ``signoff/pending``), which the
early switches do not change.

Sample 7 of CI's run on e4a4d92 stopped at 103 us, within a few nanoseconds of a strobe, as five runs of
``make mc`` did (``doc/mc.rst``). A copy of its deck with ``option chgtol=1e-16`` added ahead of
the search, the charge tolerance that the ota_trim block bench uses, ran through and gave code 3
and 1001.79 mV. ``benches/search.ng`` now sets it for every bench that runs the search.

In CI on commit 5457408 all 30 samples ran through and the spread after calibration is 2.84 mV
sigma, which meets the row's 3.33 mV. Samples 9 and 12, which kept code -1 at 1005.1 and
1006.4 mV before, now take code 1 and end at 1002.8 and 1004.2 mV. The groups that the search
cannot see (the mirror's copies into R4, 2.11 mV, and the resistor ratios, 0.91 mV, in
``make mc`` before the early switches) are still above their budgets, and they are most of what is left.
