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

The table below is the regulator's `signoff run signoff/colrail.toml` in the CI run of commit 6776bc8 (`.ci/run` in a fresh clone with the shared folder beside it), which ended SIGNOFF OPEN because one project row, range_to_lp_settle, is missed at ss_hot and stands in signoff/pending. Every other row is met at every corner. colrail_ota and colrail_bbgen were simulated from their extracted layouts (capacitance only) and the pass device, divider, range switch and wells from their schematics, so every figure comes from that mixed netlist. signoff's own table calls such a run "on the schematic", because not every block is extracted. Each cell is the worst figure at that corner, and a count in parentheses is the number of values behind it (30 mismatch samples, or one margin per load). Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one.

The rows after noise are the project's own, in signoff/colrail.toml. gm_full and gm_lp hold the gain margin at every load. The four margin rows hold both load steps 10 % under the specification's 120 mV, so that a change that eats the margin fails CI. The range-change rows judge the excursion of VOUT when LP changes under load (0.1 and 1 mA, both directions) and its settling to 2 mV of the new range's own level, and the ramp rows the overshoot of a 100 us VIN ramp with EN tied to VIN. iq_full_corners records the full-range quiescent current at every corner for the load-step figure of merit (100 pF times the full-range droop times that current, over the 10 mA step squared), which the last line computes from the same run. The model rows compare the behavioural model with the transistors at the same corner. The table was written by `python3 -m colrail.results` from build/signoff/colrail/spec/values.csv.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ (%) | max 2.5 | 0.4061 |  |  |  | met |
| function (%) | max 2.5 | 0.4061 | 0.4941 | 0.3804 | 0.291 | met |
| accuracy_full (%) | max 2.5 | 0.4021 | 0.3678 | 0.4303 | 0.4165 | met |
| accuracy_lp (%) | max 2.5 | 0.3926 | 0.5366 | 0.3104 | 0.2191 | met |
| accuracy_full_mismatch (%) | max 2.5 | 1.17 (30) | 1.16 (30) | 1.168 (30) | 1.195 (30) | met |
| accuracy_lp_mismatch (%) | max 2.5 | 0.8846 (30) | 1.112 (30) | 0.8705 (30) | 0.7752 (30) | met |
| dropout (mV) | max 280 |  | 195.4 | 189.3 |  | met |
| step_full_droop (mV) | max 120 | 79.44 | 64.98 | 103.2 | 99.1 | met |
| step_full_peak (mV) | max 120 | 79.77 | 66.31 | 107.1 | 99.23 | met |
| step_full_settle (us) | max 5 | 1.146 | 1.123 | 1.273 | 1.314 | met |
| step_lp_droop (mV) | max 120 | 80.42 | 63.94 | 103.4 | 101 | met |
| step_lp_peak (mV) | max 120 | 81.62 | 65.87 | 106 | 101.9 | met |
| step_lp_settle (us) | max 20 | 1.678 | 1.468 | 2.804 | 2.47 | met |
| pm_full (deg) | min 50 | 65.03 (5) | 69.67 (5) | 69.09 (5) | 58.32 (5) | met |
| pm_lp (deg) | min 50 | 69.77 (4) | 74.54 (4) | 74.01 (4) | 66.21 (4) | met |
| startup_full_settle (us) | max 20 | 3.27 | 4.013 | 2.859 | 2.598 | met |
| startup_full_overshoot (%) | max 5 | 1.137 | 0.6255 | 0.8412 | 1.08 | met |
| startup_lp_settle (us) | max 20 | 8.217 | 11.95 | 11.22 | 6.72 | met |
| startup_lp_overshoot (%) | max 5 | 1.572 | 1.594 | 1.962 | 1.686 | met |
| bbgen_startup (us) | max 20 | 8.361 | 15.55 | 13.56 | 4.634 | met |
| iq_full_typ (uA) | max 100 | 94.42 |  |  |  | met |
| iq_lp_typ (uA) | max 20 | 17.72 |  |  |  | met |
| iq_full_hot (uA) | max 250 |  |  |  | 94.71 | met |
| iq_lp_hot (uA) | max 60 |  |  |  | 18.19 | met |
| model_loadreg (mV) | max 2 | 0.03061 | 0.04582 | 0.1216 | 0.1018 | met |
| psrr (dB) | min 30 | 33.77 | 32.92 | 30.56 | 31.6 | met (stretch) |
| noise (uVrms) | max 60 | 40.49 | 36.59 | 42.36 | 46.17 | met (stretch) |
| gm_full (dB) | min 10 | 11.19 (5) | 10.64 (5) | 12.54 (5) | 12.49 (5) | met |
| gm_lp (dB) | min 10 | 20.82 (4) | 18.94 (4) | 21.86 (4) | 23.15 (4) | met |
| iq_full_corners (uA) | max 250 | 94.42 | 93.86 | 92.21 | 94.71 | met |
| step_full_droop_margin (mV) | max 108 | 79.44 | 64.98 | 103.2 | 99.1 | met |
| step_full_peak_margin (mV) | max 108 | 79.77 | 66.31 | 107.1 | 99.23 | met |
| step_lp_droop_margin (mV) | max 108 | 80.42 | 63.94 | 103.4 | 101 | met |
| step_lp_peak_margin (mV) | max 108 | 81.62 | 65.87 | 106 | 101.9 | met |
| range_to_lp_excursion (mV) | max 30 | 8.48 | 7.66 | 10.38 | 10.46 | met |
| range_to_full_excursion (mV) | max 30 | 10.32 | 13.43 | 11.2 | 12.38 | met |
| range_to_lp_settle (us) | max 20 | 15.9 | 11.86 | 21.63 | 16.34 | missed |
| range_to_full_settle (us) | max 5 | 1.396 | 1.223 | 1.976 | 1.499 | met |
| startup_full_ramp_overshoot (%) | max 5 | 2.285 | 1.642 | 4.831e-05 | 1.179 | met |
| startup_lp_ramp_overshoot (%) | max 5 | 3.07 | 2.518 | 1.34 | 1.687 | met |
| model_shape (mV) | max 0.25 | 0.03345 | 0.06967 | 0.09795 | 0.08695 | met |
| model_vin_ends (mV) | max 2 | 0.0411 | 0.06253 | 0.1216 | 0.1045 | met |
| model_vref_moved (mV) | max 2 | 0.02869 | 0.06979 | 0.151 | 0.09837 | met |
| vout_model_v (V) | 1.2675 to 1.3325 | 1.298 | 1.298 | 1.298 | 1.3 | met |
| load-step figure of merit (ps) | | 7.5 | 6.1 | 9.52 | 9.39 | computed |

