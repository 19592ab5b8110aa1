# Hanvex

Hanvex is a self-calibrating, curvature-compensated, current-mode bandgap reference and bias
generator for the analog front end of a CMOS image sensor, on IHP SG13G2. It gives VREF near
1.000 V from a 3.0 to 3.6 V supply, four 5 uA sink and two 5 uA source bias outputs, and trims
its own PTAT-loop offset at power-up. A T·lnT current, which flows only above its crossover,
flattens the hot half of the temperature curve. A 6-bit successive-approximation search, run
by a small state machine at 1 MHz, finds the trim code through a clocked latch.

## Block diagram

```
 VDD ──┬──────────────────────────── bgr (spice/bgr.spice) ───────────────────────────┐
       │  startup ──kick/preset──▶ mirror: PMOS cascode bank, PTAT / CTAT / TlnT lines  │
       │     │                        │ copies into R4 ──────────────────────────────────┼── VREF
       │     │ bg_ok                  │ copies into bias ──▶ bias ───────────────────────┼── IBN[3:0], IBP[1:0]
       │     │                ota_trim (PTAT)   ota (CTAT)   ota (TlnT)                  │
       │     │                  │ NX/NY            │            │                        │
       │     │                npn_array (QA 4, QB 32, QP 4, QK 4) + res_array (R1..R4)   │
       │     │                  │                                                        │
       │     │                latch ──dec                                                │
 ──────┼─────┼──────────────────┼────────────────────────────────────────────────────────┘
       │ level_down        level_down          level_up ×11 (pd, cal, search, eq, strobe, trim)
 VDDD ─┴─────┴──────────────────┴───────▶ hanvex_cal (rtl/hanvex_cal.sv) ◀── CLK RST_N PD RECAL
                                                   └──▶ CAL_DONE, TRIM[5:0]
```

## Results

Figures on the schematic (transistor level, estimated wire loads), from the runs named in each
row. Only the typical corner has been run so far for most rows; the full list of open items is
`signoff/pending`.

RESULTS_TABLE

## Getting started

On a machine of this project's kind (the IHP PDK in /opt/pdk and the EDA tools on PATH):

    make typ TEMP=-40     # the whole circuit at typical and -40 C: VREF, six bias currents, trim code
    make test             # build from source, unit and block tests, then signoff run on signoff/*.toml

`make typ` takes about three minutes and `make test` about NN minutes on 8 cores. `.ci/run` runs
`make test` in a clean HOME and ends with a count of passed and failed checks.

The project needs `signoff`, the sign-off command installed on this machine, which judges every
row of the specification from the project's own benches. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Today it ends in `SIGNOFF OPEN`, because the rows listed in
`signoff/pending` are not met or not built yet.

Other tools, used where they lie: ngspice 45 with the IHP models and XSPICE (d_cosim runs the
calibration logic in Icarus), xschem for the leaf-cell netlists, Icarus Verilog, and the
OpenROAD flow for the logic.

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
| CAL_DONE | output | VDDD | high once calibrated and settled |
| TRIM[5:0] | output | VDDD | trim code in use, two's complement |

## Integration rules

- RST_N must stay low until VDD and VDDD are in range.
- CLK must run while CAL_DONE is low. It must also run from before a RECAL edge, and from the
  fall of PD, until CAL_DONE rises again. A stopped CLK is allowed only while CAL_DONE is high.
- PD, RST_N low and a loss of the core's bg_ok clear CAL_DONE at once, without a clock edge.
- VREF is valid only while CAL_DONE is high.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics; npn_array, res_array, mirror and bias are typed out by the generator beside them |
| spice/ | bgr.spice (core level) and hanvex.spice (top), hand-written |
| rtl/ | hanvex_cal.sv and its d_cosim wrapper |
| benches/ | one ngspice deck for each row, with the shared trim search (search.ng) |
| tools/ | the box-method TC and offset extractors (Tcl), and `make typ` |
| tests/ | unit tests of the extractors, the logic bench and reset test, block benches, planted faults |
| flow/ | the OpenROAD flow script for the logic |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
