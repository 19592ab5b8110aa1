Mismatch: spread by device group and TC over samples
====================================================

The power-up search trims ota_trim until node A and node C below R1 balance, so it nulls
ota_trim's own offset and the QA to QB mismatch in one step. Everything the search does not see
stays in VREF after calibration: VBE(QA) in the CTAT current, the offsets of the CTAT and T·lnT
amplifiers, the MOS copies into R4 and the loop branches, the resistor ratios and the trim step
itself. ``make mc`` measures how much of the spread after calibration comes from each of these
groups, and how the box TC moves from one mismatch sample to the next when every sample finds its
own trim code.

Spread by device group
----------------------

Each group keeps the mismatch of its own cells, and every device in the other cells gets the
kit's ``mm_ok=0``:

.. list-table::
   :header-rows: 1
   :widths: 16 40 20

   * - Group
     - Cells with mismatch
     - Budget after calibration
   * - npn
     - npn_array
     - 1.2 mV
   * - ota_trim
     - ota_trim
     - 1.15 mV
   * - amplifiers
     - ota (CTAT and T·lnT amplifiers)
     - 0.64 mV
   * - mirror
     - mirror
     - 1.0 mV
   * - resistors
     - res_array
     - 0.4 mV
   * - all
     - every cell
     - 2.1 mV

The budgets are the plan's terms of VREF sigma. The ota_trim budget is the trim step term
(±0.25 mV uniform, times about 8), since the search removes ota_trim's offset and leaves only the
step. The amplifiers budget is the CTAT amplifier's 0.4 mV and the T·lnT loop's 0.5 mV added in
squares. The groups go by cell, not by device type, so the rppd in mirror and ota count with
those cells, and "resistors" means res_array alone. startup, bias, latch, level_up and
level_down are in no group of their own, and their mismatch shows up only in "all".

``mm_ok`` scales the sigma of every mismatch draw in the kit's ``*_mismatch`` model sections, so a
device with ``mm_ok=0`` keeps its nominal values whatever the seed. On sg13_hv_nmos, sg13_hv_pmos,
sg13_lv_nmos and sg13_lv_pmos it is a parameter of the ``.subckt`` line. On npn13G2, rppd and
cap_cmim it is a ``.param`` inside the subcircuit, which ngspice also takes from the instance
line. We checked all seven with a small deck holding two instances of each device, one of them
with ``mm_ok=0``, at seeds 1 and 2: the ``mm_ok=0`` instance gave the same current under both
seeds and the other did not. ``tools/mc.tcl`` appends ``mm_ok=0`` to every device line of the
cells outside the group and writes the netlists to ``build/mc/GROUP/cells``, then runs::

   signoff sim signoff/hanvex.toml spread -D cells=build/mc/GROUP/cells --schematic \
       --corner typical --samples 12 --seed 7 -j 3 --out build/mc/GROUP/run

one group after the other. Every group uses the same seeds (70001 to 70012). All cells are
simulated from their schematics, ota_trim and res_array included, which ``signoff run`` takes
from their extraction. Sigma is the sample standard deviation of ``raw_mv`` (before calibration)
and ``vref_mv`` (after) over the runs that printed both. With 10 to 12 samples the 90% confidence
interval of a sigma runs from about 0.73 to 1.65 times the figure, so a group has to be well over
its budget before the table proves it.

Box TC over mismatch samples
----------------------------

signoff draws mismatch only for rows that have samples, and the tc rows have none. So
``tools/mc.tcl`` writes its own decks from ``benches/tc.sp``, with the kit's mismatch libraries at
typical, 3.3 V, and one more deck on the nominal libraries to compare against. Sample N has the
seed 1000 times SEED plus N, so ``SEED=7`` gives 7001 to 7005 for the default five samples, and
a larger ``TC_SAMPLES`` adds seeds after these without changing them. Each deck runs the same
calibration as the spread bench and then sweeps -40 to 85 C with its own code held. In the runs
below that was the stepped search of the time (``benches/search.ng``, now
``tests/blocks/search.ng``); the decks now run the logic in d_cosim (``benches/calibrate.ng``),
which ``tools/mc.tcl`` puts in inline with the path of the logic's image filled in. The runs
below have not been repeated with it. ``tools/boxtc.tcl`` gives the box TC and ``tools/crossover.tcl`` the temperature at
which the T·lnT current starts. The ngspice settings are those of signoff's own runs, with one
thread. Every cell is simulated from its schematic (``build/cells``), whereas the tc rows take
ota_trim and res_array from their extraction.

Results
-------

The spread by device group is from ``make mc SEED=7``, started on 2026-12-25 at 12:24 UTC on
commit 8417c20 of main, with ``tools/mc.tcl`` and its Makefile target as in commit 28d0381 of
branch mc. That run came before commit 1779cd7 put ``option chgtol=1e-16`` into
``benches/search.ng``, so its search ran with ngspice's default charge tolerance. The box TC over
mismatch samples is from a later run with the charge tolerance (see below). All runs are at the
typical corner, 3.3 V and 27 C, in ngspice-45.

