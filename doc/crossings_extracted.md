# Crossings, extracted core

Written by `python3 -m colrail.crossings` (make crossings) at commit b48c4e4 on 2026-12-26, with colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/extracted/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.51447 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.51447 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.34062 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.34062 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.39613 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.39613 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.41148 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.41148 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.64064 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.64064 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.30554 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.30554 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.2789 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.2789 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.38386 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.38386 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | tt_cold_bottom | at most 2.5 % | 0.38448 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | tt_cold_bottom | at most 2.5 % | 0.38448 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_cold_bottom | at most 2.5 % | 0.43831 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_cold_bottom | at most 2.5 % | 0.43831 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.258 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.38884 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.33008 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.33121 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.53446 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.38816 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.35 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.39195 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | tt_cold_bottom | at most 2.5 % | 0.29422 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_cold_bottom | at most 2.5 % | 0.14881 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.53649 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.22015 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.43306 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.43549 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.43352 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.32961 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.30383 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.22969 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | tt_cold_bottom | at most 2.5 % | 0.49055 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_cold_bottom | at most 2.5 % | 0.53727 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 64.09 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 63.803 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.122 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.09 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.803 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 102.52 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 105.61 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.3326 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.52 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 105.61 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 64.431 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 65.88 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.1188 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 64.431 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 65.88 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 63.923 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 66.047 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.1294 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 63.923 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.047 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 64.345 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 67.407 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1259 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 64.345 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.407 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 103.45 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 105.46 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.3006 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 103.45 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 105.46 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 102.44 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 102.05 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3239 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.44 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.05 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 100.54 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 103.95 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.196 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 100.54 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 103.95 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | tt_cold_bottom | at most 120 mV | 64.786 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | tt_cold_bottom | at most 120 mV | 65.422 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | tt_cold_bottom | at most 5 us | 1.1214 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 64.786 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.422 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_cold_bottom | at most 120 mV | 64.919 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_cold_bottom | at most 120 mV | 63.797 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_cold_bottom | at most 5 us | 1.1166 | met on the schematic |
| colrail | step_full | Undershoot of a 0.1 to 10 mA step with 1 us edges, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.919 | met on the schematic |
| colrail | step_full | Overshoot of the 10 to 0.1 mA release, full range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 63.797 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 63.038 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 64.424 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 1.4918 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 63.038 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_cold_top | at most 108 mV | 64.424 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 102.82 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 104.99 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 2.9168 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 102.82 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_bottom | at most 108 mV | 104.99 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 63.785 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 66.725 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 1.3868 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 63.785 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_bottom | at most 108 mV | 66.725 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 62.593 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 66.258 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 1.4384 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 62.593 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_cold_top_rc_high | at most 108 mV | 66.258 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 63.725 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 67.933 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 1.421 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 63.725 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | sf_cold_bottom | at most 108 mV | 67.933 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 104.05 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 104.78 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 2.8518 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.05 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_hot_bottom | at most 108 mV | 104.78 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 102.95 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 102.58 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 2.8846 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.95 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ss_hot_rc_low | at most 108 mV | 102.58 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 101.51 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 105.3 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 2.0897 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 101.51 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | ff_hot_rc_high | at most 108 mV | 105.3 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | tt_cold_bottom | at most 120 mV | 63.943 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | tt_cold_bottom | at most 120 mV | 65.825 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | tt_cold_bottom | at most 20 us | 1.4079 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 63.943 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | tt_cold_bottom | at most 108 mV | 65.825 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_cold_bottom | at most 120 mV | 64.062 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_cold_bottom | at most 120 mV | 64.233 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_cold_bottom | at most 20 us | 1.3982 | met on the schematic |
| colrail | step_lp | Undershoot of a 0.05 to 1 mA step with 1 us edges, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.062 | met on the schematic |
| colrail | step_lp | Overshoot of the 1 to 0.05 mA release, low-power range, 10 % under the limit | fs_cold_bottom | at most 108 mV | 64.233 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 68.923 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.072 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 58.674 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.535 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 61.628 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.286 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 69.409 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.061 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 50 deg | 66.396 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 10 dB | 10.825 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 64.12 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.853 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 58.278 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.244 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 68.877 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 11.705 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 50 deg | 66.347 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | tt_cold_bottom | at least 10 dB | 10.842 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 50 deg | 66.178 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_cold_bottom | at least 10 dB | 10.784 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 73.957 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 18.655 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 67.319 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.792 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 66.978 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 20.762 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 73.615 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 18.399 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 70.761 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 19.48 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 70.722 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 22.867 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 67.936 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 23.893 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 72.494 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 21.01 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | tt_cold_bottom | at least 50 deg | 70.746 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | tt_cold_bottom | at least 10 dB | 19.657 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_cold_bottom | at least 50 deg | 70.797 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_cold_bottom | at least 10 dB | 19.839 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 5.3065 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 1.1906 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_cold_top | at most 5 % | 0.10572 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 3.6824 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.97121 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_bottom | at most 5 % | 6.673e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_bottom | at most 20 us | 5.1927 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_bottom | at most 5 % | 1.1975 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_bottom | at most 5 % | 0.16308 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 4.6343 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 1.2229 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_cold_top_rc_high | at most 5 % | 0.33726 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | sf_cold_bottom | at most 20 us | 6.4333 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | sf_cold_bottom | at most 5 % | 1.3984 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | sf_cold_bottom | at most 5 % | 1.2653 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 5.7241 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 1.026 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_hot_bottom | at most 5 % | 5.5263e-06 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 5.5283 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 1.005 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ss_hot_rc_low | at most 5 % | 1.2273e-07 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 3.3169 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.96745 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | ff_hot_rc_high | at most 5 % | 1.2814 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | tt_cold_bottom | at most 20 us | 5.5722 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | tt_cold_bottom | at most 5 % | 1.0012 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | tt_cold_bottom | at most 5 % | 0.12054 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_cold_bottom | at most 20 us | 6.7636 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_cold_bottom | at most 5 % | 0.42392 | met on the schematic |
| colrail | startup_full | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, full range | fs_cold_bottom | at most 5 % | 4.1136e-06 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 12.981 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 1.6278 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_cold_top | at most 5 % | 4.3252 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 8.6678 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 1.5693 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_bottom | at most 5 % | 2.5594 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_bottom | at most 20 us | 8.3399 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_bottom | at most 5 % | 1.4172 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_bottom | at most 5 % | 1.3037 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 10.859 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 1.493 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_cold_top_rc_high | at most 5 % | 6.4853 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | sf_cold_bottom | at most 20 us | 9.5463 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | sf_cold_bottom | at most 5 % | 1.3998 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | sf_cold_bottom | at most 5 % | 1.3498 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 13.485 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.1376 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_hot_bottom | at most 5 % | 2.5262 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 11.899 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 1.7949 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ss_hot_rc_low | at most 5 % | 1.2682 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 14.034 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 2.0588 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | ff_hot_rc_high | at most 5 % | 7.6505 | missed on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | tt_cold_bottom | at most 20 us | 10.321 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | tt_cold_bottom | at most 5 % | 1.3303 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | tt_cold_bottom | at most 5 % | 1.3888 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_cold_bottom | at most 20 us | 12.435 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_cold_bottom | at most 5 % | 1.4897 | met on the schematic |
| colrail | startup_lp | Overshoot of VOUT over a 100 us VIN ramp with EN tied to VIN, low-power range | fs_cold_bottom | at most 5 % | 0.78283 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 8.9949 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 8.3925 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 9.1674 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 4.8521 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 11.525 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 11.679 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 10.682 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 5.1617 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | tt_cold_bottom | at most 20 us | 11.977 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_cold_bottom | at most 20 us | 12.842 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 7.4553 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_cold_top | at most 30 mV | 19.691 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_cold_top | at most 20 us | 9.023 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_cold_top | at most 5 us | 1.0856 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 10.309 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 30 mV | 11.222 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_bottom | at most 20 us | 14.007 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_bottom | at most 5 us | 1.4975 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 6.9428 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 30 mV | 12.234 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_bottom | at most 20 us | 9.2488 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_bottom | at most 5 us | 1.0588 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 6.8295 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 30 mV | 17.386 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_cold_top_rc_high | at most 20 us | 11.119 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_cold_top_rc_high | at most 5 us | 1.0617 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 6.9769 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 30 mV | 12.871 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | sf_cold_bottom | at most 20 us | 12.089 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | sf_cold_bottom | at most 5 us | 1.4099 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 11.306 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 30 mV | 14.088 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_hot_bottom | at most 20 us | 13.652 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_hot_bottom | at most 5 us | 2.0761 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.746 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 30 mV | 10.162 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ss_hot_rc_low | at most 20 us | 13.521 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ss_hot_rc_low | at most 5 us | 2.3807 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 10.064 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 30 mV | 13.958 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | ff_hot_rc_high | at most 20 us | 18.085 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | ff_hot_rc_high | at most 5 us | 1.3926 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 7.1271 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 30 mV | 15.541 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | tt_cold_bottom | at most 20 us | 9.9419 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | tt_cold_bottom | at most 5 us | 1.0562 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 9.0202 | met on the schematic |
| colrail | range_change | Largest VOUT deviation after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 30 mV | 18.25 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the low-power level after LP rises, 0.1 and 1 mA | fs_cold_bottom | at most 20 us | 1.2486 | met on the schematic |
| colrail | range_change | Settling to 2 mV of the full-range level after LP falls, 0.1 and 1 mA | fs_cold_bottom | at most 5 us | 0.92957 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 60 mV | 17.572 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_cold_top | at most 5 us | 2.9532 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 60 mV | 107.69 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_cold_top | at most 20 us | 10.065 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_cold_top | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 60 mV | 20.862 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_bottom | at most 5 us | 2.7175 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 60 mV | 114.17 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_bottom | at most 20 us | 7.1891 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 60 mV | 15.374 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_bottom | at most 5 us | 2.2862 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 60 mV | 108.2 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_bottom | at most 20 us | 6.6166 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 60 mV | 18.44 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_cold_top_rc_high | at most 5 us | 2.425 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 60 mV | 97.334 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_cold_top_rc_high | at most 20 us | 8.1477 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_cold_top_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 60 mV | 15.7 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | sf_cold_bottom | at most 5 us | 2.641 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 60 mV | 114.45 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | sf_cold_bottom | at most 20 us | 1.3611 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | sf_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 60 mV | 24.677 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_hot_bottom | at most 5 us | 3.1416 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 60 mV | 102.96 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_hot_bottom | at most 20 us | 11.263 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_hot_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 60 mV | 19.352 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ss_hot_rc_low | at most 5 us | 3.1048 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 60 mV | 121.86 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ss_hot_rc_low | at most 20 us | 8.9744 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ss_hot_rc_low | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 60 mV | 29.081 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | ff_hot_rc_high | at most 5 us | 3.1016 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 60 mV | 104.44 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | ff_hot_rc_high | at most 20 us | 8.8616 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | ff_hot_rc_high | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 60 mV | 15.214 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | tt_cold_bottom | at most 5 us | 2.5987 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 60 mV | 105.68 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | tt_cold_bottom | at most 20 us | 8.1485 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | tt_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 60 mV | 14.632 | met on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, full range, 10 and 0.1 mA | fs_cold_bottom | at most 5 us | 2.4919 | met on the schematic |
| colrail | supply_step | Largest VOUT move from its level before a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 60 mV | 97.936 | missed on the schematic |
| colrail | supply_step | Settling within 1 % of the new level after a 0.35 V supply edge, low-power range, 1 and 0.05 mA | fs_cold_bottom | at most 20 us | 10.585 | met on the schematic |
| colrail | supply_step | Time in the full range under 100 mV of 100 kHz VIN ripple at 1.6 and 1.95 V, low-power range, 1 mA | fs_cold_bottom | at most 0 us | 0 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_cold_top | at most 30 mA | 20.845 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_cold_top | at most 5 % | 1.0651 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_cold_top | at most 20 us | 6.7294 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_bottom | at most 30 mA | 20.36 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_bottom | at most 5 % | 1.5945 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_bottom | at most 20 us | 7.0638 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_bottom | at most 30 mA | 19.514 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_bottom | at most 5 % | 1.5974 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_bottom | at most 20 us | 7.1624 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_cold_top_rc_high | at most 30 mA | 19.743 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_cold_top_rc_high | at most 5 % | 1.0205 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_cold_top_rc_high | at most 20 us | 5.6523 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | sf_cold_bottom | at most 30 mA | 19.82 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | sf_cold_bottom | at most 5 % | 0.45833 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | sf_cold_bottom | at most 20 us | 3.7442 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_hot_bottom | at most 30 mA | 21.115 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_hot_bottom | at most 5 % | 1.214 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_hot_bottom | at most 20 us | 8.608 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ss_hot_rc_low | at most 30 mA | 20.941 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ss_hot_rc_low | at most 5 % | 1.2514 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ss_hot_rc_low | at most 20 us | 6.3902 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | ff_hot_rc_high | at most 30 mA | 20.583 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | ff_hot_rc_high | at most 5 % | 1.0565 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | ff_hot_rc_high | at most 20 us | 11.094 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | tt_cold_bottom | at most 30 mA | 20.11 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | tt_cold_bottom | at most 5 % | 1.5509 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | tt_cold_bottom | at most 20 us | 7.7703 | met on the schematic |
| colrail | short | VIN current from 2 us after a 1 ohm short of VOUT begins until it ends, both ranges | fs_cold_bottom | at most 30 mA | 20.666 | met on the schematic |
| colrail | short | Overshoot of VOUT after the short is released, both ranges | fs_cold_bottom | at most 5 % | 0.031649 | met on the schematic |
| colrail | short | Settling within 1 % after the short is released, both ranges | fs_cold_bottom | at most 20 us | 21.501 | missed on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_cold_top | at least 12, at most 30 mA | 18.101 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_bottom | at least 12, at most 30 mA | 15.43 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_bottom | at least 12, at most 30 mA | 15.393 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_cold_top_rc_high | at least 12, at most 30 mA | 16.087 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | sf_cold_bottom | at least 12, at most 30 mA | 16.388 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_hot_bottom | at least 12, at most 30 mA | 16.486 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ss_hot_rc_low | at least 12, at most 30 mA | 17.512 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | ff_hot_rc_high | at least 12, at most 30 mA | 16.596 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | tt_cold_bottom | at least 12, at most 30 mA | 16.526 | met on the schematic |
| colrail | limit | Full-range load at which VOUT falls 5 % under 1.30 V, the corner's VIN | fs_cold_bottom | at least 12, at most 30 mA | 16.761 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 45 deg | 81.328 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_cold_top | at least 10 dB | 21.139 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 45 deg | 57.2 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_bottom | at least 10 dB | 27.117 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 45 deg | 77.179 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_bottom | at least 10 dB | 24.355 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 45 deg | 79.193 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_cold_top_rc_high | at least 10 dB | 20.856 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 45 deg | 84.559 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | sf_cold_bottom | at least 10 dB | 23.6 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 45 deg | 68.197 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_hot_bottom | at least 10 dB | 25.152 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 45 deg | 55.523 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ss_hot_rc_low | at least 10 dB | 26.799 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 45 deg | 86.875 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | ff_hot_rc_high | at least 10 dB | 23.663 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 45 deg | 87.999 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | tt_cold_bottom | at least 10 dB | 22.881 | met on the schematic |
| colrail | loop_limit | Phase margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 45 deg | 90.483 | met on the schematic |
| colrail | loop_limit | Gain margin of the current limit's loop, VOUT shorted and 5 % low | fs_cold_bottom | at least 10 dB | 22.739 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_cold_top | at most 1.55 V | 1.3725 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_cold_top | at most 1.45 V | 1.3141 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_cold_top | at least 20 mV | 58.412 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_bottom | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_bottom | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_bottom | at least 20 mV | 55.898 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_bottom | at most 1.55 V | 1.3721 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_bottom | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_bottom | at least 20 mV | 48.775 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_cold_top_rc_high | at most 1.55 V | 1.3722 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_cold_top_rc_high | at most 1.45 V | 1.3234 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_cold_top_rc_high | at least 20 mV | 48.876 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | sf_cold_bottom | at most 1.55 V | 1.4442 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | sf_cold_bottom | at most 1.45 V | 1.3934 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | sf_cold_bottom | at least 20 mV | 50.802 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_hot_bottom | at most 1.55 V | 1.1941 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_hot_bottom | at most 1.45 V | 1.131 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_hot_bottom | at least 20 mV | 63.088 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ss_hot_rc_low | at most 1.55 V | 1.2758 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ss_hot_rc_low | at most 1.45 V | 1.2093 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ss_hot_rc_low | at least 20 mV | 66.432 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | ff_hot_rc_high | at most 1.55 V | 1.256 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | ff_hot_rc_high | at most 1.45 V | 1.2001 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | ff_hot_rc_high | at least 20 mV | 55.903 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | tt_cold_bottom | at most 1.55 V | 1.3726 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | tt_cold_bottom | at most 1.45 V | 1.3195 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | tt_cold_bottom | at least 20 mV | 53.171 | met on the schematic |
| colrail | uvlo | VIN at which the lockout releases EN on a slow rising ramp | fs_cold_bottom | at most 1.55 V | 1.3017 | met on the schematic |
| colrail | uvlo | VIN at which the lockout takes EN away on a slow falling ramp | fs_cold_bottom | at most 1.45 V | 1.2456 | met on the schematic |
| colrail | uvlo | Difference between the lockout's rising and falling thresholds | fs_cold_bottom | at least 20 mV | 56.086 | met on the schematic |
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
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | tt_cold_bottom | at least 50 deg | 92.951 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | tt_cold_bottom | at least 10 dB | 15.021 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_cold_bottom | at least 50 deg | 91.551 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_cold_bottom | at least 10 dB | 14.65 | met |
