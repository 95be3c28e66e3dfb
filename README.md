# Colrail

Colrail is a capless low-dropout regulator for the always-on domain of a handset SoC, in SKY130. It delivers 1.30 V at up to 10 mA from a 1.6 to 1.95 V rail, from -20 to 85 C, into an on-chip 100 pF load. The LP pin selects a low-power range of 1 mA at about a fifth of the quiescent current. The error amplifier and the pass device are self-cascodes whose drain-side halves sit in forward-biased wells: NMOS drain halves in deep-n-well isolated p-wells at VBN, about 0.4 V above ground, and PMOS drain halves in their own n-wells at VBP, about 0.4 V below VIN. The forward bias falls as temperature rises, so the junction current stays small when hot.

```
 VREF ------------------------------------+ ref
 IBIAS --> [range] --ib, ibst, sthold-----> [ota] --out = GATE--+--[Rz]--[Cc]--+
 EN -> [uvlo] -enok-> |  en_b, enb_b, lp_b  ^ fb      ^ vout    |              |
 LP ------------>     |  bleeder on VOUT    |         |      [pass] VIN -> VOUT --+-- VOUT (100 pF)
          full_on, fulln --> [ff] --------------------------->+ |  isense        |
           [bbgen] VBN, VBP --> ota, pass   |  [ilim] <---------+-+ (pulls GATE up) |
                                   FB <-- [divider] <--------------------------------+
 [wells]: well diodes and parasitic bipolars of every forward-biased well
```
Every block is a hand-written ngspice subcircuit in netlist/, built from the PDK's devices (nfet_01v8_lvt, nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, the well diodes and the vertical bipolars). The core, the error amplifier (colrail_ota) and the body-bias generator (colrail_bbgen), is drawn by two gdstk scripts in layout/, checked in Magic and netgen, and simulated from its extraction; the pass device with its current-sense finger, the divider, the range switch with its supply-edge sense, the supply feedforward (colrail_ff), the current limit (colrail_ilim), the undervoltage lockout (colrail_uvlo) and the wells are still schematics. The design is described in the Colrail architecture document, the review of its plan in the design review, and the failures met on the way in the design notes, all in doc/. The datasheet in doc/ gives the main figures and curves.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V input rail |
| VSS | ground | ground and substrate |
| VOUT | output | 1.30 V, 0.1 to 10 mA (full range) or 0.05 to 1 mA (low-power range) |
| VREF | input | 0.9 V reference, gate only |
| IBIAS | input | 1 uA sourced into the pin from VIN; it must be present whenever EN is high |
| EN | input | 1 enables once VIN is above the undervoltage lockout's release (1.26 to 1.44 V); 0 turns every current off (the IBIAS diode stays connected) and pulls the pass gate to VIN |
| LP | input | 1 selects the low-power range |

## Results

The table below is the regulator's `signoff run signoff/colrail.toml` in the CI run of commit 2e179a8 (`bash .ci/run` in a fresh clone), on the same netlists as the commit that carries this README. It ended SIGNOFF OPEN, because two project rows are missed and stand in signoff/pending: the low-power supply step moves VOUT by up to 115.9 mV against 60 mV, and the low-power 100 us VIN ramp overshoots 5.05 % at ff_hot. Every other row is met at every corner. colrail_ota and colrail_bbgen were simulated from their extracted layouts (capacitance only) and the other blocks, the drawn pass device included, from their schematics, so every figure comes from that mixed netlist. signoff's own table calls such a run "on the schematic", because not every block is extracted. Each cell is the worst figure at that corner, and a count in parentheses is the number of values behind it (30 mismatch samples, or one margin per load). Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one. The four rows pm_full_margin, pm_lp_margin, iq_full_budget and iq_lp_budget judge the same figures as pm_full, pm_lp, iq_full_typ and iq_lp_typ.

