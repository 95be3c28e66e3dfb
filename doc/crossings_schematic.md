# Crossings, schematic core

Written by `python3 -m colrail.crossings --schematic` (make crossings) at commit 1973c5f on 2026-12-25, with the schematics of every block. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/schematic/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.56023 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.56023 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.35174 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.35174 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.46238 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.46238 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.43753 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.43753 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.7568 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.7568 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.42522 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.42522 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.30866 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.30866 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.30322 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.30322 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.37887 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.41193 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.39205 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.39406 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.62216 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.35073 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.42783 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.41435 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.53198 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.21689 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.40515 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.40721 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.31907 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.42315 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.3178 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.23079 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 61.059 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 63.059 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.1223 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 61.059 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.059 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 97.718 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 102.23 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.3001 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 97.718 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.23 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 61.868 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 64.303 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.1175 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 61.868 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.303 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 61.087 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 64.406 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.1302 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 61.087 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 64.406 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 61.819 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 66.408 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1259 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 61.819 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 66.408 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 98.231 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 101.85 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.3132 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 98.231 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 101.85 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 97.105 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 99.119 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.2936 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 97.105 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 99.119 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 95.305 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 100.82 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.249 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 95.305 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 100.82 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 61.321 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 63.4 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 2.3315 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 61.321 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.4 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 99.143 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 102.28 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 4.1473 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 99.143 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.28 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 61.962 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 64.202 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 2.204 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 61.962 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.202 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 60.954 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 65.067 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 2.2123 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 60.954 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 65.067 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 61.876 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 65.768 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 2.1884 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 61.876 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 65.768 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 101.3 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 101.98 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 4.2878 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 101.3 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 101.98 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 99.685 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 99.889 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 4.0014 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 99.685 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 99.889 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 97.707 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 103.12 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 3.9518 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 97.707 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 103.12 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 71.247 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.256 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 60.567 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.358 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 64.109 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.4 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 71.766 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.316 | met on the schematic |
| colrail | loop_full | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 66.007 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.751 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 60.249 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.009 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 70.838 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 11.716 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 75.704 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 18.777 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 68.841 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.643 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 68.929 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 20.834 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 75.437 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 18.557 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 72.486 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 19.588 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 72.141 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 22.73 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 69.473 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 23.702 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 73.893 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 21.003 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 3.9978 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 1.1887 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_cold_top | at most 5 % | 2.8059e-05 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 2.5679 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 1.0225 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_bottom | at most 5 % | 0.38675 | met on the schematic |
| colrail | startup_full | | ff_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 3.6335 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 1.236 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_top_rc_high | at most 5 % | 0.015055 | met on the schematic |
| colrail | startup_full | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 4.2875 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 1.082 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_hot_bottom | at most 5 % | 0.15577 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 3.186 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 1.0497 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_hot_rc_low | at most 5 % | 2.8102 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 2.367 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.99695 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_rc_high | at most 5 % | 0.00010995 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 9.6905 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 1.584 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_cold_top | at most 5 % | 0.91305 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 6.8118 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 1.6865 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_bottom | at most 5 % | 1.1772 | met on the schematic |
| colrail | startup_lp | | ff_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 9.7502 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 1.5145 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_top_rc_high | at most 5 % | 0.75095 | met on the schematic |
| colrail | startup_lp | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 9.4298 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 1.9203 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_hot_bottom | at most 5 % | 1.6177 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 8.3682 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 1.5384 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_hot_rc_low | at most 5 % | 3.3943 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 10.452 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 1.3355 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_rc_high | at most 5 % | 0.94698 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 7.1197 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 6.4627 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 7.215 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 2.4914 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 8.8708 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 11.737 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 8.5604 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 6.6992 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 6.8184 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 15.187 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_cold_top | at most 20 us | 10.617 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_cold_top | at most 5 us | 1.1969 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 9.2199 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 10.337 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 20 us | 14.563 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 5 us | 1.4646 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 6.1761 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 8.566 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 20 us | 10.236 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 5 us | 1.1349 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 5.8973 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 13.079 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 20 us | 9.8166 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 5 us | 1.0971 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 6.4138 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 8.1719 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 20 us | 14.787 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 5 us | 1.5632 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 9.6873 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 13.278 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 20 us | 14.17 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 5 us | 2.0304 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 9.6023 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 9.4019 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 20 us | 15.128 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 5 us | 2.1688 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 8.9205 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 11.969 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 20 us | 17.548 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 5 us | 1.3956 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_cold_top | at most 5 mV | 0.0028862 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_cold_top | at most 1 % | 2.7093e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_cold_top | at most 2  | 1.2007 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_bottom | at most 5 mV | 0.001015 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_bottom | at most 1 % | 3.8382e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_bottom | at most 2  | 1.141 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_bottom | at most 5 mV | 0.0068608 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_bottom | at most 1 % | 3.1003e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_bottom | at most 2  | 1.1832 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_top_rc_high | at most 5 mV | 0.0015993 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_top_rc_high | at most 1 % | 7.936e-08 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_top_rc_high | at most 2  | 1.1934 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | sf_cold_bottom | at most 5 mV | 0.0033143 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | sf_cold_bottom | at most 1 % | 7.5764e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | sf_cold_bottom | at most 2  | 1.2034 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | fs_hot_bottom | at most 5 mV | 0.00069357 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | fs_hot_bottom | at most 1 % | 1.1847e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | fs_hot_bottom | at most 2  | 1.0733 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_hot_rc_low | at most 5 mV | 0.00087891 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_hot_rc_low | at most 1 % | 1.1247e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_hot_rc_low | at most 2  | 1.0653 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_rc_high | at most 5 mV | 0.00093235 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_rc_high | at most 1 % | 4.1836e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_rc_high | at most 2  | 1.2886 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_cold_top | at least 50 deg | 94.63 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_cold_top | at least 10 dB | 14.212 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_bottom | at least 50 deg | 70.297 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_bottom | at least 10 dB | 12.772 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_bottom | at least 50 deg | 92.927 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_bottom | at least 10 dB | 15.7 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_top_rc_high | at least 50 deg | 97.919 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_top_rc_high | at least 10 dB | 13.78 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | sf_cold_bottom | at least 50 deg | 95.27 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | sf_cold_bottom | at least 10 dB | 15.195 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_hot_bottom | at least 50 deg | 67.88 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_hot_bottom | at least 10 dB | 11.978 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_hot_rc_low | at least 50 deg | 70.149 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_hot_rc_low | at least 10 dB | 13.071 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_rc_high | at least 50 deg | 70.187 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_rc_high | at least 10 dB | 12.308 | met on the schematic |
