CI time: the trtol of XSPICE circuits, the start-up steps, and a sine clock tried
=================================================================================

CI on commit 55707ec ran out of its 7200 s: the spec group of ``signoff/hanvex.toml`` alone took
6103 s, and the planted faults did not finish. Besides the res_array of long segments
(``res-array-long-unit.rst``), the start-up steps and the block benches' parallel runs cut the
time of the benches, and three more changes were tried and left out.

xtrtol: tried, not adopted
--------------------------

ngspice holds trtol at 1, against its default of 7, in any circuit with XSPICE devices, unless
the variable xtrtol says otherwise. Every calibration transient (powerup, and spread, tc, psrr,
noise, iq and compliance through ``benches/calibrate.ng``) has the logic in d_cosim and its
bridges, so its truncation error is held seven times tighter than in the other benches. Setting
``xtrtol`` to 7 in the lines that ``signoff/hanvex.toml`` adds to ngspice's start-up file was
tried.

.. list-table:: ``signoff sim signoff/hanvex.toml BENCH --corner typical`` on the unit-of-four res_array, 2026-12-27
   :header-rows: 1

   * - Bench
     - trtol 1
     - xtrtol 7
   * - powerup
     - 12962 time points, 590 s
     - 9916 time points, 441 s
   * - spread, nominal models
     - 12242 time points, 571 s
     - 9199 time points, 423 s

Both pairs ran side by side, so their wall times compare. The figures agreed to every digit
printed: powerup gave CAL_DONE at 129.521 us, VREF 1.001170 V, ready at 133.7956 us, code -1 and
4.96746 uA on every sink, spread code -1, 1.010375 V before and 1.001204 V after calibration. Two
mismatch samples (``--samples 2 --seed 3``) gave codes -3 and -9 and VREF 1010.009 and
999.9406 mV with 9274 and 9270 time points. But in ``.ci/run`` on commit cf4f270, spread sample
2 stopped at 103.559 us, in the last steps of the search, with a time step too small in QA1
(6.25e-20 s), and vref_spread would have had 29 figures of 30. The stops of the stepped search
(``search-stop-strobe.rst``) had the same form and went away with trtol 1, and in the CI runs on
aa9de4c and 35843d2, with trtol held at 1, no calibration transient stopped. So trtol stays at
1, and that CI run was stopped during the spread samples.

Start-up steps
--------------

The startup bench held its 1 us ramp to steps of 10 ns and its 1 ms ramp to 100 ns, so both
ramps cost about 9000 and 11000 time points whatever the circuit did. The 1 us ramp now takes
steps of up to 50 ns, and its settling time is read to that step, a thousandth of the row's
50 us. The 1 ms ramp takes steps of up to 1 us, where VDD rises 3.3 mV a step.

.. list-table:: startup on the unit-of-four res_array, 2026-12-27
   :header-rows: 1

   * - Corner
     - fast_us, 10 ns / 50 ns
     - Time points of the 1 us ramp
     - slow_us, 100 ns / 1 us
     - Time points of the 1 ms ramp
   * - typical
     - 40.892 (aa9de4c) / 40.956 us
     - 9135 / 2096
     - 0 / 0 us, peak 1.1419 / 1.1418 V
     - 10952 / 1261
   * - slow
     - 33.689 / 33.711 us
     - 9157 / 2136
     - 0 / 0 us, peak 1.1016 / 1.1016 V
     - 11085 / 1553
   * - fast
     - not run / 39.327 us
     - 2065
     - not run / 0 us
     - 1211

Steps of up to 1 us on the 1 ms ramp had stopped the slow corner at 0.499 ms, with a time step
too small in an npn13G2 unit, on a tree with npn_array's own extraction and the res_array of a
unit of six (CI on 5b4e064). On the unit of four with npn_array on its schematic the three
corners ran to the end.

The 1 ms ramp now runs only for a core that came up on the 1 us ramp: when VREF ends outside
the vref row's band after the 1 us ramp, the deck prints why and no slow_us, and
startup_slow_ramp fails with no figure, as startup_fast_ramp fails with its own. The CTAT fault
(``tests/faults/circuit_ctat_inputs_swapped.patch``), which this bench catches, then costs the
1 us ramp alone: 2095 time points in 82 s at typical (fast_us 88, VREF 0.389 V), where the
whole bench took 9130 points of the 1 us ramp at 10 ns and the 1 ms ramp after it.

Block benches
-------------

``tests/blocks/run.tcl`` runs one case a processor unless JOBS says otherwise, where it ran
four at once.

A sine clock: tried, not adopted
--------------------------------

The clock of the calibration logic is a pulse source with 20 ns edges. Each edge holds two
breakpoints, at each of which ngspice cuts the step tenfold and lowers the integration order,
so even a quiet microsecond costs some 35 time points against the 20 that the 50 ns step limit
sets. A sine about half of VDDD puts no breakpoint into the transient, and the logic's input
bridge reads it as an edge at the first time point past each crossing, 30 to 50 ns late.

On the nominal models at typical, with xtrtol 7 (above), spread took 6600 time points with the sine
against 9199 with the pulse (4978 with a step limit of 100 ns), with the same code and VREF to
1 uV. But mismatch sample 30001 (``--samples 2 --seed 3``) stopped at 102.584 us with a time
step too small in QA1, 40 ns after a strobe, while the latch's decision had already settled and
VDD was moving by 1 mV; the same sample went through with the sine and trtol 1 (9849 points),
with the pulse and xtrtol 7, and with the sine and a 100 ns step limit, each with code -3 and
VREF 1010.009 mV. A bench whose success depends on where its time points fall is not kept, so
the clock stays a pulse source.

Fewer devices in mirror and bias: tried, not adopted
----------------------------------------------------

Each PMOS copy in the mirror is a 1u/20u unit under its own 1u/2u cascode, with a node of its
own between them, and each bias output four mirror units under four cascode units. Keeping the
units separate, so that each draws its own mismatch, but making the cascodes of one copy one
instance of as many devices (m) on a joined node, and each gate-line diode one instance, took
the mirror from 215 devices to 125 and the bias from 60 to 42, of some 650 transistors in the
IP. powerup and startup at typical gave the same figures (VREF 1.001169 V, ready at 133.795 us,
code -1; fast_us 41.003 us). But the loop bench at typical and 85 C lost its operating point:
gmin stepping, true gmin stepping and source stepping failed, and ngspice's transient operating
point settled at VREF 0.772 V with the CTAT and TlnT loops dead, where the same bench on the
separate cascodes had converged in gmin stepping. The generators keep a cascode for each unit,
until the loop bench finds its operating point by a surer path than a nodeset of a dozen nodes.

Not done
--------

npn_array on its extraction: tc at slow gave 2.52639 ppm/C with it against 2.52634 with the
schematic, but at fast the operating point of ``benches/hold.ng`` after the calibration
failed (gmin stepping, true gmin stepping and source stepping all failed), and the run was
stopped after 17 minutes (runs of 2026-12-27 with the sine clock of the trial above). It stays
in ``signoff/pending``.