.. list-table:: VREF sigma by device group, 12 samples a group, seed 7
   :header-rows: 1
   :widths: 14 12 10 14 14 14 14

   * - Group
     - Runs with figures
     - Failed runs
     - Sigma before calibration
     - Sigma after calibration
     - Budget after calibration
     - Over budget by
   * - npn
     - 10
     - 2
     - 12.09 mV
     - 3.36 mV
     - 1.2 mV
     - 2.16 mV
   * - ota_trim
     - 12
     - 0
     - 1.87 mV
     - 1.55 mV
     - 1.15 mV
     - 0.40 mV
   * - amplifiers
     - 12
     - 0
     - 0.36 mV
     - 0.37 mV
     - 0.64 mV
     - within
   * - mirror
     - 12
     - 0
     - 2.11 mV
     - 2.11 mV
     - 1.0 mV
     - 1.11 mV
   * - resistors
     - 8
     - 4
     - 0.91 mV
     - 0.91 mV
     - 0.4 mV
     - 0.51 mV
   * - all
     - 11
     - 1
     - 14.18 mV
     - 6.63 mV
     - 2.1 mV
     - 4.53 mV

Four of the five groups are over their budgets. npn is over by the most: the bipolars' mismatch
alone leaves 3.36 mV sigma after calibration, as much as the specification's 3.33 mV for the whole
circuit. The search takes out most of its 12.1 mV before calibration, but what the search does
not see is almost three times the plan's 1.2 mV for VBE(QA) in the CTAT current. The group holds QP
and QK as well, whose share the plan books under the T·lnT loop (0.5 mV), so a budget of 1.3 mV
(the two in squares) would be the fairer comparison, and the group is over that by 2.06 mV.

The mirror group is over by 1.11 mV. Its 2.11 mV is the same before and after calibration, and
every sample kept the nominal code -1, so the copies into R4 and the loop branch ratios go straight
to VREF and the search does nothing for them.

ota_trim is over by 0.40 mV. Eleven of its twelve samples kept code -1, so the search removed
little (1.87 mV before, 1.55 mV after). The plan's 1.15 mV assumes a residual spread evenly over
one step, which holds only when the offset before calibration spans several steps. Here it spans
less than one (a step is about 4 mV at VREF), so what is left is mostly the offset itself.

The resistors are over by 0.51 mV, again with code -1 in every sample, so the ratios of R1 to R4
reach VREF untouched. Only 8 samples of this group printed figures (see below), and with 7 degrees
of freedom its sigma is known to within about 0.7 to 1.8 times. The CTAT and T·lnT amplifiers
are the one group within budget, at 0.37 mV.

With every cell's mismatch on, VREF has 6.63 mV sigma after calibration over 11 samples, twice
the specification's 3.33 mV and 3.30 mV over it. The five groups added in squares give 4.37 mV,
so about 5 mV (in squares) comes from the cells outside every group or from terms that only
appear together. The four TC samples of the same run that finished their search, also with every
cell's mismatch on, gave 6.95 mV sigma, a rough figure that agrees. The ``make mc`` target exited
with an error, because runs failed.

The box TC over mismatch samples is from ``make mc SEED=7 MC_SAMPLES=0 TC_SAMPLES=6``, started on
2026-12-25 at 19:28 UTC on commit 89183e2 of branch mctc, whose benches, cells and tools are those
of commit 1779cd7 of main, before commit 570bb14 raised CAL and SEARCH four cycles ahead of
the first equalise. ``MC_SAMPLES=0`` skips the spread runs, so only the seven tc decks ran,
three at a time, in 16 minutes. Sample 3 failed again, so the run asked for a sixth sample (seed
7006) to reach five samples with their own codes. A run with ``TC_SAMPLES=5`` just before it
(19:17 UTC, commit 1779cd7) wrote the same sweep data for the nominal deck and samples 1 to 5,
byte for byte, and samples 1 to 5 give the same figures as in the earlier run without the charge
tolerance.

.. list-table:: Box TC from -40 to 85 C, typical, own trim codes, with the charge tolerance
   :header-rows: 1
   :widths: 10 8 8 14 14 12 12 22

   * - Sample
     - Seed
     - Code
     - VREF before calibration
     - VREF after calibration
     - Box TC
     - T·lnT current from
     - Note
   * - nominal
     - none
     - -1
     - 1001.54 mV
     - 999.47 mV
     - 2.63 ppm/C
     - 24 C
     - nominal libraries
   * - 1
     - 7001
     - -3
     - 996.32 mV
     - 1002.59 mV
     - 7.63 ppm/C
     - 24 C
     -
   * - 2
     - 7002
     - -1
     - 1013.09 mV
     - 1011.27 mV
     - 40.45 ppm/C
     - 14 C
     - over the tc row's 30 ppm/C
   * - 3
     - 7003
     - none
     - 993.19 mV
     - none
     - none
     - none
     - failed: the search stopped at 103.008 us (time step too small on QA1)
   * - 4
     - 7004
     - -5
     - 982.99 mV
     - 995.30 mV
     - 13.64 ppm/C
     - 39 C
     -
   * - 5
     - 7005
     - 6
     - 1031.80 mV
     - 1007.85 mV
     - 11.95 ppm/C
     - 40 C
     -
   * - 6
     - 7006
     - -5
     - 988.83 mV
     - 1002.33 mV
     - 11.22 ppm/C
     - 31 C
     -

