# Colrail datasheet

Colrail regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load, from -20 to 85 C. It needs no external capacitor. The error amplifier and the pass device are self-cascodes whose drain halves sit in wells forward-biased by about 0.4 V, which the on-chip body-bias generator supplies. In the full range a supply feedforward into the pass gate keeps 35 dB of supply rejection at 100 kHz.

Unless a figure says otherwise, it comes from the `signoff run` of signoff/colrail.toml in the CI run of commit 24c2b15, on transistors, with the drawn core (colrail_ota and colrail_bbgen) simulated from its extracted layout (capacitance only) and the pass device, divider, range switch and wells as schematics. Figures marked "model" come from the behavioural model, fitted at each corner in the same run. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one. Every row at every corner is in the README.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V input rail |
| VSS | ground | ground and substrate |
| VOUT | output | 1.30 V, 0.1 to 10 mA (full range) or 0.05 to 1 mA (low-power range) |
| VREF | input | 0.9 V reference, gate only |
| IBIAS | input | 1 uA sourced into the pin from VIN, present whenever EN is high |
| EN | input | high enables; low turns every current off except IBIAS and pulls the pass gate to VIN |
| LP | input | high selects the low-power range |

## Operating conditions

| Parameter | Condition | Value |
|---|---|---|
| VIN | | 1.6 to 1.95 V |
| Temperature | junction | -20 to 85 C |
| Load current | full range / low-power range | 0.1 to 10 mA / 0.05 to 1 mA |
| Load capacitance | on-chip, at VOUT | 100 pF |
| VREF | source resistance up to 10 kOhm | 0.9 V |
| IBIAS | source resistance 20 MOhm or more | 1 uA |
| EN, LP high | through up to 1 kOhm, as tested | 1.6 V to VIN |
| EN, LP low | through up to 1 kOhm, as tested | 0 V |

## Electrical characteristics

Typical is tt. The worst corner is the one of the four where the figure is closest to its limit.

| Parameter | Bench | Condition | Typical | Worst corner | Limit | Source |
|---|---|---|---|---|---|---|
| Output error, full range | accuracy_full | 0.1 to 10 mA, VIN 1.6 to 1.95 V | 0.09 % | 0.27 % (ff_hot) | 2.5 % | transistors, extracted core |
| Output error, full range, 30 mismatch samples | accuracy_full | as above, worst sample | 0.55 % | 0.62 % (ff_hot) | 2.5 % | transistors, extracted core |
| Output error, low-power range | accuracy_lp | 0.05 to 1 mA, VIN 1.6 to 1.95 V | 0.38 % | 0.53 % (ss_cold) | 2.5 % | transistors, extracted core |
| Output error, low-power range, 30 mismatch samples | accuracy_lp | as above, worst sample | 0.99 % | 1.13 % (ss_cold) | 2.5 % | transistors, extracted core |
| Whole-circuit function | function | enable, 1 and 5 mA, low-power range and back | 0.36 % | 0.45 % (ss_cold) | 2.5 % | transistors, extracted core |
| Dropout | dropout | 10 mA, VOUT 1 % low, slow corners | | 113 mV (ss_cold) | 280 mV | transistors, extracted core |
| Load step, full range, droop / overshoot | step_full | 0.1 to 10 mA, 1 us edges | 94 / 86 mV | 118.0 / 111.8 mV (ss_hot) | 120 mV | transistors, extracted core |
| Load step, low-power range, droop / overshoot | step_lp | 0.05 to 1 mA, 1 us edges | 89 / 88 mV | 111.6 (ff_hot) / 111.8 mV (ss_hot) | 120 mV | transistors, extracted core |
| Settling to 1 % after a step, full / low-power | step_full, step_lp | | 1.3 / 1.8 us | 1.4 (ff_hot) / 3.1 us (ss_hot) | 5 / 20 us | transistors, extracted core |
| Phase margin, full / low-power | loop_full, loop_lp | every load of the range's span | 60 / 68 deg | 54 / 65 deg (ff_hot) | 50 deg | transistors, extracted core |
| Gain margin, full / low-power | loop_full, loop_lp | every load of the range's span | 11.8 / 21.7 dB | 10.9 / 19.8 dB (ss_cold) | 10 dB | transistors, extracted core |
| Start-up from EN to 1 %, full / low-power | startup_full, startup_lp | 10 mA / 1 mA and light load | 1.8 / 8.5 us | 3.7 / 12.1 us (ss_cold) | 20 us | transistors, extracted core |
| Start-up overshoot, full / low-power | startup_full, startup_lp | | 0.72 / 2.1 % | 0.72 (tt) / 2.3 % (ss_hot) | 5 % | transistors, extracted core |
| Body-bias generator start-up | bbgen_startup | to 1 % of its levels | 8.0 us | 12.8 us (ss_cold) | 20 us | transistors, extracted core |
| Quiescent current, full / low-power | iq_full, iq_lp | no load, VIN and well currents included | 94.8 / 17.7 uA | 94.3 / 18.1 uA (ff_hot) | 100 / 20 uA (tt), 250 / 60 uA (ff_hot) | transistors, extracted core |
| PSRR | psrr | 100 kHz, 10 mA | 38.4 dB | 35.4 dB (ss_hot) | 30 dB (stretch) | transistors, extracted core |
| Output noise | noise | 10 Hz to 100 kHz, 10 mA, from .noise | 35.0 uVrms | 39.6 uVrms (ff_hot) | 60 uVrms (stretch) | transistors, extracted core |
| Model against transistors, load regulation | model | corner's VIN, both ranges | 0.034 mV | 0.097 mV (ff_hot) | 2 mV | model against transistors, extracted core |
| Model against transistors, curve less its 1 mA point | model | every VIN and REF run | 0.043 mV | 0.103 mV (ss_hot) | 0.25 mV | model against transistors, extracted core |
| Model against transistors, VIN ends / REF at 0.92 V | model | both ranges | 0.048 / 0.033 mV | 0.097 / 0.100 mV (ff_hot) | 2 mV | model against transistors, extracted core |
| Nominal output | model | 1 mA, full range, corner's VIN | 1.3001 V | 1.3018 V (ff_hot) | 1.2675 to 1.3325 V | model |

