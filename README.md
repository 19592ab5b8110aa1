# Hanvex

Hanvex is a self-calibrating, curvature-compensated, current-mode bandgap reference and bias
generator for the analog front end of a CMOS image sensor, on IHP SG13G2. It gives VREF near
1.000 V from a 3.0 to 3.6 V supply, four 5 uA sink and two 5 uA source bias outputs, and trims
its own PTAT-loop offset at power-up. A T·lnT current, which flows only above its crossover,
flattens the hot half of the temperature curve. A 6-bit successive-approximation search, run
by a small state machine at 1 MHz, finds the trim code through a clocked latch.

## Block diagram

```
 VDD ──┬──────────────────────────────── bgr (spice/bgr.spice) ────────────────────────────────┐
       │  startup ──kick: presets gp, gc, VBA──┐                                                │
       │     │ bg_ok                           ▼                                                │
       │     │          mirror: three gate-line diodes (VGP 8, VGC 6, VGT 2 units), each driven  │
       │     │          by a degenerated NMOS transconductor (gate gp, gc, gt); PMOS cascode     │
       │     │          copies into the core, into R4 ──────────────────────────────────────────┼── VREF
       │     │          and into IREF ──▶ bias ─────────────────────────────────────────────────┼── IBN[3:0], IBP[1:0]
       │     │          amplifier bias line VBA (two PTAT copies): every tail, load, DAC unit   │
       │     │                │ gp                │ gc                │ gt                      │
       │     │        ota_trim (PTAT, DAC,   ota (CTAT)          ota (TlnT)                     │
       │     │         hold cap on gp)            │                   │                        │
       │     │                │ NX/NY       npn_array (QA 4, QB 32, QP 16, QK 16, dummy ring)    │
       │     │              latch ──dec     res_array (R1..R4, strings of rppd segments)         │
 ──────┼─────┼────────────────┼──────────────────────────────────────────────────────────────────┘
       │ level_down      level_down          level_up ×12 (pd, cal, short, search, eq, strobe, trim)
 VDDD ─┴─────┴────────────────┴───────▶ hanvex_cal (rtl/hanvex_cal.sv) ◀── CLK RST_N PD RECAL TEST_SHORT
                                                 └──▶ CAL_DONE, TRIM[5:0]
```

Each loop's amplifier drives the gate of an NMOS transconductor, whose drain current flows into
a diode of PMOS units. That diode is the loop's gate line, so every PMOS copy's gate rides on
VDD and supply ripple reaches the copies only through output resistances. The amplifiers take
their tails, loads and the trim DAC's units from one bias line fed by the PTAT current, so bias
runs one way and each loop can be broken and measured alone.

## Results

