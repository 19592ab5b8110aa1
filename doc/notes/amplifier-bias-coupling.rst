Amplifier bias lines couple the PTAT and CTAT loops
===================================================

The loop bench in the signoff run on commit ce408b0 gives phase margins of 12 to 18 degrees for the PTAT loop and 6 to 32 degrees for
the CTAT loop at typical, and psrr shows a gain of 5 dB near 100 kHz. The single-break loop
gains look wrong at low frequency: the PTAT loop's gain rises at 20 dB per decade from 1 Hz,
and the CTAT loop's is 28 dB with 180 degrees of phase. Neither loop is on its own.

The cause is the bias of the amplifiers. ota_trim's tail and DAC come from its own output (the
PTAT line) and its second-stage load from the CTAT line. The CTAT and TlnT amplifiers take tail
and load from the PTAT line. A change of tail current moves the mirror's diode node, so out1
moves with it, and the second stage, whose load does not follow, turns that into a change at the
output with a gain of about five. Through ota_trim's own tail this is a positive local loop, and
through the other line it couples the two loops.

Runs on copies of the cell netlists, with one bias line replaced by a fixed source: with ota_trim's tail and DAC on a fixed bias, the PTAT loop gain is a
plain 62 dB at DC with zero phase. With its second-stage load on a fixed bias, the CTAT loop is
a plain 105 dB at DC. Moving ota_trim's tail, DAC and load together onto the CTAT line is not
enough on its own.

Fix, not made yet: give each amplifier a tail and a second-stage load that track each other and
no other loop's line, then compensate each loop again. The rows that depend on it stand in
signoff/pending with their measured figures.

Fixed in the revised circuit
----------------------------

Every amplifier now takes its tail, its second-stage load and ota_trim's DAC units from one bias
line, VBA, a PMOS diode fed by two PTAT copies through an NMOS mirror, and each amplifier drives
an NMOS transconductor into its own gate-line diode. No amplifier hangs on the CTAT or TlnT line.
The loop bench (benches/loop.tcl), run with `signoff sim signoff/hanvex.toml loop` at the three
corners, gives phase margins of 55 to 74 degrees for the PTAT loop, 65 to 76 for the CTAT loop
and 82 to 84 for the TlnT loop at -40 and 85 C. ota_trim's own bias still closes a local loop,
which ota-trim-bias-loop.rst describes.
