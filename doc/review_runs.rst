Design review runs
==================

The runs that ``doc/design_review.rst`` lists as "Later" for R2, R4, R7 and R15. They were run
on 25 Dec 2026 on branch ``review`` after it merged ``main`` at 8417c20 (ota_trim pair 128u/6u,
revised core and nodesets; main's later commits up to 08fac73, merged afterwards, change no
file these runs use), with ``make review``, which runs ``tests/blocks/run.tcl -cases
tests/cases/review.tcl``. The case patterns ran as separate ``make review CASES=... JOBS=1`` or
``JOBS=2`` calls side by side, never more than three simulations at once. The ota_trim cases at
±6 and ±10 mV and ``powerup_slow`` were run at commit 992b8b3. The other powerup cases and the
slow CI offsets were run from the files of 10d5ee2 and 7024029. The circuit and the benches are
the same in all three commits. ``JUDGE=1 make review`` judges the folders under
``build/review`` again without running anything. It gives, for the 42 cases of the final list: 16
passed, 23 listed misses (circuit findings, named with their figures in
``tests/cases/review.tcl``), and 3 failed. The 3 failures are ota_trim cases at fast that fail
only because of the bench's DC fault described below. The harness has since stopped a listed
miss from excusing a run in which ngspice exits with an error, so judged again the two listed
fast ±10 mV cases, whose DC analyses also failed, would count as failures as well. That new
judgement was not run.

Corners: typical is tt, 27 C, 3.3 V; slow is ss with the worst-case passives, -40 C, 3.0 V
(VDDD 1.08 V); fast is ff with the best-case passives, 85 C, 3.6 V. The netlists are the
schematic netlists (``build/cells``), not the extraction.

R2 and R4: ota_trim with the latch
----------------------------------

``tests/blocks/ota_trim_latch.sp``: ota_trim's output drives the PTAT transconductor (2u/4u over
1000u of rppd) into the 8-unit diode. The line's other 72 units are there, six of them into R1 on
node C's level, which feeds INB, and the amplifier bias line is built as in the mirror. This is
the core's wiring of ``xptat`` in ``spice/bgr.spice`` (INA node A, INB node B, INC node C, OUT
gp, VBT and VBL on vba). During calibration INC sits on INA, as node C does on node A at equal
density. An offset is planted as ``delvto`` on M1 (gate inn) or M2 (gate INA). The search runs
with the logic's timing (``benches/search.ng`` then, ``tests/blocks/search.ng`` now).
Figures: ``trim_code`` is the code the search found. ``ideal_code`` is the code with the smallest
closed-loop error, taken from DC analyses at the found code ±3. ``release_mv`` is the largest
input error in the transient from 138 us (where CAL_DONE would rise) to the end.
``dc_residual_mv`` is the DC input error at the found code. ``held_ratio`` is the PTAT current
held through the search over its value after release. Checks: code within 1 LSB of the ideal,
and both input errors at most 0.25 mV.

An offset on M1 gives the same figures as the opposite offset on M2, to within a few µV, so the
table gives each pair once. The exception is the DC figures at fast (see the bench fault below),
where both values are given. "Miss" means a listed miss (a circuit finding), and "FAIL" means a
bench fault.

.. list-table:: R2/R4, ±6 and ±10 mV (asked by the review)
   :header-rows: 1
   :widths: 22 8 8 8 10 10 8 26

   * - Cases (M2 offset / same on M1)
     - Corner
     - Code
     - Ideal
     - release_mv
     - dc_residual_mv
     - held_ratio
     - Result
   * - typical_m2_6 / m1_minus6
     - typical
     - 11
     - 12
     - 0.53
     - 0.56
     - 1.10
     - miss
   * - typical_m2_minus6 / m1_6
     - typical
     - -14
     - -13
     - 0.44
     - 0.45
     - 0.88
     - miss
   * - typical_m2_10 / m1_minus10
     - typical
     - 19
     - 20
     - 0.49
     - 0.53
     - 1.18
     - miss
   * - typical_m2_minus10 / m1_10
     - typical
     - -22
     - -21
     - 0.48
     - 0.48
     - 0.80
     - miss
   * - slow_m2_6 / m1_minus6
     - slow
     - 15
     - 15
     - 0.13
     - 0.17
     - 1.15
     - pass
   * - slow_m2_minus6 / m1_6
     - slow
     - -16
     - -16
     - -0.21
     - -0.18
     - 0.86
     - pass
   * - slow_m2_10 / m1_minus10
     - slow
     - 23
     - 25
     - 0.88
     - 0.93
     - 1.22
     - miss
   * - slow_m2_minus10 / m1_10
     - slow
     - -28
     - -26
     - 0.80
     - 0.70
     - 0.74
     - miss
   * - fast_m2_6 / m1_minus6
     - fast
     - 10
     - (10 / 13)
     - 0.055
     - 0.048 / none
     - 1.09
     - m2 pass; m1 FAIL (DC)
   * - fast_m2_minus6 / m1_6
     - fast
     - -11
     - (-11 / -10)
     - -0.058
     - -0.052 / none
     - 0.90
     - FAIL (DC)
   * - fast_m2_10 / m1_minus10
     - fast
     - 15
     - (17)
     - 1.02
     - none
     - 1.14
     - miss, and DC fault
   * - fast_m2_minus10 / m1_10
     - fast
     - -19
     - (-17 / -18)
     - 0.81
     - 0.77
     - 0.83
     - miss, and DC fault