The gain margin is taken where the loop phase at the pass gate first reaches -180 deg, at each load of the span (0.1, 0.3, 1, 3 and 10 mA, or 0.05, 0.1, 0.3 and 1 mA). The worst is 1 mA at ss_cold. Outside the four corners, the crossings run by `make crossings` are in the table Crossings, extracted core, in doc/, which names its own run. On the extracted core every row is met at every crossing, with the least margin in the full-range droop (118.3 mV at ff_hot_rc_high) and the full-range gain margin (10.6 dB at ss_cold_top).

## Behavioural model

The model solves four block equations for VOUT: the divider's ratio, the OTA's input error against its output (offset, gain and curvature at each VIN), the pass device's measured drain current against V_SG and V_SD, and the range switch's bleeder. Each is fitted at every corner from simulations of that block alone, so the model moves with the corner and with any change to a block. The Colrail architecture document gives the equations. Dropout comes out of the same equations, where the OTA runs out of gate swing and the pass device leaves saturation.

| Corner | OTA offset at 1 mA, full / low-power | OTA gain at 1 mA, full / low-power | OTA offset sigma, full / low-power | Divider ratio sigma |
|---|---|---|---|---|
| tt | 0.09 / -3.11 mV | 47.3 / 48.9 dB | 2.12 / 2.86 mV | 0.029 % |
| ss_cold | 0.12 / -3.91 mV | 51.2 / 52.4 dB | 2.07 / 2.82 mV | 0.029 % |
| ss_hot | 0.42 / -2.31 mV | 46.2 / 46.1 dB | 2.10 / 2.57 mV | 0.029 % |
| ff_hot | 1.23 / -1.01 mV | 43.3 / 43.7 dB | 2.18 / 2.76 mV | 0.029 % |

The offsets are input-referred systematic offsets with no mismatch, at the corner's VIN. The sigmas come from 30 fixed-seed mismatch runs of the OTA (with its range switch, generator and pass gate) and of the divider, alone.

![Load regulation, model and transistors](img/model_loadreg.png)

Load regulation at each corner's VIN: the model's curve (lines) and the transistor points of the model bench (circles), in the CI run of commit 24c2b15.

![Line regulation, model and transistors](img/model_linereg.png)

Line regulation at the lightest and heaviest load of each range: the model (lines, solid and dashed) and the transistor points at 1.6 V, 1.95 V and the corner's VIN (circles), same run.

## Yield

`make yield` draws 100,000 samples of the model's mismatch terms at each corner and takes each sample's worst output error over the accuracy benches' grid of VIN and load, the figure that the transistor mismatch rows judge. The table Output-accuracy yield in doc/ holds the full comparison with the 30 transistor samples of the same run and their confidence bands.

