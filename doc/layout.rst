Layout of the drawn core
========================

npn_array and res_array are drawn by the Magic scripts ``layout/npn_array.tcl`` and
``layout/res_array.tcl``. Each reads the same table as its schematic generator
(``cells/npn_array_table.tcl`` and ``cells/res_array_table.tcl``), so the drawn devices and the
listed ones cannot drift apart. ``make layout`` writes ``build/layout/npn_array.gds`` and
``build/layout/res_array.gds``. ota_trim, the third cell of the drawn core, is drawn by
``layout/ota_trim.tcl`` (below).

To change a string length, edit its counts of long and short segments in
``cells/res_array_table.tcl``, run ``make schematics build layout`` and rerun the tc bench,
since the split between long and short segments moves VREF over temperature (res_array below).

npn_array
---------

.. image:: plots/npn_array.png
   :width: 600

The array is a grid of 14 columns and 8 rows of the kit's npn13G2 cell, read from
``sg13g2_pr.gds`` with ``gds readonly true`` so that its layers reach the GDS unchanged.
Neighbouring units share their substrate rings, at a pitch of 5.8 um by 6.21 um. Every unit
has its base and collector joined on Metal1 at its right side. The emitter goes up to a VSS
track on Metal3 that runs along the row over the emitters, and the base-collector node goes
through a Metal2 strip to its own Metal3 track (A and C above the row, P and K below). The
tracks end on four Metal2 trunks right of the array, which carry the port labels A, C, P and
K. Substrate contacts sit on the outer rings of the outermost units, and the VSS tracks
drop onto them at both ends of every row, where VSS is labelled on Metal1.

The plan below is mirrored about both axes, so every group has its centroid in the middle of
the array, and every row holds QB, QP and QK. QA is the 2 x 2 block at the centre. The outer
ring and the four corners of the core are dummies (D), 44 in all.

.. code-block:: text

   D D D D D D D D D D D D D D
   D D B P B K B B K B P B D D
   D P K B P B K K B P B K P D
   D B P B K B A A B K B P B D
   D B P B K B A A B K B P B D
   D P K B P B K K B P B K P D
   D D B P B K B B K B P B D D
   D D D D D D D D D D D D D D

A is QA (4 units, node A), B is QB (32, node C), P is QP (16) and K is QK (16). A dummy has
every terminal on VSS, in the layout (base and collector strapped to the emitter) and in the
schematic alike, so LVS drops the same shorted devices on both sides. The startup and powerup
benches ran at typical with all 44 dummies on the schematic, with no time-step failure.

res_array
---------

.. image:: plots/res_array.png
   :width: 600

Every resistor is a series string of rppd segments of two lengths, each 1 um wide. Most of a
string is long segments of 30.82 um, and R1, R2 and R4 have a few short ones of 7.5 um. A
long segment has the resistance of four short ones at typical and 27 C, so a string's length
is counted in short units, and the units keep the ratios of the earlier array, which had 538
short segments and 22 dummies. Each rppd is an r3_cmc device with two internal nodes, and with
some 5400 extracted capacitors that array made the matrix, and so the run time, of every
transient of the whole circuit. The array now has 139 segments and 8 dummies.

.. list-table:: Strings
   :header-rows: 1

   * - String
     - Ports
     - Long
     - Short
     - Units
     - Role
   * - R1
     - B, C
     - 4
     - 2
     - 18
     - carries VT ln8 / R1
   * - R2
     - D, VSS
     - 48
     - 1
     - 193
     - carries VBE / R2
   * - R3
     - E, K
     - 35
     - 0
     - 140
     - T lnT current
   * - R4
     - VREF, VSS
     - 46
     - 3
     - 187
     - VREF sum

Length of the long segment
~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd is rsh l / (w + 12 nm) plus an end resistance of 35 Ω at each end
(``resistors_mod.lib``, where the subcircuit and the r3_cmc model each add 6 nm to the
width). A short segment is 1996.9 Ω at typical and 27 C, of which 70 Ω are its ends. Four
short segments have six ends more than one long one, so the long one needs 0.82 um more than
30 um. We found the length by simulation on the 5 nm grid: at typical and 27 C, 30.815 um is
0.008 % below four short segments and 30.82 um 0.008 % above. Magic draws the segment at
30.82 um, so the table says so too.

