Test select
===========

With TEST_SHORT high when a calibration starts, the logic raises short_inputs together with cal,
and ota_trim reads node A on both inputs. The search then nulls the amplifier's own offset and
ignores the core's, so TRIM reports the amplifier alone. In the circuit, MSC still closes on CAL
but now passes the net sel, which MSN joins to node C (gate shortb) or MSS joins to node A (gate
SHORT). SHORT high without CAL only ties sel to node A, so it can never join node A to node B or
node C in normal use. With SHORT low, the calibration path to node C gains one series NMOS
(1u/0.45u) and the SHORT inverter sits idle. The rest of the amplifier is unchanged.

Transistor run
--------------

``make test_select`` runs the powerup bench (transistors with the logic through d_cosim) four
times at typical (tt, 27 C, 3.3 V) on the schematic netlists, with TEST_SHORT low and high. Two
runs plant +3 mV on ota_trim's input device on node A (``delvto`` on M2, as in the design review's
R15 runs), and two plant a core offset instead: three of node A's six PTAT copies get a ``delvto``
of 30 mV, which puts node A 1.34 mV below node C during the search. The cases and their checks are
in ``tests/cases/test_select.tcl``.

The run below was made on 26 Dec 2026 from the files of commit 4baa9e6, with four
simulations at once (878 s in all). All four cases passed.

.. list-table::
   :header-rows: 1

   * - Case
     - TEST_SHORT
     - Planted
     - Code
     - VREF (V)
     - ready_us
   * - select_normal_amplifier
     - low
     - +3 mV on M2
     - 6
     - 1.0025
     - 132.8
   * - select_short_amplifier
     - high
     - +3 mV on M2
     - 6
     - 1.0025
     - 132.8
   * - select_normal_core
     - low
     - node A 1.34 mV low
     - -5
     - 1.0049
     - 130.9
   * - select_short_core
     - high
     - node A 1.34 mV low
     - -1
     - 0.9899
     - 133.1

With the amplifier's offset alone, both readings give the same code and the same VREF. With the
core's offset, the normal calibration moves the code by four steps and holds VREF near 1.005 V,
while the shorted reading keeps the nominal code (-1 on the schematic at typical) and leaves VREF
15 mV low, which is the core's untrimmed mismatch carried to VREF. The waveforms of the two core
runs (VREF, cal and the code) were plotted and read. Both follow the same path until the fourth
bit, where the readings part.

The logic bench checks the select around the model at every corner's fit (``make cal``). With
the select drawn, ``signoff run signoff/core.toml --only drc,lvs`` on commit 92c3468 found
ota_trim DRC clean and its LVS matched (65 devices, 20 ports). Not run: the select at the slow and
fast corners on transistors, and with mismatch samples.
