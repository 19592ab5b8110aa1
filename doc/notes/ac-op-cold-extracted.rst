AC operating point at -40 C on the extracted core
=================================================

The psrr and noise benches run the trim search as a transient and then an ac or noise analysis
with the code held (``benches/hold.ng``). Each of those analyses starts with its own DC operating
point. At the slow corner (-40 C, 3.0 V) with ota_trim and res_array simulated from their
extraction, that operating point does not converge: gmin stepping, source stepping and the
transient operating point all stop, the last with a time step too small on QA1. On the
schematics it converged (53.3 dB and 0.44 uV/rtHz at slow in an earlier run), and with the
extraction it still converges at typical and fast. So psrr_1k and noise_10k have no figure at
slow in CI on commit e4a4d92.

What was tried, on copies of the slow psrr deck that signoff sim wrote at commit 1779cd7 (2026-12-25,
code -1):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Trial
     - Result
   * - DC sweep of temperature from 25 to -40 C in 13 C steps, then ac
     - the sweep stops at -1 C
   * - the same in 5 C steps, as the tc bench sweeps
     - the sweep reaches -40 C, but the ac analysis starts its operating point afresh and fails
   * - transient operating point only, 10 ns steps for 100 us, charge tolerance 1e-16
     - time step too small on QA1
   * - nodesets at the -40 C values on the core's 16 nodes of ``benches/nodeset.spice``, with
       reltol 1e-3 or gmin 1e-10 as well
     - no convergence
   * - nodesets on ota_trim's named nodes as well, or on every node outside the core
     - no convergence
   * - nodesets on every named node of the circuit, or on every one outside res_array
     - converges at once: 52.7 dB at 1 kHz and 19.8 dB at 100 kHz
   * - nodesets on the core's 16 nodes at -40 C and on every level shifter's nodes
     - converges: 52.7 dB at 1 kHz
   * - the same with the core's 16 nodes at 25 C
     - no convergence
   * - the same nodesets as parameters in ``benches/nodeset.spice``, set after the search by
       ``alterparam`` and reloaded by ``reset``, at code -1
     - no convergence, with or without the level-down nodes or the exact core values; at code
       31 it converged (54.0 dB)

The -40 C values came from a DC sweep of the held circuit from 25 C, which converges. The level
shifters are latches, and whether the solver finds the point depends on their states and so on
the code: at code -1 all six trim inputs are high. In CI on commit 5457408 the slow search
stopped early and left code 0, all trim inputs low, and there the ac analysis at slow did find
its operating point (52.75 dB), though from a search that had not finished. So the point can be
held once the solver starts close to it, but no nodeset list that a bench can write ahead of the
run has done it at code -1. The cause of the difference from the schematic has not been found. The DC topology of the two extractions is that of the
schematics (res_array's strings are connected end to end, and the only extra elements besides
capacitors are 1e15 ohm resistors on poly pieces that connect to nothing).

Not fixed. Since the early calibration switches (commit 570bb14) and the slower trim edges (e66100f) the
slow search finds code 0, and copies of CI's slow psrr and noise decks then find their operating
point and give 52.75 dB and 0.435 uV/rtHz (``doc/notes/search-stop-slow.rst``). A sample or a
change that brings the slow code back to -1 would meet the same failure, so the bench is still
fragile there. Both rows stay in ``signoff/pending`` until a CI run gives them a figure.
