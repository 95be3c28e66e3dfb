# Crossings, extracted core

Written by `python3 -m colrail.crossings` (make crossings) at commit 730952c on 2026-12-25, with colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/extracted/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.56766 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.56766 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.34722 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.34722 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.43987 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.43987 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.47611 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.47611 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.74492 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.74492 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.34999 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.34999 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.30975 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.30975 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.39408 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.39408 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.36792 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.41678 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.39291 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.39443 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.65155 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.38786 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.4274 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.41989 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.53652 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.21906 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.43329 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.43554 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.43371 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.32921 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.30383 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.22869 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 63.98 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 64.018 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.1206 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.98 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.018 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 102.17 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 104.88 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.3265 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.17 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 104.88 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 64.44 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 66.32 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.117 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.44 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 66.32 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 63.619 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 66.038 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.128 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 63.619 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.038 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 64.835 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 68.144 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1244 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 64.835 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 68.144 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 103.06 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 104.73 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.2909 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 103.06 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.73 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 102.12 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 101.78 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3191 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.12 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 101.78 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 100.06 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 103.28 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.1944 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 100.06 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 103.28 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 62.917 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 64.318 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 1.4903 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 62.917 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.318 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 102.56 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 104.78 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 3.1649 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.56 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 104.78 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 63.689 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 66.647 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 1.3862 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 63.689 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 66.647 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 62.502 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 66.172 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 1.4382 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 62.502 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.172 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 63.643 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 67.855 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 1.4202 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 63.643 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.855 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 103.86 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 104.6 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 2.842 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 103.86 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.6 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 102.68 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 102.36 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 2.8765 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.68 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.36 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 101.3 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 105.11 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 2.086 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 101.3 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 105.11 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 69.075 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.15 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 58.792 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.623 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 61.73 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.354 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 69.559 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.149 | met on the schematic |
| colrail | loop_full | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 64.23 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.965 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 58.398 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.319 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 69.008 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 11.804 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 73.993 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 18.673 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 67.362 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.811 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 67 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 20.761 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 73.645 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 18.421 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 70.784 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 19.481 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 70.758 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 22.887 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 67.982 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 23.914 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 72.533 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 21.034 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 3.9866 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 1.1739 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_cold_top | at most 5 % | 3.6303e-05 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 2.0826 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.95149 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_bottom | at most 5 % | 0.75113 | met on the schematic |
| colrail | startup_full | | ff_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 3.6316 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 1.2254 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_top_rc_high | at most 5 % | 0.00010032 | met on the schematic |
| colrail | startup_full | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 4.1143 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 1.0242 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_hot_bottom | at most 5 % | 0.025847 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 2.284 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 0.99823 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_hot_rc_low | at most 5 % | 2.7725 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 2.3815 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.93632 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_rc_high | at most 5 % | 0.00012404 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 9.8266 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 1.5793 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_cold_top | at most 5 % | 1.007 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 7.1968 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 2.0463 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_bottom | at most 5 % | 1.2464 | met on the schematic |
| colrail | startup_lp | | ff_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 9.893 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 1.5173 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_top_rc_high | at most 5 % | 0.69424 | met on the schematic |
| colrail | startup_lp | | sf_cold_bottom | | | run failed (exit 1), see its log |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 9.8901 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.2911 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_hot_bottom | at most 5 % | 1.645 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 8.8826 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 1.6199 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_hot_rc_low | at most 5 % | 3.3516 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 10.522 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 1.3113 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_rc_high | at most 5 % | 1.0913 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 9.0122 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 8.3133 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 9.125 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 4.9926 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 11.576 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 11.684 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 10.529 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 5.1424 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 7.4844 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 14.946 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_cold_top | at most 20 us | 0.52683 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_cold_top | at most 5 us | 1.1408 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 10.322 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 11.319 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 20 us | 16.59 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 5 us | 1.5073 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 7.0226 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 8.28 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 20 us | 11.904 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 5 us | 1.1627 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 6.8554 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 13.14 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 20 us | 9.203 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 5 us | 1.0971 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 7.2123 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 9.5168 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 20 us | 16.509 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 5 us | 1.6432 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 10.488 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 12.637 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 20 us | 16.132 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 5 us | 2.0295 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.771 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.462 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 20 us | 16.963 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 5 us | 2.2503 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 10.086 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 13.452 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 20 us | 19.64 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 5 us | 1.4239 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_cold_top | at most 5 mV | 0.0097016 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_cold_top | at most 1 % | 1.5001e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_cold_top | at most 2  | 1.2048 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_bottom | at most 5 mV | 0.0042811 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_bottom | at most 1 % | 3.6885e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_bottom | at most 2  | 1.1402 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_bottom | at most 5 mV | 0.060564 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_bottom | at most 1 % | 5.7371e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_bottom | at most 2  | 1.1831 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_top_rc_high | at most 5 mV | 0.010358 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_top_rc_high | at most 1 % | 4.1744e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_top_rc_high | at most 2  | 1.1935 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | sf_cold_bottom | at most 5 mV | 0.021279 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | sf_cold_bottom | at most 1 % | 9.1324e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | sf_cold_bottom | at most 2  | 1.2023 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | fs_hot_bottom | at most 5 mV | 0.0051013 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | fs_hot_bottom | at most 1 % | 6.2813e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | fs_hot_bottom | at most 2  | 1.0694 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_hot_rc_low | at most 5 mV | 0.0049547 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_hot_rc_low | at most 1 % | 7.3277e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_hot_rc_low | at most 2  | 1.0651 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_rc_high | at most 5 mV | 0.0043428 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_rc_high | at most 1 % | 5.2609e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_rc_high | at most 2  | 1.2831 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_cold_top | at least 50 deg | 93.916 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_cold_top | at least 10 dB | 14.583 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_bottom | at least 50 deg | 69.262 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_bottom | at least 10 dB | 12.6 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_bottom | at least 50 deg | 92.133 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_bottom | at least 10 dB | 16.035 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_top_rc_high | at least 50 deg | 96.952 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_top_rc_high | at least 10 dB | 14.136 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | sf_cold_bottom | at least 50 deg | 94.425 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | sf_cold_bottom | at least 10 dB | 15.536 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_hot_bottom | at least 50 deg | 66.98 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_hot_bottom | at least 10 dB | 11.854 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_hot_rc_low | at least 50 deg | 69.391 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_hot_rc_low | at least 10 dB | 12.958 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_rc_high | at least 50 deg | 68.974 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_rc_high | at least 10 dB | 12.108 | met |
