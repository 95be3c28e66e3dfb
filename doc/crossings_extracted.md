# Crossings, extracted core

Written by `python3 -m colrail.crossings` (make crossings) at commit 24c2b15 on 2026-12-25, with colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics. Each row is the verdict that `signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in build/crossings/extracted/.

| Configuration | Bench | Row | Corner | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_cold_top | at most 2.5 % | 0.52464 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_cold_top | at most 2.5 % | 0.52464 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_bottom | at most 2.5 % | 0.1322 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_bottom | at most 2.5 % | 0.1322 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_bottom | at most 2.5 % | 0.32712 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_bottom | at most 2.5 % | 0.32712 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_cold_top_rc_high | at most 2.5 % | 0.42549 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_cold_top_rc_high | at most 2.5 % | 0.42549 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | sf_cold_bottom | at most 2.5 % | 0.33828 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | sf_cold_bottom | at most 2.5 % | 0.33828 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | fs_hot_bottom | at most 2.5 % | 0.31925 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | fs_hot_bottom | at most 2.5 % | 0.31925 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ss_hot_rc_low | at most 2.5 % | 0.26271 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ss_hot_rc_low | at most 2.5 % | 0.26271 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes, typical | ff_hot_rc_high | at most 2.5 % | 0.23625 | met on the schematic |
| colrail | function | Whole circuit regulates through enable, load and range changes | ff_hot_rc_high | at most 2.5 % | 0.23625 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_cold_top | at most 2.5 % | 0.07228 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_bottom | at most 2.5 % | 0.26764 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_bottom | at most 2.5 % | 0.1208 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_cold_top_rc_high | at most 2.5 % | 0.11978 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | sf_cold_bottom | at most 2.5 % | 0.282 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | fs_hot_bottom | at most 2.5 % | 0.44077 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ss_hot_rc_low | at most 2.5 % | 0.19133 | met on the schematic |
| colrail | accuracy_full | VOUT error from 1.30 V, 0.1 to 10 mA, VIN 1.6 to 1.95 V, full range | ff_hot_rc_high | at most 2.5 % | 0.26817 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_cold_top | at most 2.5 % | 0.52702 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_bottom | at most 2.5 % | 0.11654 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_bottom | at most 2.5 % | 0.42098 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_cold_top_rc_high | at most 2.5 % | 0.42309 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | sf_cold_bottom | at most 2.5 % | 0.42419 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | fs_hot_bottom | at most 2.5 % | 0.25722 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ss_hot_rc_low | at most 2.5 % | 0.27298 | met on the schematic |
| colrail | accuracy_lp | VOUT error from 1.30 V, 0.05 to 1 mA, VIN 1.6 to 1.95 V, low-power range | ff_hot_rc_high | at most 2.5 % | 0.18333 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_cold_top | at most 120 mV | 76.015 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_cold_top | at most 120 mV | 68.745 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_cold_top | at most 5 us | 1.1266 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_bottom | at most 120 mV | 118.1 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_bottom | at most 120 mV | 111.57 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_bottom | at most 5 us | 1.3862 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_bottom | at most 120 mV | 76.536 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_bottom | at most 120 mV | 71.629 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_bottom | at most 5 us | 1.242 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_cold_top_rc_high | at most 120 mV | 77.527 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_cold_top_rc_high | at most 120 mV | 72.544 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_cold_top_rc_high | at most 5 us | 1.136 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | sf_cold_bottom | at most 120 mV | 77.282 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | sf_cold_bottom | at most 120 mV | 73.129 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | sf_cold_bottom | at most 5 us | 1.1327 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | fs_hot_bottom | at most 120 mV | 117.35 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | fs_hot_bottom | at most 120 mV | 109.65 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | fs_hot_bottom | at most 5 us | 1.3734 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ss_hot_rc_low | at most 120 mV | 115.63 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ss_hot_rc_low | at most 120 mV | 106.27 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ss_hot_rc_low | at most 5 us | 1.3705 | met on the schematic |
| colrail | step_full | Undershoot, 0.1 to 10 mA step | ff_hot_rc_high | at most 120 mV | 118.34 | met on the schematic |
| colrail | step_full | Overshoot, 10 to 0.1 mA step | ff_hot_rc_high | at most 120 mV | 111.9 | met on the schematic |
| colrail | step_full | Settling to 1% after each edge, full range | ff_hot_rc_high | at most 5 us | 1.3536 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_cold_top | at most 120 mV | 70.009 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_cold_top | at most 120 mV | 69.29 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_cold_top | at most 20 us | 1.5644 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_bottom | at most 120 mV | 112.71 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_bottom | at most 120 mV | 111.79 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_bottom | at most 20 us | 2.9129 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_bottom | at most 120 mV | 71.308 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_bottom | at most 120 mV | 71.798 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_bottom | at most 20 us | 1.4017 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_cold_top_rc_high | at most 120 mV | 69.955 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_cold_top_rc_high | at most 120 mV | 71.574 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_cold_top_rc_high | at most 20 us | 1.4431 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | sf_cold_bottom | at most 120 mV | 70.935 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | sf_cold_bottom | at most 120 mV | 72.885 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | sf_cold_bottom | at most 20 us | 1.4303 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | fs_hot_bottom | at most 120 mV | 113.06 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | fs_hot_bottom | at most 120 mV | 110.76 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | fs_hot_bottom | at most 20 us | 3.1277 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ss_hot_rc_low | at most 120 mV | 111.43 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ss_hot_rc_low | at most 120 mV | 108.41 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ss_hot_rc_low | at most 20 us | 3.092 | met on the schematic |
| colrail | step_lp | Undershoot, 0.05 to 1 mA step | ff_hot_rc_high | at most 120 mV | 111.3 | met on the schematic |
| colrail | step_lp | Overshoot, 1 to 0.05 mA step | ff_hot_rc_high | at most 120 mV | 112.64 | met on the schematic |
| colrail | step_lp | Settling to 1% after each edge, low-power range | ff_hot_rc_high | at most 20 us | 2.3507 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_cold_top | at least 50 deg | 65.76 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_cold_top | at least 10 dB | 10.552 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 50 deg | 54.333 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_bottom | at least 10 dB | 13.94 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 50 deg | 56.592 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_bottom | at least 10 dB | 11.988 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 50 deg | 66.356 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_cold_top_rc_high | at least 10 dB | 10.898 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 50 deg | 61.737 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | sf_cold_bottom | at least 10 dB | 11.533 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 50 deg | 59.403 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | fs_hot_bottom | at least 10 dB | 12.992 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 50 deg | 54.029 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ss_hot_rc_low | at least 10 dB | 13.567 | met on the schematic |
| colrail | loop_full | Phase margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 50 deg | 64.276 | met on the schematic |
| colrail | loop_full | Gain margin, 0.1 to 10 mA, full range | ff_hot_rc_high | at least 10 dB | 12.445 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 50 deg | 71.56 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_cold_top | at least 10 dB | 19.511 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 50 deg | 66.358 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_bottom | at least 10 dB | 22.429 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 50 deg | 65.172 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_bottom | at least 10 dB | 21.697 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 50 deg | 71.055 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_cold_top_rc_high | at least 10 dB | 19.304 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 50 deg | 68.711 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | sf_cold_bottom | at least 10 dB | 20.395 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 50 deg | 69.584 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | fs_hot_bottom | at least 10 dB | 23.669 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 50 deg | 67.219 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ss_hot_rc_low | at least 10 dB | 22.497 | met on the schematic |
| colrail | loop_lp | Phase margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 50 deg | 70.893 | met on the schematic |
| colrail | loop_lp | Gain margin, 0.05 to 1 mA, low-power range | ff_hot_rc_high | at least 10 dB | 21.887 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_cold_top | at most 20 us | 1.9797 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_cold_top | at most 5 % | 0.75888 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_bottom | at most 20 us | 1.6661 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_bottom | at most 5 % | 0.57322 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_bottom | at most 20 us | 1.6783 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_bottom | at most 5 % | 0.74608 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_cold_top_rc_high | at most 20 us | 1.9119 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_cold_top_rc_high | at most 5 % | 0.82367 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | sf_cold_bottom | at most 20 us | 1.8779 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | sf_cold_bottom | at most 5 % | 0.90821 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | fs_hot_bottom | at most 20 us | 2.2878 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | fs_hot_bottom | at most 5 % | 0.42419 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ss_hot_rc_low | at most 20 us | 1.9064 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ss_hot_rc_low | at most 5 % | 0.50297 | met on the schematic |
| colrail | startup_full | Enable to VOUT within 1%, full range | ff_hot_rc_high | at most 20 us | 1.9886 | met on the schematic |
| colrail | startup_full | Start-up overshoot, full range | ff_hot_rc_high | at most 5 % | 0.63954 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_cold_top | at most 20 us | 10.146 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_cold_top | at most 5 % | 2.0528 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_bottom | at most 20 us | 7.4568 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_bottom | at most 5 % | 2.4205 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_bottom | at most 20 us | 7.6462 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_bottom | at most 5 % | 1.8016 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_cold_top_rc_high | at most 20 us | 10.2 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_cold_top_rc_high | at most 5 % | 1.8205 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | sf_cold_bottom | at most 20 us | 9.1483 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | sf_cold_bottom | at most 5 % | 1.5551 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | fs_hot_bottom | at most 20 us | 9.9351 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | fs_hot_bottom | at most 5 % | 2.4714 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ss_hot_rc_low | at most 20 us | 6.9733 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ss_hot_rc_low | at most 5 % | 2.0437 | met on the schematic |
| colrail | startup_lp | Enable to VOUT within 1%, low-power range | ff_hot_rc_high | at most 20 us | 10.684 | met on the schematic |
| colrail | startup_lp | Start-up overshoot, low-power range | ff_hot_rc_high | at most 5 % | 1.6967 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_cold_top | at most 20 us | 8.1565 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_bottom | at most 20 us | 7.4641 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_bottom | at most 20 us | 8.4136 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_cold_top_rc_high | at most 20 us | 7.6185 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | sf_cold_bottom | at most 20 us | 10.002 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | fs_hot_bottom | at most 20 us | 10.186 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ss_hot_rc_low | at most 20 us | 9.6709 | met on the schematic |
| colrail | bbgen_startup | Body-bias generator leaves its zero-current state and settles | ff_hot_rc_high | at most 20 us | 6.7656 | met on the schematic |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_cold_top | at most 5 mV | 0.0096999 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_cold_top | at most 1 % | 2.3738e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_cold_top | at most 2  | 1.2048 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_bottom | at most 5 mV | 0.0042811 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_bottom | at most 1 % | 3.1693e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_bottom | at most 2  | 1.1402 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_bottom | at most 5 mV | 0.060563 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_bottom | at most 1 % | 5.5672e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_bottom | at most 2  | 1.1831 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_cold_top_rc_high | at most 5 mV | 0.010358 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_cold_top_rc_high | at most 1 % | 3.9343e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_cold_top_rc_high | at most 2  | 1.1935 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | sf_cold_bottom | at most 5 mV | 0.021279 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | sf_cold_bottom | at most 1 % | 8.6571e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | sf_cold_bottom | at most 2  | 1.2023 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | fs_hot_bottom | at most 5 mV | 0.0051015 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | fs_hot_bottom | at most 1 % | 5.9911e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | fs_hot_bottom | at most 2  | 1.0694 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ss_hot_rc_low | at most 5 mV | 0.0049546 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ss_hot_rc_low | at most 1 % | 7.1667e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ss_hot_rc_low | at most 2  | 1.0651 | met |
| colrail_ota | ota_boost | FB hysteresis between the tail boost's turn-on and turn-off, worst side and range | ff_hot_rc_high | at most 5 mV | 0.0043431 | met |
| colrail_ota | ota_boost | VIN-port current at balance after the excursion against before it | ff_hot_rc_high | at most 1 % | 5.4282e-06 | met |
| colrail_ota | ota_boost | Peak VIN-port current over the sweep against its balance value, worst range | ff_hot_rc_high | at most 2  | 1.2831 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_cold_top | at least 50 deg | 93.92 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_cold_top | at least 10 dB | 14.582 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_bottom | at least 50 deg | 69.256 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_bottom | at least 10 dB | 12.599 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_bottom | at least 50 deg | 92.136 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_bottom | at least 10 dB | 16.034 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_cold_top_rc_high | at least 50 deg | 96.956 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_cold_top_rc_high | at least 10 dB | 14.135 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | sf_cold_bottom | at least 50 deg | 94.428 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | sf_cold_bottom | at least 10 dB | 15.536 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | fs_hot_bottom | at least 50 deg | 66.974 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | fs_hot_bottom | at least 10 dB | 11.852 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ss_hot_rc_low | at least 50 deg | 69.385 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ss_hot_rc_low | at least 10 dB | 12.957 | met |
| colrail_bbgen | bbgen_loop | phase margin of the generator's loop, broken at the transfer device's gate | ff_hot_rc_high | at least 50 deg | 68.968 | met |
| colrail_bbgen | bbgen_loop | gain margin of the same loop | ff_hot_rc_high | at least 10 dB | 12.107 | met |
