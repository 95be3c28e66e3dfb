# Crossings, extracted core

Written by `python3 -m colrail.crossings` (make crossings) at commit 7e30889 on 2026-12-26, with colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/extracted/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.51447 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.51447 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.33963 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.33963 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.39565 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.39565 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.41137 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.41137 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.63994 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.63994 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.3055 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.3055 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.27892 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.27892 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.39032 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.39032 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | tt_cold_bottom | at most 2.5 % | 0.38451 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | tt_cold_bottom | at most 2.5 % | 0.38451 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_cold_bottom | at most 2.5 % | 0.43831 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_cold_bottom | at most 2.5 % | 0.43831 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.25969 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.39134 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.33359 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.33432 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.53774 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.38997 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.35057 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.39167 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | tt_cold_bottom | at most 2.5 % | 0.2989 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_cold_bottom | at most 2.5 % | 0.14903 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.53432 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.21897 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.4325 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.43303 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.43407 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.32942 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.30332 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.22953 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | tt_cold_bottom | at most 2.5 % | 0.49001 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_cold_bottom | at most 2.5 % | 0.53663 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 64.072 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 63.793 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.122 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.072 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.793 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 102.43 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 105.47 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.332 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.43 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 105.47 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 64.372 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 65.931 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.1189 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.372 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 65.931 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 63.861 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 65.991 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.1295 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 63.861 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 65.991 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 64.635 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 67.396 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1259 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 64.635 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.396 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 103.32 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 105.41 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.2996 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 103.32 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 105.41 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 102.33 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 102.21 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3233 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.33 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.21 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 100.47 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 103.93 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.196 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 100.47 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 103.93 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | tt_cold_bottom | at most 120 mV | 64.716 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | tt_cold_bottom | at most 120 mV | 65.448 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | tt_cold_bottom | at most 5 us | 1.1217 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 64.716 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.448 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_cold_bottom | at most 120 mV | 64.868 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_cold_bottom | at most 120 mV | 63.772 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_cold_bottom | at most 5 us | 1.1166 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.868 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 63.772 | met on the schematic |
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
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 63.756 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 66.716 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 1.3868 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 63.756 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 66.716 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 62.571 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 66.251 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 1.4385 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 62.571 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.251 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 63.702 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 67.926 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 1.4211 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 63.702 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.926 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 104 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 104.75 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 2.8516 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.75 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 102.9 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 102.56 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 2.8845 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.9 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.56 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 101.48 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 105.29 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 2.0891 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 101.48 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 105.29 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | tt_cold_bottom | at most 120 mV | 63.916 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | tt_cold_bottom | at most 120 mV | 65.819 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | tt_cold_bottom | at most 20 us | 1.4079 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 63.916 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.819 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_cold_bottom | at most 120 mV | 64.034 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_cold_bottom | at most 120 mV | 64.224 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_cold_bottom | at most 20 us | 1.3986 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.034 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.224 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 68.946 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.073 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ss_cold_top | at least 55 deg | 68.946 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 58.707 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.535 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_hot_bottom | at least 55 deg | 58.707 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 61.654 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.284 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_cold_bottom | at least 55 deg | 61.654 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 69.433 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.062 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_cold_top_rc_high | at least 55 deg | 69.433 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 50 deg | 66.425 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 10 dB | 10.825 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | sf_cold_bottom | at least 55 deg | 66.425 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 64.159 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.855 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | fs_hot_bottom | at least 55 deg | 64.159 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 58.312 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.246 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ss_hot_rc_low | at least 55 deg | 58.312 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 68.901 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 11.706 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | ff_hot_rc_high | at least 55 deg | 68.901 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 50 deg | 66.376 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 10 dB | 10.842 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | tt_cold_bottom | at least 55 deg | 66.376 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 50 deg | 66.205 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 10 dB | 10.785 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range, 5 deg over the limit | fs_cold_bottom | at least 55 deg | 66.205 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 73.967 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 18.633 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | ss_cold_top | at least 63 deg | 73.967 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 67.334 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.777 | met on the schematic |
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
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 22.849 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range, 13 deg over the limit | fs_hot_bottom | at least 63 deg | 70.736 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 67.949 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 23.872 | met on the schematic |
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
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 5.3082 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 1.1914 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_cold_top | at most 5 % | 0.10603 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 3.6827 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.97186 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_bottom | at most 5 % | 6.6812e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_bottom | at most 20 us | 5.193 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_bottom | at most 5 % | 1.1982 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_bottom | at most 5 % | 0.16648 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 4.6361 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 1.2222 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_top_rc_high | at most 5 % | 0.37277 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | sf_cold_bottom | at most 20 us | 6.4335 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | sf_cold_bottom | at most 5 % | 1.3999 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | sf_cold_bottom | at most 5 % | 1.2664 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 5.7275 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 1.027 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_hot_bottom | at most 5 % | 5.5041e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 5.5359 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 1.0058 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_hot_rc_low | at most 5 % | 1.1978e-07 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 3.3148 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.9685 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_rc_high | at most 5 % | 1.2813 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | tt_cold_bottom | at most 20 us | 5.5829 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | tt_cold_bottom | at most 5 % | 1.0016 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | tt_cold_bottom | at most 5 % | 0.12524 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_cold_bottom | at most 20 us | 6.7631 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_cold_bottom | at most 5 % | 0.45239 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_cold_bottom | at most 5 % | 4.0811e-06 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 12.995 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 2.3431 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_cold_top | at most 5 % | 4.401 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 8.633 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 3.1343 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_bottom | at most 5 % | 2.6322 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_bottom | at most 20 us | 8.3625 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_bottom | at most 5 % | 2.2602 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_bottom | at most 5 % | 1.1179 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 10.772 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 2.4451 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_top_rc_high | at most 5 % | 6.5918 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | sf_cold_bottom | at most 20 us | 7.019 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | sf_cold_bottom | at most 5 % | 2.1734 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | sf_cold_bottom | at most 5 % | 1.1689 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 13.563 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.7898 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_hot_bottom | at most 5 % | 2.745 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 11.922 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 2.9937 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_hot_rc_low | at most 5 % | 1.1844 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 15.251 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 2.8998 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_rc_high | at most 5 % | 7.4372 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | tt_cold_bottom | at most 20 us | 10.358 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | tt_cold_bottom | at most 5 % | 2.2907 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | tt_cold_bottom | at most 5 % | 1.1768 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_cold_bottom | at most 20 us | 12.457 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_cold_bottom | at most 5 % | 2.3473 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_cold_bottom | at most 5 % | 1.2131 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 9.284 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 8.4263 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 9.2984 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 4.6183 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 11.609 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 11.667 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 10.723 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 5.0601 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | tt_cold_bottom | at most 20 us | 12.061 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_cold_bottom | at most 20 us | 12.906 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 7.4162 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 20.136 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_cold_top | at most 20 us | 9.0225 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_cold_top | at most 5 us | 1.0723 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 10.284 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 11.099 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 20 us | 14.009 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 5 us | 1.4862 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 6.9208 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 12.652 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 20 us | 9.2482 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 5 us | 1.0466 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 6.8393 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 17.985 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 20 us | 11.118 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 5 us | 1.0486 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 6.9752 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 13.341 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 20 us | 12.089 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 5 us | 1.4044 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 11.306 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 14.636 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 20 us | 13.653 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 5 us | 2.0769 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.705 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.339 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 20 us | 13.518 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 5 us | 2.3992 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 10.028 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 14.428 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 20 us | 18.083 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 5 us | 1.3778 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 7.0937 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 15.973 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 20 us | 9.9416 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 5 us | 1.045 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 9.0192 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 18.913 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 20 us | 1.2513 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 5 us | 0.91593 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 60 mV | 17.4 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 5 us | 2.9481 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 60 mV | 107.46 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 20 us | 10.063 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_cold_top | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 60 mV | 20.74 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 5 us | 2.715 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 60 mV | 113.14 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 20 us | 7.1987 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 60 mV | 15.34 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 5 us | 2.2826 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 60 mV | 107.4 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 20 us | 6.61 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 60 mV | 18.279 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 5 us | 2.4136 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 60 mV | 96.872 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 20 us | 8.1503 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_top_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 60 mV | 15.678 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 5 us | 2.6368 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 60 mV | 114.09 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 20 us | 1.3617 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | sf_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 60 mV | 24.501 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 5 us | 3.1369 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 60 mV | 102.38 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 20 us | 11.268 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 60 mV | 19.265 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 5 us | 3.1016 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 60 mV | 121.3 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 20 us | 8.9885 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_hot_rc_low | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 60 mV | 28.913 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 5 us | 3.0967 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 60 mV | 104.2 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 20 us | 8.8685 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 60 mV | 15.192 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 5 us | 2.5935 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 60 mV | 104.64 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 20 us | 8.126 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | tt_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 60 mV | 14.542 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 5 us | 2.4848 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 60 mV | 97.684 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 20 us | 10.587 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_cold_top | at most 30 mA | 20.832 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_cold_top | at most 5 % | 1.0653 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_cold_top | at most 20 us | 6.7306 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_bottom | at most 30 mA | 20.357 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_bottom | at most 5 % | 1.5957 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_bottom | at most 20 us | 7.0647 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_bottom | at most 30 mA | 19.509 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_bottom | at most 5 % | 1.5987 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_bottom | at most 20 us | 7.1686 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_top_rc_high | at most 30 mA | 19.743 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_top_rc_high | at most 5 % | 1.0204 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_top_rc_high | at most 20 us | 5.6499 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | sf_cold_bottom | at most 30 mA | 19.809 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | sf_cold_bottom | at most 5 % | 0.45495 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | sf_cold_bottom | at most 20 us | 3.745 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_hot_bottom | at most 30 mA | 21.11 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_hot_bottom | at most 5 % | 1.2049 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_hot_bottom | at most 20 us | 8.6091 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_hot_rc_low | at most 30 mA | 20.932 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_hot_rc_low | at most 5 % | 1.0872 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_hot_rc_low | at most 20 us | 6.3754 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_rc_high | at most 30 mA | 20.573 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_rc_high | at most 5 % | 0.96692 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_rc_high | at most 20 us | 11.09 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | tt_cold_bottom | at most 30 mA | 20.113 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | tt_cold_bottom | at most 5 % | 1.541 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | tt_cold_bottom | at most 20 us | 7.7965 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_cold_bottom | at most 30 mA | 20.666 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_cold_bottom | at most 5 % | 0.031686 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_cold_bottom | at most 20 us | 21.501 | missed on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_cold_top | at least 12, at most 30 mA | 18.101 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_bottom | at least 12, at most 30 mA | 15.43 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_bottom | at least 12, at most 30 mA | 15.393 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_top_rc_high | at least 12, at most 30 mA | 16.087 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | sf_cold_bottom | at least 12, at most 30 mA | 16.388 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_hot_bottom | at least 12, at most 30 mA | 16.486 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_hot_rc_low | at least 12, at most 30 mA | 17.512 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_rc_high | at least 12, at most 30 mA | 16.596 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | tt_cold_bottom | at least 12, at most 30 mA | 16.527 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_cold_bottom | at least 12, at most 30 mA | 16.761 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 45 deg | 81.221 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 10 dB | 21.106 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 45 deg | 57.187 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 10 dB | 27.091 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 45 deg | 77.178 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 10 dB | 24.328 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 45 deg | 79.106 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 10 dB | 20.826 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 45 deg | 84.453 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 10 dB | 23.587 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 45 deg | 68.188 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 10 dB | 25.122 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 45 deg | 55.442 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 10 dB | 26.778 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 45 deg | 86.909 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 10 dB | 23.634 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 45 deg | 87.971 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 10 dB | 22.856 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 45 deg | 90.481 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 10 dB | 22.709 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_cold_top | at most 1.55 V | 1.3725 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_cold_top | at most 1.45 V | 1.3141 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_cold_top | at least 20 mV | 58.408 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_bottom | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_bottom | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_bottom | at least 20 mV | 55.925 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_bottom | at most 1.55 V | 1.3721 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_bottom | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_bottom | at least 20 mV | 48.788 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_top_rc_high | at most 1.55 V | 1.3722 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_top_rc_high | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_top_rc_high | at least 20 mV | 48.848 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | sf_cold_bottom | at most 1.55 V | 1.4442 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | sf_cold_bottom | at most 1.45 V | 1.3934 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | sf_cold_bottom | at least 20 mV | 50.831 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_hot_bottom | at most 1.55 V | 1.1941 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_hot_bottom | at most 1.45 V | 1.1311 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_hot_bottom | at least 20 mV | 63 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_hot_rc_low | at most 1.55 V | 1.2758 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_hot_rc_low | at most 1.45 V | 1.2093 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_hot_rc_low | at least 20 mV | 66.432 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_rc_high | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_rc_high | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_rc_high | at least 20 mV | 55.898 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | tt_cold_bottom | at most 1.55 V | 1.3727 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | tt_cold_bottom | at most 1.45 V | 1.3195 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | tt_cold_bottom | at least 20 mV | 53.238 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_cold_bottom | at most 1.55 V | 1.3017 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_cold_bottom | at most 1.45 V | 1.2456 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_cold_bottom | at least 20 mV | 56.136 | met on the schematic |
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
