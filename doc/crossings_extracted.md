# Crossings, extracted core

Written by `python3 -m colrail.crossings` (make crossings) at commit 2a2e874 on 2026-12-27, with colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/extracted/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.49838 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.49838 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.3394 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.3394 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.39554 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.39554 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.39344 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.39344 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.63994 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.63994 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.27865 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.27865 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.25681 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.25681 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.39328 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.39328 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | tt_cold_bottom | at most 2.5 % | 0.37901 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | tt_cold_bottom | at most 2.5 % | 0.37901 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_cold_bottom | at most 2.5 % | 0.43384 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_cold_bottom | at most 2.5 % | 0.43384 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.26017 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.39142 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.33359 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.33435 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.53777 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.38999 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.35038 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.39169 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | tt_cold_bottom | at most 2.5 % | 0.29892 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_cold_bottom | at most 2.5 % | 0.15121 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.53432 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.21897 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.4325 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.43303 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.43407 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.32942 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.30332 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.22952 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | tt_cold_bottom | at most 2.5 % | 0.49001 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_cold_bottom | at most 2.5 % | 0.53663 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 64.072 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 63.791 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.122 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.072 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.791 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 102.43 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 105.47 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.332 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.43 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 105.47 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 64.372 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 65.928 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.1189 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.372 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 65.928 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 63.86 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 65.987 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.1295 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 63.86 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 65.987 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 64.635 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 67.393 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1259 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 64.635 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.393 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 103.32 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 105.41 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.2997 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 103.32 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 105.41 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 102.33 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 102.2 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3234 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.33 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.2 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 100.47 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 104.11 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.1961 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 100.47 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 104.11 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | tt_cold_bottom | at most 120 mV | 64.716 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | tt_cold_bottom | at most 120 mV | 65.428 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | tt_cold_bottom | at most 5 us | 1.1217 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 64.716 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.428 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_cold_bottom | at most 120 mV | 64.868 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_cold_bottom | at most 120 mV | 63.768 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_cold_bottom | at most 5 us | 1.1166 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.868 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 63.768 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 63.021 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 64.417 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 1.4921 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.021 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.417 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 102.77 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 104.97 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 2.9123 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.77 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 104.97 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 63.757 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 66.717 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 1.3868 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 63.757 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 66.717 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 62.572 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 66.251 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 1.4385 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 62.572 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.251 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 63.702 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 67.925 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 1.4211 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 63.702 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.925 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 104 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 104.75 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 2.8518 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.75 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 102.9 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 102.56 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 2.8846 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.9 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.56 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 101.48 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 105.29 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 2.0891 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 101.48 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 105.29 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | tt_cold_bottom | at most 120 mV | 63.917 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | tt_cold_bottom | at most 120 mV | 65.819 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | tt_cold_bottom | at most 20 us | 1.4079 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 63.917 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.819 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_cold_bottom | at most 120 mV | 64.034 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_cold_bottom | at most 120 mV | 64.224 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_cold_bottom | at most 20 us | 1.3986 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.034 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.224 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 68.945 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.075 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ss_cold_top | at least 55 deg | 68.945 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 58.707 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.537 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_hot_bottom | at least 55 deg | 58.707 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 61.654 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.285 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_cold_bottom | at least 55 deg | 61.654 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 69.433 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.063 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_cold_top_rc_high | at least 55 deg | 69.433 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 50 deg | 66.425 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 10 dB | 10.826 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | sf_cold_bottom | at least 55 deg | 66.425 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 64.159 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.857 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | fs_hot_bottom | at least 55 deg | 64.159 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 58.312 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.247 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ss_hot_rc_low | at least 55 deg | 58.312 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 68.901 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 11.708 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_hot_rc_high | at least 55 deg | 68.901 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 50 deg | 66.376 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 10 dB | 10.844 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | tt_cold_bottom | at least 55 deg | 66.376 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 50 deg | 66.204 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 10 dB | 10.787 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | fs_cold_bottom | at least 55 deg | 66.204 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 73.967 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 18.633 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ss_cold_top | at least 63 deg | 73.967 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 67.334 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.778 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ff_hot_bottom | at least 63 deg | 67.334 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 66.997 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 20.74 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ff_cold_bottom | at least 63 deg | 66.997 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 73.629 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 18.384 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ff_cold_top_rc_high | at least 63 deg | 73.629 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 70.774 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 19.457 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | sf_cold_bottom | at least 63 deg | 70.774 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 70.736 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 22.85 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | fs_hot_bottom | at least 63 deg | 70.736 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 67.949 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 23.873 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ss_hot_rc_low | at least 63 deg | 67.949 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 72.504 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 20.998 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ff_hot_rc_high | at least 63 deg | 72.504 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | tt_cold_bottom | at least 50 deg | 70.76 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | tt_cold_bottom | at least 10 dB | 19.631 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | tt_cold_bottom | at least 63 deg | 70.76 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_cold_bottom | at least 50 deg | 70.813 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_cold_bottom | at least 10 dB | 19.811 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | fs_cold_bottom | at least 63 deg | 70.813 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 5.3089 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 1.1914 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_cold_top | at most 5 % | 0.10554 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 3.6833 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.97225 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_bottom | at most 5 % | 6.6797e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_bottom | at most 20 us | 5.1927 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_bottom | at most 5 % | 1.1983 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_bottom | at most 5 % | 0.1663 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 4.6361 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 1.2222 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_top_rc_high | at most 5 % | 0.37316 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | sf_cold_bottom | at most 20 us | 6.4333 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | sf_cold_bottom | at most 5 % | 1.4 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | sf_cold_bottom | at most 5 % | 1.2666 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 5.7257 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 1.027 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_hot_bottom | at most 5 % | 5.5056e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 5.5382 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 1.0068 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_hot_rc_low | at most 5 % | 1.1832e-07 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 3.3148 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.96857 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_rc_high | at most 5 % | 1.2811 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | tt_cold_bottom | at most 20 us | 5.5838 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | tt_cold_bottom | at most 5 % | 1.0018 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | tt_cold_bottom | at most 5 % | 0.12287 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_cold_bottom | at most 20 us | 6.7624 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_cold_bottom | at most 5 % | 0.4533 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_cold_bottom | at most 5 % | 4.0743e-06 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 12.658 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 2.3669 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_cold_top | at most 5 % | 4.1631 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ss_cold_top | at most 20 us | 12.658 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 8.3473 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 3.0978 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_bottom | at most 5 % | 2.5626 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ff_hot_bottom | at most 20 us | 8.5616 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_bottom | at most 20 us | 8.1179 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_bottom | at most 5 % | 2.2783 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_bottom | at most 5 % | 0.9308 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ff_cold_bottom | at most 20 us | 8.052 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 10.554 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 2.448 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_top_rc_high | at most 5 % | 5.4208 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ff_cold_top_rc_high | at most 20 us | 10.554 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | sf_cold_bottom | at most 20 us | 6.0455 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | sf_cold_bottom | at most 5 % | 2.1994 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | sf_cold_bottom | at most 5 % | 1.0746 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | sf_cold_bottom | at most 20 us | 5.3773 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 13.036 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.7118 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_hot_bottom | at most 5 % | 2.633 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | fs_hot_bottom | at most 20 us | 13.488 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 11.555 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 2.9729 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_hot_rc_low | at most 5 % | 1.1476 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ss_hot_rc_low | at most 20 us | 12.056 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 11.705 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 2.7369 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_rc_high | at most 5 % | 6.524 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | ff_hot_rc_high | at most 20 us | 11.705 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | tt_cold_bottom | at most 20 us | 10.129 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | tt_cold_bottom | at most 5 % | 2.2982 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | tt_cold_bottom | at most 5 % | 0.98583 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | tt_cold_bottom | at most 20 us | 10.085 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_cold_bottom | at most 20 us | 12.222 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_cold_bottom | at most 5 % | 2.3738 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_cold_bottom | at most 5 % | 1.0357 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1 %, low-power range, 0.05 and 1 mA, ss, 85 C, VIN 1.95 V | fs_cold_bottom | at most 20 us | 15.577 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 9.2838 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 8.4258 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 9.2978 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 4.6201 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 11.608 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 11.666 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 10.722 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 5.0603 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | tt_cold_bottom | at most 20 us | 12.061 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_cold_bottom | at most 20 us | 12.906 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 5.6796 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 20.465 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_cold_top | at most 20 us | 11.313 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_cold_top | at most 5 us | 1.0893 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 8.2296 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 11.072 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 20 us | 9.3799 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 5 us | 1.4801 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 5.2976 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 12.929 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 20 us | 7.273 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 5 us | 1.0385 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 5.217 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 18.155 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 20 us | 12.245 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 5 us | 1.066 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 5.463 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 13.553 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 20 us | 9.9341 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 5 us | 1.4113 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 8.1758 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 15.011 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 20 us | 1.8277 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 5 us | 2.0835 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 8.5575 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.617 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 20 us | 8.809 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 5 us | 2.4324 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 7.8778 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 14.652 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 20 us | 12.729 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 5 us | 1.4028 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 5.3801 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 16.279 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 20 us | 9.2163 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 5 us | 1.0396 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 7.1969 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 19.155 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 20 us | 8.5742 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 5 us | 0.91226 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 60 mV | 17.393 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 5 us | 2.9482 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 60 mV | 107.45 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 20 us | 10.002 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_cold_top | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 60 mV | 20.73 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 5 us | 2.7146 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 60 mV | 113.34 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 20 us | 7.1317 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 60 mV | 15.344 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 5 us | 2.2816 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 60 mV | 107.88 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 20 us | 2.4602 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 60 mV | 18.291 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 5 us | 2.4118 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 60 mV | 96.983 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 20 us | 1.3874 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_top_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 60 mV | 15.682 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 5 us | 2.6362 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 60 mV | 114.2 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 20 us | 1.3599 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | sf_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 60 mV | 24.499 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 5 us | 3.1364 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 60 mV | 102.54 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 20 us | 11.214 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 60 mV | 19.268 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 5 us | 3.1012 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 60 mV | 121.38 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 20 us | 8.9141 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_hot_rc_low | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 60 mV | 28.899 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 5 us | 3.0963 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 60 mV | 104.04 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 20 us | 8.7821 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 60 mV | 15.192 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 5 us | 2.5933 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 60 mV | 105.21 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 20 us | 2.8751 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | tt_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 60 mV | 14.542 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 5 us | 2.4847 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 60 mV | 97.723 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 20 us | 10.533 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_cold_top | at most 30 mA | 20.847 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_cold_top | at most 5 % | 1.0605 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_cold_top | at most 20 us | 6.7185 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_bottom | at most 30 mA | 20.357 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_bottom | at most 5 % | 1.3768 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_bottom | at most 20 us | 6.5717 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_bottom | at most 30 mA | 19.508 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_bottom | at most 5 % | 1.2788 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_bottom | at most 20 us | 5.5385 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_top_rc_high | at most 30 mA | 19.743 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_top_rc_high | at most 5 % | 1.0174 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_top_rc_high | at most 20 us | 5.6377 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | sf_cold_bottom | at most 30 mA | 19.814 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | sf_cold_bottom | at most 5 % | 0.31128 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | sf_cold_bottom | at most 20 us | 3.7449 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_hot_bottom | at most 30 mA | 21.11 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_hot_bottom | at most 5 % | 1.0454 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_hot_bottom | at most 20 us | 8.6095 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_hot_rc_low | at most 30 mA | 20.934 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_hot_rc_low | at most 5 % | 0.83761 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_hot_rc_low | at most 20 us | 4.3497 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_rc_high | at most 30 mA | 20.573 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_rc_high | at most 5 % | 0.96031 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_rc_high | at most 20 us | 11.09 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | tt_cold_bottom | at most 30 mA | 20.097 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | tt_cold_bottom | at most 5 % | 1.3467 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | tt_cold_bottom | at most 20 us | 6.484 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_cold_bottom | at most 30 mA | 20.666 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_cold_bottom | at most 5 % | 0.10134 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_cold_bottom | at most 20 us | 19.578 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_cold_top | at least 12, at most 30 mA | 18.101 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_bottom | at least 12, at most 30 mA | 15.43 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_bottom | at least 12, at most 30 mA | 15.393 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_top_rc_high | at least 12, at most 30 mA | 16.087 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | sf_cold_bottom | at least 12, at most 30 mA | 16.388 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_hot_bottom | at least 12, at most 30 mA | 16.486 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_hot_rc_low | at least 12, at most 30 mA | 17.512 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_rc_high | at least 12, at most 30 mA | 16.596 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | tt_cold_bottom | at least 12, at most 30 mA | 16.526 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_cold_bottom | at least 12, at most 30 mA | 16.76 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 45 deg | 81.169 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 10 dB | 21.091 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 45 deg | 57.168 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 10 dB | 27.08 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 45 deg | 77.164 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 10 dB | 24.315 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 45 deg | 79.054 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 10 dB | 20.809 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 45 deg | 84.366 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 10 dB | 23.583 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 45 deg | 68.171 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 10 dB | 25.111 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 45 deg | 55.377 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 10 dB | 26.77 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 45 deg | 86.913 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 10 dB | 23.62 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 45 deg | 87.937 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 10 dB | 22.845 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 45 deg | 90.465 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 10 dB | 22.696 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_cold_top | at most 1.55 V | 1.3725 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_cold_top | at most 1.45 V | 1.3141 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_cold_top | at least 20 mV | 58.408 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_bottom | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_bottom | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_bottom | at least 20 mV | 55.916 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_bottom | at most 1.55 V | 1.3721 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_bottom | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_bottom | at least 20 mV | 48.797 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_top_rc_high | at most 1.55 V | 1.3722 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_top_rc_high | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_top_rc_high | at least 20 mV | 48.852 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | sf_cold_bottom | at most 1.55 V | 1.4442 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | sf_cold_bottom | at most 1.45 V | 1.3934 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | sf_cold_bottom | at least 20 mV | 50.833 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_hot_bottom | at most 1.55 V | 1.1941 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_hot_bottom | at most 1.45 V | 1.131 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_hot_bottom | at least 20 mV | 63.109 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_hot_rc_low | at most 1.55 V | 1.2757 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_hot_rc_low | at most 1.45 V | 1.2093 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_hot_rc_low | at least 20 mV | 66.408 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_rc_high | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_rc_high | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_rc_high | at least 20 mV | 55.894 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | tt_cold_bottom | at most 1.55 V | 1.3727 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | tt_cold_bottom | at most 1.45 V | 1.3195 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | tt_cold_bottom | at least 20 mV | 53.238 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_cold_bottom | at most 1.55 V | 1.3017 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_cold_bottom | at most 1.45 V | 1.2456 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_cold_bottom | at least 20 mV | 56.108 | met on the schematic |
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
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | tt_cold_bottom | at most 5 mV | 0.010654 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | tt_cold_bottom | at most 1 % | 1.592e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | tt_cold_bottom | at most 2  | 1.1411 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | fs_cold_bottom | at most 5 mV | 0.010944 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | fs_cold_bottom | at most 1 % | 1.2192e-05 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | fs_cold_bottom | at most 2  | 1.2359 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_cold_top | at least 50 deg | 93.916 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_cold_top | at least 10 dB | 14.583 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_bottom | at least 50 deg | 69.263 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_bottom | at least 10 dB | 12.601 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_bottom | at least 50 deg | 92.132 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_bottom | at least 10 dB | 16.035 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_top_rc_high | at least 50 deg | 96.951 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_top_rc_high | at least 10 dB | 14.136 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | sf_cold_bottom | at least 50 deg | 94.424 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | sf_cold_bottom | at least 10 dB | 15.536 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_hot_bottom | at least 50 deg | 66.981 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_hot_bottom | at least 10 dB | 11.854 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_hot_rc_low | at least 50 deg | 69.392 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_hot_rc_low | at least 10 dB | 12.958 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_rc_high | at least 50 deg | 68.974 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_rc_high | at least 10 dB | 12.108 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | tt_cold_bottom | at least 50 deg | 92.951 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | tt_cold_bottom | at least 10 dB | 15.021 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_cold_bottom | at least 50 deg | 91.55 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_cold_bottom | at least 10 dB | 14.651 | met |
