# Colrail datasheet

Colrail regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load, from -20 to 85 C. It needs no external capacitor. The error amplifier and the pass device are self-cascodes whose drain halves sit in wells forward-biased by about 0.4 V, which the on-chip body-bias generator supplies. In the full range a supply feedforward into the pass gate keeps supply rejection at 100 kHz over 30 dB at the four sign-off corners.

Unless a figure says otherwise, it comes from the `signoff run` of signoff/colrail.toml at commit b48c4e4, on transistors, with the drawn core (colrail_ota and colrail_bbgen) simulated from its extracted layout (capacitance only) and the other blocks (pass device with its sense finger, divider, range switch, supply feedforward, current limit, lockout and wells) as schematics. Figures marked "model" come from the behavioural model, fitted at each corner in the same run. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with resistors and capacitors high on the slow corners and low on the fast one. Every row at every corner is in the README.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V input rail |
| VSS | ground | ground and substrate |
| VOUT | output | 1.30 V, 0.1 to 10 mA (full range) or 0.05 to 1 mA (low-power range) |
| VREF | input | 0.9 V reference, gate only |
| IBIAS | input | 1 uA sourced into the pin from VIN, present whenever EN is high |
| EN | input | high enables once VIN is above the lockout's release (1.26 to 1.44 V); low turns every current off except IBIAS and pulls the pass gate to VIN |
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
| Output error, full range | accuracy_full | 0.1 to 10 mA, VIN 1.6 to 1.95 V | 0.32 % | 0.39 % (ff_hot) | 2.5 % | transistors, extracted core |
| Output error, full range, 30 mismatch samples | accuracy_full | as above, worst sample | 1.05 % | 1.14 % (ff_hot) | 2.5 % | transistors, extracted core, signoff run at commit 2a2e874 |
| Output error, low-power range | accuracy_lp | 0.05 to 1 mA, VIN 1.6 to 1.95 V | 0.39 % | 0.54 % (ss_cold) | 2.5 % | transistors, extracted core |
| Output error, low-power range, 30 mismatch samples | accuracy_lp | as above, worst sample | 1.30 % | 1.54 % (ss_cold) | 2.5 % | transistors, extracted core, signoff run at commit 2a2e874 |
| Whole-circuit function | function | enable, 1 and 5 mA, low-power range and back | 0.36 % | 0.43 % (ss_cold) | 2.5 % | transistors, extracted core |
| Dropout | dropout | 10 mA, VOUT 1 % low, slow corners | | 193 mV (ss_cold) | 280 mV (240 mV project row) | transistors, extracted core |
| Load step, full range, droop / overshoot | step_full | 0.1 to 10 mA, 1 us edges | 80 / 80 mV | 103.5 / 107.4 mV (ss_hot) | 120 mV (108 mV project rows) | transistors, extracted core |
| Load step, low-power range, droop / overshoot | step_lp | 0.05 to 1 mA, 1 us edges | 81 / 82 mV | 103.6 / 106.2 mV (ss_hot) | 120 mV (108 mV project rows) | transistors, extracted core |
| Settling to 1 % after a step, full / low-power | step_full, step_lp | | 1.1 / 1.7 us | 1.3 (ff_hot) / 2.8 us (ss_hot) | 5 / 20 us | transistors, extracted core |
| Phase margin, full / low-power | loop_full, loop_lp | every load of the range's span | 65 / 70 deg | 58 / 66 deg (ff_hot) | 50 deg (55 / 63 deg project rows) | transistors, extracted core |
| Gain margin, full / low-power | loop_full, loop_lp | every load of the range's span | 11.1 / 20.8 dB | 10.6 / 18.9 dB (ss_cold) | 10 dB | transistors, extracted core |
| Start-up from EN to 1 %, full / low-power | startup_full, startup_lp | 10 mA / 1 mA and light load; low-power range judged against VOUT 145 to 155 us after EN | 4.8 / 10.4 us | 6.5 (ss_cold) / 14.0 us (ss_hot); low-power 16.1 us at ss, 85 C, VIN 1.95 V | 20 us | transistors, extracted core, signoff run at commit 2a2e874 |
| Start-up overshoot, full / low-power | startup_full, startup_lp | low-power range also raised again after 0.5 us of EN low at 0.05 mA | 1.2 / 2.5 % | 1.2 (tt) / 3.2 % (ff_hot) | 5 % | transistors, extracted core, signoff run at commit 2a2e874 |
| Overshoot of a 100 us VIN ramp with EN tied to VIN, full / low-power | startup_full, startup_lp | least and greatest load | 0.2 / 3.4 % | 0.2 (tt) / 5.05 % (ff_hot, missed) | 5 % (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Range change, excursion into the low-power / full range | range_change | LP switched at 0.1 and 1 mA | 6.6 / 15.1 mV | 8.3 (ff_hot) / 19.1 mV (ss_cold) | 30 mV (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Range change, settling to 2 mV of the new range's level, into the low-power / full range | range_change | as above | 9.1 / 1.4 us | 11.2 (ss_cold) / 2.1 us (ss_hot) | 20 / 5 us (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Supply step, VOUT move, full / low-power | supply_step | VIN 1.6 to 1.95 V and back, 1 us edges; 10 and 0.1 mA / 1 and 0.05 mA | 18.1 / 111.0 mV | 27.3 (ss_hot) / 115.9 mV (ss_hot, missed) | 60 mV (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Supply step, settling to 1 % of the new level, full / low-power | supply_step | as above | 2.8 / 8.3 us | 3.6 / 11.1 us (ss_hot) | 5 / 20 us (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Time in the full range under supply ripple, low-power range | supply_step | 100 mV, 100 kHz on 1.6 and 1.95 V, 1 mA | 0 us | 0 us | 0 us (project row) | transistors, extracted core |
| Short-circuit current from VIN, full / low-power | short | VOUT to VSS through 1 ohm for 10 us, from 2 us in | 20.5 / 19.8 mA | 21.1 / 20.6 mA (ss_hot) | 30 mA (project row) | transistors, extracted core, signoff run at commit 2a2e874 |
| Release from a short, overshoot / settling to 1 % | short | both ranges | 0.95 % / 3.5 us | 0.96 % (ff_hot) / 15.3 us (ss_cold) | 5 % / 20 us (project rows) | transistors, extracted core, signoff run at commit 2a2e874 |
| Current limit, load at which VOUT falls 5 % | limit | full range, corner's VIN, load raised at 0.1 mA/us | 17.1 mA | 16.6 mA (ff_hot) to 17.8 mA (ss_cold) | 12 to 30 mA (project row) | transistors, extracted core |
| Current limit's loop, phase / gain margin | loop_limit | VOUT held through 1 ohm at VSS and at 1.235 V | 85.8 deg / 23.5 dB | 63.7 deg (ff_hot) / 22.2 dB (ss_cold) | 45 deg / 10 dB (project rows) | transistors, extracted core |
| Lockout release / trip / hysteresis | uvlo | VIN ramped at 4 mV/us with EN high | 1.326 / 1.269 V / 57 mV | release 1.373 V, trip 1.314 V (ss_cold), hysteresis 56 mV (ff_hot) | release at most 1.55 V, trip at most 1.45 V, hysteresis at least 20 mV on the 4 mV/us ramp (project rows) | transistors, extracted core |
| Body-bias generator start-up | bbgen_startup | to 1 % of its levels | 8.4 us | 15.4 us (ss_cold) | 20 us | transistors, extracted core |
| Quiescent current, full / low-power | iq_full, iq_lp | no load, VIN and well currents included | 94.9 / 17.96 uA | 95.3 / 18.7 uA (ff_hot) | 100 / 20 uA (tt; 95 / 18 uA project rows), 250 / 60 uA (ff_hot) | transistors, extracted core |
| PSRR, full / low-power | psrr | 100 kHz, 10 mA / 1 mA | 36.5 / 8.6 dB | 31.5 (ss_hot) / 7.6 dB (ss_hot) | 30 dB (stretch, full range) | transistors, extracted core, signoff run at commit 2a2e874 |
| Output noise | noise | 10 Hz to 100 kHz, 10 mA, from .noise | 40.3 uVrms | 46.2 uVrms (ff_hot) | 60 uVrms (stretch) | transistors, extracted core |
| Load-step figure of merit | step_full, iq_full | 100 pF x full-range droop x iq_full / (10 mA)^2 | 7.6 ps | 9.6 ps (ss_hot) | | computed from transistor figures |
| Model against transistors, load regulation | model | corner's VIN, both ranges | 0.031 mV | 0.125 mV (ss_hot) | 2 mV | model against transistors, extracted core |
| Model against transistors, curve less its 1 mA point | model_curves | every VIN and REF run | 0.080 mV | 0.129 mV (ss_hot) | 0.25 mV | model against transistors, extracted core |
| Model against transistors, VIN ends / REF at 0.92 V | model_curves | both ranges | 0.074 / 0.029 mV | 0.125 / 0.177 mV (ss_hot) | 2 mV | model against transistors, extracted core |
| Nominal output | model_nominal | 1 mA, full range, corner's VIN | 1.298 V | 1.298 V (tt) | 1.2675 to 1.3325 V | model |

The gain margin is taken where the loop phase at the pass gate first reaches -180 deg, at each load of the span (0.1, 0.3, 1, 3 and 10 mA, or 0.05, 0.1, 0.3 and 1 mA). Outside the four corners, the crossings run by `make crossings` are in the table Crossings, extracted core, in doc/, which names its own run. At commit 2a2e874 every row is met at every crossing except two. The low-power supply step moves VOUT by 97.0 to 121.4 mV against 60 mV, as it does at the four corners. The low-power 100 us VIN ramp overshoots 5.42 % at ff_cold_top_rc_high and 6.52 % at ff_hot_rc_high. The release from a short settles in 19.6 us at fs_cold_bottom (full range; 12.9 us in the low-power range). The least gain margin there is 10.06 dB (full range, ff_cold_top_rc_high).

## Behavioural model

The model solves four block equations for VOUT: the divider's ratio, the OTA's input error against its output (offset, gain and curvature at each VIN), the pass device's measured drain current against V_SG and V_SD, and the range switch's bleeder. Each is fitted at every corner from simulations of that block alone, so the model moves with the corner and with any change to a block. The Colrail architecture document gives the equations. Dropout comes out of the same equations, where the OTA runs out of gate swing and the pass device leaves saturation.

| Corner | OTA offset at 1 mA, full / low-power | OTA gain at 1 mA, full / low-power | OTA offset sigma, full / low-power | Divider ratio sigma |
|---|---|---|---|---|
| tt | -1.31 / -3.26 mV | 44.3 / 49.1 dB | 2.48 / 3.74 mV | 0.034 % |
| ss_cold | -0.88 / -3.99 mV | 48.2 / 52.5 dB | 2.39 / 3.71 mV | 0.034 % |
| ss_hot | -0.97 / -2.59 mV | 43.5 / 46.3 dB | 2.41 / 3.45 mV | 0.034 % |
| ff_hot | -0.21 / -1.93 mV | 41.0 / 45.2 dB | 2.55 / 3.66 mV | 0.034 % |

The offsets are input-referred systematic offsets with no mismatch, at the corner's VIN. The sigmas come from 30 fixed-seed mismatch runs of the OTA (with its range switch, generator and pass gate) and of the divider, alone, in the model_mismatch bench that `make yield` runs. Offsets and gains come from the signoff run at commit 2a2e874, the sigmas from `make yield` on it.

![Load regulation, model and transistors](img/model_loadreg.png)

Load regulation at each corner's VIN: the model's curve (lines) and the transistor points of the model bench (circles), in the signoff run at commit 2a2e874.

![Line regulation, model and transistors](img/model_linereg.png)

Line regulation at the lightest and heaviest load of each range: the model (lines, solid and dashed) and the transistor points at 1.6 V, 1.95 V and the corner's VIN (circles), same run.

## Yield

`make yield` draws 100,000 samples of the model's mismatch terms at each corner and takes each sample's worst output error over the accuracy benches' grid of VIN and load, the figure that the transistor mismatch rows judge. The table Output-accuracy yield in doc/ holds the full comparison with the 30 transistor samples of the same run and their confidence bands.

| Corner | Range | Model mean / sigma | Model 99.9th percentile | Model yield at 2.5 % | Transistors, mean / sigma / worst of 30 |
|---|---|---|---|---|---|
| tt | full | 0.407 / 0.194 % | 1.177 % | 100.000 % (0 of 100,000 over) | 0.473 / 0.224 / 1.048 % |
| tt | lp | 0.494 / 0.306 % | 1.670 % | 100.000 % (0 of 100,000 over) | 0.600 / 0.292 / 1.297 % |
| ss_cold | full | 0.349 / 0.183 % | 1.099 % | 100.000 % (0 of 100,000 over) | 0.422 / 0.224 / 0.961 % |
| ss_cold | lp | 0.584 / 0.344 % | 1.804 % | 100.000 % (0 of 100,000 over) | 0.713 / 0.322 / 1.544 % |
| ss_hot | full | 0.448 / 0.180 % | 1.178 % | 100.000 % (0 of 100,000 over) | 0.513 / 0.208 / 1.017 % |
| ss_hot | lp | 0.431 / 0.266 % | 1.488 % | 100.000 % (0 of 100,000 over) | 0.529 / 0.242 / 1.043 % |
| ff_hot | full | 0.514 / 0.183 % | 1.261 % | 100.000 % (0 of 100,000 over) | 0.569 / 0.211 / 1.136 % |
| ff_hot | lp | 0.431 / 0.256 % | 1.477 % | 100.000 % (0 of 100,000 over) | 0.479 / 0.238 / 0.952 % |

The model's sigma lies inside the transistors' 95 % band at every corner and range, and so does its mean except in the low-power range at ss_cold and ss_hot, where it lies 0.009 and 0.008 % under the band: the model reads the low-power error slightly low there. The model's offset sigma is itself estimated from 30 block samples, and the bands leave that uncertainty out. None of the 100,000 samples at any corner and range exceeds 2.5 %. Both come from the signoff run of commit 2a2e874 and `make yield` on it.

## Curves

![Start-up from EN at tt](img/startup_tt.png)

Start-up from EN at 10 mA in the full range and 1 mA in the low-power range (startup_full and startup_lp benches, tt, signoff run at commit 2a2e874). The low-power figure includes the end of the 10 us start-up hold. A re-enable in the low-power range, with VOUT still charged after a short EN drop, overshoots more than a start from a discharged output: 2.5 % at tt and 3.2 % at ff_hot after 0.5 us of EN low at 0.05 mA. The low-power start settles last with slow devices at 85 C and VIN at 1.95 V, a point between the sign-off corners that the project row startup_lp_settle_ss_top takes: 16.1 us at 0.05 mA and 16.0 us at 1 mA, because the end of the hold there lifts VOUT to 2.3 % over its settled level and the low-power loop brings it back slowly.

![Full-range load step at three corners](img/step_full.png)

The 0.1 to 10 mA step and its release at tt, ss_hot and ff_hot (step_full bench).

![Loop gain at the pass gate, full range, tt](img/loop_full_tt.png)

Loop gain at the pass gate at 0.1, 1 and 10 mA (loop_full bench, tt). Above the Miller zero the gain levels off between 0 and -10 dB, and the OTA's mirror poles take the phase through -180 deg at 10 to 35 MHz, where the gain is 11 to 18 dB under unity.

![PSRR at 10 mA](img/psrr.png)

Supply rejection at 10 mA in the full range at the four corners (psrr bench). It is 31.5 to 36.5 dB at 100 kHz, against the stretch goal of 30 dB, with the supply feedforward into the pass gate that the full range switches in. Above 200 kHz it falls with the loop gain, to about 0 dB at 10 MHz. At the fast corner with VIN at 1.6 V it falls below 30 dB at 100 kHz and 10 mA, to 28.3 dB at 85 C and 29.3 dB at -20 C (`signoff sim` of psrr at the crossings ff_hot_bottom and ff_cold_bottom, commit 1952cb8). make crossings does not run the psrr bench.

![Output noise at 10 mA](img/noise.png)

Output noise density at 10 mA in the full range, from .noise (noise bench). The integral from 10 Hz to 100 kHz is 36 to 46 uVrms.

![VOUT through enable, load steps and range changes, function bench at tt](img/function_tt.png)

VOUT through enable at 5 us, 1 mA, 5 mA, back to 1 mA and 0.5 mA, the low-power range from 125 us and the full range again from 170 us (function bench, tt).

![Supply step in both ranges at the four corners](img/supply_step.png)

VOUT through a supply step from 1.6 to 1.95 V at 20 us and back at 70 us, with 1 us edges, at 10 mA in the full range and 1 mA in the low-power range (supply_step bench, four corners). The full range moves by 17 to 27 mV. In the low-power range the edge sense hands the regulator to the full range 0.28 us into a rising edge and 0.37 us into a falling one, and VOUT moves by up to 116 mV before it does, against the project's aim of 60 mV, then settles within 1 % in 7 to 11 us.

![Output short in the full range at the four corners](img/short_full.png)

VIN current and VOUT with VOUT shorted to VSS through 1 ohm from 20 to 30 us, from a 10 mA load (short bench, full range). The limit holds VIN's current at 20.2 to 21.1 mA over the four corners, and VOUT is back within 1 % 3.5 to 15.3 us after the release.

All plots are drawn by `make plots` from the vectors of the signoff run at commit 2a2e874.

## Layout

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| colrail_ota | 103.8 x 111.8 um | 11,600 um2 | 1711 fF | clean | match |
| colrail_bbgen | 76.0 x 81.0 um | 6,156 um2 | 381 fF | clean | match |

Both come from `signoff run signoff/colrail_ota.toml` and `signoff/colrail_bbgen.toml` in the same CI run. The pass device (800 um a half, sized for the load step with dropout room for its metal), divider, range switch and wells are not drawn yet.

![colrail_ota layout](img/colrail_ota_layout.png)
![colrail_bbgen layout](img/colrail_bbgen_layout.png)

## Operating notes

IBIAS must be present whenever EN is high, because without it the pass gate is held only by leakage. With EN low every current is off except the 1 uA that the SoC sources into the IBIAS diode, and the pass gate is pulled to VIN.

The phase margin at no load (16 to 29 deg) and the gain margin there (5.4 to 19.4 dB) lie outside the specified load spans. They are printed by the loop benches and not guaranteed, so the SoC should keep at least 0.1 mA (0.05 mA in the low-power range) on VOUT.

An undervoltage lockout passes EN to the regulator only once VIN can carry it. It releases at 1.26 to 1.37 V over the four corners (1.44 V at sf, -20 C) and trips at 1.20 to 1.31 V (1.39 V at sf, -20 C), so the regulator stays on down to its dropout point. A 100 us VIN ramp with EN tied to VIN therefore starts like an EN edge at the release, and overshoots at most 0.2 % in the full range. In the low-power range the start-up hold ends while VIN is still rising, and the ramp overshoots up to 3.4 % at three corners and 5.05 % at ff_hot (signoff run at commit 2a2e874), which misses the project's 5 % row. A supply that ramps more slowly than 20 mV/us, or EN raised after VIN has settled, avoids this.

The lockout's hysteresis of 50 to 70 mV holds on the uvlo bench's 4 mV/us ramp only. It comes from a lag, the replica's gate capacitance trailing its sink, so it shrinks on slower ramps. On a ramp ten times slower it misses 20 mV at tt and at sf, -20 C, 1.6 V, a case that no bench of the project runs. A VIN that rests near a threshold can therefore toggle the regulator.

After LP falls, VOUT moves by at most 19.1 mV (signoff run at commit 2a2e874) and is within 2 mV of the full range's level after 2.1 us. After LP rises it moves by at most 8.3 mV and settles within 2 mV in 0.4 to 11.2 us. The two ranges settle a few mV apart.

The current limit holds a shorted output at about 20 mA from VIN at every corner and crossing, and a short in the low-power range is carried in the full range, so the recovery after it is that of the full range. The limit acts above 16.6 to 17.8 mA of load (VOUT 5 % low), well above the 10 mA rating, and it does not change the dropout at 10 mA.
