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

Every block is a hand-written ngspice subcircuit in netlist/, built from the PDK's devices (nfet_01v8_lvt, nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, the well diodes and the vertical bipolars). The core, the error amplifier (colrail_ota) and the body-bias generator (colrail_bbgen), is drawn by two gdstk scripts in layout/, checked in Magic and netgen, and simulated from its extraction; the pass device, divider, range switch and wells are still schematics. The design is described in the Colrail architecture document, the review of its plan in the design review, and the failures met on the way in the design notes, all in doc/. The datasheet in doc/ gives the main figures and curves.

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

The table below is the regulator's `signoff run signoff/colrail.toml` in the CI run of commit 24c2b15, ending SIGNOFF PASS. colrail_ota and colrail_bbgen were simulated from their extracted layouts (capacitance only) and the pass device, divider, range switch and wells from their schematics, so every figure comes from that mixed netlist. signoff's own table calls such a run "on the schematic", because not every block is extracted. Each cell is the worst figure at that corner; a count in parentheses is the number of values behind it (30 mismatch samples, or one margin per load). Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one. The rows gm_full and gm_lp and the model's own rows (model_shape, model_vin_ends, model_vref_moved and vout_model_v) are the project's, in signoff/colrail.toml; the model rows compare the behavioural model with the transistors at the same corner. The table was written by `python3 -m colrail.results` from build/signoff/colrail/spec/values.csv.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ (%) | max 2.5 | 0.3613 |  |  |  | met |
| function (%) | max 2.5 | 0.3613 | 0.4492 | 0.3033 | 0.1901 | met |
| accuracy_full (%) | max 2.5 | 0.09377 | 0.07237 | 0.1918 | 0.2676 | met |
| accuracy_lp (%) | max 2.5 | 0.3757 | 0.5267 | 0.2816 | 0.1176 | met |
| accuracy_full_mismatch (%) | max 2.5 | 0.5472 (30) | 0.5411 (30) | 0.542 (30) | 0.6201 (30) | met |
| accuracy_lp_mismatch (%) | max 2.5 | 0.9923 (30) | 1.131 (30) | 0.8153 (30) | 0.6945 (30) | met |
| dropout (mV) | max 280 |  | 112.6 | 105.9 |  | met |
| step_full_droop (mV) | max 120 | 93.72 | 77.22 | 118 | 116.4 | met |
| step_full_peak (mV) | max 120 | 86.29 | 70.24 | 111.8 | 107.6 | met |
| step_full_settle (us) | max 5 | 1.285 | 1.128 | 1.353 | 1.377 | met |
| step_lp_droop (mV) | max 120 | 89.24 | 70.94 | 111.5 | 111.6 | met |
| step_lp_peak (mV) | max 120 | 88.06 | 70.85 | 111.8 | 109.6 | met |
| step_lp_settle (us) | max 20 | 1.792 | 1.519 | 3.093 | 3.052 | met |
| pm_full (deg) | min 50 | 60.01 (5) | 66.09 (5) | 64.53 (5) | 53.69 (5) | met |
| pm_lp (deg) | min 50 | 67.97 (4) | 72.21 (4) | 72.76 (4) | 65.1 (4) | met |
| startup_full_settle (us) | max 20 | 1.807 | 3.655 | 2.453 | 1.524 | met |
| startup_full_overshoot (%) | max 5 | 0.7242 | 0.5377 | 0.5103 | 0.647 | met |
| startup_lp_settle (us) | max 20 | 8.535 | 12.09 | 11.42 | 6.901 | met |
| startup_lp_overshoot (%) | max 5 | 2.082 | 1.803 | 2.315 | 2.054 | met |
| bbgen_startup (us) | max 20 | 7.997 | 12.76 | 11.74 | 5.458 | met |
| iq_full_typ (uA) | max 100 | 94.83 |  |  |  | met |
| iq_lp_typ (uA) | max 20 | 17.72 |  |  |  | met |
| iq_full_hot (uA) | max 250 |  |  |  | 94.33 | met |
| iq_lp_hot (uA) | max 60 |  |  |  | 18.15 | met |
| model_loadreg (mV) | max 2 | 0.0337 | 0.04824 | 0.08171 | 0.09669 | met |
| psrr (dB) | min 30 | 38.41 | 36.34 | 35.43 | 37.12 | met (stretch) |
| noise (uVrms) | max 60 | 35.05 | 32 | 37.45 | 39.57 | met (stretch) |
| gm_full (dB) | min 10 | 11.76 (5) | 10.9 (5) | 12.69 (5) | 13.14 (5) | met |
| gm_lp (dB) | min 10 | 21.71 (4) | 19.78 (4) | 22.66 (4) | 22.27 (4) | met |
| model_shape (mV) | max 0.25 | 0.04264 | 0.0771 | 0.1035 | 0.0977 | met |
| model_vin_ends (mV) | max 2 | 0.04799 | 0.06894 | 0.08448 | 0.09669 | met |
| model_vref_moved (mV) | max 2 | 0.03261 | 0.04736 | 0.07939 | 0.09952 | met |
| vout_model_v (V) | 1.2675 to 1.3325 | 1.3 | 1.3 | 1.301 | 1.302 | met |