The rows after noise are the project's own, in signoff/colrail.toml. gm_full and gm_lp hold the gain margin at every load. The four margin rows hold both load steps 10 % under the specification's 120 mV, so that a change that eats the margin fails CI. The range-change rows judge the excursion of VOUT when LP changes under load (0.1 and 1 mA, both directions) and its settling to 2 mV of the new range's own level, and the ramp rows the overshoot of a 100 us VIN ramp with EN tied to VIN. startup_lp_settle_ss_top takes the low-power start-up's settling at ss, 85 C and VIN 1.95 V, between the sign-off corners, where it settles last. The supply-step rows judge VOUT through a 0.35 V supply edge with 1 us edges in both ranges, and the ripple row the time the low-power range spends in the full range under 100 mV of 100 kHz ripple. The short rows judge the VIN current of a 1 ohm short and the release after it, limit_knee the load at which the limit pulls VOUT 5 % low, dropout_with_limit the dropout at the slow corners with the limit in place, dropout_drawn_metal the same with the drawn pass cell's metal and contacts (2.243 Ohm) in series with VIN, the limit-loop rows the margins of the limit's own loop, and the uvlo rows the lockout's thresholds. pm_full_margin, pm_lp_margin and the two budget rows hold the phase margins and the quiescent current at tt with room for the on-chip reference. iq_full_corners records the full-range quiescent current at every corner for the load-step figure of merit (100 pF times the full-range droop times that current, over the 10 mA step squared), which the last line computes from the same run. The model rows compare the behavioural model with the transistors at the same corner. The table was written by `python3 -m colrail.results` from build/signoff/colrail/spec/values.csv.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ (%) | max 2.5 | 0.3635 |  |  |  | met |
| function (%) | max 2.5 | 0.3635 | 0.4209 | 0.2723 | 0.2787 | met |
| accuracy_full (%) | max 2.5 | 0.3184 | 0.2602 | 0.3525 | 0.3914 | met |
| accuracy_lp (%) | max 2.5 | 0.3915 | 0.5343 | 0.3111 | 0.219 | met |
| accuracy_full_mismatch (%) | max 2.5 | 1.048 (30) | 0.9609 (30) | 1.017 (30) | 1.136 (30) | met |
| accuracy_lp_mismatch (%) | max 2.5 | 1.297 (30) | 1.544 (30) | 1.043 (30) | 0.9523 (30) | met |
| dropout (mV) | max 280 |  | 192.9 | 187.2 |  | met |
| step_full_droop (mV) | max 120 | 79.69 | 64.97 | 103.4 | 99.17 | met |
| step_full_peak (mV) | max 120 | 80.03 | 65.83 | 107.4 | 99.97 | met |
| step_full_settle (us) | max 5 | 1.148 | 1.125 | 1.266 | 1.32 | met |
| step_lp_droop (mV) | max 120 | 80.57 | 64 | 103.6 | 101.3 | met |
| step_lp_peak (mV) | max 120 | 81.77 | 65.96 | 106.2 | 102.1 | met |
| step_lp_settle (us) | max 20 | 1.682 | 1.469 | 2.82 | 2.473 | met |
| pm_full (deg) | min 50 | 64.92 (5) | 69.58 (5) | 69.01 (5) | 58.22 (5) | met |
| pm_lp (deg) | min 50 | 69.74 (4) | 74.52 (4) | 73.98 (4) | 66.18 (4) | met |
| startup_full_settle (us) | max 20 | 4.818 | 6.528 | 5.292 | 3.636 | met |
| startup_full_overshoot (%) | max 5 | 1.152 | 0.6323 | 0.8514 | 1.114 | met |
| startup_lp_settle (us) | max 20 | 10.4 | 12.58 | 14 | 8.562 | met |
| startup_lp_overshoot (%) | max 5 | 2.526 | 2.18 | 2.468 | 3.242 | met |
| bbgen_startup (us) | max 20 | 8.642 | 15.39 | 13.55 | 4.356 | met |
| iq_full_typ (uA) | max 100 | 94.88 |  |  |  | met |
| iq_lp_typ (uA) | max 20 | 17.96 |  |  |  | met |
| iq_full_hot (uA) | max 250 |  |  |  | 95.34 | met |
| iq_lp_hot (uA) | max 60 |  |  |  | 18.7 | met |
| model_loadreg (mV) | max 2 | 0.01777 | 0.04451 | 0.1284 | 0.1036 | met |
| psrr (dB) | min 30 | 36.5 | 33.33 | 31.53 | 34.23 | met (stretch) |
| noise (uVrms) | max 60 | 40.28 | 36.07 | 42.09 | 46.16 | met (stretch) |
| gm_full (dB) | min 10 | 11.1 (5) | 10.56 (5) | 12.44 (5) | 12.4 (5) | met |
| gm_lp (dB) | min 10 | 20.78 (4) | 18.91 (4) | 21.82 (4) | 23.12 (4) | met |
| pm_full_margin (deg) | min 55 | 64.92 (5) | 69.58 (5) | 69.01 (5) | 58.22 (5) | met |
| pm_lp_margin (deg) | min 63 | 69.74 (4) | 74.52 (4) | 73.98 (4) | 66.18 (4) | met |
| iq_full_corners (uA) | max 250 | 94.88 | 94.19 | 92.6 | 95.34 | met |
| iq_full_budget (uA) | max 95 | 94.88 |  |  |  | met |
| iq_lp_budget (uA) | max 18 | 17.96 |  |  |  | met |
| step_full_droop_margin (mV) | max 108 | 79.69 | 64.97 | 103.4 | 99.17 | met |
| step_full_peak_margin (mV) | max 108 | 80.03 | 65.83 | 107.4 | 99.97 | met |
| step_lp_droop_margin (mV) | max 108 | 80.57 | 64 | 103.6 | 101.3 | met |
| step_lp_peak_margin (mV) | max 108 | 81.77 | 65.96 | 106.2 | 102.1 | met |
| range_to_lp_excursion (mV) | max 30 | 6.563 | 5.646 | 8.152 | 8.301 | met |
| range_to_full_excursion (mV) | max 30 | 15.14 | 19.12 | 15.05 | 12.01 | met |
| range_to_lp_settle (us) | max 20 | 9.142 | 11.22 | 0.4251 | 0.373 | met |
| range_to_full_settle (us) | max 5 | 1.377 | 1.082 | 2.074 | 1.483 | met |
| supply_step_full_move (mV) | max 60 | 18.12 | 17.39 | 27.27 | 20.73 | met |
| supply_step_full_settle (us) | max 5 | 2.84 | 2.948 | 3.575 | 2.715 | met |
| supply_step_lp_move (mV) | max 60 | 111 | 107.4 | 115.9 | 113.3 | missed |
| supply_step_lp_settle (us) | max 20 | 8.311 | 10 | 11.09 | 7.132 | met |
| supply_ripple_full_on (us) | max 0 | 0 | 0 | 0 | 0 | met |
| startup_full_ramp_overshoot (%) | max 5 | 0.2024 | 1.954e-05 | 0.02833 | 2.835e-06 | met |
| startup_lp_ramp_overshoot (%) | max 5 | 3.412 | 0.9575 | 1.349 | 5.049 | missed |
| startup_lp_settle_ss_top (us) | max 20 |  |  | 16.09 |  | met |
| short_supply (mA) | max 30 | 20.49 | 20.66 | 21.06 | 20.21 | met |
| short_release_overshoot (%) | max 5 | 0.9539 | 0.2762 | 0.8188 | 0.9634 | met |
| short_release_settle (us) | max 20 | 3.483 | 15.3 | 6.033 | 6.216 | met |
| limit_knee (mA) | 12 to 30 | 17.14 | 17.82 | 17.51 | 16.57 | met |
| dropout_with_limit (mV) | max 240 |  | 192.9 | 187.2 |  | met |
| dropout_drawn_metal (mV) | max 252 |  | 215.8 | 210.1 |  | met |
| limit_loop_pm (deg) | min 45 | 85.82 | 90.02 | 73.4 | 63.66 | met |
| limit_loop_gm (dB) | min 10 | 23.46 | 22.18 | 24 | 26.45 | met |
| uvlo_rise (V) | max 1.55 | 1.326 | 1.373 | 1.276 | 1.256 | met |
| uvlo_fall (V) | max 1.45 | 1.269 | 1.314 | 1.209 | 1.2 | met |
| uvlo_hysteresis (mV) | min 20 | 56.85 | 58.41 | 66.59 | 55.92 | met |
| model_shape (mV) | max 0.25 | 0.07981 | 0.06908 | 0.1292 | 0.08625 | met |
| model_vin_ends (mV) | max 2 | 0.0773 | 0.04631 | 0.1284 | 0.1036 | met |
| model_vref_moved (mV) | max 2 | 0.01741 | 0.06961 | 0.1795 | 0.1003 | met |
| vout_model_v (V) | 1.2675 to 1.3325 | 1.298 | 1.299 | 1.299 | 1.3 | met |
| load-step figure of merit (ps) | | 7.56 | 6.12 | 9.57 | 9.45 | computed |