Against the CI run of commit 24c2b15, the full-range load step went from 118.0 / 111.8 mV (droop / overshoot, ss_hot) to 103.2 / 107.1 mV, and the low-power step from 111.5 / 111.8 mV to 103.4 / 106.0 mV. The pass device shrank from 1500 to 800 um a half, which also raised the dropout from 113 to 195 mV (ss_cold), and the full-range booster bias rose to 1.0 uA. The gain margins stay at 10.6 dB or more and the phase margins rose to 58.3 deg (full) and 66.2 deg (low-power). The quiescent current at tt is 94.4 and 17.7 uA. PSRR fell from 35.4 to 30.6 dB at ss_hot and noise rose from 39.6 to 46.2 uVrms at ff_hot, both stretch rows. The worst mismatch sample of the full-range accuracy row rose from 0.62 to 1.20 %. The design notes give the sweep that chose these sizes and every attempt on the way.

signoff/pending, which CI prints, lists what is not met. After LP rises VOUT settles within 2 mV in 21.6 us at ss_hot, against 20 us, because the booster bias falls from 1.0 to 0.25 uA. The crossings outside the four corners are in the tables Crossings, extracted core and Crossings, schematic core in doc/, each naming its run. On the extracted core every row is met at every crossing except at -20 C and 1.6 V: a 100 us VIN ramp overshoots 5.8 to 9.0 % at ff_cold_bottom and sf_cold_bottom, and the full-range loop bench finds no point at 10 mA at sf_cold_bottom. Both are listed in signoff/pending. The datasheet (doc/datasheet.md) gives every row's typical and worst figure, the model's curves and the yield table of `make yield`.

### Drawn core

| Cell | Size | Area | Wiring capacitance | DRC | LVS | Block rows (worst of four corners) |
|---|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean (KLayout deck and Magic) | match, 52 devices | boost hysteresis 0.012 mV (at most 5), balance-current shift 1.2e-4 % (at most 1), peak current ratio 1.28 (at most 2) |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean (KLayout deck and Magic) | match | loop phase margin 68.9 deg (at least 50), gain margin 12.3 dB (at least 10) |

Both come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run, which also plants the missing deep n-well under the OTA's NMOS drain halves and sees LVS fail on it (VBN shorted to the substrate). The regulator's configuration plants three faults, each a patch in tests/faults/ applied to a copy. The Miller capacitor returned to VIN makes pm_full fall to -14.6 deg (ss_cold). A divider unit dropped from the bottom string fails accuracy_full on the transistors (4.0 % at ff_hot) and, in a second entry, vout_model_v (1.350 V), because the model is fitted from the faulted divider. An OTA of infinite gain in the model fails model_shape (4.4 mV against 0.25 mV, ff_hot). The model's faults are judged by the two short model benches that can show them, model_nominal and model_curves.

![colrail_ota layout](doc/img/colrail_ota_layout.png)
![colrail_bbgen layout](doc/img/colrail_bbgen_layout.png)

## Use

Two commands do all of the set-up on a fresh machine (Python packages from requirements.txt):

| Command | What it does |
|---|---|
| `make` | the main job: draws the core (as `make layout`), then runs the function testbench at the typical corner on its extraction, printing VOUT through enable, 1 and 5 mA, the low-power range and back |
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
