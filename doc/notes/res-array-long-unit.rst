res_array of long segments, tried and taken out
===============================================

res_array was rebuilt from long rppd segments to cut the run time of the whole circuit, with a
long unit of six short segments (46.36 um): R1 three long segments and R2 to R4 long up to one
or two short ones, 99 segments with dummies against 560, and 844 extracted capacitors against
5401. Its ratios held within 0.0082 % from -40 to 85 C at every resistor corner, and a tc run
at typical took 571 s against 1205 s (``signoff sim`` at typical, 2026-12-26 and 27, beside
other runs). It is not in the design: the array is again the one of
7.5 um segments, for the two reasons below.

Operating points
----------------

``.ci/run`` on a clean clone of commit 5b4e064 (2026-12-27), with the long segments and
npn_array's own extraction, gave no value for five rows. The loop bench at typical and 85 C
lost its operating point after the first reset (gmin and source stepping failed twice, and the
last analysis ended in NaN), so the three phase-margin rows had no figure, and the startup
bench's 1 ms ramp at slow stopped at 0.499 ms on a time step too small in an npn13G2 unit.
tc's sweeps at fast on KLU had found no first point on the same tree
(``tc-sweep-klu-fast.rst``). On a copy of that commit with the 7.5 um segments back, the loop
bench at typical and 85 C gave 69.6 and 79.3 degrees for the CTAT and TlnT loops, as before. With
a larger ``itl1`` the long segments' gmin stepping still failed.

Temperature curve
-----------------

The tc bench moved as well.

.. list-table:: tc, ``signoff sim signoff/hanvex.toml tc --corner CORNER`` (2026-12-27)
   :header-rows: 1

   * - Corner
     - Short segments (aa9de4c)
     - Unit of six (5b4e064)
   * - typical
     - 2.6786 ppm/C, crossover 24.13 C
     - 2.8791 ppm/C, crossover 24.07 C
   * - slow
     - 2.5755 ppm/C
     - 3.3653 ppm/C
   * - fast
     - 12.541 ppm/C
     - 13.171 ppm/C

VREF's curve moved by up to 53 uV at typical and 127 uV at fast.

Cause: rppd's end resistance (35 ohm at each end) has its own temperature coefficient
(-950 ppm/K) and no process corner. A long segment has a smaller share of it, so an R1 of long
segments rises by 164 ppm/K against 131 ppm/K. QA's VBE follows the logarithm of the PTAT
current, VT ln8 / R1, and the extra 33 ppm/K tilts VREF by about VT times that per kelvin. The
ratios of the strings do not show it, because every string changed alike.

A long unit of four short segments (30.82 um) with R1 = 4 long + 2 short leaves R1 with 11 % of
its units in short segments against 0 to 2 % for the other strings, so R4 / R1 rises slightly
with temperature and cancels most of the tilt. In a trial of that plan (147 segments with
dummies, DRC and LVS clean, res_ratio within 0.011 % at the three corners) the tc bench gave
2.6182 ppm/C at typical on its extraction, and 2.53 at slow and 12.504 at fast with res_array
on its schematic, with VREF within 53 uV of the short segments at the three corners. Its operating points at typical and 85 C and at slow on the 1 ms
ramp have not been run, and they decide whether a long unit can come back.
