Trim step that depended on the code
===================================

The first DAC steered each bit into NX or dumped it to VSS, with the MSB alone on the NY side.
The step measured at VREF was 0.86 mV per code from 0 to +8 but 0.70 mV per code at -32, and
codes did not add: -8 gave -3.3 mV instead of the -2.1 mV that the single bits predicted. The
common mode of the injected current changed with the code, which moved the mirror's operating
point and the second stage's balance.

Fix: every bit steers between NX and NY, so the total DAC current is the same at every code and
only the difference moves. The MSB is wired the other way round, so all inputs low is the
offset-binary midpoint (zero trim). The unit is 6.2 nA (a quarter of the 0.5 mV step times gm1),
and the extra half unit into NY during the search centres the result (rounding rather than
truncation). The step is now 0.51 mV per code from -8 to +8 at typical, from operating points of the
prototype core netlist, which the transcribed cells match device for device.
