ota_trim and its own bias line form a positive loop
===================================================

ota_trim's tail, load and DAC sit on the amplifier bias line, which a copy of the PTAT current
feeds, so the amplifier and its bias close a local loop through the PTAT transconductor. A
larger bias current raises the second-stage load's current (pushing gp up, more PTAT current)
and the tail's (through the mirror and M5, pulling gp down). Each of the two paths has a loop
gain of several hundred, because the second stage's output resistance is large, and only the
ratio of tail to load balances them.

Seen in the loop bench at typical and -40 C, with the PTAT loop broken at ota_trim's input: the
gain at 10 mHz was 64 dB at -180 degrees. Runs on copies of the netlist at the same point showed
where it came from:

=============================================  ===================
ota_trim's bias                                gain at 10 mHz
=============================================  ===================
tail and load on a fixed bias                  115 dB at 0 deg
load on VBA, tail fixed                        53 dB at -180 deg
tail on VBA, load fixed                        58 dB at 0 deg
both on VBA                                    62 dB at -180 deg
=============================================  ===================

So the load's path wins by a factor of about two. A source resistor of 150 kohm on the load
(M6) turned the balance at -40 C, but at 85 C the local loop then cut the PTAT loop's DC gain to
21 dB, which leaves millivolts of input error over temperature, so it was taken out again. M5
was resized for the DAC's share of current in M3 at code 0 (9.44u against 8u), which balances
the second stage at zero input.

The amplifier and its bias line on their own are therefore an unstable subcircuit, which the PTAT
loop holds: at DC the main loop's gain is some 40 dB above the local one. Broken at the
amplifier's input the measured return ratio has a right-half-plane pole and its phase margin
means nothing. The loop bench now breaks each loop at its transconductor's gate, the node that
every path of the loop passes through, the local one included. There the PTAT loop's gain at
10 mHz is 93 to 100 dB at normal phase, and the margin is 71 to 74 degrees at typical (loop bench,
-40 and 85 C). The powerup runs at the three corners settle without a false state.
