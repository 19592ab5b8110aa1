Trim DAC's MSB short by about 1.2 LSB
=====================================

The first drawn DAC built its MSB from one 2u/50u device, while every lower bit is made of 1 um
wide units (T4 is one 1u/50u). The wider device does not give exactly twice T4's current, and
the sign bit steers it against the sum of the other five bits, so the whole error appears at the
carry between code 0 and code -1. The model bench fitted it as trim_msb_shortfall_27_lsb: 1.21
at typical, 1.21 at slow and 1.19 at fast (``make model_fits`` on c2312fd). Every negative code
sat about 0.6 mV below the line of the positive ones, and the step from 0 to -1 went the wrong
way by about 0.1 mV.

The error does not track the lower bits over temperature, so the step from -1 to 0 moved with
the temperature of the calibration. At the fast corner a power-up at 85 C ended on code -1 and
one at -40 C on code 0, where the search's own reading was equally good for both. Code 0 gave
30.93 ppm/C against the tc row's 30 (the row tc_calibration_temperature; ``signoff sim
signoff/hanvex.toml tc --corner fast --at temp=-40`` on the circuit of 1b19694). One code is
about 18 ppm/C of box TC at that corner.

Fix
---

T5 is now two 1u/50u devices in parallel, each a copy of T4's unit, drawn one below and one
above T4's row. The bits then give 2B - 63 units of differential current for the offset-binary
register B, always odd, so a die without offset would sit half a step from either code. One
fixed unit of four 1u/200u devices (as T0) now flows into NY at every code, which makes the
differential 2(B - 32) units and code 0 exactly zero trim. The half-step unit that flows into NY
during the search stays, so the code after release is centred on the residual.

On the extracted ota_trim the model bench now fits the shortfall at -0.025, -0.022 and -0.027
LSB at typical, slow and fast, with a step of 495, 503 and 488 uV at 27 C. The block cases at
0.6 and 3.1 mV on either input end on the ideal code. The search finds code -1 at every corner
whether it runs at -40, 27 or 85 C, and tc gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Box TC, calibrated at -40 C
     - at 85 C
     - Before, at -40 C
     - Before, at 85 C
   * - typical
     - -1
     - 2.535 ppm/C
     - 2.535 ppm/C
     - no figure
     - 2.618 ppm/C
   * - slow
     - -1
     - 19.33 ppm/C
     - 19.33 ppm/C
     - 2.526 ppm/C
     - 17.14 ppm/C
   * - fast
     - -1
     - 10.03 ppm/C
     - 10.03 ppm/C
     - 30.93 ppm/C
     - 12.49 ppm/C

These are ``signoff sim signoff/hanvex.toml tc --at temp=-40`` and ``--at temp=85`` with ota_trim
and res_array extracted, on 2026-12-28. The slow corner now ends on code -1 at both
temperatures, where the old DAC gave code 0 when cold. Its figure is the one of a calibration
that is right by the search's measure, and it holds the row with 10 ppm/C to spare.

The tc bench changed with it. It used to walk from the calibration's temperature to 25 C before
its sweeps. On KLU that walk found no first point at -40 C at typical and slow (gmin stepping,
source stepping and the transient operating point all failed), although hold.ng's sparse
operating point at the same temperature had just converged. Each DC sweep solves its first
point afresh, so the sweeps now start at 25 C directly, which KLU solved at every corner and
calibration temperature. The old circuit's typical run calibrated at -40 C failed in the same
walk, which is why it has no figure above.

Tried before
------------

The two-device MSB alone was tried on 2026-12-26 (commit e887011). Without the fixed unit code 0
sat half a step below zero, and in the whole circuit the slow search ended on -1. tc then gave
13.2 ppm/C against 2.57, and psrr and noise found no operating point at -40 C. It was left out
at the time. With the fixed unit the slow psrr bench's operating point converges (52.72 dB at
1 kHz, ``signoff sim signoff/hanvex.toml psrr --corner slow``).
