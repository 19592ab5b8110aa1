Trim search stopped at slow after the early calibration switches
================================================================

In CI on commit 5457408, the first run with CAL and SEARCH four cycles ahead of the first
equalise, the tc, psrr and noise decks at slow all stopped at 95.9 us with a time step of
1.25e-20 s on QA1. That is the first time point after the transient resumed from the decision
of bit 3. The three decks share the search, so they failed alike, and tc, psrr_1k and noise_10k
have no figure at slow in that run. The powerup bench, whose logic runs in d_cosim and needs no
stop, calibrated at slow in the same run (code 0, VREF 1.0074 V, ready at 140.9 us).

At that resume the deck had just put two trim steps into the PWL sources, 0.1 us ahead: trim 2
back to zero after its trial and trim 1 up for the next one. Copies of CI's slow tc deck, each
with one change to ``benches/search.ng``, were run on 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change
     - Result
   * - none (CI)
     - stops at 95.9 us
   * - charge tolerance left at its default
     - stops at 95.9 us
   * - decisions read 7.5 us into each bit instead of 7.9 us
     - stops at 95.5 us, again at the resume after bit 3
   * - both of the above
     - stops at 95.5 us
   * - reltol 1e-3 for the search
     - stops at 95.9 us
   * - trim steps with 100 ns edges instead of 20 ns
     - runs through, code 0

Fix
---

``benches/search.ng`` now moves the trim inputs over 100 ns. The copies of CI's decks with that
change, run on 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Deck
     - Result
   * - tc, slow
     - runs through: code 0, VREF 1.0058 V at 139 us, box TC 2.57 ppm/C, T·lnT current from
       25.7 C (16.8 ppm/C at code -1 in CI on e4a4d92)
   * - tc, typical and fast
     - code -1 and 2.67 and 12.55 ppm/C, as in CI on 5457408
   * - spread, samples 7, 9 and 14
     - the codes and VREF of CI on 5457408 (3, 1 and 3; 1001.77, 1002.78 and 996.75 mV)
   * - ``make blocks``
     - 16 passed, 0 failed, 8 listed misses, every ota_trim case at CI's code
   * - psrr and noise, slow
     - code 0, 52.75 dB at 1 kHz, 19.7 dB at 100 kHz, 0.435 uV/rtHz at 10 kHz
   * - compliance, slow, and iq, typical
     - the codes and figures of CI on 5457408 (0.117% and 0.048%, 26.75 uA)

CI on commit 8a7a14a (2026-12-26) ran with the change. tc, psrr and noise then had figures at
slow (2.57 ppm/C, 52.75 dB and 0.435 uV/rtHz).

The fall of cal
---------------

In that run mismatch sample 15 of the spread stopped at 114.009 us, with a time step of
1.25e-20 s on QA1. That is inside the 20 ns fall of cal that ends the calibration, when the
output switch closes and QB's extra copies leave node C, and not at a resume. Copies of that
run's decks were run on 2026-12-26 with these changes:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - none, sample 15
     - stops at 114.009 us
   * - maxord=2, sample 15
     - stops at 114.009 us
   * - itl4=100, sample 15
     - stops at 114.009 us
   * - cal and search rise and fall in 100 ns, sample 15
     - runs through: code -1, 996.96 mV
   * - the same, tc, psrr and noise at slow
     - all three stop at 95.9 us, at the resume after bit 3, as before e66100f
   * - itl4=100 with those edges, psrr at slow
     - stops at 95.9 us
   * - only the fall of cal in 100 ns, sample 15
     - runs through: code -1, 996.96 mV
   * - the same, samples 3, 7 and 14
     - the codes of the CI run, VREF within 0.02 mV of it
   * - the same, tc, psrr and noise at slow
     - code 0 in all three, 2.57 ppm/C, 52.75 dB and 0.435 uV/rtHz, as in the CI run

Before the fall of cal the deck's sources are unchanged, so every run follows the CI run's path
up to 114 us. ``benches/search_drive.spice`` now lets cal fall over 100 ns. The stops depend on
small changes of the path, which is why a change that mends one run can stop another. A search
driven by the logic through d_cosim, as in the powerup bench, would have no resumes at all.
