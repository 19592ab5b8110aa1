Start-up relaxation at -40 C and 3.6 V
======================================

The powerup bench at -40 C and 3.6 V missed the 150 us ready time at typical and slow process.
The core took 60 to 90 us to come up, and the logic counts its 92 cycles from bg_ok.

.. list-table:: ``signoff sim signoff/hanvex.toml powerup --at temp=-40 --at vdd=3.6 --at vddd=1.32``, 2026-12-27
   :header-rows: 1

   * - Process
     - Ready time, commit abe9500
     - Ready time, this change
   * - tt, typical passives
     - 167.71 us
     - 126.94 us
   * - ss, wcs
     - 191.52 us
     - 138.71 us
   * - ff, bcs
     - 140.52 us
     - 114.52 us

Cause
-----

A transient of the whole IP from the powerup bench's circuit, with the logic's outputs held low
and the gate lines saved, showed the kick firing seven times at ss, -40 C and 3.6 V before the
core held, each time resetting the bg_ok delay. Two things made that loop.

While the kick presets gp, ota_trim sees node B far above node A and its first stage saturates
against the preset, with NX near 1.5 V. When the kick releases, the second stage pulls gp down
at full strength, and NX can only come back through the 8.4 pF Miller capacitor at the first
stage's 3 uA tail, about 0.36 V/us. So gp fell from 1.8 V to 0.4 V, below the transconductor's
threshold, and the PTAT current went to nearly zero.

The kick releases once MS4, at twice the sense current, outruns the weak pull-up, three long PMOS
in series with VDD across their gates. That current goes with (VDD - Vth) squared, so it is
largest cold and at 3.6 V, where the PTAT current is smallest. Over the corners and ranges it
runs from 126 to 327 nA against a sense unit of 181 to 339 nA, so the kick releases at 22% of
the running current hot at 3.0 V but at 79% cold at 3.6 V, and each fall of gp there fired it
again.

Fix
---

MEQK in the start-up cell shorts ota_trim's NX to NY while the kick is high. The first stage
then stays balanced against the preset, and after the release the loop starts from there instead
of from a saturated integrator. MEQK is in ``cells/startup.sch``, which gets NX and NY as ports.
The release threshold is unchanged, so at ss, -40 C and 3.6 V gp still dips after the release
and the kick rises twice more, to 1.7 and 1.0 V, each time clearing the bg_ok delay, which
makes that crossing the slowest.

The powerup bench at the twelve crossings of the ranges and at typical gave:

.. list-table:: ``signoff sim signoff/hanvex.toml powerup --corner CORNER --at temp=T --at vdd=V --at vddd=1.08 or 1.32``, 2026-12-27, this change; ready time and bg_ok
   :header-rows: 1

   * - Corner
     - -40 C, 3.0 V
     - -40 C, 3.6 V
     - 85 C, 3.0 V
     - 85 C, 3.6 V
   * - typical
     - 122.82 us (27.5 us)
     - 126.94 us (35.1 us)
     - 132.57 us (31.9 us)
     - 127.17 us (27.9 us)
   * - slow
     - 130.66 us (32.3 us)
     - 138.71 us (47.3 us)
     - 142.92 us (36.9 us)
     - 136.28 us (32.1 us)
   * - fast
     - 114.57 us (23.3 us)
     - 114.52 us (22.8 us)
     - 122.97 us (27.6 us)
     - 118.13 us (24.2 us)

At typical, 3.3 V and 27 C the ready time is 123.63 us (bg_ok 27.7 us). The startup bench gave
34.61, 34.81 and 31.76 us for the 1 us ramp at typical, slow and fast, and 0 us for the 1 ms
ramp. The model's start-up delay is 41 us from VDD at 2.5 V, the slowest bg_ok above (40.34 us,
ss, -40 C, 3.6 V) rounded up.

The operating point after the calibration
-----------------------------------------

The DC analyses that follow a calibration (tc, psrr and noise through ``benches/hold.ng``) and
the loop bench's operating point start from a nodeset of a few nodes, and every version of the
start-up tried here moved where the solver found one. With MEQK at 1u/10u and the nodeset as it
was, tc's sweeps at slow, which start on KLU after hold.ng's operating point, found no first
point, and the loop bench found no operating point at typical and 85 C. Setting the kick off in
the nodeset mended both, but then hold.ng found no operating point for tc at fast. Retrying with
another starting point does not serve, because signoff takes any ngspice error as a failed run,
and tc's sweeps started at the corner's temperature on the sparse solver found no first point at
fast. So ``benches/nodeset.spice`` sets the kick off only below 3.45 V (typical
and slow), which with the loop bench's own nodeset found every operating point at the three
corners, as before.

Tried and left out
------------------

- Hysteresis in the kick comparator, three more sense copies switched in once the kick had
  released: one kick at every crossing and bg_ok at 31 us at ss, -40 C and 3.6 V, but the
  startup bench's 1 ms ramp stopped with a time step too small in an npn13G2 unit at slow, and
  with a 150 fF capacitor on the kick node at typical and slow; with steps of 250 ns it ran, but
  tc at slow then failed in its DC analyses, with MEQK at 1u/0.45u and at 1u/10u.
- The same short on the CTAT and T·lnT amplifiers' first stages during the kick: no longer held
  against its preset, the CTAT loop took VREF to 1.6 V while the kick lasted.
- MS4 at three times the sense current (MS2 1u/15u, or MS4 1.5u/5u), so that the kick releases
  between 14 and 53% of the running current: the loop bench's DC operating point at typical and
  85 C then failed in gmin stepping, source stepping and the transient operating point.
- MEQK at 1u/0.45u: bg_ok at 31 to 39 us at ss, -40 C and 3.6 V, but tc's DC sweeps at slow
  failed.

The startup bench's 1 ms ramp
-----------------------------

The 1 ms ramp had run with steps of up to 1 us. At slow it is numerically marginal below about
1.5 V, where the core is not biased. On commit abe9500's start-up, steps of 0.7 us, 1.2 us and
200 ns stopped it at 0.22, 0.42 and 0.50 ms with a time step too small in QA1, while 100 ns,
0.85 us and 1 us ran to the end. With MEQK at 1u/0.45u and MS4 at three times the sense
current, steps of 0.7, 0.85, 1 and 1.2 us stopped it at 0.22 to 0.50 ms, and steps of 100 to 400
ns ran to the end, as did 250 to 400 ns at typical and fast. So the ramp now takes steps of up to
250 ns, with which the circuit of this change runs to the end at the three corners. The reset
between the two ramps drops option klu, so the 1 ms ramp has always run on the sparse solver;
with klu set again after the reset, seven of eight runs at slow stopped.
