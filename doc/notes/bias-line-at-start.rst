Amplifier bias line too slow at start-up
========================================

The first start-up transient of the revised circuit, at typical with a 1 us ramp, settled with
VREF at 0.44 V. The kick raised the PTAT transconductor's gate (gp) to 1.3 V, but the amplifier
bias line VBA had moved only 30 mV from VDD after 8 us, because its two PTAT copies charge about
10 pF of tail, load and DAC gates. ota_trim was therefore unbiased, its first-stage output NX had
been lifted to 1 V through the Miller capacitor by the kick's edge, and its second stage pulled
gp back to 0.15 V once the kick released. The kick also released far too early: MS4 ran at
twenty times the sense current, so one PTAT unit at 4% of its 0.25 uA was enough.

Fix: while the kick is active, two 0.3u/50u NMOS in series (MK5, MK6) pull VBA down with about
1 uA, so every amplifier is biased before its own line has built up, and MS4 is 1u/5u, so the kick
releases once the sense unit carries about 40% of its current. The same transient then gives
VREF 0.9996 V at 59 us with a peak of 1.006 V, and bg_ok at 27 us.
