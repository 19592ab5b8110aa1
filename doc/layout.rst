Layout of the drawn core
========================

The drawn core is npn_array, res_array and ota_trim. Each cell is a Magic Tcl script in
``layout/`` that places the kit's own device generators and wires them with short explicit
paths. ``make layout`` runs the scripts into ``build/layout/CELL.gds`` and adds EXTBlock over
every rppd, which Magic leaves out. ``signoff/core.toml`` checks DRC and LVS on every drawn
cell and judges one row on each from its extraction, and ``make rules`` runs our LU.b and
wide-metal script on them (``doc/layout_rules.rst``). ``signoff/hanvex.toml`` simulates a
drawn cell from its extraction once the cell has a ``layout`` key there. Today only ota_trim
has one.

ota_trim
--------

ota_trim is the PTAT loop's amplifier with its 6-bit trim DAC, the calibration switches and
their inverters, the hold capacitor CHO, the Miller capacitor CC and the nulling resistor RZ.
``layout/ota_trim.tcl`` draws it.

.. image:: plots/ota_trim.png

Floorplan
~~~~~~~~~

The cell is built in bands, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Band
     - Contents
   * - Capacitors
     - RZ as ten rppd segments of 77 um in series, then CC (68 um square) and CHO (58 um)
   * - NMOS
     - Two rows of load fingers between substrate ties, then the small NMOS row: the
       inverters' NMOS, MSB and MSC as one two-finger device, MEQ, M5S, M5 and MOUTN
   * - Gate channel
     - The control tracks (each bit's input and its inverse, SEARCH, searchb, CAL, calb) and
       M5's gate on NX
   * - PMOS
     - One NWell, tied along three strips and both sides. The small PMOS row (each bit's
       inverter beside the switch pair it drives, then MMC, MOUT and M6), the input pair with
       MT at the end of its top row, and fourteen DAC rows at the top

Metal1 runs from each device to horizontal Metal2 tracks in the channels between rows, and
Metal3 runs up and down between channels. Metal4 to TopMetal1 are used only at the
capacitors. NX and NY run on Metal3 from RZ and the load up to the pair, on MEQ's two
columns, where they pass no other vertical line.

Matching
~~~~~~~~

M1 and M2 are four 12/16 fingers each, in two rows, ABBA over BAAB (A is M1, B is M2), so
both devices have their centroid in the middle of the array. A dummy of the same size, with
gate, source and drain on VDD, closes each row end, and LVS drops it as shorted. Every finger
has its source on the left, so that both devices see the same orientation.

M3 and M4 are two 4/100 fingers each, placed M3 M4 over M4 M3, with the rows mirrored about
the substrate tie between them. Each M3 finger ties its drain to its own gate.

Each DAC bit is a stack of 1/200 devices, one row each (four for T0 and for the half step,
two for T1), joined end to end. T3, T4 and T5 are single rows of 100 and 50 um. The rows
share one VBT line with MT. RZ's segments are joined below and above in turn, as in
res_array. LVS merges them into the schematic's one 770 um resistor, while the simulations
keep the ten segments.

Ports
~~~~~

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Port
     - Layer
     - Where
   * - VDD
     - Metal1
     - top NWell tie, joined to every tie of the PMOS band
   * - VSS
     - Metal1
     - lowest substrate tie, joined to every tie of the NMOS band
   * - T0 to T5, SEARCH, CAL
     - Metal1
     - each inverter's input, in the gate channel
   * - EQ, VBL
     - Metal1
     - MEQ's and M6's gate, in the gate channel
   * - INB, INC
     - Metal1
     - MSB's and MSC's outer columns, below the small NMOS row
   * - VBT
     - Metal2
     - the VBT track above the pair
   * - INA, OUT, NX, NY
     - Metal3
     - the vertical lines beside the pair and above MOUTN

Changing a size
~~~~~~~~~~~~~~~

Every size is set at the top of ``layout/ota_trim.tcl``, and the floorplan follows from
them. ``sizes`` holds each device's W and L as in the schematic (M2 is drawn as M1 and M4 as
M3), ``pair_fingers`` and ``load_fingers`` split the pair and the load, ``dac`` holds each
bit's stack, and ``cho_side``, ``cc_side``, ``rz_width``, ``rz_length`` and ``rz_segments``
set the passives. For example, a Miller capacitor of 72 um is ``set cc_side 72`` in the
script and ``w=72u l=72u`` on CC in ``cells/ota_trim.sch``. Then ``make build layout`` and
``signoff run signoff/core.toml``. RZ needs an even number of segments, and CHO must stay
under the OUT line. The script stops without a GDS, so ``make layout`` fails, if either is
broken.

Results
~~~~~~~

``signoff run signoff/core.toml``, after ``make clean build layout`` on commit aec9580, ended in
``SIGNOFF PASS`` in 29 s.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC (the kit's deck, front and back end, and its maximal deck)
     - no violation
   * - LVS
     - 61 devices and 19 ports match, after fingers and RZ's segments are merged and the
       dummies dropped
   * - Wiring in the extraction
     - 1660 fF
   * - Bounding box
     - 212.1 by 197.4 um, from (-6.55, -79.72) to (205.56, 117.665), 41,867 um²
   * - ``make rules``
     - 17 N+ areas, the worst point 11.12 um from a substrate tie, no LU.b or wide-metal
       violation
   * - Row ota_offset (follower, code 0)
     - 0.281 mV at slow, -0.048 to 0.281 mV over the three corners, limit ±0.5 mV

The follower bench also prints the DAC's step, averaged over the 63 codes of the range. It
reads -0.96 mV per code at typical, -0.85 at slow and -1.05 at fast (the offset falls as the
code rises), against the 0.5 mV that the architecture plans for.

With ota_trim extracted and the other cells still on their schematics, the whole circuit at
typical gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extraction
     - Schematic
   * - PTAT loop phase margin, -40 and 85 C (deg)
     - 58.6 and 56.0
     - 58.9 and 56.4
   * - CTAT loop phase margin, -40 and 85 C (deg)
     - 70.5 and 71.3
     - 70.5 and 71.3
   * - T·lnT loop phase margin, 85 C (deg)
     - 82.8
     - 82.8
   * - powerup: VREF (V), ready_us, trim code
     - 1.0005, 145.5, -1
     - 1.0005, 143.4, -1

The figures are from ``signoff sim signoff/hanvex.toml loop --corner typical`` and
``signoff sim signoff/hanvex.toml powerup --corner typical``, with and without
``--schematic``. On the extraction CAL_DONE rose two clock cycles later (133.5 us against
131.5 us), which leaves 4.5 us of the 150 us row.
