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

The -40 C values came from a DC sweep of the held circuit from 25 C, which converges. So the
solver can hold the point once it starts close to it everywhere outside res_array, ota_trim's
nodes among them, but a bench has no way to set several hundred nodesets from a run's own
results, and a fixed list would follow the extraction's net names. The cause of the difference
from the schematic has not been found. The DC topology of the two extractions is that of the
schematics (res_array's strings are connected end to end, and the only extra elements besides
capacitors are 1e15 ohm resistors on poly pieces that connect to nothing).

Not fixed. Both rows stay in ``signoff/pending`` with their figures at typical and fast.
