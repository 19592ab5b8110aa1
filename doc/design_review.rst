Design review
=============

The plan was reviewed before design work, by reading and hand calculation, and a second
reading of the plan and the specification added two cases (S1, S2). Each finding is below with
its fix and the run that covers it. "Runs now" means a bench or test in the repository that CI
runs today. "Later" means the run is planned and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Shorting the amplifier inputs nulls only the amplifier, and leaves the QA and QB
       mismatch (about 26 mV sigma at VREF) in the spread run.
     - blocks vref_spread
     - The search reads node A against node C below R1 while seven held PTAT copies go into
       QB's branch (equal density), so amplifier offset and core mismatch are nulled together.
       QA 4, QB 32, QP 4, QK 4 units.
     - Runs now: ``spread`` (30 samples) prints VREF before (``raw_mv``) and after
       (``vref_mv``) calibration. Later: ``make mc`` with MOS and rppd mismatch off.
   * - R2
     - With only the output switch open, the Miller capacitor and the second stage integrate
       the search history into out1.
     - blocks vref_spread
     - During the search the Miller capacitor is detached and the second stage is off; each bit
       equalises in its first cycle, settles for six and strobes in the eighth.
     - Runs now: ``tests/blocks/ota_trim_latch.sp`` at typical with ±0.6, ±3.1 and ±12 mV
       planted on either input device; ``powerup`` with the real logic. Later: the block
       bench at the slow and fast corners, and ``powerup`` with planted ±3 mV.
   * - R3
     - A two's-complement search decides the sign bit the same way on every die.
     - blocks vref_spread
     - Offset-binary search register, first trial zero trim; TRIM in two's complement and the
       DAC's MSB wired inverted, so the shifters' rest state is zero trim.
     - Runs now: the logic bench (offsets ±0.3, ±3.0, ±15.7 mV give codes ∓1, ∓6, ∓31) and the
       planted fault ``tests/faults/logic_msb_inversion.patch``.
   * - R4
     - A DAC unit taken from a summed current changes the trim step between hold and release.
     - risks vref_spread
     - The DAC unit is a copy of the amplifier's own tail from the held PTAT line.
     - Runs now: the block bench reads the residual in closed loop after release (at most
       0.25 mV). Later: ±6 and ±10 mV cases.
   * - R5
     - Supply rejection at 1 kHz rests on the loops' gain.
     - risks psrr_1k
     - Hold and Miller capacitors referenced to VDD; loop-gain budget at 1 kHz.
     - Runs now: ``psrr`` at three corners and the open-loop gains at 1 kHz printed by
       ``loop``. The row is not met yet (see ``signoff/pending``).
   * - R6
     - The CTAT loop's feedback factor needs a very large Miller capacitor.
     - risks ctat_loop_phase_margin, startup_fast_ramp
     - The CTAT branch devices run at low gm/I (W/L = 1/20), the start-up presets the gate
       lines, the Miller capacitors are listed in the schematics.
     - Runs now: ``loop`` at -40 and 85 C, ``startup`` with 1 us and 1 ms ramps. The phase
       margin rows are not met yet.
   * - R7
     - Calibration under a bad supply or an early RECAL, and a stopped CLK.
     - risks vref
     - RST_N from the chip's power-on reset; the FSM returns to the start when bg_ok falls;
       RECAL accepted once CAL_DONE is high; hold capacitor to VDD; CLK rules in the README.
     - Runs now: the logic bench with RECAL, PD and loss of bg_ok in every state. Later:
       ``powerup`` with a 1 ms ramp, RECAL at 20 us and a VDD dip during bit 3.
   * - R8
     - Rail-to-rail gates see 3.6 V at the top of the supply range.
     - minor
     - Accepted for switches and logic-level gates only.
     - Runs now: ``powerup`` prints ``max_vgs_v``, which today is the largest VDD of the run
       and so bounds every gate-source voltage rather than naming a device.
   * - R9
     - The hbt corners and the TlnT pair move the temperature curve.
     - risks tc
     - Typical box TC budgeted below 8 ppm/C; QP and QK with 4 units each.
     - Runs now: ``tc`` at three corners. Later: ``make mc`` with tc over a few seeds.
   * - S1
     - The PTAT trim cancels a constant MOS threshold offset only at 27 C; 2 mV of it leaves
       about 6 mV of VREF drift over the range.
     - risks tc
     - Still open. The kit's HV PMOS mismatch is 4.5 mV um, so the input pair of W/L = 40/2
       gives about 0.7 mV sigma, and the NMOS load adds about as much. The pair and load must
       grow to about 0.3 mV sigma in all, and tc must run on mismatch samples with their own
       codes.
     - Later: ``tc`` on mismatch samples (listed in ``signoff/pending`` as
       ``tc_mismatch_drift``).
   * - S2
     - With CLK stopped after calibration, PD or a loss of bg_ok left CAL_DONE high, and a
       RECAL edge was lost.
     - risks vref
     - PD, RST_N and a low bg_ok clear the state machine and CAL_DONE asynchronously, with a
       synchronised release. CLK must run from before a RECAL edge, and from PD's fall, until
       CAL_DONE rises again (README, integration).
     - Runs now: the logic bench raises PD and drops bg_ok with CLK stopped.