.. list-table:: The CI offsets at slow (the same cases as ``make blocks`` runs at typical)
   :header-rows: 1
   :widths: 22 8 8 8 10 10 8 26

   * - Cases (M2 offset / same on M1)
     - Corner
     - Code
     - Ideal
     - release_mv
     - dc_residual_mv
     - held_ratio
     - Result
   * - slow_m2_0p6 / m1_minus0p6
     - slow
     - -1
     - 2
     - 0.46
     - 0.48
     - 1.01
     - miss
   * - slow_m2_minus0p6 / m1_0p6
     - slow
     - -3
     - -3
     - 0.059
     - 0.067
     - 0.99
     - pass
   * - slow_m2_3p1 / m1_minus3p1
     - slow
     - 8
     - 8
     - 0.061
     - 0.060
     - 1.08
     - pass
   * - slow_m2_minus3p1 / m1_3p1
     - slow
     - -9
     - -9
     - -0.089
     - -0.063
     - 0.93
     - pass
   * - slow_m2_12 / m1_minus12
     - slow
     - 28
     - 30
     - 0.92
     - 0.93
     - 1.27
     - miss
   * - slow_m2_minus12 / m1_12
     - slow
     - -32
     - -31
     - 0.40
     - 0.27
     - 0.68
     - miss

The same bench at typical (``make blocks``, 14 passed and 10 listed misses in 532 s): ±0.6 mV
gives codes -1 and -3 against 1 and -2, ±3.1 mV gives 6 against 6 and -9 against -7, and ±12 mV
gives 23 against 24 and -27 against -25.

Findings:

* R4 is not closed. With a few millivolts of offset the search ends one code short at typical,
  and two codes short at slow and fast from 10 mV. The input error after release is then
  0.44 to 1.02 mV against 0.25 mV. The error grows with ``held_ratio``. Before calibration the PTAT
  loop settles with the untrimmed offset in series with ΔVBE, so the PTAT line (and with it the
  amplifier bias line, tail and DAC) carries ΔVBE + offset over ΔVBE of its final current
  through the search. Since the error follows
  ``held_ratio``, the DAC unit and gm1 evidently do not scale alike, so the trim step in the
  search differs from the step after release, and the found code falls short of the one that
  nulls the closed loop.
* R2: with small offsets the first decision can be wrong. In the typical case with +0.6 mV on M2
  (code -1 against 1), the amplifier bias line VBA steps up by 11 mV when the search starts and
  takes some 5 µs to recover. NX-NY rises to +68 mV and still reads +62 mV when the strobe of bit 5
  rises, although the closed loop needs a code above 0; the later bits agree with the closed loop to
  about 0.1 LSB. A later trial that removed the bias line's step left the decision as wrong, so
  the step is not its cause. Raising CAL and SEARCH four cycles ahead of the first equalise gave
  the ideal code with +0.6 mV on M2 (and -0.6 mV on M1) at typical and slow, and the logic now
  does so (``doc/notes/spread-after-calibration.rst``).
* Bench fault, not fixed: at fast (85 C) two to six of the seven DC analyses after the search
  end in NaN ("timestep too small" after gmin and source stepping). This happens with the
  bench's nodeset, with the latch's decision nodeset added, with OUT, VGP, VBA, NX and NY started
  from the transient's final state (``alterparam`` and ``reset`` before each analysis) and with
  gmin at 1e-10 (trials on a copy of ``fast_m2_minus6``, not committed).
  So ``ideal_code`` and ``dc_residual_mv`` at fast come from the codes that converged, or are
  missing, and ngspice exits 1 in five of the eight cases. The found code and ``release_mv``
  come from the transient and stand. Three of the four fast ±6 mV cases fail for this reason
  only: ``release_mv`` is within 0.06 mV.

R7: calibration under a slow ramp, an early RECAL and a VDD dip
---------------------------------------------------------------

