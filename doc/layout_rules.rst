Layout rules LU.b and wide-metal spacing
========================================

Besides the kit's DRC, we measure two of the SG13G2 layout rules on our drawn cells with a
script of our own, ``tools/layout_rules.tcl``. It reads a GDS file in plain Tcl, flattens the
named top cell into rectangles, and measures the latch-up rule LU.b and the spacing beside
wide metal lines. Every finding is printed as a line, followed by a few figures. The numbers
come from the kit's ``sg13g2_tech_default.json``, and the layers from its ``sg13g2.lyp``.

Running it
----------

``make rules`` runs the script on ``build/layout/CELL.gds`` for npn_array, res_array and
ota_trim, with the top cell named after the cell. A missing GDS fails the target. By hand:

::

    tclsh tools/layout_rules.tcl -nplus build/layout/ota_trim.gds ota_trim

``-nplus`` makes a layout without N+ outside NWell an error. The target gives it to npn_array
(the npn13G2 collector contact is N+) and ota_trim (nMOS), so that a wrong layer map can't
pass as clean. ``-layers`` prints the layer table.

The kit's own npn13G2, read from ``sg13g2_pr.gds``, is clean and prints

::

    note: nSD.block has non-Manhattan edges, all clear of Activ
    lu_b_nplus_areas = 1
    lu_b_worst_um = 2.100
    lu_b_violations = 0
    wide_line_areas = 2
    wide_spacing_violations = 0

Its one N+ area is the collector contact, 0.3 um by 1.85 um, inside a ptap ring. The far
side of the contact is 2.1 um from the ring's inner edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - lu_b_nplus_areas
     - Connected N+ areas outside the wells
   * - lu_b_worst_um
     - Largest distance of any N+ point from its nearest substrate tie, to 0.5 nm. It reads
       ``inf`` when there is N+ but no tie, and it is left out when there is no N+.
   * - lu_b_violations
     - N+ areas with a point farther than 20 um from every tie
   * - wide_line_areas
     - Wide-line areas found, summed over the eleven spacing checks
   * - wide_spacing_violations
     - Spaces narrower than the limit beside a wide line, over a run longer than the limit

A violation prints a line such as

::

    LU.b: N+ area (21.000, 0.000)-(26.000, 10.000) reaches 25.000 um from the nearest substrate tie at (26.000, 0.000), limit 20 um
    M1.e: Metal1 space 0.200 um over 2.000 um beside a line wider than 0.3 um at (0.500, 1.000)-(0.700, 3.000), limit 0.22 um

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit
     - Meaning
   * - 0
     - Measured, no violation
   * - 2
     - Measured, at least one violation
   * - 1
     - Not measured. One line on stderr says why, and nothing is printed on stdout.

The script stops with exit 1 on a missing or unreadable file, a file that is not GDS or is
truncated, a missing top cell or child cell, a cell that contains itself, a layout with no
shape on the layers below or no metal at all, and any shape that it can't read as Manhattan
(see the limits).

Layers
------

Only datatype 0 of each metal is read, as in the kit's deck, so pins and fill don't count.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Layer
     - GDS
     - Use
   * - Activ
     - 1/0
     - N+ and ties
   * - nSD.block
     - 7/21
     - Activ under it is not N+
   * - pSD
     - 14/0
     - Activ under it is P+, a tie when outside the wells
   * - NWell
     - 31/0
     - Activ inside it counts for neither rule
   * - PWell.block
     - 46/21
     - Same as NWell
   * - IND
     - 27/0
     - TopMetal2 inside it is never a wide line
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - Wide-metal spacing
   * - TopMetal2
     - 134/0
     - Wide-metal spacing

ThickGateOx (44/0) and the Substrate marker (40/0) that Magic writes over ptaps are not read,
because the kit's deck uses neither for these rules.

LU.b
----

N+ is Activ outside pSD and nSD.block, and a substrate tie is Activ under pSD. Both must lie
outside NWell and PWell.block. This follows ``nactiv``, ``ptap`` and ``nact_fet`` in the
kit's ``ihp-sg13g2.drc``, so a tie is any P+ Activ in PWell, contacted or not, and the
channel of an nMOS counts as N+.

For every N+ area we find the point farthest from its nearest tie, in Euclidean distance, by
branch and bound. Each tie's distance is convex over a rectangle, so the smallest of the
ties' largest corner values bounds a piece of N+ from above. Pieces are halved until the bound
is within 0.5 nm of a point actually measured, or can no longer raise a result. An N+ strip
between two tie rows 30 um apart therefore reads 15 um, taken at its centre line.

The kit's deck flags an N+ shape only when no part of it lies within 20 um of a tie (it grows
the ties by 20 um in octagon steps and keeps N+ that does not touch them). The rule's text and
our specification ask it of every part of the N+, which is what we measure. A 5 um wide N+
strip whose near edge is 20 um from a tie and whose far edge is 25 um away passes the deck
and fails here.

Wide-metal spacing
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 20 20

   * - Rule
     - Layer
     - Space (um)
     - Line wider than (um)
     - Run above (um)
   * - M1.e
     - Metal1
     - 0.22
     - 0.3
     - 1
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 0.6
     - 10
     - 10
   * - TM2.bR
     - TopMetal2
     - 5
     - 5
     - 50

As in the deck, a wide line is the part of the metal that remains after shrinking and
growing it by half the width (``sized(-w/2).sized(w/2)``), so a line exactly 0.3 um wide is
not wider than 0.3 um. A space counts when it is empty, narrower than the limit, has a wide
line on at least one side, and runs along two straight facing edges for longer than the
limit. Spaces across x and across y are both checked, and a space with wide lines on both
sides is reported once.

Our reading differs from the deck's in one place. With KLayout's default shielding, the
deck's ``sep`` reports nothing between two lines that are both wide, because each line's own
metal edge shields the pair. The rule's text says "at least one line", so we count those
spaces. Two 0.5 um Metal1 lines 0.20 um apart pass the deck and fail here. A notch inside one
shape (a wide line and a narrow arm of the same polygon) is not counted, like in the deck,
because M1.b and Mn.b cover notches.

Limits
------

- Shapes must be Manhattan. A slanted edge is accepted only on pSD, nSD.block, NWell or
  PWell.block away from Activ, and on IND away from TopMetal2, where it can't change a result.
  The output then carries a ``note:`` line. The kit's npn13G2 needs this, because its
  nSD.block has chamfered corners. Any other slanted edge, a path with round ends, and a
  placement at an angle other than a multiple of 90 degrees stop the script.
- Absolute magnification, absolute angle and absolute path width are refused.
- DigiSub (60/0) is not read. The deck cuts a 1 nm gap into PWell along its edge, which moves
  no distance by more than 1 nm.
- A tie is not checked for a contact or a connection to the substrate net.
- The run time grows with the number of N+ areas that share the worst distance. The kit's
  npn13G2 takes 0.3 s on this machine, and a synthetic layout of 960 nMOS fingers between tie
  rows with 3,200 metal lines took 3.5 s.

Tests
-----

``tests/unit/test_layout_rules.tcl`` runs the script on small layouts described in text
under ``tests/cases/rules_*.layout``. ``tests/unit/gds_writer.tcl`` writes them as GDS into
``build/unit`` at run time, so no GDS is committed. The cases cover both rules on either
side of every limit, ties on either side and the nearest of two ties, a worst point inside
the area, a diagonal distance, N+ in NWell, under PWell.block and under nSD.block, placements
that are turned, mirrored and arrayed, a 0.5 nm database unit, and the inputs that must stop
the script.
