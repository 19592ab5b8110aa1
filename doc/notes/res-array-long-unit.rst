res_array of long segments
==========================

res_array was an array of 538 rppd segments of 1 by 7.5 um and 22 dummies. Each rppd is an
r3_cmc device with two internal nodes, and with its 5401 extracted capacitors the array was a
large share of the matrix, and so of the run time, of every transient of the whole circuit. It
is now built from a long segment of 30.82 um with the resistance of four short ones, 139
segments and 8 dummies (doc/layout.rst). A first version with a unit of six was taken out
again.

Unit of six: taken out
----------------------

The first version (46.36 um, R1 = 3 long, R2 = 32 + 1, R3 = 23 + 2, R4 = 31 + 1, 99 segments
with dummies, 844 extracted capacitors) held the ratios within 0.0082 % from -40 to 85 C at every
resistor corner, and a tc run at typical took 571 s against 1205 s. Two faults ended it.

- The curve moved. The tc bench gave 2.8791, 3.3653 and 13.171 ppm/C at typical, slow and
  fast, against 2.6786, 2.5755 and 12.541 for the short segments, and VREF's curve moved by up
  to 53 uV at typical and 127 uV at fast. Cause: rppd's end resistance (35 ohm at each end)
  has its own temperature coefficient (tc1rc = -950 ppm/K) and no process corner. A long
  segment has a smaller share of it, so an R1 of long segments rises by 164 ppm/K against
  131 ppm/K. QA's VBE follows the logarithm of the PTAT current, VT ln8 / R1, and the extra
  33 ppm/K tilts VREF by about VT times that per kelvin. The ratios of the strings do not show
  it, because every string changed alike.
- Operating points. ``.ci/run`` on a clean clone of commit 5b4e064 (2026-12-27), with the unit
  of six and npn_array's own extraction, gave no value for five rows: the loop bench at typical
  and 85 C lost its operating point after the first reset (gmin and source stepping failed
  twice, the last analysis ended in NaN), and the startup bench's 1 ms ramp at slow, with steps
  of up to 1 us, stopped at 0.499 ms on a time step too small in an npn13G2 unit. With a larger
  ``itl1`` the gmin stepping still failed.

Unit of four
------------

With a unit of four short segments (30.82 um) and R1 = 4 long + 2 short, R1 has 11 % of its
units in short segments against 0 to 2 % for the other strings, so R4 / R1 rises slightly with
temperature and cancels most of the tilt. 147 segments with dummies, 1250 extracted capacitors.

.. list-table:: Runs of the unit of four
   :header-rows: 1

   * - Run
     - Figures
   * - tc at typical, commit d810bfa (2026-12-27), extracted
     - 2.6182 ppm/C (short segments 2.6786)
   * - tc at slow and fast, extracted, on the unit of four with the sine clock and xtrtol
       (``ci-time-and-search-stops.rst``), 2026-12-27
     - 2.5263 ppm/C, code 0; 12.494 ppm/C (short segments 2.5755 and 12.541)
   * - loop at typical, -40 and 85 C
     - phase margins at -40 C 68.94 (PTAT) and 69.99 degrees (CTAT, the TlnT loop being off),
       at 85 C 65.46, 70.74 and 79.51 degrees (PTAT, CTAT, TlnT); at 85 C the unit of six had
       lost its operating point
   * - startup at slow, 100 ns steps on the 1 ms ramp
     - fast_us 33.6891, slow_us 0 (short segments 33.70 and 0)
   * - spread at typical, nominal models, the same deck and settings, two runs side by side
     - 12242 time points in 556 s, code -1, VREF 1001.204 mV; the short segments 12231 points
       in 823 s, code -1, VREF 1001.198 mV

The loop, startup and tc runs are ``signoff sim signoff/hanvex.toml BENCH --corner CORNER``
on the unit of four (2026-12-27, the tree of commit e2bc6bc, loop and startup before any bench change), on a machine shared with up to seven other runs, so the wall
times compare only side by side. The same time points cost a third less: that is the share of
the matrix that the short segments had held.

Whole-circuit runs on the unit of four
--------------------------------------

``.ci/run`` on commit d9d509d (2026-12-27) ran every row on the unit of four, with trtol at 1.
Two things came out that the runs above had not shown.

- The spread row missed: 3.586 mV sigma over its 30 samples against 3.333 mV, where the array
  of short segments had given 2.89 mV (CI on 35843d2) and the unit of six 2.72 mV (CI on
  5b4e064). The array is not the cause. ngspice draws each device's mismatch in netlist order,
  so with fewer rppd devices every later device gets other draws, and the 30 samples are other
  dice. Over the same 30 seeds (``signoff sim signoff/core.toml ratio --corner typical
  --samples 30 --seed 5``), R4 / R1 has 0.146 % sigma on the unit of four against 0.169 % on the
  short segments. The row is near its limit on any draws: the search ends 0 to 2 codes below
  its ideal code (design review R4), and the npn and mirror groups are over their budgets
  (``doc/mc.rst``). It stays open in ``signoff/pending`` until the calibration is more
  accurate.
- psrr and noise gave no figure at fast. The operating point after the calibration
  (``benches/hold.ng``, at 85 C and 3.6 V) failed in gmin stepping, true gmin stepping, source
  stepping and ngspice's transient operating point, where tc's own operating point at fast, in
  the same run and from the same nodeset, went through (12.494 ppm/C). Starting that operating
  point from the calibration transient's last values of every nodeset node, through parameters
  that hold.ng set before its reset, failed the same way (psrr and noise at fast, signoff sim,
  2026-12-27), so that change was taken out again, and so did the operating point on KLU and
with 100 gmin and source steps and itl1 500 (psrr at fast from that run's deck). Typical and
slow gave 52.898 and 52.729 dB
  and 0.4701 and 0.4356 uV/rtHz. Both rows are open in ``signoff/pending``.

A powerup at slow on the unit of four, with the gate lines saved (signoff sim, 2026-12-27, the
deck with VGP, VGC, VGT, VBA and the transconductor gates added to its saved nodes), looked as
on the short segments: the lines settle by 40 us, bg_ok rises once at 43 us, the calibration
kicks VREF below 0.9 V when CAL rises at 56.5 us and to 0.98 and 1.07 V around the release at
110.5 us, and VREF settles without ringing to 1.0074 V, ready at 141.02 us with code 0. VGT
creeps up and GT down over the whole run, since at -40 C the TlnT loop carries no current.