The end resistance has its own temperature coefficient (tc1rc = -950 ppm/K, against tc1 =
170 ppm/K for the sheet), and it does not move with the resistor corner, where rsh goes from
234 to 286 Ω/sq. So a long segment equals four short ones only at typical and 27 C, and off
that point the split of each string into long and short segments matters in two ways.

- Ratios. A string's ratio to R1 drifts in proportion to the difference between the two
  strings' shares of units in long segments. R1 has 16 of its 18 units in long segments
  (0.89), the others 0.98 to 1. In a scratch deck of the four strings on the kit's models (each
  on 1 uA, -40 to 85 C in 5 C steps, rppd at typical, wcs and bcs), R2/R1, R3/R1
  and R4/R1 stay within 0.057 % of the unit ratios (R3/R1 at bcs and -40 C), and each moves by
  up to 0.045 % across the temperature range.
- R1's own temperature coefficient. The PTAT current is ΔVBE / R1, and QA's VBE follows the
  logarithm of that current. A short segment has 131 ppm/K and a long one 160 ppm/K, because
  a long segment has less of its resistance in its ends, so R1 went from 131 to 157 ppm/K.
  QA's VBE then changes by VT times 26 ppm for each kelvin, which tilts VREF by some 85 uV
  from -40 to 85 C.

The two effects have opposite signs. With R1 at 0.89, its slightly rising R4/R1 cancels most of
the tilt from its own temperature coefficient, at every corner, since both scale with the same
end resistance. We also tried a long unit of six short ones (46.36 um, R1 = 3 long, R2 = 32 + 1,
R3 = 23 + 2, R4 = 31 + 1, 99 segments with dummies), where every string is 0.986 to 1 long.
It holds the ratios within 0.0082 % over the same sweep, but its R1 has 164 ppm/K and nothing
cancels that, so it shifted VREF's curve by up to 0.13 mV, as the table shows.

.. list-table:: tc bench, box temperature coefficient in ppm/C, and largest VREF change from the short segments over -40 to 85 C
   :header-rows: 1

   * - Corner
     - Short segments
     - Unit of four
     - Unit of six
   * - typical
     - 2.6786
     - 2.6182, 29 uV
     - 2.8791, 53 uV
   * - slow
     - 2.5755
     - 2.53, 53 uV
     - not run
   * - fast
     - 12.541
     - 12.504, 20 uV
     - 13.171, 127 uV

Runs of ``signoff sim signoff/hanvex.toml tc --corner CORNER``, 2026-12-26 and 27: short
segments on commit aa9de4c, the unit of six on 6891da5, the unit of four at typical on
d810bfa, all extracted. The unit of four at slow and fast ran on a scratch copy of 6891da5
whose res_array netlist was written for the unit of four (30.815 um) and simulated as a
schematic, with reltol 1e-6 for the DC sweeps. The DC sweeps gave the same figures with 1e-6 as
with 1e-4 for the short segments and the unit of six, and a schematic gave the same curve as
its extraction to 0.1 uV. Two runs with mixed strings showed that the effects add. R1 alone in
long segments of the unit of six moved VREF by +0.68 mV at -40 C and -0.93 mV at 85 C, R2 to R4
alone by -0.63 and +0.88 mV, and the two sum to the change of the unit of six within 2 uV.

The T lnT crossover at typical moved from 24.13 C to 24.08 C with the unit of four, and to
24.07 C with the unit of six. This comes from the simulator's rshunt (1 TΩ from every node to
ground, in the [spice] options), which draws about 1 pA per volt from each of the three nodes
of every segment, so fewer segments leak less. With the earlier array's extra nodes added back
as resistors to VSS, the unit of six gave 24.131 C, as the short segments did. The same shunts
gave the earlier array's res_ratio figures of about -0.007 %.

Drawing
~~~~~~~

The segments are drawn by Magic's own rppd generator with ``bar 0``, no guard ring and no
vias. Magic leaves EXTBlock (111/0) out of rppd, so ``layout/extblock.py`` adds it over each
segment's pSD and SalBlock after the GDS is written. The segments stand upright in 3 rows of
47, at a pitch of 2 um, and each row has a long dummy at either end. The short segments sit in
the middle of the middle row, between long ones. Above and below every row a channel of Metal2
tracks runs from the segments outwards as VSS, R1, VSS, R2, VSS, R3, VSS, R4, so that a VSS
track lies between any two strings. The channels clear the long segments, and a short
segment's Metal1 strap runs 13 to 17 um up or down to its track. In a row, the segments of one
string are joined in turn below and above, so each string runs through the row as a meander.
The rows run left to right and back, and Metal3 columns at the array's sides join a string's
last segment in one row to its first in the next. A string with no segment in a row crosses it
on its top track (only the planted fault below does this). The string ends become the ports on
Metal3 (B, D, E and VREF at the top, C and K at the bottom), and the ends of R2 and R4 drop
onto the substrate tie that surrounds the array, which carries the VSS label and the VSS
tracks of every channel.

