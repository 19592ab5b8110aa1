No start-up at typical process and -40 C
========================================

``make typ TEMP=-40`` runs the powerup bench at the typical corner moved to -40 C. The core had
not started 260 us after the supply ramp: VREF sat at 0.27 V, the sinks gave 1.09 uA and CAL_DONE
never rose. The slow corner, also at -40 C but with ss MOS and wcs passives, starts and
calibrates (VREF 1.012 V).

A 60 us run with the gate lines saved shows a relaxation oscillation. The PTAT line settles near
VDD - 0.9 V, where one PTAT unit carries far less than its 0.25 uA, and node B stays below node
A, so the PTAT loop asks for more current, but ota_trim cannot pull its line down. Its tail comes
from that same starved line, and its load from the CTAT line, which the kick presets to VDD
every time the sense current drops. The kick then fires again, about every 3 us.

Not fixed yet. It is the same bias coupling as in amplifier-bias-coupling.rst, and the fix there
(a tail and load for each amplifier that track each other and no other loop's line) is the one
to try first. The case stays open in signoff/pending (startup_cold_typical).

Fixed in the revised circuit
----------------------------

With one-way amplifier bias and the start-up presetting the transconductor gates and the bias
line, ``make typ TEMP=-40`` starts, calibrates and prints VREF 1.0013 V with trim code -1,
CAL_DONE after 138.7 us and 5.017 uA in each bias output (run of 2026-12-25 on commit 08fac73,
with ota_trim and res_array simulated from their extraction).