Against the CI run of commit 6d7bf27, startup_lp judges its starts against VOUT's level 145 to 155 us after EN, and the range switch adds 4 uA to the low-power tail for about 11 us after the full range ends, which keeps the new row startup_lp_settle_ss_top at 16.09 us (design notes). The low-power start-up's settling went from 14.42 to 14.00 us (ss_hot), range_to_lp_excursion from 10.38 to 8.30 mV (ff_hot), range_to_lp_settle from 17.63 to 11.22 us (worst now at ss_cold; 0.43 us at ss_hot), and range_to_full_excursion from 18.71 to 19.12 mV (ss_cold). The listed misses moved from 115.7 to 115.9 mV (supply_step_lp_move, ss_hot) and from 5.087 to 5.049 % (startup_lp_ramp_overshoot, ff_hot). The new devices change which mismatch draw falls on which device, and the worst mismatch samples moved from 1.24 to 1.14 % (full, ff_hot) and from 1.43 to 1.54 % (low-power, ss_cold). function went from 0.431 to 0.421 % (ss_cold), the worst short-release overshoot from 0.99 to 0.96 %, PSRR at ss_hot from 31.86 to 31.53 dB and range_to_full_settle from 2.05 to 2.07 us, and every other worst figure moved by under 1 %.

signoff/pending, which CI prints, lists what is not met. The crossings outside the four corners are in the tables Crossings, extracted core and Crossings, schematic core in doc/, each naming its run. On the extracted core at commit 2a2e874 every row is met at every crossing, the full-range loop point at sf, -20 C, 1.6 V and the ramp rows at ff and sf, -20 C, 1.6 V included, except the low-power supply step (97 to 121 mV) and the low-power ramp at ff_cold_top_rc_high and ff_hot_rc_high (5.4 and 6.5 %). Both are listed in signoff/pending. The datasheet (doc/datasheet.md) gives every row's typical and worst figure, the model's curves and the yield table of `make yield`.

