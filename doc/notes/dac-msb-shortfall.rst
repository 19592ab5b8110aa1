Trim DAC's MSB short by about 1.2 LSB
=====================================

The model bench fits the DAC's curve from ota_trim's offset at eight codes. Positive codes lie on
a straight line of 0.495 mV a step at 27 C, but every negative code sits about 0.6 mV below that
line, so the step from code 0 to -1 goes the wrong way by roughly 0.1 mV. The bench prints this as
trim_msb_shortfall_27_lsb: 1.21 at typical, 1.21 at slow and 1.19 at fast (the model bench in CI
on commit be5c68a, 2026-12-26, as in make model_fits on c2312fd). The whole circuit shows it too:
at slow and 25 C, code +4 moves VREF by -14.4 mV but code -4 by only +10.3 mV (the bench's DC
sweeps of the whole IP in that CI run).

Cause: the MSB's current source is one 2u/50u device, while the lower bits are built from 1 um wide
devices (T4 is 1u/50u). The wider device does not give exactly twice T4's current, and the sign
bit steers it against the sum of the other five, so the whole shortfall appears at the carry
between 0 and -1.

Effect: near zero the search cannot land closer than about 0.6 mV at the amplifier's input for
offsets that fall into the gap, about 4 mV at VREF. It adds to the spread after calibration.

The model carries the shortfall as a fitted term, so it agrees with the transistors.

Attempted fix, not taken
------------------------

We rebuilt the MSB from two 1u/50u devices in parallel, each equal to T4's, drawn one on either
side of T4's row. On ota_trim alone as a follower (typical, 27 C) the step from code 0 to -1
became +0.498 mV against -0.107 mV before, and the negative codes fell within 0.01 mV of the
line of the positive ones. Code 0 then sits half a step below zero, because at code 0 the MSB's
32 units face the other bits' 31 and only the search's half step evens them. signoff/core.toml
passed with it (ota_offset -0.251, -0.218 and -0.277 mV at typical, slow and fast), and
``make blocks`` gave 18 passed, 2 failed and 4 listed misses: four cases that had been listed
misses passed, and the +3.1 mV case on M2 and its mirror on M1 ended at code 5 against 6.

In the whole circuit at slow the search then ended at code -1 instead of 0. The tc deck gave
13.2 ppm/C against 2.57, and the psrr and noise decks found no operating point for their ac
analysis at -40 C, the failure of doc/notes/ac-op-cold-extracted.rst (signoff sim
signoff/hanvex.toml tc, psrr and noise at slow, 2026-12-26, on commit e887011, which holds the
two-device MSB). The figures on ota_trim alone and the block results are from runs on that
branch of the work, on 2026-12-26, and are not repeated on main. The change waits until that
operating point is robust at every code.
