Real-number model
=================

rtl/hanvex_model.sv stands in for the transistors in top-level simulation. It has the IP's
ports, with the supplies and outputs as reals, and runs the real calibration logic
(rtl/hanvex_cal.sv) inside it. The core is solved the way its three loops work:

* The PTAT loop puts delta-VBE of QA (4 units) and QB (32 units), plus the PTAT amplifier's net
  offset, across R1. The net offset is the amplifier's own, the trim DAC's shift at the code in
  use, and any core mismatch.
* The CTAT loop puts node A's VBE, plus the CTAT amplifier's offset, across R2.
* The TlnT loop puts VBE(QP) - VBE(QK) across R3 and clamps at zero. QK's current includes R3's,
  so the model iterates.
* VREF is R4 times the sum of the mirrored copies, and the bias outputs are gains on the PTAT and
  CTAT branches.

During a search the model's latch compares node C with node A at equal density (or node A with
itself when TEST_SHORT is set), with the DAC's half-LSB search shift, and decides on the strobe.
bg_ok rises a fixed 41 us after VDD passes 2.5 V with VDDD up and PD low. That was the powerup
bench's slowest bg_ok over the crossings of the ranges, rounded up (40.34 us, ss at -40 C and
3.6 V, doc/notes/start-up-windup-cold.rst); the nine powerup runs of the ``.ci/run`` on 833cacf
gave at most 35.59 us (the same corner), so the model is never ready early.

Parameters
----------

The model bench (benches/model.tcl, the model row of signoff/hanvex.toml) fits every parameter
at each corner from block runs on the same netlists that the other benches use:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Form
   * - VBE of one npn13G2 unit
     - npn_array, four groups at two currents, -40 to 85 C
     - VT*(n0 + n1*tau)*ln(I) + VT*b + VT*c*ln(T/T0) + d*tau + e*tau^2
   * - R1 to R4
     - res_array, 1 uA in each string
     - quadratic in temperature
   * - copy ratios, amplifier offsets
     - mirror, ota_trim, both ota and bias, with the core nodes held and each amplifier closing
       its loop through its transconductor at its working current
     - quadratic in temperature, linear in VDD
   * - DAC curve
     - the same run at eight codes
     - (T/T0) times a cubic in code, plus a term while the sign bit is set
   * - bias outputs
     - the same run
     - gains on the PTAT and CTAT branches, quadratic in temperature

Held by design, not fitted: the unit counts of QA, QB, QP and QK, the form of the trim curve,
the half-LSB search shift, equal density during calibration, and the start-up delay.

Agreement with the transistors
------------------------------

The bench then runs the whole IP on transistors (DC sweeps from 25 C outward, with the trim code
held at 0, +4 and -4) and the model in Icarus at the same temperatures, and prints the largest
difference as vref_err_mv. The model_agreement row holds it to 1 mV at every corner.

``make model_fits`` on commit 7741c9a (2026-12-28) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_err_mv
     - code 0
     - code +4
     - code -4
     - trim step at 27 C
     - MSB error
     - code found by the model
   * - typical
     - 0.243
     - 0.098
     - 0.110
     - 0.243
     - 495.2 uV
     - -0.025 LSB
     - 0
   * - slow
     - 0.536
     - 0.133
     - 0.536
     - 0.249
     - 503.3 uV
     - -0.022 LSB
     - 0
   * - fast
     - 0.777
     - 0.071
     - 0.406
     - 0.777
     - 487.9 uV
     - -0.027 LSB
     - 0

The VBE fit leaves 25 to 29 uV and the DAC curve 13 to 14 uV at the amplifier's input. The MSB
is two copies of T4's unit, so its error is a few hundredths of an LSB; the one 2u/50u device
before it fell 1.2 LSB short (doc/notes/dac-msb-shortfall.rst). The model's search ends on code
0 at every corner (the model bench in .ci/run on a8374b7), and the transistors' on -1 at
typical and fast and on 0 at slow (tc in the same run). vref_err_mv compares the two at fixed
codes, so it does not include that difference.

The planted circuit fault tests/faults/npn_array_qb_unit_as_dummy.patch wires one QB unit like a
dummy. It changes the layout's plan as well as the schematic, so that npn_array's extraction
still matches its schematic. On a copy of commit 45e2003 with it,
``signoff sim signoff/hanvex.toml model --corner typical`` gave vref_err_mv = 4.85 and a VBE fit
error of 733 uV (2026-12-26), as the schematic alone did on commit 340b7c9, so model_agreement
fails.

Use
---

``make model`` runs the bench at typical. ``make model_fits`` runs it at the three corners and
keeps each fit in tests/cases/model_fit_CORNER.svh, which the logic bench includes. The fits are
generated files and name the commit they came from.
