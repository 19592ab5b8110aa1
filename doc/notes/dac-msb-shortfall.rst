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
signoff/hanvex.toml tc --corner fast --at temp=-40`` on the circuit of 1b19694). With that DAC
the step from code -1 to 0 moved the box TC by about 18 ppm/C at that corner.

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
0.6 and 3.1 mV on either input end on the ideal code.

The search's head start
-----------------------

With a zero code a die without offset sits in the middle of code 0, and the first trial decides
whether it stays there. The logic raised CAL and SEARCH four cycles ahead of the first
equalise, and the first stage had not settled from their edges when the sign bit was strobed.
In the block bench on the extracted cell, 0 and -0.1 mV planted on M2 ended on code -1 against
an ideal 0, with 0.51 mV left at the input, and the whole circuit's spread run (.ci/run on
d23b26d) ended 29 of its 30 samples on odd codes, 14 of them on -1, at 3.493 mV sigma against
the row's 3.333. With the bits 4 us later in a copy of the block drive, 0, ±0.1, ±0.2, ±0.3,
±0.6 and 1.5 mV all ended on the ideal code. The logic now raises CAL and SEARCH eight cycles
ahead of the first equalise, which adds 4 us to the ready time, and the spread run gave 3.231
mV sigma with codes of both parities (``signoff sim signoff/hanvex.toml spread`` on a8374b7).

Results
-------

The search ends on code -1 at typical and fast whether it runs at -40, 27 or 85 C. At slow it
ends on 0 at -40 C and on -1 at 85 C, where the nominal die lies near the boundary between the
two. tc gives, in .ci/run on a8374b7 (ota_trim and res_array extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated at -40 C
     - at 85 C
     - Before, at -40 C
     - Before, at 85 C
   * - typical
     - 2.535 ppm/C, code -1
     - 2.535 ppm/C, code -1
     - no figure, code 0
     - 2.618 ppm/C, code -1
   * - slow
     - 8.203 ppm/C, code 0
     - 19.33 ppm/C, code -1
     - 2.526 ppm/C, code 0
     - 17.14 ppm/C, code -1
   * - fast
     - 10.03 ppm/C, code -1
     - 10.03 ppm/C, code -1
     - 30.93 ppm/C, code 0
     - 12.49 ppm/C, code -1

The "before" figures are ``signoff sim signoff/hanvex.toml tc --corner C --at temp=T`` on the
circuit of 1b19694. One code moves the box TC by about 11 ppm/C at slow and fast (slow 8.20 and
19.33 ppm/C at codes 0 and -1 in the run above; fast 21.55 and 10.03 ppm/C at codes 0 and -1 in
DC runs of the held circuit on 2026-12-28), so the worst case is now the slow die calibrated
hot, with 10.7 ppm/C to spare.

tc's sweeps
-----------

tc used to walk from the calibration's temperature to 25 C before its sweeps. On KLU that walk
found no first point at -40 C at typical and slow, although hold.ng's sparse operating point at
the same temperature had just converged, which is why the old typical run calibrated at -40 C
has no figure above. Each DC sweep solves its first point afresh, so the walk did nothing
useful. The sweeps now start at 30 C, clear of the T·lnT crossover (21 to 26 C over the
corners): at 25 C KLU found no first point at slow with code 0, while at 30 C it found one at
every corner with code -1 and with code 0.

Tried before
------------

The two-device MSB alone was tried on 2026-12-26 (commit e887011). Without the fixed unit code 0
sat half a step below zero, and in the whole circuit the slow search ended on -1. tc then gave
13.2 ppm/C against 2.57, and psrr and noise found no operating point at -40 C. It was left out
at the time. With the fixed unit and the head start the slow search ends on code 0 at -40 C,
and psrr and noise find their operating point there (52.73 dB at 1 kHz and 0.4353 uV/rtHz at
10 kHz in .ci/run on a8374b7).
