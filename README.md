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

The table below is the regulator's `signoff run signoff/colrail.toml` in the CI run of commit 9b34cee, ending SIGNOFF OPEN with only the model row open. colrail_ota and colrail_bbgen were simulated from their extracted layouts (capacitance only) and the pass device, divider, range switch and wells from their schematics, so every figure comes from that mixed netlist. signoff's own table calls such a run "on the schematic", because not every block is extracted. Each cell is the worst figure at that corner; a count in parentheses is the number of values behind it (30 mismatch samples, or one margin per load). Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one. The rows gm_full and gm_lp are the project's own, in signoff/colrail.toml. The table was written by `python3 -m colrail.results` from build/signoff/colrail/spec/values.csv.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ (%) | max 2.5 | 0.3648 |  |  |  | met |
| function (%) | max 2.5 | 0.3648 | 0.4617 | 0.3123 | 0.1497 | met |
| accuracy_full (%) | max 2.5 | 0.1372 | 0.1789 | 0.1484 | 0.1917 | met |
| accuracy_lp (%) | max 2.5 | 0.3759 | 0.527 | 0.2806 | 0.1682 | met |
| accuracy_full_mismatch (%) | max 2.5 | 0.5061 (30) | 0.5034 (30) | 0.5531 (30) | 0.4692 (30) | met |
| accuracy_lp_mismatch (%) | max 2.5 | 0.9736 (30) | 1.11 (30) | 0.8714 (30) | 0.7541 (30) | met |
| dropout (mV) | max 280 |  | 113.4 | 106.1 |  | met |
| step_full_droop (mV) | max 120 | 93.35 | 77.14 | 117.7 | 115.6 | met |
| step_full_peak (mV) | max 120 | 85.93 | 70.25 | 111.6 | 107 | met |
| step_full_settle (us) | max 5 | 1.284 | 1.13 | 1.351 | 1.376 | met |
| step_lp_droop (mV) | max 120 | 89.22 | 70.93 | 111.5 | 111.5 | met |
| step_lp_peak (mV) | max 120 | 88.05 | 70.85 | 111.8 | 109.5 | met |
| step_lp_settle (us) | max 20 | 1.791 | 1.519 | 3.092 | 3.09 | met |
| pm_full (deg) | min 50 | 59.98 (5) | 66.07 (5) | 64.51 (5) | 53.62 (5) | met |
| pm_lp (deg) | min 50 | 67.97 (4) | 72.21 (4) | 72.76 (4) | 65.1 (4) | met |
| startup_full_settle (us) | max 20 | 2.577 | 4.369 | 3.349 | 2.324 | met |
| startup_full_overshoot (%) | max 5 | 0.3072 | 0.5318 | 0.2827 | 0.01861 | met |
| startup_lp_settle (us) | max 20 | 8.382 | 11.95 | 11.63 | 6.798 | met |
| startup_lp_overshoot (%) | max 5 | 1.908 | 1.622 | 2.287 | 1.882 | met |
| bbgen_startup (us) | max 20 | 8.026 | 12.76 | 11.73 | 5.509 | met |
| iq_full_typ (uA) | max 100 | 88.37 |  |  |  | met |
| iq_lp_typ (uA) | max 20 | 17.03 |  |  |  | met |
| iq_full_hot (uA) | max 250 |  |  |  | 87.74 | met |
| iq_lp_hot (uA) | max 60 |  |  |  | 17.45 | met |
| model_loadreg (mV) | max 2 | no value | no value | no value | no value | not measured |
| psrr (dB) | min 30 | 15.97 | 16.15 | 15.23 | 15.55 | missed (stretch) |
| noise (uVrms) | max 60 | 31.32 | 29.11 | 33.74 | 34.97 | met (stretch) |
| gm_full (dB) | min 10 | 11.78 (5) | 10.91 (5) | 12.7 (5) | 13.15 (5) | met |
| gm_lp (dB) | min 10 | 21.71 (4) | 19.79 (4) | 22.66 (4) | 22.27 (4) | met |

The model row has no bench yet, and PSRR (a stretch row) is about 15 dB at 100 kHz against 30 dB. Every open item is listed in signoff/pending, which CI prints. The crossings outside the four corners are in the tables Crossings, extracted core and Crossings, schematic core in doc/, each naming its run. Every row is met at every crossing on the extracted core, with the least margin in the full-range droop (117.8 mV at ff, 1.95 V, 85 C, resistors and capacitors high) and the full-range gain margin (10.6 dB at ss, 1.95 V, -20 C).

### Drawn core

| Cell | Size | Area | Wiring capacitance | DRC | LVS | Block rows (worst of four corners) |
|---|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean (KLayout deck and Magic) | match, 52 devices | boost hysteresis 0.012 mV (at most 5), balance-current shift 1.2e-4 % (at most 1), peak current ratio 1.28 (at most 2) |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean (KLayout deck and Magic) | match | loop phase margin 68.9 deg (at least 50), gain margin 12.3 dB (at least 10) |

Both come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run, which also plants the missing deep n-well under the OTA's NMOS drain halves and sees LVS fail on it (VBN shorted to the substrate). The regulator's configuration plants the Miller capacitor returned to VIN (pm_full falls to about -20 deg) and a divider unit dropped from the bottom string (accuracy_full fails).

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
| colrail/ | measurement helpers (measure.py), testbench post scripts (post.py, blocks.py), the ngspice calls of the command benches (spice.py), the loop benches (loop.py, bbgen_loop.py), the behavioural model (model.py) and its bench (model_bench.py), the yield table (yields.py), the crossings run (crossings.py), the gm/ID sweep (gmid.py), the results table (results.py) and the datasheet plots (plots.py) |
| tests/ | known-answer tests of the measurements and checks of the benches; own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the regulator's configuration, one configuration for each drawn cell, and the pending list |
| doc/ | architecture, design review, design notes, datasheet and its plots (img/, drawn by `make plots` after a signoff run), the yield table (yield.md, written by `make yield`) and the crossing tables |