### Drawn core

| Cell | Size | Area | Wiring capacitance | DRC | LVS | Block rows (worst of four corners) |
|---|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean (KLayout deck and Magic) | match, 52 devices | boost hysteresis 0.012 mV (at most 5), balance-current shift 1.2e-4 % (at most 1), peak current ratio 1.28 (at most 2) |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean (KLayout deck and Magic) | match | loop phase margin 68.9 deg (at least 50), gain margin 12.3 dB (at least 10) |
| colrail_pass | 96.4 x 142.4 um | 13,729 um2 | 1663 fF | clean (KLayout deck and Magic) | match, 17 devices | gate capacitance to the rails at 10 mA 1.80 pF at ff_hot (at most 1.95; 1.64 pF on the schematic) |

The first two come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run, which also plants the missing deep n-well under the OTA's NMOS drain halves and sees LVS fail on it (VBN shorted to the substrate). The pass device's row comes from `signoff run signoff/colrail_pass.toml` at commit 7a05bf6 with the pass_gate bench added, which also plants its drain-half well drawn into the source-half well and sees LVS fail on it (VIN shorted to VBP). layout/colrail_pass.py computes 22.43 mV from the VIN pin to the VOUT pin at 10 mA: 1.80 mV in metal, vias and local interconnect, and 20.64 mV in the 585-Ohm contacts to the p+ diffusion, four layers of which the current crosses. The row dropout_drawn_metal takes the whole 2.243 Ohm in series with VIN. The regulator's configuration plants four faults, each a patch in tests/faults/ applied to a copy. The Miller capacitor returned to VIN makes the low-power range's 1 mA load step droop 185 to 291 mV against 120 mV (step_lp_droop; `signoff sim` of the patched copy at commit 778aac2), where the loop bench of pm_full falls back to gmin stepping at every point and would set the length of CI. A divider unit dropped from the bottom string fails accuracy_full on the transistors (4.0 % at ff_hot) and, in a second entry, vout_model_v (1.350 V), because the model is fitted from the faulted divider. An OTA of infinite gain in the model fails model_loadreg (1.7 to 3.7 mV against 2 mV; `signoff sim` of the patched copy at commit 778aac2). The model's faults are judged by the two short model benches that can show them, model_nominal and model, which fit the corner's VIN alone. The sense finger's drain returned to VOUT hides the load from the limit and fails short_supply (42 to 106 mA against 30 mA; `signoff sim` of the patched copy at commit cb6e189).