The VSS tracks between the strings came from the startup bench at the slow corner, which
stopped at about 0.96 ms of its 1 ms supply ramp with a time step too small in an npn13G2 unit.
With the strings' tracks side by side, the extraction of the array of short segments coupled
neighbouring strings by 0.10 to 0.12 pF (R1 to R2, R2 to R3, R3 to R4), and the run stopped
with res_array extracted and npn_array on its schematic. With the VSS tracks the coupling was
15 to 36 fF and that run reached its end, but with both arrays extracted it still stops (see
below). The array of long segments has shorter channels, and its strings couple by 1 to 11 fF.

The plan is point symmetric about the array's centre. A place and its mirror image hold the
same string and the same kind of segment, so every string with even counts has its centroid
exactly in the middle. R3 has an odd count of long segments and takes the centre. The short
segments take the places next to it: R1's pair on either side of R3, then R4's pair, then R2's
and R4's odd ones. This leaves R2's centroid 0.03 um left of the middle and R4's 0.03 um right
of it (weighted by units). The long pairs are spread evenly along the first half in reading
order, and the 2 places that they leave free are dummies at the ends of the outer rows.

.. code-block:: text

   D D 2 4 3 2 4 3 2 4 3 2 4 1 2 4 3 2 4 3 2 4 2 3 4 2 4 3 2 4 2 3 4 2 3 4 2 4 3 2 4 2 3 4 2 3 4 2 D
   D 1 4 2 3 4 2 3 4 2 4 2 3 4 2 3 4 2 3 4 2 b d a 3 a d d 2 4 3 2 4 3 2 4 3 2 4 2 4 3 2 4 3 2 4 1 D
   D 2 4 3 2 4 3 2 4 2 3 4 2 4 3 2 4 3 2 4 2 3 4 2 4 3 2 4 2 3 4 2 3 4 2 1 4 2 3 4 2 3 4 2 3 4 2 D D

A digit is a long segment of that string, a, b and d are the short segments of R1, R2 and R4,
and D is a long dummy, tied to VSS at both ends.

.. list-table:: Segments a row (long, and short in brackets)
   :header-rows: 1

   * - Row
     - R1
     - R2
     - R3
     - R4
     - Dummies
   * - 1, 3
     - 1
     - 17
     - 12
     - 16
     - 3
   * - 2
     - 2 (2)
     - 14 (1)
     - 11
     - 14 (3)
     - 2

Results
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Bounding box
     - Area
     - DRC
     - LVS
     - Wiring capacitance
   * - npn_array
     - 89.3 x 50.58 um
     - 4517 um²
     - no violation
     - 112 devices and 5 ports match
     - 218 fF
   * - res_array
     - 106.7 x 130.35 um
     - 13924 um²
     - no violation
     - 147 devices and 7 ports match
     - 1262 fF

DRC is the kit's KLayout deck as signoff runs it, which includes the latch-up rule LU.b and
the wide-metal spacing rules (M1.e, M1.f, M2.e, M2.f and up). The rows of
``signoff/core.toml`` simulate each array alone from its extraction (capacitance only) at the
three locked corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - npn_dvbe (VBE of QA less VBE of QB at 1.5 uA each, error against VT ln8)
     - -5 to 5 %
     - 2.35 %
     - 1.22 %
     - 3.34 %
   * - res_ratio (R4 / R1 against 187 / 18)
     - -0.1 to 0.1 %
     - -0.0011 %
     - 0.0048 %
     - -0.0106 %

The array of short segments read -0.0070, -0.0076 and -0.0063 % at the same corners, nearly
all of it from the simulator's rshunt (see above). The planted fault
``tests/faults/res_array_r1_segment_in_r4.patch`` draws R1's long segment in the top row into
R4, so R1 is 14 units and R4 191, and res_ratio catches it at 31.33 %.

The figures are from ``signoff run signoff/core.toml`` on commit d810bfa (2026-12-27), after
``make schematics build layout``, which ended in ``SIGNOFF PASS`` after 30 s. ``make rules``
passed on the same GDS.

