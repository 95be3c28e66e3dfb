# Colrail

Colrail is a capless low-dropout regulator for the always-on domain of a handset SoC, in SKY130. It delivers 1.30 V at up to 10 mA from a 1.6 to 1.95 V rail, from -20 to 85 C, into an on-chip 100 pF load. The LP pin selects a low-power range of 1 mA at about a fifth of the quiescent current. The error amplifier and the pass device are self-cascodes whose drain-side halves sit in forward-biased wells: NMOS drain halves in deep-n-well isolated p-wells at VBN, about 0.4 V above ground, and PMOS drain halves in their own n-wells at VBP, about 0.4 V below VIN. The forward bias falls as temperature rises, so the junction current stays small when hot.

```
 VREF ---------------------------------+ ref
 IBIAS --> [range] --ib, ibst, sthold--> [ota] --out = GATE--+--[Rz]--[Cc]--+
 EN, LP -->   |   en_b, enb_b, lp_b      ^ fb      ^ vout    |              |
              |   bleeder on VOUT        |         |      [pass] VIN -> VOUT --+-- VOUT (100 pF)
           [bbgen] VBN, VBP --> ota, pass |         |         |                 |
                                   FB <-- [divider] <--------+-----------------+
 [wells]: well diodes and parasitic bipolars of every forward-biased well
```

Every block is a hand-written ngspice subcircuit in netlist/, built from the PDK's devices (nfet_01v8_lvt, nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, the well diodes and the vertical bipolars). The design is described in the Colrail architecture document, the review of its plan in the design review, and the failures met on the way in the design notes, all in doc/. The datasheet in doc/ gives the main figures and curves.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V input rail |
| VSS | ground | ground and substrate |
| VOUT | output | 1.30 V, 0.1 to 10 mA (full range) or 0.05 to 1 mA (low-power range) |
| VREF | input | 0.9 V reference, gate only |
| IBIAS | input | 1 uA sourced into the pin from VIN; it must be present whenever EN is high |
| EN | input | 1 enables; 0 turns every current off (the IBIAS diode stays connected) and pulls the pass gate to VIN |
| LP | input | 1 selects the low-power range |

## Results

The table below is the last `signoff run signoff/colrail.toml`, on the schematic netlists of commit ade9cd0 (no layout is drawn yet), ending SIGNOFF OPEN. Each cell is the worst figure at that corner; a count in parentheses is the number of values behind it (30 mismatch samples, or one phase margin per load). The table was written by `python3 -m colrail.results` from build/signoff/colrail/spec/values.csv.

Corners: tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ (%) | max 2.5 | 0.3556 |  |  |  | met |
| function (%) | max 2.5 | 0.3556 | 0.4514 | 0.311 | 0.1399 | met |
| accuracy_full (%) | max 2.5 | 0.1407 | 0.1872 | 0.1515 | 0.1928 | met |
| accuracy_lp (%) | max 2.5 | 0.3759 | 0.522 | 0.2998 | 0.1725 | met |
| accuracy_full_mismatch (%) | max 2.5 | 0.6157 (30) | 0.5283 (30) | 0.6619 (30) | 0.7914 (30) | met |
| accuracy_lp_mismatch (%) | max 2.5 | 0.8589 (30) | 1.02 (30) | 0.9617 (30) | 1.11 (30) | met |
| dropout (mV) | max 280 |  | 116 | 105.1 |  | met |
| step_full_droop (mV) | max 120 | 87.34 | 71.5 | 108.9 | 108.5 | met |
| step_full_peak (mV) | max 120 | 81.65 | 67.08 | 105.5 | 101.9 | met |
| step_full_settle (us) | max 5 | 1.156 | 1.131 | 1.202 | 1.336 | met |
| step_lp_droop (mV) | max 120 | 85.43 | 67.55 | 106.7 | 106.2 | met |
| step_lp_peak (mV) | max 120 | 85.29 | 68.61 | 107.9 | 106.5 | met |
| step_lp_settle (us) | max 20 | 3.233 | 2.647 | 4.698 | 4.157 | met |
| pm_full (deg) | min 50 | 66.22 (5) | 72.27 (5) | 70.63 (5) | 58.95 (5) | met |
| pm_lp (deg) | min 50 | 70.52 (4) | 75.55 (4) | 74.94 (4) | 67.1 (4) | met |
| startup_full_settle (us) | max 20 | 2.553 | 4.377 | 3.312 | 2.29 | met |
| startup_full_overshoot (%) | max 5 | 0.2473 | 0.4328 | 0.2437 | 0.005106 | met |
| startup_lp_settle (us) | max 20 | 4.203 | 7.642 | 5.476 | 3.416 | met |
| startup_lp_overshoot (%) | max 5 | 1.406 | 0.9954 | 1.329 | 1.323 | met |
| bbgen_startup (us) | max 20 | 8.011 | 11.2 | 12.26 | 7.248 | met |
| iq_full_typ (uA) | max 100 | 88.37 |  |  |  | met |
| iq_lp_typ (uA) | max 20 | 17.03 |  |  |  | met |
| iq_full_hot (uA) | max 250 |  |  |  | 87.73 | met |
| iq_lp_hot (uA) | max 60 |  |  |  | 17.45 | met |
| model_loadreg (mV) | max 2 | no value | no value | no value | no value | not measured |
| psrr (dB) | min 30 | 15.81 | 15.95 | 15.08 | 15.42 | missed (stretch) |
| noise (uVrms) | max 60 | 31.51 | 29.36 | 33.87 | 35.19 | met (stretch) |


The model row has no bench yet, and PSRR (a stretch row) is about 15 dB at 100 kHz against 30 dB. Every open item is listed in signoff/pending, which CI prints.

## Use

Two commands do all of the set-up on a fresh machine (Python packages from requirements.txt):

| Command | What it does |
|---|---|
| `make` | the main job: the function testbench at the typical corner, printing VOUT through enable, 1 and 5 mA, the low-power range and back |
| `make test` | the unit tests (pytest) and `signoff run` on every configuration in signoff/ |

`make gmid` sweeps the PDK's nfet_01v8_lvt, nfet_01v8 and pfet_01v8 over L and body bias and writes gm/ID tables to build/gmid/.

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice and the SKY130 PDK under $PDK_ROOT. Only the last line of a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. Colrail has no clocked or synthesised logic, so the logic checks (the reset test in Icarus, the OpenROAD flow and the logic fault) do not apply.

## Layout

| Path | Contents |
|---|---|
| netlist/ | the six leaf blocks and the top level (colrail.spice, instances and estimated wire loads) |
| bench/ | plain ngspice testbenches, one for each bench of the plan, and the loop-probe copy of the top level |
| colrail/ | measurement helpers (measure.py), testbench post scripts (post.py), the gm/ID sweep (gmid.py), the results table (results.py) and the datasheet plots (plots.py) |
| tests/ | known-answer tests of the measurements and checks of the benches; own inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | architecture, design review, design notes, datasheet and its plots (img/, drawn by `python3 -m colrail.plots` after a signoff run) |