The five mismatch samples that finished their search give 7.6 to 40.5 ppm/C, against 2.6 ppm/C on
the nominal models. Sample 2 is over the tc row's 30 ppm/C at typical, and only sample 1 meets the
8 ppm/C stretch goal. The T·lnT current starts anywhere from 14 to 40 C, where the nominal deck and
the three corners put it between 23 and 26 C (``doc/corners.rst``). Design review S1 and R9 name
the two ways mismatch reaches the TC: ota_trim's MOS offset, which the trim cancels only at 27 C,
and the T·lnT loop's offset, which moves the crossover. These runs do not separate them, but the
crossovers point at the second. Sample 2's correction starts ten degrees early and those of samples
4, 5 and 6 start 7 to 16 degrees late, so the T·lnT loop's offset is the likely cause of their TC.
Sample 2 also keeps the nominal code -1 although it starts 11.5 mV above the nominal deck, like the
spread samples whose first decision was wrong before the calibration switches moved four cycles
ahead of the first equalise (``doc/notes/spread-after-calibration.rst``). That would leave
ota_trim's offset untrimmed and add the drift that S1 describes.
Sample 5's code of 6, far from the others, goes with the largest VREF before calibration of the six
(1031.80 mV).

After calibration the five samples have 6.08 mV sigma (19.85 mV before), close to the 6.63 mV of
group "all". The tc rows are judged on the nominal models, with ota_trim and res_array extracted,
so these figures gate nothing, but the TC is not held over mismatch today. VREF before calibration
is read at 63 us, just before the search starts, and VREF after calibration at 139 us, both in the
search transient at 27 C and before the sweeps. The target exited with an error, because sample 3
failed.

Failed runs
-----------

In the run without the charge tolerance, three runs stopped with a time step too small (1.25e-20 s)
on QA1 (``xdut.xcore.xnpn.xqa1``), each within 10 ns of a rising edge of the search's control
lines: npn samples 70004 (64.0 us, the start of the search) and 70007 (79.0 us, a strobe), and TC
sample 3 (103.0 us, a strobe). Resistors sample 70007 stopped the same way at 103.0 us, and sample
70005 of "all" at 111.0 us (a strobe). These runs print a trim code from a search that never
finished, so they count as failed and stay out of every sigma. TC sample 3 still ran its sweeps
from the state the search left, and gave 29.4 ppm/C, which is not a figure of a calibrated die. It
is the same symptom as the one in ``doc/notes/alter-at-stop.rst``, now at the control edges rather
than the trim steps. It is also marginal: in a two-sample trial before the full run, npn sample
70002 stopped this way at 95.1 us, but it ran through in the full run, where the only change was
mismatch switched off on the level shifters' low-voltage MOS and on the MIM capacitors, far from
QA. Its draw was the same in both, with 1016.01 mV before calibration. The spread row of
``signoff run`` would count such runs as missing samples.

With ``option chgtol=1e-16`` in the search, TC sample 3 stopped exactly as before: time step too
small (1.25e-20 s) on QA1 at 103.008 us, in both runs above (19:17 and 19:28 UTC). ngspice still
exited with 0, and the deck went on to its sweeps from the state the search left, which again gave
29.4 ppm/C with the T·lnT current from 24 C. The table lists the sample as failed and keeps it. The
option was in force, because an ``option`` line in ``.control`` takes effect at the next analysis
(a deck of one source and one resistor printed chgtol 1e-16 after its ``tran``), and
``benches/search.ng`` sets it before its transient. So the tighter charge tolerance, which carried
CI's spread sample 7 through, does not carry this draw through. That check set the option in the
deck itself, not in a sourced file. A later test found that ngspice ignored trtol set in a sourced
file (``doc/notes/search-stop-strobe.rst``), so chgtol from search.ng was most likely not in force
in these runs either.

The signoff run of the resistors group ended at 14:15 UTC without printing anything, while samples
70010 to 70012 were still running, and their logs stop in the middle of the search. It was stopped
from outside: a ``pkill`` of another spread run on the same machine matched its command line too.
These three are counted among the runs without figures, but they are not convergence failures.

Running it again
----------------

``make mc SEED=7`` runs 12 samples a group and 5 TC samples. ``MC_SAMPLES`` and ``TC_SAMPLES`` set
other counts, ``MC_SAMPLES=0`` runs the TC samples alone (the group netlists are still written),
and ``tclsh tools/mc.tcl SEED SAMPLES TC_SAMPLES GROUP...`` runs some groups only.
The runs, netlists and logs stay in ``build/mc``. The target never has more than three ngspice
runs going at once, and takes a little over two hours on three free cores.
