Amplifier bias line too slow for a power-up at 85 C and 3.0 V
=============================================================

Symptom. With the two-device MSB and the fixed unit into NY in ota_trim's DAC, the powerup bench
at the slow corner's transistors and passives at 85 C, VDD 3.0 V and VDDD 1.08 V gave a ready
time of 155.02 us against the limit of 150 us (133.82 at fast and 143.27 at typical at the same
temperature and supply; the circuit before the DAC change gave 142.92 at slow). bg_ok rose at
40.6 us with VREF at 0.66 V, cal fell at 112.5 us, VREF swung 173 mV above its final value,
fell 7 mV below it at 136 us and was within 0.1% only at 155 us.

Cause. The amplifier bias line VBA carries about 3800 um2 of gate, 3250 of it in ota_trim's
DAC, and the fixed unit added 800 of it. It was pulled by one 2u/20u diode at two PTAT units,
0.5 uA, and at ss, 85 C and 3.0 V it was still falling at 60 us: 2.36 V at 20 us and 1.98 V at
40 us against 2.22 and 1.82 V before the DAC change. The amplifiers and the DAC were still
starved when bg_ok rose and when cal held the PTAT current, so the PTAT current was held above
its final value, and the loop's recovery after cal fell was longer. The kick's pull-down of VBA
(doc/notes/bias-line-at-start.rst) ends with the kick, so after it the line's own current sets
how fast it falls.

Fix. The NMOS mirror that pulls VBA has a gain of two (MNBA2, two 1u/10u units) and VBA's diode
is two 2u/20u units (MBAD), so the line carries 1 uA at the same gate voltage and every amplifier
and DAC current is unchanged. In the
powerup bench at ss, 85 C and 3.0 V bg_ok rises at 36.2 us with VREF at 0.97 V and the ready
time is 139.9 us (instrumented copies of the powerup run on the same netlists, 2026-12-28). The
same signoff sim runs gave 122.5 and 130.5 us at fast and typical at 85 C and 3.0 V, 131.2 and
124.0 us at the slow and typical corners, and 118.5, 144.3 and 131.5 us at fast, slow and
typical at -40 C and 3.6 V, where bg_ok at slow is the slowest of all, 41.42 us after VDD
passed 2.5 V; the model's start-up delay is 42 us to stay above it.

Written first as two more devices (MNBA3 and MBAD2) beside MNBA2 and MBAD, the same circuit
failed three rows in the ``.ci/run`` on 8c6657c. The operating points of tc at fast, of tc at
typical calibrated at 85 C and of loop at fast and 85 C found no solution, and the tc run at
85 C hung in the solver's transient operating point until its 60 minute limit, since hold.ng's
test did not see the failed op (it now does, and removes the circuit at once). vref_spread gave
3.474 mV sigma against at most 3.333: each new device takes the next draws of every sample's
mismatch, so every device after them in the netlist drew new values, on a row that stays near
its limit on any draws (3.231 mV on a8374b7). The loop deck at fast and 85 C with the two
devices found no operating point even from a nodeset of 223 of its nodes taken from the solved
circuit, and found it from all 927; with the units as m = 2 it is found in 9 s. signoff sim on
the m = 2 form gave tc 10.026 ppm/C, psrr 53.48 dB and noise 0.4822 uV/rtHz at fast, tc 2.535
ppm/C at typical calibrated at 85 C, and phase margins of 57.5, 64.9 and 78.6 degrees at fast
and 85 C (2026-12-28).

Left open. At ss, -40 C and 3.6 V the faster line costs time: the kick fires three times before
the core holds, against twice before, so bg_ok rises at 48.4 us against 42.5 us and the ready
time is 144.3 us against 138.5 us (instrumented copies of both runs, with the kick and bg_ok
delay nodes plotted, 2026-12-28). It stays under the limit, with 5.7 us to spare, and stands in
``signoff/pending`` as kick_refire_cold.

Tried and left out, each the same run with one change:

.. list-table::
   :header-rows: 1

   * - Change
     - Ready time at ss, 85 C, 3.0 V
     - Why left out
   * - cal four cycles earlier after bg_ok (SETTLE count 7 and 15)
     - 150.76 us
     - still over the limit, and less settling before the held current is taken
   * - search and cal fall on the same edge (no RESTORE cycles)
     - 151.83 us
     - still over the limit; VREF's swing after release grew to 196 mV
   * - RESTORE of six cycles instead of two
     - 159.43 us
     - longer
   * - bg_ok delay capacitor CDLY 25u by 25u against 36u by 36u
     - 136.92 us
     - bg_ok rose at VREF 0.39 V, so it no longer says that the core is alive (design review R7)
   * - VBA mirror of gain three, three diodes
     - 135.91 us
     - met with gain two, for 0.5 uA less supply current
