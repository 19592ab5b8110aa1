Trim step three times too large
===============================

The DAC was sized for an input pair in weak inversion (gm1 about 43 uS at 1.5 uA), which gave
1.45 mV per code instead of 0.5 mV. The kit's long-channel HV PMOS has a high threshold, so
W/L = 20/4 at 1.5 uA sits in moderate inversion with gm1 near 14 uS.

Fix: the input pair is 40/2 (gm1 about 24 uS) and the DAC unit devices are four times longer,
with the LSB branch built from four 200 um devices in series.