| Corner | Range | Model mean / sigma | Model 99.9th percentile | Model yield at 2.5 % | Transistors, mean / sigma / worst of 30 |
|---|---|---|---|---|---|
| tt | full | 0.279 / 0.143 % | 0.866 % | 100.000 % (0 of 100,000 over) | 0.252 / 0.097 / 0.547 % |
| tt | lp | 0.430 / 0.249 % | 1.355 % | 100.000 % (0 of 100,000 over) | 0.474 / 0.212 / 0.992 % |
| ss_cold | full | 0.245 / 0.140 % | 0.830 % | 100.000 % (0 of 100,000 over) | 0.222 / 0.107 / 0.541 % |
| ss_cold | lp | 0.541 / 0.284 % | 1.495 % | 100.000 % (0 of 100,000 over) | 0.599 / 0.259 / 1.131 % |
| ss_hot | full | 0.332 / 0.146 % | 0.943 % | 100.000 % (0 of 100,000 over) | 0.290 / 0.103 / 0.542 % |
| ss_hot | lp | 0.355 / 0.205 % | 1.153 % | 100.000 % (0 of 100,000 over) | 0.381 / 0.173 / 0.815 % |
| ff_hot | full | 0.393 / 0.156 % | 1.028 % | 100.000 % (0 of 100,000 over) | 0.341 / 0.119 / 0.620 % |
| ff_hot | lp | 0.353 / 0.185 % | 1.107 % | 100.000 % (0 of 100,000 over) | 0.315 / 0.154 / 0.695 % |

In the low-power range the model's mean and sigma lie inside the transistors' 95 % bands at every corner. In the full range the model spreads wider. Its sigma lies above the band at tt (0.143 % against 0.077 to 0.131 %) and at ss_hot (0.146 % against 0.082 to 0.138 %), and its mean lies above the band at ss_hot (by 0.004 %) and ff_hot (by 0.008 %). The model's offset sigma is itself estimated from 30 block samples, and the bands leave that uncertainty out. It moved from 2.88 to 2.12 mV (full range, tt) between the CI runs of commits 6141a6b and c2c87b3, whose only circuit change, a sink that is off after start-up, reordered the random draws. None of the 100,000 samples at any corner and range exceeds 2.5 %. Both runs are the CI run of commit 24c2b15.

## Curves

![Start-up from EN at tt](img/startup_tt.png)

Start-up from EN at 10 mA in the full range and 1 mA in the low-power range (startup_full and startup_lp benches, tt). The low-power figure includes the end of the 10 us start-up hold.

![Full-range load step at three corners](img/step_full.png)

The 0.1 to 10 mA step and its release at tt, ss_hot and ff_hot (step_full bench).

![Loop gain at the pass gate, full range, tt](img/loop_full_tt.png)

Loop gain at the pass gate at 0.1, 1 and 10 mA (loop_full bench, tt). Above the Miller zero the gain levels off between 0 and -10 dB, and the OTA's mirror poles take the phase through -180 deg at 10 to 35 MHz, where the gain is 12 to 18 dB under unity.

![PSRR at 10 mA](img/psrr.png)

Supply rejection at 10 mA in the full range at the four corners (psrr bench). It is 35 to 38 dB at 100 kHz, against the stretch goal of 30 dB, with the supply feedforward into the pass gate that the full range switches in. Above 200 kHz it falls with the loop gain, to about 0 dB at 10 MHz.

![Output noise at 10 mA](img/noise.png)

Output noise density at 10 mA in the full range, from .noise (noise bench). The integral from 10 Hz to 100 kHz is 32 to 40 uVrms.

![VOUT through enable, load steps and range changes, function bench at tt](img/function_tt.png)

VOUT through enable at 5 us, 1 mA, 5 mA, back to 1 mA and 0.5 mA, the low-power range from 125 us and the full range again from 170 us (function bench, tt).

All plots are drawn by `make plots` from the vectors of the run named above.

## Layout

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean | match |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean | match |

Both come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run. The pass device, divider, range switch and wells are not drawn yet.

![colrail_ota layout](img/colrail_ota_layout.png)
![colrail_bbgen layout](img/colrail_bbgen_layout.png)

## Operating notes

IBIAS must be present whenever EN is high, because without it the pass gate is held only by leakage. With EN low every current is off except the 1 uA that the SoC sources into the IBIAS diode, and the pass gate is pulled to VIN.

The phase margin at no load (15 to 25 deg) and the gain margin there (4.9 to 13.7 dB) lie outside the specified load spans. They are printed by the loop benches and not guaranteed, so the SoC should keep at least 0.1 mA (0.05 mA in the low-power range) on VOUT.

A 100 us VIN ramp with EN tied to VIN overshoots up to 6.2 % (full range, ss_cold) and 5.5 % (low-power range, ff_hot), which no row of the specification judges. Raising EN after VIN has settled avoids it, and the start-up from EN overshoots under 2.4 %.

When LP falls, the full range's supply feedforward and bleeder switch in at once, and VOUT rises by 42 to 53 mV (worst at ss_cold) before it is back within 1 mV of its level 9 to 12 us later (function bench). Through the change into the low-power range VOUT stays within 10 mV of 1.30 V.
