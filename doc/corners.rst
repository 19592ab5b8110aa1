Corners: VREF and box TC after calibration
==========================================

Every die trims itself at power-up, so the temperature curve that matters is the one with the
die's own code held. The tc bench (``benches/tc.sp``) runs the trim search at the corner's
temperature and supply, then holds the code it found and sweeps VREF from -40 to 85 C in two DC
sweeps outward from 25 C. ``make corners`` (``tools/corners.tcl``) runs this bench at the three
corners of the specification, one signoff run each and all three at once::

   signoff sim signoff/hanvex.toml tc --corner CORNER --out build/corners/CORNER

The corners are those of ``signoff/hanvex.limits.toml``:

.. list-table::
   :header-rows: 1
   :widths: 12 12 36 12 12 12

   * - Corner
     - MOS
     - Resistors, capacitors, bipolars
     - VDD
     - VDDD
     - Temperature of the search
   * - typical
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - worst case (wcs)
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - best case (bcs)
     - 3.6 V
     - 1.32 V
     - 85 C

As in every tc run of signoff, ota_trim and res_array are simulated from their extraction
(capacitance only), as ``signoff/hanvex.toml`` sets, and every other cell from its schematic.

Results
-------

``make corners`` was run on 2026-12-25, from 18:51 to 19:17 UTC, on commit 1779cd7 of main,
in ngspice-45, before commit 570bb14 raised CAL and SEARCH four cycles ahead of the first
equalise. It has not been run again since.

.. list-table:: tc bench at the three corners, code held from the search
   :header-rows: 1
   :widths: 12 16 10 16 14 16

   * - Corner
     - VREF before calibration
     - Code
     - VREF after calibration
     - Box TC
     - T·lnT current from
   * - typical
     - 1.0019 V
     - -1
     - 0.9994 V
     - 2.67 ppm/C
     - 24.1 C
   * - slow
     - 1.0071 V
     - -1
     - 1.0036 V
     - 16.77 ppm/C
     - 26.0 C
   * - fast
     - 0.9955 V
     - -1
     - 0.9956 V
     - 12.55 ppm/C
     - 23.0 C

VREF before calibration is read at 63 us, just before the search starts from zero trim, and VREF
after calibration at 139 us, both in the search transient at the corner's temperature. The box
TC comes from ``tools/boxtc.tcl`` over both sweeps, and the last column from
``tools/crossover.tcl``, which gives the lowest temperature at which the current through R3
exceeds 1 nA.

Every corner is within the tc row's 30 ppm/C, and typical meets the 8 ppm/C stretch goal, which is
stated at typical alone. The box spans 0.33 mV at typical (1.00102 to 1.00136 V), 2.11 mV at slow
(1.00537 to 1.00748 V) and 1.57 mV at fast (0.99715 to 0.99871 V). The T·lnT current starts between
23 and 26 C at all three corners, and the search lands on the nominal code -1 every time. The fast
and slow TC are about five and six times the typical one, although the T·lnT crossover hardly
moves. The typical and slow figures are those of the tc rows in the CI run on commit e4a4d92
(2.6749 and 16.769 ppm/C in the README), whose table gives no figure for fast.

Note that ``signoff sim`` at slow or fast also prints the stretch row, as missed (16.77 and 12.55
ppm/C). That row is judged at typical only in ``signoff run``, so those two lines gate nothing.