``signoff extract signoff/core.toml res_array`` writes 147 rppd devices and 1250 capacitors
(1262 fF) into ``build/extracted/res_array.spice``, against 560 devices and 5401 capacitors
(2739 fF) for the array of short segments. Between two different strings the largest single
capacitor is 3.6 fF, where R3 and R4 go from row 1 to row 2 on Metal3 columns side by side at
the array's right side, and the
largest sum over a pair of strings is 11.2 fF (R3 to R4), against 1.6 fF and 32 fF (R2 to R4)
before. As before, each segment also has a floating node of its own in the extraction
(``Rfloat`` to ground), with up to 5.1 fF to VSS and at most 0.18 fF to any string.

Simulation in the whole circuit
-------------------------------

``signoff/hanvex.toml`` gives res_array and ota_trim their layout, so every bench of the whole
circuit simulates their extraction with capacitance only. npn_array is still simulated from its
schematic there, although it has an extraction of our own, ``build/layout/npn_array.spice``,
which ``make layout`` writes after the GDS and which an ``extracted`` key would point signoff
to. With it, tc's temperature sweeps found no first point at fast on KLU and stalled at slow
on the sparse solver (runs of 2026-12-27, ``doc/notes/tc-sweep-klu-fast.rst``), so it waits
for a sweep that holds at every corner (``signoff/pending``).

We need our own because Magic's extraction of the kit's npn13G2 cell cannot be simulated as it
stands. Magic finds the emitter as an inner node with no wire, writes le and we exchanged
(``le=70n we=0.9u``), and knows nothing of the schematic's ``selft=0``, so every unit would run
with the kit's self-heating on. signoff mends the first two in its own extraction, but not the
third. Ours is made in two steps:

1. ``layout/npn_array_extract.tcl`` reads the GDS into Magic after ``gds readonly true`` and
   extracts it with every capacitor (``ext2spice lvs``, ``cthresh 0``). The kit's cell stays a
   subcircuit in that netlist.
2. ``layout/npn_array_netlist.tcl`` flattens it. Each unit's emitter is put on the cell's
   emitter metal, Nx is taken from the emitter length (0.9 um for one unit), and every unit
   gets ``selft=0`` as in the schematic. Capacitors between shorted terminals are dropped and
   parallel ones merged. The ports follow the schematic's subckt line.

