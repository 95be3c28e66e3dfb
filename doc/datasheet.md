# Colrail datasheet

Colrail regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load, from -20 to 85 C. Every figure below comes from the `signoff run` of signoff/colrail.toml in the CI run of commit 9b34cee, with the drawn core (colrail_ota and colrail_bbgen) simulated from its extracted layout, capacitance only, and the pass device, divider, range switch and wells as schematics. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C). The full table, every row at every corner, is in the README.

## Main figures

| Parameter | Bench | Condition | Typical (tt) | Worst corner | Limit |
|---|---|---|---|---|---|
| Output error, full range | accuracy_full | 0.1 to 10 mA, VIN 1.6 to 1.95 V, 30 mismatch samples | 0.51 % | 0.55 % (ss_hot) | 2.5 % |
| Output error, low-power range | accuracy_lp | 0.05 to 1 mA, VIN 1.6 to 1.95 V, 30 mismatch samples | 0.97 % | 1.11 % (ss_cold) | 2.5 % |
| Dropout | dropout | 10 mA, VOUT 1 % low | | 113 mV (ss_cold) | 280 mV |
| Load step, full range | step_full | 0.1 to 10 mA, 1 us edges, droop / overshoot | 93 / 86 mV | 118 / 112 mV (ss_hot) | 120 mV |
| Load step, low-power range | step_lp | 0.05 to 1 mA, 1 us edges, droop / overshoot | 89 / 88 mV | 112 / 112 mV (ss_hot) | 120 mV |
| Settling to 1 % after a step | step_full, step_lp | full / low-power | 1.3 / 1.8 us | 1.4 (ff_hot) / 3.1 us (ss_hot) | 5 / 20 us |
| Phase margin | loop_full, loop_lp | over each range's load span, full / low-power | 60 / 68 deg | 54 / 65 deg (ff_hot) | 50 deg |
| Gain margin | loop_full, loop_lp | over each range's load span, full / low-power | 11.8 / 21.7 dB | 10.9 / 19.8 dB (ss_cold) | 10 dB |
| Start-up from EN to 1 % | startup_full, startup_lp | full / low-power | 2.6 / 8.4 us | 4.4 / 12.0 us (ss_cold) | 20 us |
| Start-up overshoot | startup_full, startup_lp | full / low-power | 0.31 / 1.9 % | 0.53 (ss_cold) / 2.3 % (ss_hot) | 5 % |
| Quiescent current | iq_full, iq_lp | no load, full / low-power | 88.4 / 17.0 uA | 87.7 / 17.5 uA (ff_hot) | 100 / 20 uA (tt), 250 / 60 uA (ff_hot) |
| PSRR | psrr | 100 kHz, 10 mA | 16.0 dB | 15.2 dB (ss_hot) | 30 dB (stretch, not met) |
| Output noise | noise | 10 Hz to 100 kHz, 10 mA, from .noise | 31.3 uVrms | 35.0 uVrms (ff_hot) | 60 uVrms (stretch) |

The gain margin is the gain under unity where the loop phase at the pass gate first reaches -180 deg, at each load of the range's span (0.1, 0.3, 1, 3 and 10 mA; 0.05, 0.1, 0.3 and 1 mA). The worst load is 1 mA at ss_cold. In the crossings outside the four corners, run by `make crossings` and listed in the table Crossings, extracted core (doc/), every row is met, with the least margin in the full-range droop (117.8 mV at ff, 1.95 V, 85 C, resistors and capacitors high) and the full-range gain margin (10.6 dB at ss, 1.95 V, -20 C).

## Curves

![VOUT through enable, load steps and range changes, function bench at tt](img/function_tt.png)

VOUT through enable at 5 us, 1 mA, 5 mA, back to 1 mA and 0.5 mA, the low-power range from 125 us and the full range again from 170 us (function bench, tt).

![Full-range load step at three corners](img/step_full.png)

The 0.1 to 10 mA step and its release at tt, ss_hot and ff_hot (step_full bench).

![Loop gain at the pass gate, full range, tt](img/loop_full_tt.png)

Loop gain at the pass gate at 0.1, 1 and 10 mA (loop_full bench, tt). Above the Miller zero the gain levels off between 0 and -10 dB, and the OTA's mirror poles take the phase through -180 deg at 10 to 35 MHz, where the gain is 11 to 18 dB under unity. The plots are drawn by `python3 -m colrail.plots` from the vectors of that run.

## Operating notes

IBIAS must be present whenever EN is high; without it the pass gate is held only by leakage. With EN low every current is off except the 1 uA that the SoC sources into the IBIAS diode, and the pass gate is pulled to VIN. The margins at no load (phase margin 15 to 25 deg, gain margin 4.9 to 13.7 dB) are outside the specified load spans and are printed, not guaranteed. A 100 us VIN ramp with EN tied high overshoots up to 6.7 % (full range, tt), which no row of the specification judges.
