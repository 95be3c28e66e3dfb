# Crossings, schematic core

Written by `python3 -m colrail.crossings --schematic` (make crossings) at commit 24c2b15 on 2026-12-25, with the schematics of every block. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/schematic/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.52326 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.52326 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.13111 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.13111 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.29528 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.29528 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.39386 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.39386 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.28522 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.28522 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.3299 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.3299 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.26717 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.26717 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.28093 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.28093 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.074546 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.26939 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.11554 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.11519 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.25357 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.41472 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.1872 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.26971 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.52201 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.11404 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.39177 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.39382 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.30759 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.35087 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.2881 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.1741 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 73.033 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 67.305 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.1262 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 114.08 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 108.43 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.3717 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 73.618 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 69.031 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.1259 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 74.583 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 70.621 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.1363 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 74.168 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 71.078 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.133 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 113.66 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 106.62 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.3547 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 111.23 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 103.34 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3559 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 114.68 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 109.38 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.204 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 68.279 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 68.304 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 2.4908 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 108.78 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 109.42 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 4.6667 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 69.527 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 69.791 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 2.3941 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 68.268 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 70.449 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 2.376 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 69.069 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 71.127 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 2.3565 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 110.49 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 108.25 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 4.506 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 108.54 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 106.03 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 4.2472 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 107.24 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 110.58 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 4.3506 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 67.951 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.403 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 55.995 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.678 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 58.871 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.86 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 68.592 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.813 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 50 deg | 63.888 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 10 dB | 11.468 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 61.047 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.69 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 55.732 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.172 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 66.034 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 12.276 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 73.166 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 19.549 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 67.77 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 23.946 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 66.985 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 21.699 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 72.754 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 19.383 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 70.292 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 20.423 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 70.876 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 23.454 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 68.65 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 24.049 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 72.167 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 21.819 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 1.9674 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 0.76309 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 1.6446 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.62404 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_bottom | at most 20 us | 1.6643 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_bottom | at most 5 % | 0.76126 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 1.9042 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 0.83383 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | sf_cold_bottom | at most 20 us | 1.8696 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | sf_cold_bottom | at most 5 % | 0.88882 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 2.2595 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 0.47319 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 1.8798 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 0.54364 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 1.9722 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.67914 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 9.953 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 1.9499 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 7.0632 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 2.0523 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_bottom | at most 20 us | 7.1593 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_bottom | at most 5 % | 2.0822 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 10.067 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 1.7279 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | sf_cold_bottom | at most 20 us | 8.3786 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | sf_cold_bottom | at most 5 % | 1.5681 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 9.4509 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.0937 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 6.8167 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 1.9364 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 10.804 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 2.0002 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 6.5073 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 8.5586 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 6.8027 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 3.9402 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 8.2269 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 10.714 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 10.628 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 18.009 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_cold_top | at most 5 mV | 0.0028816 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_cold_top | at most 1 % | 2.0152e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_cold_top | at most 2  | 1.2007 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_bottom | at most 5 mV | 0.0010137 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_bottom | at most 1 % | 6.1755e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_bottom | at most 2  | 1.141 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_bottom | at most 5 mV | 0.0068608 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_bottom | at most 1 % | 4.9866e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_bottom | at most 2  | 1.1832 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_top_rc_high | at most 5 mV | 0.001599 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_top_rc_high | at most 1 % | 2.1224e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_top_rc_high | at most 2  | 1.1934 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | sf_cold_bottom | at most 5 mV | 0.0033904 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | sf_cold_bottom | at most 1 % | 1.1615e-06 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | sf_cold_bottom | at most 2  | 1.2034 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | fs_hot_bottom | at most 5 mV | 0.00069353 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | fs_hot_bottom | at most 1 % | 1.7369e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | fs_hot_bottom | at most 2  | 1.0733 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_hot_rc_low | at most 5 mV | 0.00087802 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_hot_rc_low | at most 1 % | 1.8688e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_hot_rc_low | at most 2  | 1.0653 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_rc_high | at most 5 mV | 0.00093234 | met on the schematic |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_rc_high | at most 1 % | 4.0361e-07 | met on the schematic |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_rc_high | at most 2  | 1.2886 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_cold_top | at least 50 deg | 94.631 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_cold_top | at least 10 dB | 14.212 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_bottom | at least 50 deg | 70.297 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_bottom | at least 10 dB | 12.772 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_bottom | at least 50 deg | 92.927 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_bottom | at least 10 dB | 15.7 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_top_rc_high | at least 50 deg | 97.92 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_top_rc_high | at least 10 dB | 13.78 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | sf_cold_bottom | at least 50 deg | 95.271 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | sf_cold_bottom | at least 10 dB | 15.195 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_hot_bottom | at least 50 deg | 67.88 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_hot_bottom | at least 10 dB | 11.978 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_hot_rc_low | at least 50 deg | 70.149 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_hot_rc_low | at least 10 dB | 13.07 | met on the schematic |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_rc_high | at least 50 deg | 70.188 | met on the schematic |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_rc_high | at least 10 dB | 12.307 | met on the schematic |