``benches/powerup.sp`` at slow with the calibration logic (``rtl/hanvex_cal.sv`` in d_cosim).
The variants replace lines of the bench (``tests/cases/review/*.spice``) and add reports
(``powerup_report.ng``, ``powerup_dip.ng``). Each variant's code is compared with the code of the
10 µs ramp.

.. list-table:: R7 at slow
   :header-rows: 1
   :widths: 22 30 8 9 9 9 9 24

   * - Case
     - Stimulus
     - bg_ok (µs)
     - CAL (µs)
     - Code
     - VREF end (V)
     - ready (µs)
     - Result
   * - powerup_slow
     - 10 µs ramp, RST_N at 12 µs (reference)
     - 42.0
     - 59.5
     - -1
     - 1.0054
     - 141.3
     - pass
   * - powerup_slow_ramp_1ms
     - 1 ms ramp, RST_N held low by the POR until 1.002 ms
     - 498 (see below)
     - 1019.5
     - -1
     - 1.0054
     - 1102.5
     - pass
   * - powerup_slow_recal
     - RECAL high 20 to 25 µs
     - 42.0
     - 59.5
     - -1
     - 1.0054
     - 141.3
     - pass: RECAL ignored while the logic is held in reset, one calibration
   * - powerup_slow_dip
     - VDD 0.5 V down from 78 to 80 µs (77 to 81 µs with the edges), in bit 3 (75.5 to 83.5 µs)
     - 42.0, stays high
     - 59.5
     - -9
     - 1.0290
     - 138.8
     - miss: code 8 LSB off the reference's

Waveforms (VDD, VREF, CAL, CAL_DONE, bg_ok and the trim code from ``powerup.raw`` in each
case's folder; ``doc/plots/review_powerup_dip.png`` and ``review_powerup_ramp_1ms.png``). In the
dip, bg_ok stays high and VREF moves by only -17/+23 mV, but bit 3's trial (-8) is judged too
high, so the search ends at -9 and VREF settles 24 mV high with CAL_DONE up at 133.5 µs. With
the 1 ms ramp, bg_ok rises at VDD 1.41 V while VREF is 0.28 V, falls back at 500 µs, and rises
for good at 545 µs (VDD 1.63 V, VREF 0.71 V), before VREF overshoots to 1.10 V at 707 µs and
settles at 1.006 V by 800 µs. Only the POR's RST_N keeps the search from starting on a core that
has not settled.

Findings:

* A 0.5 V dip of 2 µs at slow does not trip bg_ok, and a wrong decision stays in the code with
  CAL_DONE high (VREF +2.4%). The R7 fix ("the FSM returns to the start when bg_ok falls") does
  not cover a dip that bg_ok does not see. Listed miss.
* bg_ok is not a reliable "core settled" signal during a slow ramp (asserted at VREF 0.28 V and
  again at 0.71 V). This is no failed check here because RST_N is held, but it needs the power-on
  reset that README asks for (RST_N low until VDD and VDDD are in range).
* Transients that every calibration shows at slow: VREF drops to 0.885 V (0.911 V with +3 mV)
  when CAL rises, and after release it overshoots to 1.066 to 1.078 V (1.114 V after the dip)
  before it settles. ``ready_us`` includes this.

R15: powerup at slow with a planted offset on ota_trim
------------------------------------------------------

``tests/cases/review/powerup_offset.ng`` sets ``delvto`` on M2 of ``xptat`` (the device on node A)
before the transient, with ``option chgtol=1e-16`` set in the deck itself (in the block bench it sat in the sourced
search.ng, where it most likely had no effect). Without it, the first
-3 mV run stopped with "timestep too small" at 107.55 µs, at the strobe of the last bit. That is
a simulator fault, not a circuit fault. The +3 mV case, run both without and with it, gives the
same code and ready time (140.137 and 140.136 µs). Check: ready within 150 µs.

.. list-table:: R15 at slow
   :header-rows: 1
   :widths: 26 10 10 12 12 30

   * - Case
     - Code
     - CAL (µs)
     - VREF end (V)
     - ready_us
     - Result
   * - powerup_slow (no offset)
     - -1
     - 59.5
     - 1.0054
     - 141.3
     - pass
   * - powerup_slow_offset_3
     - 8
     - 58.5
     - 1.0068
     - 140.1
     - pass
   * - powerup_slow_offset_minus3
     - -9
     - 60.5
     - 1.0060
     - 134.5
     - pass

Cut from the review run
-----------------------

For time: the CI offsets (±0.6, ±3.1 and ±12 mV) at fast, where the DC fault above would have
voided their ideal codes anyway, and ``powerup_slow_recal_search`` (RECAL during the first
search), which R7 does not ask for. Its replacement file stays in ``tests/cases/review``.