The result holds the 112 units and 206 fF in ten capacitors, against 218 fF in signoff's own
extraction. ``make layout`` stops if Magic writes no netlist or the script finds no unit or no
capacitor in it. Before a bench, signoff matches the netlist against the schematic ("Circuits
match uniquely" in ``cells/npn_array/given/netgen.out`` of the run folder) and compares its
capacitance with its own extraction. It printed no complaint about it in any of the runs below.

With npn_array extracted, the slow corner gave these figures, beside the same benches with
npn_array on its schematic.

.. list-table::
   :header-rows: 1

   * - Figure (slow corner)
     - npn_array extracted
     - npn_array on its schematic
   * - startup, 1 us ramp (fast_us)
     - 33.70 us
     - 33.7 us
   * - startup, 1 ms ramp (slow_us)
     - 0 us
     - 0 us
   * - powerup, VREF (vref_v)
     - 1.0074 V
     - 1.0074 V
   * - powerup, trim code
     - 0
     - 0
   * - powerup, ready_us
     - 140.87 us
     - 140.88 us
   * - wall time, startup and powerup
     - 18.7 and 13.2 minutes
     - not timed and 12.0 minutes

The extracted figures are from ``signoff sim signoff/hanvex.toml startup --corner slow`` and
``signoff sim signoff/hanvex.toml powerup --corner slow`` on commit 45e2003 (2026-12-26), run
two at a time on a machine shared with other runs. The schematic powerup is the same command on
commit aa9de4c, the commit before, and the schematic startup is the run of 2026-12-25 on commit
08fac73. The startup run reached the end of both ramps, so the stop near 0.95 ms described below
did not come back.

In the extracted powerup, bg_ok rises once, at 43.4 us, and stays high. While the core starts,
VREF swings from 0.48 V (19.8 us) to 1.044 V (28.5 us) and is at 1.009 V by 50 us. The
calibration kicks it twice: to 0.892 and 1.043 V when CAL rises at 56.5 us, and to 0.981 and
1.068 V when it falls at 110.5 us. CAL_DONE rises at 134.5 us, and VREF then climbs from
1.0058 V into 0.1% of its final value at 140.8 us without ringing. The waveform lies within
0.38 mV of the schematic run's everywhere (the largest gap at 29 us, during start-up) and within
0.09 mV of it after 110 us. The smallest time step was 4.7 ps, and nothing stalled.

Earlier, at commit 5b55d6f and before ota_trim was drawn, the startup bench gave the figures
below. With both arrays extracted from Magic's netlists, the 1 ms ramp at the slow corner
stopped near 0.95 ms with a time step too small in an npn13G2 unit of npn_array, and the run
gave no figure. Copies of that netlist with ``selft=0`` written on every npn13G2 stopped at the
same point. Either array extracted alone reached the end. The circuit, res_array's tracks and
the benches have changed since, and which change cleared the stop was not singled out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arrays
     - 1 us ramp (fast_us)
     - 1 ms ramp (slow_us)
   * - typical
     - schematics
     - 41.0 us
     - 0 us
   * - typical
     - extracted
     - 53.6 us
     - 0 us
   * - slow
     - schematics
     - 88.1 us
     - 0.008 us
   * - slow
     - extracted
     - no value
     - no value

With ota_trim and res_array extracted, the slow powerup ran 27 minutes on a loaded machine
against 18 minutes with every cell on its schematic (runs of 2026-12-25 on commit 8417c20), and
34 minutes beside seven other runs in CI on commit e4a4d92, which is why ``signoff/hanvex.toml``
sets ``patience = 3``.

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
       inverters' NMOS, MSB and MSC as one two-finger device, MSN and MSS (the test select)
       as another, MEQ, M5S, M5 and MOUTN
   * - Gate channel
     - The control tracks (each bit's input and its inverse, SEARCH, searchb, CAL, calb) and
       M5's gate on NX. SHORT and shortb take two short tracks below them, where only M5S, M5
       and MOUTN reach higher
   * - PMOS
     - One NWell, tied along four strips and both sides. The small PMOS row (each bit's
       inverter beside the switch pair it drives, then MMC, MOUT and M6), the input pair with
       MT at the end of its top row, and nineteen DAC rows at the top with a tie across
       their middle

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

Each DAC bit is a stack of 1/200 devices, one row each (four for T0, the half step and the
fixed unit F, two for T1), joined end to end. T3 and T4 are single rows of 100 and 50 um. T5
is two 1/50 rows in parallel, each a copy of T4, one below and one above T4's row. From the
bottom up the rows hold the half step, F, T0, T1, T2, T3, T5, T4 and T5 again. F has no
switch, and its last drain is on the NY track of the switches. An NWell tie crosses the rows
above T0, since the middle of the 200 um rows would otherwise be more than the 20 um of LU.a
from a tie. The rows share one VBT line with MT.

RZ's segments are joined below and above in turn, as in res_array. LVS merges them into the
schematic's one 1540 um resistor, while the simulations keep the ten segments.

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
   * - T0 to T5, SEARCH, CAL, SHORT
     - Metal1
     - each inverter's input, in the gate channel
   * - EQ, VBL
     - Metal1
     - MEQ's and M6's gate, in the gate channel
   * - INB, INC
     - Metal1
     - the left columns of MSB and MSN, below the small NMOS row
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

``signoff run signoff/core.toml`` inside ``.ci/run`` on a clean clone of commit 46065c7 ended in
``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC (the kit's deck, front and back end, and its maximal deck)
     - no violation
   * - LVS
     - 70 devices and 20 ports match, after fingers and RZ's segments are merged and the
       dummies dropped
   * - Wiring in the extraction
     - 2048 fF
   * - Bounding box
     - 218.0 by 295.0 um, 64,327 um²
   * - ``make rules``
     - 19 N+ areas, the worst point 11.12 um from a substrate tie, no LU.b or wide-metal
       violation
   * - Row ota_offset (follower, code 0)
     - -0.0042 mV at slow, -0.0042 to -0.0040 mV over the three corners, limit ±0.5 mV

The follower bench also prints the DAC's step, averaged over the 63 codes of the range. It
reads -0.490 mV per code at typical, -0.426 at slow (-40 C) and -0.544 at fast (85 C), against
the 0.5 mV at 27 C that the architecture plans for (the offset falls as the code rises). The
step grows with temperature, though more slowly than absolute temperature between -40 and 85 C.

The whole circuit's rows with ota_trim and res_array extracted are in the README's results,
from the same run. The comparison of the extraction with the schematic in the whole circuit
was made on an earlier ota_trim and has not been repeated.
