# Colrail datasheet (first cut, schematic)

Colrail regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load, from -20 to 85 C. Every figure below comes from the `signoff run` of signoff/colrail.toml on the schematic netlists of commit ade9cd0, with estimated wire loads and no extracted layout. The full table, every row at every corner, is in the README.

## Main figures

| Parameter | Bench | Condition | Typical (tt) | Worst corner | Limit |
|---|---|---|---|---|---|
| Output error, full range | accuracy_full | 0.1 to 10 mA, VIN 1.6 to 1.95 V, 30 mismatch samples | 0.62 % | 0.79 % (ff_hot) | 2.5 % |
| Output error, low-power range | accuracy_lp | 0.05 to 1 mA, VIN 1.6 to 1.95 V, 30 mismatch samples | 0.86 % | 1.11 % (ff_hot) | 2.5 % |
| Dropout | dropout | 10 mA, VOUT 1 % low | | 116 mV (ss_cold) | 280 mV |
| Load step, full range | step_full | 0.1 to 10 mA, 1 us edges, droop / overshoot | 87 / 82 mV | 109 / 106 mV (ss_hot) | 120 mV |
| Load step, low-power range | step_lp | 0.05 to 1 mA, 1 us edges, droop / overshoot | 85 / 85 mV | 107 / 108 mV (ss_hot) | 120 mV |
| Settling to 1 % after a step | step_full, step_lp | full / low-power | 1.2 / 3.2 us | 1.3 (ff_hot) / 4.7 us (ss_hot) | 5 / 20 us |
| Phase margin | loop_full, loop_lp | over each range's load span, full / low-power | 66 / 71 deg | 59 / 67 deg (ff_hot) | 50 deg |
| Start-up from EN to 1 % | startup_full, startup_lp | full / low-power | 2.6 / 4.2 us | 4.4 / 7.6 us (ss_cold) | 20 us |
| Start-up overshoot | startup_full, startup_lp | full / low-power | 0.25 / 1.4 % | 0.43 (ss_cold) / 1.41 % (tt) | 5 % |
| Quiescent current | iq_full, iq_lp | no load, full / low-power | 88.4 / 17.0 uA | 87.7 / 17.5 uA (ff_hot) | 100 / 20 uA (tt), 250 / 60 uA (ff_hot) |
| PSRR | psrr | 100 kHz, 10 mA | 15.8 dB | 15.1 dB (ss_hot) | 30 dB (stretch, not met) |
| Output noise | noise | 10 Hz to 100 kHz, 10 mA, from .noise | 31.5 uVrms | 35.2 uVrms (ff_hot) | 60 uVrms (stretch) |

## Curves

![VOUT through enable, load steps and range changes, function bench at tt](img/function_tt.png)

VOUT through enable at 5 us, 1 mA, 5 mA, back to 1 mA and 0.5 mA, the low-power range from 125 us and the full range again from 170 us (function bench, tt).

![Full-range load step at three corners](img/step_full.png)

The 0.1 to 10 mA step and its release at tt, ss_hot and ff_hot (step_full bench). The plots are drawn by `python3 -m colrail.plots` from the vectors of that run.

## Operating notes

IBIAS must be present whenever EN is high; without it the pass gate is held only by leakage. With EN low every current is off except the 1 uA that the SoC sources into the IBIAS diode, and the pass gate is pulled to VIN. The phase margin at no load (19 to 30 deg) is outside the specified load spans and is printed, not guaranteed. A 100 us VIN ramp with EN tied high overshoots up to 6.7 % (full range, tt), which no row of the specification judges.
