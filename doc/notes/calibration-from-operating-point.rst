Calibration benches from the settled core: tried, not adopted
=============================================================

The benches that need the trimmed circuit (spread, tc, psrr, noise, iq and compliance) ramp the
supplies and start the core before the logic calibrates it, as powerup does. We tried starting
their transient instead from the operating point of the untrimmed core, every supply at its final
level, with RST_N released at 2 us and the clock's first edge 0.5 us later. With bg_ok already
high the logic's own timing then puts CAL at 15.5 us, the release at 69.5 us and CAL_DONE at
93.5 us at every corner, against 51.5, 105.5 and 129.5 us in powerup at typical, and each deck's
read points moved by the same 36 us. The benches keep the ramp, for the reasons below. What
stays is the start check in ``benches/calibrate.ng``.

Start check
-----------

calibrate.ng prints VREF 1 us before CAL rises as ``vref_start_v``, the untrimmed value, and
removes the plots and the circuit, as for a calibration that did not finish, when it lies
outside 0.85 to 1.15 V. bg_ok does not prove that the core is up: with the CTAT amplifier's
inputs swapped (``tests/faults/circuit_ctat_inputs_swapped.patch``) the core sits at VREF
0.389 V, bg_ok rises all the same and the logic calibrates. A core stuck near 0 V or 0.27 V, or
latched high, must never pass for a calibrated die. The window comes from the trim's reach: the
untrimmed VREF moves about 7.4 mV per mV at ota_trim's input, whose trim range is ±16 mV, so
±118 mV at VREF, and a core outside the window could not be trimmed into the vref row's 0.97 to
1.03 V. With the ramp, VREF at that point was 1.0103 V at typical. On a scratch copy with the
CTAT patch, psrr at typical printed ``core not up before the search: VREF 0.39386 V`` and no
figure, and signoff gave psrr_1k no value. With the check in, at typical on commit 0fd997e,
psrr gave 52.8742 dB and iq 26.752 uA as before, and ``signoff sim signoff/hanvex.toml spread
--corner typical --samples 2 --seed 3`` passed samples 30001 and 30002 at 1.0022 and 0.9756 V,
with codes -2 and -9 and vref_mv 997.777 and 998.059 as before.

Why the ramp stays
------------------

Runs of 2026-12-26 and 27, each bench at one corner, on this machine while other simulations
shared it (load 4 to 8 on 8 cores), so wall times compare only roughly. Time points do not depend on load.

- The ramp is not where the time goes. In the powerup run of ``make typ TEMP=-40`` (15498 time
  points to 260 us, CAL at 56.5 us) the 80 us from 60 to 140 us, which hold the search and the
  release, took 8132 points: three clock edges in each bit, where the latch and the level
  shifters switch, took about 300 points each, with steps down to 10 ps. The first 60 us took
  3052 points. Starting from the operating point cut spread
  from 12231 to 10539 points (14%), tc's transient from 11149 to 9394.
- The operating point is fragile. Through the 20 ohm supply resistors the solver found none, with
  the logic in the circuit or out, and a resistor rising from 1 to 20 ohm over the first
  microsecond was needed. At the fast corner neither solver found one with the logic in until
  the latch's output had an ``.ic``, and KLU found none even then, so the fast corner's transient
  ran on the sparse solver (8661 points of psrr in about 20 minutes). Both mismatch samples of
  ``signoff sim ... spread --samples 2 --seed 3`` failed their operating point on KLU (transient
  operating point, time step too small), so spread's 30 samples would need the sparse solver,
  about twice KLU's time a point.
- The code moved. From the settled core the nominal search found code 0 at typical, where the
  ramp gives -1, and the search with the ramp starts while VREF is still 8 mV above its settled
  1.00187 V. At code 0, tc's cold sweep fell into a false state (VREF near 0 V) at -10 C, and
  the hot half sloped down by 1.1 mV to 85 C, against a flat 0.14 mV rise at code -1, so one
  code step is worth over 10 ppm/C there. Whether the sweep's false state comes from the code or
  from the time-dependent supply resistor was not settled.
- Two deliberately wrong nodesets (the core at 0 V with the gate lines at VDD, and the gate lines
  at 0 V with VREF at 2.4 V) still gave the right operating point at typical, because gmin
  stepping forgets the nodeset, so the start check was tried on the CTAT fault instead.

.. list-table:: At typical, ``signoff sim signoff/hanvex.toml BENCH --corner typical`` (spread with ``--samples 0``)
   :header-rows: 1

   * - Bench
     - aa9de4c, with the ramp
     - from the settled core
   * - spread
     - 12231 points, 576 s, code -1, vref_mv 1001.2
     - 10539 points, 538 s, code 0, vref_mv 1001.88
   * - tc
     - 11149 points, 1083 s, code -1, tc_ppm 2.6786
     - 9394 points, 1109 s, code 0, false state at -10 C
   * - psrr
     - 11149 points, 757 s, code -1, psrr_1k_db 52.874
     - 8755 points, 550 s, code 0, psrr_1k_db 52.907

A start from the settled core needs an operating point that KLU finds on every mismatch sample
and corner. Until then the ramp is the cheaper and the surer start.

Startup bench
-------------

The 1 ms ramp runs with ngspice's default step limit of 100 ns, which sets 10952 time points.
Steps of up to 1 us, since VDD rises only 3.3 mV a microsecond there, gave the same figures at
typical in 1257 points (below). At slow, in ``.ci/run`` on commit 5b4e064 with npn_array's own
extraction and a res_array of long segments, that run stopped at 0.499 ms on a time step too
small in an npn13G2 unit, so the bench keeps 100 ns. The 1 us ramp keeps its 10 ns limit,
because fast_us is read from a crossing between two time points.

.. list-table:: startup at typical, ``signoff sim signoff/hanvex.toml startup --corner typical``
   :header-rows: 1

   * - Run
     - Time points (fast, slow ramp)
     - fast_us
     - slow_us
     - slow ramp: final VREF, peak
     - Wall time
   * - aa9de4c
     - 9135, 10952
     - 40.8922
     - 0
     - 1.001786 V, 1.141981 V
     - 1167 s
   * - steps of up to 1 us
     - 9135, 1257
     - 40.8922
     - 0
     - 1.001786 V, 1.141963 V
     - 407 s

The CTAT fault (``spec:startup_fast_ramp``) stays on this bench, the one that judges start-up: a
calibration bench would only lose its figure to the start check, which is the weaker catch. With
the patch the bench printed fast_us 88 and slow_us 89 at typical, in 389 s with 1 us steps on
the 1 ms ramp.

Power-up at -40 C
-----------------

``make typ TEMP=-40`` took 889 s on aa9de4c (VREF 1.0032 V, code 0, calibrated after 136.8 us)
and was not changed, on a machine shared with other simulations. Of its 15498 points the search
and release hold 52%, and the 120 us after CAL_DONE 28%, where each clock edge costs about eight
points as the step grows back from 2 ns. The 50 ns step limit costs little, and the saved
vectors nothing. Ending the run at 200 us instead of 260 us would save 14% and, from the same
waveform, move vref_v by 2.3 uV and ready_us by 0.015 us at that corner, but the slow corner's
settling after 200 us was not measured, and powerup_slow_recal needs the longer run for its
second calibration. The rest is the cost of each step, which the longer resistor units address.