The table is signoff's own (`spec/table.md`), from `signoff run signoff/hanvex.toml` inside
`.ci/run` on a clean clone of commit 4eea419, on 2026-12-28, on this machine with its eight
cores. In that run ota_trim and res_array were simulated from their extraction (capacitance
only) and every other cell from its schematic, which signoff marks "on the schematic". The model
row compares the real-number model with the transistors (`doc/model.rst`). npn_array has an
extraction of its own (`doc/layout.rst`), which the benches do not use yet (`signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after power-up calibration, typical | at least 0.99, at most 1.01 | 1.0053 | V | typical | 1.0053 | 1.0053 | met on the schematic |
| VREF after power-up calibration, every corner | at least 0.97, at most 1.03 | 1.0064 | V | slow | 1.0015 | 1.0064 | met on the schematic |
| Supply ramp start to calibration done and VREF within 0.1% of final (transistors with logic) | at most 150 | 138.34 | us | slow | 126.39 | 138.34 | met on the schematic |
| VREF box temperature coefficient, -40 to 85 C, after calibration (extracted core) | at most 30 | 10.026 | ppm/C | fast | 2.5349 | 10.026 | met on the schematic |
| Stretch: box temperature coefficient at typical after extraction | at most 8 | 2.5349 | ppm/C | typical | 2.5349 | 2.5349 | met on the schematic (stretch) |
| VREF sigma at 27 C over mismatch after calibration; 3 sigma at most 10 mV (transistors) | at most 3.3333 | 3.2311 | mV | typical, sigma of 30 samples | 3.2311 | 3.2311 | met on the schematic |
| VREF supply rejection at 1 kHz (extracted core) | at least 50 |  | dB |  |  |  | not measured |
| Stretch: VREF supply rejection at 100 kHz | at least 30 |  | dB |  |  |  | not measured (stretch) |
| VREF noise density at 10 kHz (transistors, .noise) | at most 1 |  | uV/rtHz |  |  |  | not measured |
| Supply current excluding delivered bias, from a transient | at most 40 | 26.958 | uA | typical | 26.958 | 26.958 | met on the schematic |
| Sink 0 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.11675 | % | slow | 0.11675 | 0.11675 | met on the schematic |
| Sink 1 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.11675 | % | slow | 0.11675 | 0.11675 | met on the schematic |
| Sink 2 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.11675 | % | slow | 0.11675 | 0.11675 | met on the schematic |
| Sink 3 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.11675 | % | slow | 0.11675 | 0.11675 | met on the schematic |
| Source 0 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.048348 | % | slow | 0.048348 | 0.048348 | met on the schematic |
| Source 1 within 1% of its mid-compliance value from 0.5 V to VDD - 0.7 V | at most 1 | 0.048348 | % | slow | 0.048348 | 0.048348 | met on the schematic |
| PTAT loop phase margin at both ends of the temperature range | at least 45 | 62.112 | deg | fast temp=85 | 62.112 | 71.917 | met on the schematic |
| CTAT loop phase margin at both ends of the temperature range | at least 45 | 64.326 | deg | fast temp=-40 | 64.326 | 75.716 | met on the schematic |
| TlnT loop phase margin at 85 C, where its current flows | at least 45 | 78.574 | deg | fast temp=85 | 78.574 | 81.024 | met on the schematic |
| End of a 1 us supply ramp to VREF within 1% of final | at most 50 | 41.787 | us | slow | 36.288 | 41.787 | met on the schematic |
| End of a 1 ms supply ramp to VREF within 1% of final | at most 50 | 0 | us | typical | 0 | 0 | met on the schematic |
| Largest model VREF error against the transistors, -40 to 85 C | at most 1 | 0.77741 | mV | fast | 0.24345 | 0.77741 | met on the schematic |
| Self-checking bench around the model: failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Router violations after the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 99.402 | ns | typical | 99.402 | 99.402 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 0.231 | ns | typical | 0.231 | 0.231 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 99.752 | ns | typical | 99.752 | 99.752 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.068 | ns | typical | 0.068 | 0.068 | met |
| Supply ramp start to calibration done and VREF within 0.1% of final, at -40 C and 3.6 V (transistors with logic) | at most 150 | 138.52 | us | slow temp=-40 vdd=3.6 vddd=1.32 | 117.97 | 138.52 | met on the schematic |
| Supply ramp start to calibration done and VREF within 0.1% of final, at 85 C and 3.0 V (transistors with logic) | at most 150 | 155.02 | us | slow temp=85 vdd=3.0 vddd=1.08 | 133.82 | 155.02 | missed on the schematic |
| VREF box temperature coefficient, -40 to 85 C, with the code from a power-up calibration at -40 C and at 85 C (extracted core) | at most 30 | 19.326 | ppm/C | slow temp=85 | 2.5349 | 19.326 | met on the schematic |

Three rows are not met, and stand in `signoff/pending` with their runs and causes, so the
verdict is `SIGNOFF OPEN`, not a sign-off. psrr_1k and noise_10k have no figure at fast: the
operating point after the calibration (`benches/hold.ng`) finds no solution there, and hold.ng
then removes the circuit, so the run ends at once. Typical and slow gave 52.77 and 52.73 dB at
1 kHz and 0.4685 and 0.4353 uV/rtHz at 10 kHz. ready_time_hot_low_supply, the powerup bench at
85 C, VDD 3.0 V and VDDD 1.08 V with each corner's process and passives, takes 155.02 us at
slow against at most 150 (`doc/notes/bias-line-slow-start.rst`). The amplifier bias line VBA,
at 0.5 uA into about 3800 um2 of gate, is still falling when the search starts there. With the
line at 1 uA an instrumented copy of that run took 139.9 us (2026-12-28), but on the same
mismatch draws the spread bench of the `.ci/run` on 551cea2 gave 3.578 mV sigma (at most
3.333): the search then meets a settled core and ends on other codes.
So the line stays at 0.5 uA and the row stands unmet. The powerup runs of that `.ci/run` gave
these ready times:

| Where | typical | slow | fast |
|---|---|---|---|
| the corner's own supply and temperature | 131.13 us | 138.34 us | 126.39 us |
| -40 C, 3.6 V | 125.80 us | 138.52 us | 117.97 us |
| 85 C, 3.0 V | 143.27 us | 155.02 us | 133.82 us |

The spread row is met at 3.231 mV sigma (997.42 to 1010.57 mV over the 30 samples, codes -9 to
+5). It stays near its limit on any draws: the search ends one to two codes below its ideal code at
12 mV of offset (`trim_search_short`), and the npn and mirror mismatch are over their budgets
(`doc/mc.rst`). It is also met on a search that starts before the core has settled: 1 us before
cal rises VREF is 1012.9 to 1069.2 mV over the samples, and a core settled by then gave the wider
spread above.

The row tc_calibration_temperature runs tc with the power-up calibration at -40 C and at 85 C
at every corner, since the chip calibrates once at whatever temperature it powers up at. Its
worst case is slow calibrated at 85 C, 19.33 ppm/C on code -1, where the same die calibrated at
-40 C ends on code 0 and 8.20 ppm/C (`doc/notes/dac-msb-shortfall.rst`).

In that run `signoff/core.toml` ended in `SIGNOFF PASS` (DRC, LVS and one row on each drawn
cell's extraction), the unit tests gave 147 passed, 0 failed, the block benches 20 passed, 0
failed and 4 listed misses, the three planted faults were caught, and `.ci/run` ended with 169
passed, 0 failed. The stretch row at 100 kHz is missed where it has a figure (18.75 and 19.87 dB
at typical and slow), which gates nothing. The lock check reads N/A in a clone with nothing beside
it, where there is no ../shared/lock to compare with. The datasheet (`doc/datasheet.md`) is
generated from that run's report.

### CI time

Each row below is one bench's runs in the `.ci/run` of the table above, from the file times of
their run folders; signoff runs eight at once. Nothing else ran beside it.

| Bench or step | Runs | Longest run | Span in the run | Sum of runs |
|---|---|---|---|---|
| build, unit tests, block benches, layout rules, core.toml | | | 2.2 min | |
| powerup | 9 | 351 s | 2574 s | 2969 s |
| tc | 9 | 429 s | 2848 s | 3555 s |
| spread | 30 | 342 s | 1644 s | 9887 s |
| psrr | 3 | 686 s | 761 s | 1383 s |
| noise | 3 | 686 s | 909 s | 1431 s |
| compliance | 1 | 462 s | 462 s | 462 s |
| iq | 1 | 331 s | 331 s | 331 s |
| loop | 6 | 54 s | 167 s | 281 s |
| startup | 3 | 178 s | 207 s | 504 s |
| model | 3 | 309 s | 344 s | 881 s |
| logic | 1 | 3 s | 3 s | 3 s |
| flow | 1 | 104 s | 104 s | 104 s |
| spec group of hanvex.toml | | | 47.5 min (2848 s), 19:51 to 20:38 UTC | 21791 s |
| planted faults (3) and the verdict | | | 7.0 min (418 s) | |
| whole .ci/run | | | 56.7 min (3401 s) | |

The powerup rows count the three corners and the six runs at -40 C and 3.6 V and at 85 C and
3.0 V, and the tc rows the three corners and the six runs calibrated at -40 C and at 85 C.
The 30 spread samples are nearly half of the simulation time. Each is a calibration
transient of some 12000 time points, about half of them in the search and the release, where
the latch and the level shifters switch at three clock edges in each bit and ngspice takes
about 300 points each, holding trtol at 1 in a circuit with XSPICE devices. Against CI on 55707ec, which ran out of its
7200 s with 6103 s in the spec group alone, four changes cut the time: res_array of a long unit
(a third less time a time point; `doc/notes/res-array-long-unit.rst`), the startup bench's step
limits (1200 to 2100 time points for each ramp where there were 9000 and 11000), its 1 ms ramp only
for a core that came up, so that the CTAT fault costs the 1 us ramp alone, and the block benches
one a processor (`doc/notes/ci-time-trtol-and-steps.rst`). xtrtol 7, a sine clock and merged
cascodes saved more but each stopped a run or lost an operating point, and a start of the
calibration benches from the settled core was fragile
(`doc/notes/calibration-from-operating-point.rst`). This run took 56.7 minutes with nothing
beside it, against the aim of 30. Its netlists are those of a8374b7, whose `.ci/run` took 29.6
minutes on 2026-12-28 at 06:48 UTC, and besides three more powerup runs it ran the same decks,
but each run took about twice as long (the longest spread sample 342 s against 163 s), so the
same work ran at about half the speed. The aim of 30 minutes is missed at that speed.

![VREF against temperature at typical](doc/plots/vref_tc_typical.png)

The curve is the typical tc run of `.ci/run` on a8374b7 (trim -1, 2.53 ppm/C), 0.32 mV from
end to end. The T·lnT current starts near 23 C (22.60 C) and bends the hot half back down. The
plot is drawn by `tools/plot_tc.py` (matplotlib, from PyPI) from `doc/data/tc_typical.dat`,
which is that run's two sweep files merged and sorted.

## Getting started

On a machine of this project's kind (the IHP PDK in /opt/pdk and the EDA tools on PATH):

    make typ TEMP=-40     # the whole circuit at typical and -40 C: VREF, six bias currents, trim code
    make test             # build from source, unit and block tests, then signoff run on signoff/*.toml

`make typ TEMP=-40` prints VREF, the six bias currents and the trim code. At typical process and
-40 C it printed VREF 1.0033 V, trim 0, calibrated after 136.9 us and 5.036 uA in every bias
output, in 7 minutes 20 s alone on this machine and 10078 time points (run of 2026-12-27 on the
tree of commit cf4f270, whose xtrtol of 7 has since been taken out; at 27 C the same powerup
took 12962 time points with trtol 1 against 9916, `doc/notes/ci-time-trtol-and-steps.rst`). By
those counts it takes about a third longer today, which was not timed, against its aim of 5
minutes, for the reasons under CI time.

Longer runs are make targets. `make mc SEED=7` (the spread by device group and the TC of
mismatch samples) is recorded in `doc/mc.rst`, `make review` (the design review's runs) in
`doc/review_runs.rst`, and `make test_select` (the test select on transistors) in
`doc/test_select.rst`. `make crossings` runs each block's shortest bench at the five crossings of
the ranges (`doc/crossings.rst`). `make corners` prints VREF before and after calibration, the
code and the box TC at each corner, and its table is recorded in `doc/corners.rst`. `make pex` runs tc and psrr
on the drawn cells' extraction, six runs at once. On commit c72bc9d (2026-12-27, npn_array
from its own extraction, tc's sweeps on the sparse solver) it gave psrr_1k 52.874, 52.735 and
53.487 dB at typical, slow and fast, and tc 2.6786 ppm/C at typical and 12.541 at fast, as in
the CI run on 35843d2. tc at slow had not reached 25 C in its walk after 20 minutes on the
sparse solver and was stopped, so the target ended in a failure. The tree has since gone back to npn_array's
schematic and KLU for tc's sweeps, as in that CI run.

`make layout` draws npn_array, res_array and ota_trim and writes npn_array's own extraction.
`make rules` measures the specification's
latch-up and wide-metal spacing rules on the three cells (`doc/layout_rules.rst`).

`make model` fits the real-number model at typical from its block runs and compares its VREF
with the transistors' (`doc/model.rst`), and `make model_fits` does so at every corner and keeps
the fits that the logic bench uses. `make cal` runs the logic bench around the model, the reset
test and the OpenROAD flow, and prints the codes, failures, route violations and slacks.

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/plots` from the last signoff
report of `signoff/hanvex.toml` (`build/signoff/hanvex`, or another folder given as
`REPORT=dir`), with the area of the drawn cells and estimates for the others. It installs
matplotlib from PyPI into a virtual environment under `build/` before it draws.

`.ci/run` runs `make test` in a clean HOME and ends with a count of passed and failed checks.

The project needs `signoff`, the sign-off command installed on this machine, which judges every
row of the specification from the project's own benches. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. The last CI run that signed off both configurations was on
aa9de4c, before res_array's long unit; today `signoff/hanvex.toml` ends in `SIGNOFF OPEN`, with
the three rows under Results open. `signoff/pending` lists those rows, the open items of the
circuit and its benches and the open findings. `.ci/run` takes about an hour on 8 cores,
against an aim of 30 minutes (Results, CI time).

Other tools, used where they lie: ngspice 45 with the IHP models and XSPICE (d_cosim runs the
calibration logic in Icarus), xschem for the leaf-cell netlists, Magic and KLayout's Python
module ($PYTHON_EXE) for the drawn cells, Icarus Verilog, and the OpenROAD flow for the logic.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 3.0 to 3.6 V analog supply and ground |
| VDDD | supply | | 1.2 V logic supply and low side of the level shifters |
| VREF | output | VDD | about 1.000 V, unbuffered, source resistance R4 (about 360 kohm), at most 2 pF |
| IBN[3:0] | output | VDD | 5 uA sinks, compliance 0.5 V to VDD - 0.7 V |
| IBP[1:0] | output | VDD | 5 uA sources, compliance 0.5 V to VDD - 0.7 V |
| CLK | input | VDDD | 1 MHz |
| RST_N | input | VDDD | asynchronous reset, from the chip's power-on reset |
| PD | input | VDDD | power-down, active high |
| RECAL | input | VDDD | a rising edge forces a new calibration |
| TEST_SHORT | input | VDDD | test select, from the chip's test controller, low in normal use |
| CAL_DONE | output | VDDD | high once calibrated |
| TRIM[5:0] | output | VDDD | trim code in use, two's complement |

A normal calibration reads ota_trim with one input moved from node B to node C, and the search
nulls the amplifier's offset together with the QA and QB mismatch. TEST_SHORT lets us measure
the amplifier alone. If it is high when the calibration switches close, the logic's
short_inputs output follows cal for that calibration, both amplifier inputs sit on node A, and
TRIM reports the code for the amplifier's own offset. VREF then carries the core's mismatch
untrimmed until a RECAL with TEST_SHORT low brings back the normal code. TEST_SHORT passes a
two-flop synchroniser and may change at any time, but a change during a calibration takes
effect at the next one. Reset, PD and a loss of bg_ok clear short_inputs like the rest of the
logic. As an example, the logic bench around the model at typical, with 4.2 mV in the amplifier and
-6.9 mV in the core, gives TRIM -7 normally and 9 with the select (`tclsh tests/logic/run.tcl`
on commit e2b75c8, 2026-12-26). In the circuit, ota_trim's input select passes node A instead of
node C while short_inputs is high. `make test_select` runs the powerup bench at typical with the
select low and high (`doc/test_select.rst`). With a core offset planted that puts node A 1.34 mV
below node C, it gave TRIM -5 normally and -1 (the nominal code) with the select, and with +3 mV
planted in the amplifier it gave 6 both ways.

## Integration rules

- RST_N must stay low until VDD and VDDD are in range.
- CLK must run while CAL_DONE is low. It must also run from before a RECAL edge, and from the
  fall of PD, until CAL_DONE rises again. A stopped CLK is allowed only while CAL_DONE is high.
- PD, RST_N low and a loss of the core's bg_ok clear CAL_DONE at once, without a clock edge.
- VREF is valid only while CAL_DONE is high.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics; npn_array, res_array, mirror and bias are typed out by the generator beside them, the two arrays from tables that their layouts read too |
| layout/ | Magic scripts that draw npn_array, res_array and ota_trim, and npn_array's extraction with the script that mends it (`make layout`, see `doc/layout.rst`) |
| spice/ | bgr.spice (core level) and hanvex.spice (top), hand-written |
| rtl/ | hanvex_cal.sv, its d_cosim wrapper, and the real-number model hanvex_model.sv |
| benches/ | one ngspice deck for each row; those that need the trimmed circuit run the power-up calibration with the logic in d_cosim (calibrate.spice, calibrate.ng) and hold its code (hold.ng); loop.tcl writes its own deck around a copy of bgr taken from spice/bgr.spice; model.tcl runs the block decks in benches/model, fits the model and compares it with the transistors |
| tools/ | the box-method TC, T·lnT crossover and offset extractors, the subckt copier that loop.tcl uses, the layout rule script, and the `make typ`, `corners` and `mc` scripts (Tcl), and the datasheet generator with its plots and GDS box reader |
| tests/ | unit tests of the extractors and the rule script, the logic bench and reset test, block benches (the ota_trim bench with its own stepped search, tests/blocks/search.ng), test inputs and case lists (tests/cases), planted faults |
| flow/ | the OpenROAD flow script for the logic |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and its runs, layout, layout rules, mismatch breakdown, notes on design failures, plots |