Every row is met at every corner, model_loadreg and the model's own rows included, and PSRR (a stretch row) is 35 to 38 dB at 100 kHz with the supply feedforward into the pass gate. The only open item in signoff/pending, which CI prints, is the overshoot of a VIN ramp with EN tied to VIN, a printed figure that no row of the specification judges. The crossings outside the four corners are in the tables Crossings, extracted core and Crossings, schematic core in doc/, each naming its run. On the extracted core every row is met at every crossing, with the least margin in the full-range droop (118.3 mV at ff_hot_rc_high) and the full-range gain margin (10.6 dB at ss_cold_top). The datasheet (doc/datasheet.md) gives every row's typical and worst figure, the model's curves and the yield table of `make yield`.

### Drawn core

| Cell | Size | Area | Wiring capacitance | DRC | LVS | Block rows (worst of four corners) |
|---|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean (KLayout deck and Magic) | match, 52 devices | boost hysteresis 0.012 mV (at most 5), balance-current shift 1.2e-4 % (at most 1), peak current ratio 1.28 (at most 2) |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean (KLayout deck and Magic) | match | loop phase margin 68.9 deg (at least 50), gain margin 12.3 dB (at least 10) |

Both come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run, which also plants the missing deep n-well under the OTA's NMOS drain halves and sees LVS fail on it (VBN shorted to the substrate). The regulator's configuration plants three faults, each a patch in tests/faults/ applied to a copy. The Miller capacitor returned to VIN makes pm_full fall to about -21 deg. A divider unit dropped from the bottom string fails accuracy_full on the transistors (4.1 % at ff_hot) and, in a second entry, vout_model_v (1.352 V), because the model is fitted from the faulted divider. An OTA of infinite gain in the model fails model_shape (2.6 mV against 0.25 mV).

![colrail_ota layout](doc/img/colrail_ota_layout.png)
![colrail_bbgen layout](doc/img/colrail_bbgen_layout.png)

## Use

Two commands do all of the set-up on a fresh machine (Python packages from requirements.txt):

| Command | What it does |
|---|---|
| `make` | the main job: the function testbench at the typical corner, printing VOUT through enable, 1 and 5 mA, the low-power range and back |
| `make test` | the unit tests (pytest), the drawn core, and `signoff run` on every configuration in signoff/ |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | runs layout/colrail_ota.py and layout/colrail_bbgen.py, which write build/gds/colrail_ota.gds and build/gds/colrail_bbgen.gds |
| `make crossings` | outside CI: each block's benches at the eight crossings in crossings/, on the extracted core, with the verdicts written into doc/ (about 6 minutes on 8 cores) |
| `make crossings-schematic` | the same on the schematics |
| `make yield` | after a signoff run of colrail.toml: 100,000 samples of the behavioural model's mismatch terms at each corner, against the run's 30 transistor samples, into doc/yield.md (about 3 minutes) |
| `make plots` | after a signoff run of colrail.toml: the datasheet plots in doc/img/ |

`make gmid` sweeps the PDK's nfet_01v8_lvt, nfet_01v8 and pfet_01v8 over L and body bias and writes gm/ID tables to build/gmid/.

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice and the SKY130 PDK under $PDK_ROOT. Only the last line of a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. Colrail has no clocked or synthesised logic, so the logic checks (the reset test in Icarus, the OpenROAD flow and the logic fault) do not apply.

## Layout

| Path | Contents |
|---|---|
| netlist/ | the six leaf blocks and the top level (colrail.spice, instances and one estimated wire load) |
| bench/ | plain ngspice testbenches, one for each bench of the plan, the loop-probe copy of the top level, and the block and whole-regulator decks of the model bench (model_*.sp) |
| layout/ | the gdstk scripts of the drawn core |
| crossings/ | configurations that add the crossings to each configuration's corners, for `make crossings` |
| colrail/ | measurement helpers (measure.py), testbench post scripts (post.py, blocks.py), the ngspice calls of the command benches (spice.py), the loop benches (loop.py, bbgen_loop.py), the behavioural model (model.py) and its three benches (model_bench.py), the yield table (yields.py), the crossings run (crossings.py), the gm/ID sweep (gmid.py), the results table (results.py) and the datasheet plots (plots.py) |
| tests/ | known-answer tests of the measurements and checks of the benches; own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the regulator's configuration, one configuration for each drawn cell, and the pending list |
| doc/ | architecture, design review, design notes, datasheet and its plots (img/, drawn by `make plots` after a signoff run), the yield table (yield.md, written by `make yield`) and the crossing tables |
