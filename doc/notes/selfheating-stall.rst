HBT self-heating stalled the operating point
============================================

The first DC operating point of the core stopped with "the temperature limiting function
received NaN". The kit's npn13G2 has self-heating on (selft=1), and its thermal node has no
defined state at zero current or at cold.

Fix: every npn13G2 instance has selft=0. At 0.4 uA per unit and 0.64 V the dissipation is about
0.24 uW, which the kit's thermal resistance for one unit (about 11 K/mW) turns into 3 mK.
