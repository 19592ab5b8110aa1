Trim step doubled by the input pair's resizing
==============================================

To bring ota_trim's MOS offset to 0.3 mV sigma the input pair went from 40u/2u to 48u/16u and the
mirror load to 8u/100u. A mismatch run of 60 samples of ota_trim alone in a follower testbench
gave 0.33 mV sigma, but the trim step, read from two operating points with bit T3 low and high,
grew to 0.99 mV a code: at W/L of 3 the pair had left weak inversion and gm1 had halved, while
the DAC unit stayed at 6.2 nA.

Fix: the pair is 128u/6u, the same 768 um2 of gate and so the same mismatch, at a W/L of 21. The
step is 0.49 mV a code at typical and the offset 0.26 mV sigma (60 samples, same testbench).
The larger gm1 raised the PTAT crossover from 20 to 37 kHz and cut the margin to 40 degrees, so
the Miller capacitor went from 7 to 9.6 pF and the nulling resistor from 200 to 400 kohm, which
gives 71 to 74 degrees at typical.

A longer load, 6u/150u, had given 0.30 mV but put the mirror pole and M5's gate capacitance close
enough to the crossover to cut the margin to 38 degrees at -40 C, so 8u/100u stayed.
