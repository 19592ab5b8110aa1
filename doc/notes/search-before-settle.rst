Search started before the core had settled
==========================================

With bg_ok taken straight from the kick node, bg_ok rose about 7 us after the supply ramp while
the loops were still ringing, and the core took about 45 us to settle at typical. A search that
starts 18 us after bg_ok then held the PTAT line about 25% low, and planted offsets of -3 and
+12 mV gave codes of -17 and +31 instead of about -6 and +24.

Fix: bg_ok now rises only after one PTAT unit has charged 1.9 pF (CDLY in startup), about 13 us
after the kick releases, and a second kick discharges it again. In the powerup run of the
signoff run on commit ce408b0, at typical, CAL_DONE rises at 134.5 us, the search finds trim -1
and VREF settles at 1.0020 V.
