Amplifier bias line too slow for a power-up at 85 C and 3.0 V
=============================================================

Symptom. With the two-device MSB and the fixed unit into NY in ota_trim's DAC, the powerup bench
at the slow corner's transistors and passives at 85 C, VDD 3.0 V and VDDD 1.08 V gave a ready
time of 155.02 us against the limit of 150 us (133.82 at fast and 143.27 at typical at the same
temperature and supply; the circuit before the DAC change gave 142.92 at slow). bg_ok rose at
40.6 us with VREF at 0.66 V, cal fell at 112.5 us, VREF swung 173 mV above its final value,
fell 7 mV below it at 136 us and was within 0.1% only at 155 us (instrumented copies of the
powerup run on 647022a, 2026-12-28; the row's run in the ``.ci/run`` on 4eea419 gave the same
155.02 us).

Cause. The amplifier bias line VBA carries about 3800 um2 of gate, 3250 of it in ota_trim's
DAC, and the fixed unit added 800 of it. It was pulled by one 2u/20u diode at two PTAT units,
0.5 uA, and at ss, 85 C and 3.0 V it was still falling at 60 us: 2.36 V at 20 us and 1.98 V at
40 us against 2.22 and 1.82 V before the DAC change. The amplifiers and the DAC were still
starved when bg_ok rose and when cal held the PTAT current, so the PTAT current was held above
its final value, and the loop's recovery after cal fell was longer. The kick's pull-down of VBA
(doc/notes/bias-line-at-start.rst) ends with the kick, so after it the line's own current sets
how fast it falls.

Not fixed. The row ready_time_hot_low_supply stands unmet in ``signoff/pending`` with the
circuit as it was, VBA at 0.5 uA. Every change that met the limit broke another row or a
promise, and the changes that kept both did not meet it (table below).

The change that met it was a VBA mirror of gain two with a second diode, so the line carried
1 uA at the same gate voltage and every amplifier and DAC current was unchanged. bg_ok then rose
at 36.2 us with VREF at 0.97 V and the ready time at ss, 85 C and 3.0 V was 139.9 us
(instrumented copies of the powerup run, 2026-12-28); signoff sim on 8c6657c gave 118.5 to
144.3 us at the three corners and both crossings, the longest at ss, -40 C and 3.6 V, where the kick fired
three times against twice. But it broke vref_spread. With MNBA2 and MBAD as m = 2 units, so that
every other device took the draws of a8374b7, the spread bench of the ``.ci/run`` on 551cea2
gave 3.578 mV sigma against 3.231 on a8374b7 (at most 3.333). The same six seeds rerun with the
line at 0.5 uA (copies of those spread runs with the mirror of 647022a, 2026-12-28) gave VREF 1 us before cal rose of 1012.9 to 1059.8 mV against 980.1 to 1019.2 mV
at 1 uA, and three of the six ended on other codes (-9 against -6, -1 against 1, 3 against 4).
At 0.5 uA the search meets a core that has not settled even at typical and 27 C, and the spread
row is met with those codes; on a settled core the codes and VREF after calibration spread
wider. Written first as two more devices (MNBA3, MBAD2), the same circuit also took new draws
for every device after them, gave 3.474 mV, and left the operating points of tc at fast, of tc
at typical calibrated at 85 C and of the loop deck at fast and 85 C without a solution in the
``.ci/run`` on 8c6657c. The tc run at 85 C then hung in its sweep until the 60 minute limit,
since hold.ng's test took an empty vector for a pass; the test now sees a failed operating
point and removes the circuit at once.

Tried and left out, each the same powerup run with one change:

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
   * - VBA mirror of gain two, a second diode (1 uA)
     - 139.9 us
     - vref_spread 3.578 mV sigma (at most 3.333), see above
   * - VBA mirror of gain three, three diodes (1.5 uA)
     - 135.91 us
     - settles the core before the search as the gain of two does; spread not run