![colrail_ota layout](doc/img/colrail_ota_layout.png)
![colrail_bbgen layout](doc/img/colrail_bbgen_layout.png)
![colrail_pass layout](doc/img/colrail_pass_layout.png)

## Use

Two commands do all of the set-up on a fresh machine (Python packages from requirements.txt):

| Command | What it does |
|---|---|
| `make` | the main job: draws the core (as `make layout`), then runs the function testbench at the typical corner on its extraction, printing VOUT through enable, 1 and 5 mA, the low-power range and back |
| `make test` | the unit tests (pytest), the drawn core, and `signoff run` on every configuration in signoff/ (`bash .ci/run` of commit 2e179a8, which runs both, took 15:49 and 6,255 CPU-s, user plus system, alone on 8 cores) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | runs layout/colrail_ota.py, layout/colrail_bbgen.py and layout/colrail_pass.py, which write build/gds/colrail_ota.gds, build/gds/colrail_bbgen.gds and build/gds/colrail_pass.gds; the pass script also prints its strap resistances, the drop from VIN to VOUT at 10 mA and its well areas |
| `make crossings` | outside CI: each block's benches at the ten crossings in crossings/, on the extracted core, with the verdicts written into doc/ (23 minutes with its six default jobs on 8 cores at commit 2a2e874, beside `make yield`) |
| `make crossings-schematic` | the same on the schematics |
| `make yield` | after a signoff run of colrail.toml: the model_mismatch bench at each corner (30 fixed-seed samples of the OTA and the divider, which the signoff run leaves out because no row judges them), then 100,000 samples of the behavioural model's mismatch terms at each corner, against the run's 30 transistor samples, into doc/yield.md |
| `make plots` | after a signoff run of colrail.toml: the datasheet plots in doc/img/ |

`make gmid` sweeps the PDK's nfet_01v8_lvt, nfet_01v8 and pfet_01v8 over L and body bias and writes gm/ID tables to build/gmid/.

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice and the SKY130 PDK under $PDK_ROOT. Only the last line of a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. Colrail has no clocked or synthesised logic, so the logic checks (the reset test in Icarus, the OpenROAD flow and the logic fault) do not apply.

## Layout

| Path | Contents |
|---|---|
| netlist/ | the nine leaf blocks and the top level (colrail.spice, instances and the estimated wire loads of the nets that no drawn cell reaches) |
| bench/ | plain ngspice testbenches, one for each bench of the plan, the loop-probe copy of the top level, and the block and whole-regulator decks of the model bench (model_*.sp) |
| layout/ | the gdstk scripts of the drawn core and pass device, and their shared layer table (kit.py) |
| crossings/ | configurations that add the crossings to each configuration's corners, for `make crossings` |
| colrail/ | measurement helpers (measure.py), testbench post scripts (post.py, blocks.py), the ngspice calls of the command benches (spice.py), the loop benches (loop.py, bbgen_loop.py), the behavioural model (model.py) and its four benches (model_bench.py), the yield table (yields.py), the finger merge of the extracted pass cell (fingers.py), the crossings run (crossings.py), the gm/ID sweep (gmid.py), the results table (results.py) and the datasheet plots (plots.py) |
| tests/ | known-answer tests of the measurements and checks of the benches; own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the regulator's configuration, one configuration for each drawn cell, and the pending list |
| doc/ | architecture, design review, design notes, datasheet and its plots (img/, drawn by `make plots` after a signoff run), the yield table (yield.md, written by `make yield`) and the crossing tables |
