Design review
=============

The plan was reviewed before design work, by reading and hand calculation, and a second
reading of the plan and the specification added two cases (S1, S2). After the first circuit
its netlists and signoff run were read again and the revised plan reviewed once more, which
added R10 to R16. The first drawn circuit's CI time added R25, a power-up at -40 C and 3.6 V
added R27, a power-up at -40 C at the fast corner added R28, and one at 85 C and 3.0 V at the
slow corner added R29. Each finding is below with its
fix and the run that covers it. "Runs now" means a bench or test in the repository that CI runs
today. "Later" means the run is planned and its item stands in ``signoff/pending``.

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
       (``vref_mv``) calibration. ``make mc`` gives the spread by device group
       (``doc/mc.rst``).
   * - R2
     - With only the output switch open, the Miller capacitor and the second stage integrate
       the search history into out1.
     - blocks vref_spread
     - During the search the Miller capacitor is detached and the second stage is off; each bit
       equalises in its first cycle, settles for six and strobes in the eighth. CAL and SEARCH
       rise eight cycles ahead of the first equalise, 12 cycles after RST_N and bg_ok, so the
       search starts 20 cycles after them against the plan's 16, because the first stage
       settles slowly from their edges and the sign bit strobed too soon came out wrong.
     - Runs now: ``tests/blocks/ota_trim_latch.sp`` at typical with ±0.6, ±3.1 and ±12 mV
       planted on either input device; ``powerup`` with the real logic. ``make review`` runs
       the block bench at slow and fast with ±6 and ±10 mV and ``powerup`` at slow with ±3 mV
       (``doc/review_runs.rst``). With CAL and SEARCH on the first equalise, +0.6 mV on M2
       gave code -1 against 1 at typical and -1 against 2 at slow. With the four-cycle head start
       both give the ideal code, and the other ota_trim cases at typical and slow (M2 side)
       keep their codes (``doc/notes/spread-after-calibration.rst``).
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
       0.25 mV), and ``make review`` adds ±6 and ±10 mV at three corners. Not closed: with
       6 mV or more the search ends one or two codes short (``doc/review_runs.rst``,
       ``signoff/pending``).
   * - R5
     - Supply rejection at 1 kHz rests on the loops' gain.
     - risks psrr_1k
     - Superseded by R11: gate lines on diodes driven by NMOS transconductors, so the
       rejection comes from the structure rather than the loop gain.
     - Runs now: ``psrr`` at three corners and the loop gains at 1 kHz printed by ``loop``.
   * - R6
     - The CTAT loop's feedback factor needs a very large Miller capacitor.
     - risks ctat_loop_phase_margin, startup_fast_ramp
     - Superseded by R14: degenerated transconductors, a six-unit CTAT diode, a 6 pF Miller
       capacitor with a 400 kohm nulling resistor; the start-up presets the transconductor
       gates.
     - Runs now: ``loop`` at -40 and 85 C at every corner, ``startup`` with 1 us and 1 ms
       ramps.
   * - R7
     - Calibration under a bad supply or an early RECAL, and a stopped CLK.
     - risks vref
     - RST_N from the chip's power-on reset; the FSM returns to the start when bg_ok falls;
       RECAL accepted once CAL_DONE is high; hold capacitor to VDD; CLK rules in the README.
     - Runs now: the logic bench with RECAL, PD and loss of bg_ok in every state.
       ``make review`` runs ``powerup`` at slow with a 1 ms ramp and RST_N from a power-on
       reset, with RECAL at 20 us, and with a 0.5 V VDD dip during bit 3. The dip does not
       trip bg_ok and leaves a wrong code, which is open in ``signoff/pending``.
   * - R8
     - Rail-to-rail gates see 3.6 V at the top of the supply range.
     - minor
     - Accepted for switches and logic-level gates only.
     - Runs now: ``powerup`` prints ``max_vgs_v``, which today is the largest VDD of the run
       and so bounds every gate-source voltage rather than naming a device.
   * - R9
     - The hbt corners and the TlnT pair move the temperature curve.
     - risks tc
     - Typical box TC budgeted below 8 ppm/C; QP and QK with 16 units each.
     - Runs now: ``tc`` at three corners. ``make mc`` runs tc on five mismatch samples,
       each with its own code.
   * - S1
     - The PTAT trim cancels a constant MOS threshold offset only at 27 C; 2 mV of it leaves
       about 6 mV of VREF drift over the range.
     - risks tc
     - ota_trim's pair is 128u/6u and its load 8u/100u, 0.26 mV sigma of MOS offset by 60
       mismatch samples of the cell alone in a follower testbench; the sizing is worked
       beside the devices in the schematic.
     - ``make mc`` runs tc on mismatch samples with their own codes (results in
       ``doc/mc.rst``).
   * - S2
     - With CLK stopped after calibration, PD or a loss of bg_ok left CAL_DONE high, and a
       RECAL edge was lost.
     - risks vref
     - PD, RST_N and a low bg_ok clear the state machine and CAL_DONE asynchronously, with a
       synchronised release. CLK must run from before a RECAL edge, and from PD's fall, until
       CAL_DONE rises again (README, integration).
     - Runs now: the logic bench raises PD and drops bg_ok with CLK stopped.
   * - R10
     - The amplifiers' bias lines coupled the PTAT and CTAT loops into one: phase margins of
       5 to 18 deg, an overshoot to 2.9 V after the kick, no start at typical and -40 C.
     - blocks loop, start-up and ready-time rows
     - One bias line VBA, fed by two PTAT copies, for every tail, load and DAC unit; the
       start-up presets the transconductor gates and pulls VBA down while it kicks.
       ota_trim and its own bias still close a local positive loop, held by the PTAT loop
       (``doc/notes/ota-trim-bias-loop.rst``).
     - Runs now: ``loop`` breaks each loop at its transconductor's gate in a copy of
       bgr.spice made by the bench and prints the bias line's gain to each amplifier output;
       ``startup`` prints VREF's peak; ``make typ TEMP=-40``.
   * - R11
     - The Miller stage held every gate line against VSS, so VDD ripple landed on every
       copy's VSG (33 to 35 dB at 1 kHz).
     - blocks psrr_1k
     - Each amplifier drives a degenerated NMOS transconductor into a diode of PMOS units,
       which is the gate line; the hold capacitor sits on the PTAT transconductor's gate, to
       VSS.
     - Runs now: ``psrr`` at three corners with ota_trim and res_array extracted: 52.9 and
       53.5 dB at typical and fast in CI on commit e4a4d92. At slow its operating point does
       not converge on the extracted core yet (``signoff/pending``).
   * - R12
     - The CTAT amplifier's short load multiplied its mismatch (5.9 mV sigma of spread).
     - blocks vref_spread
     - ota input pair 20u/20u in weak inversion, load 2u/80u, about 0.4 mV sigma; ota_trim
       0.26 mV sigma.
     - Runs now: ``spread`` (30 samples). ``make mc`` gives the breakdown by device group.
   * - R13
     - The start-up bench passed a core stuck at 0.27 V.
     - blocks the start-up rows as evidence
     - The figure counts only once VREF is inside the vref row's band; the bench prints VREF's
       final value and peak for both ramps.
     - Runs now: ``startup`` at three corners; the planted fault
       ``tests/faults/circuit_ctat_inputs_swapped.patch`` must fail ``startup_fast_ramp``.
   * - R14
     - With every copy at its diode's overdrive the CTAT crossover sat ten times above a
       one-unit diode's pole.
     - blocks ctat_loop_phase_margin
     - Transconductors degenerated to gm/ID near 1.5 /V, diodes of 8, 6 and 2 units, 0.5 uA
       amplifier tails, nulling resistors; line poles and crossovers written beside the
       devices.
     - Runs now: ``loop`` prints each line's pole and each crossover at -40 and 85 C at every
       corner.
   * - R15
     - QB's 42 calibration units on a one-unit PTAT diode put the line's pole near 15 kHz.
     - blocks ptat_loop_phase_margin, risks ready_time
     - An eight-unit PTAT diode over a degenerated transconductor, and the 42 units switched at
       their cascode gates into node C, their mirror gates always on the line.
     - Runs now: ``loop`` prints the PTAT line's pole (about 170 kHz); ``make review`` runs
       powerup at slow with planted offsets of +3 and -3 mV (``doc/review_runs.rst``).
   * - R16
     - A TlnT crossover far above 27 C spends the TC budget.
     - risks tc_typical_stretch and tc
     - Crossover near 22 C planned; QP's copies 1.08u wide and R3 of 140 segments put the
       circuit's at 24.1 C at typical, 23.0 C at fast and 26.0 C at slow (tc in CI on commit
       e4a4d92).
     - Runs now: ``tc`` prints the crossover temperature (``crossover_c``); ``make corners``
       tabulates it.
   * - R25
     - CI ran longer than twice its aim of 30 minutes (7128, 6467 and 4295 s in the last three
       landings). A transient of the whole IP spent most of each step loading and factoring the
       matrix of 538 rppd segments and about 5400 extracted capacitors, and every bench that
       needs the trimmed circuit ran the whole power-up first.
     - risks every landing
     - Done: res_array of a long unit of four short segments (147 segments with dummies, 1250
       extracted capacitors, a third less time a step; ``doc/notes/res-array-long-unit.rst``),
       the startup bench's step limits, its 1 ms ramp only for a core that came up, so that the
       CTAT fault costs the 1 us ramp alone, and the block benches one a processor
       (``doc/notes/ci-time-trtol-and-steps.rst``). Tried and left out: the unit of six, which
       moved the box TC and lost the loop bench's operating point; a start of the calibration
       benches from the settled core (``doc/notes/calibration-from-operating-point.rst``); xtrtol
       7, a sine clock and merged cascodes, each of which stopped a run or moved an operating
       point. CI on a8374b7 took 29.6 minutes with nothing beside it, the 30 spread samples
       being nearly half of it.
     - Runs now: the README's CI time section, from the last ``.ci/run`` that ran whole.
   * - R27
     - At -40 C and 3.6 V the kick refired six or seven times: 191.5 us ready at ss.
     - blocks ready_time
     - ota_trim's NX held to NY while kicking, so it cannot wind up against the preset.
     - Runs now: ``powerup``, row ready_time_cold_high_supply.
   * - R28
     - One 2u/50u MSB fell 1.2 LSB short; fast calibrated at -40 C took code 0, 30.9 ppm/C.
     - blocks tc
     - MSB as two T4 units, a fixed unit into NY, search eight cycles after CAL.
     - Runs now: row tc_calibration_temperature.
   * - R29
     - DAC gate on VBA slowed the line: 155.0 us ready at ss, 85 C, 3.0 V.
     - blocks ready_time
     - Open: VBA at 1 uA met it but spread grew to 3.58 mV (doc/notes/bias-line-slow-start.rst).
     - Runs now: row ready_time_hot_low_supply, pending.
