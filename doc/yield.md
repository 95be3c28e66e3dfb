# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit 6776bc8, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from its fixed-seed runs of those blocks alone. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.478 | 0.213 | 1.308 | 100.000 (0 of 100,000 over) | 0.545 (0.467 to 0.623) | 0.209 (0.167 to 0.281) | 1.170 |
| tt | lp | 0.481 | 0.294 | 1.598 | 100.000 (0 of 100,000 over) | 0.510 (0.417 to 0.604) | 0.250 (0.199 to 0.337) | 0.885 |
| ss_cold | full | 0.432 | 0.217 | 1.274 | 100.000 (0 of 100,000 over) | 0.501 (0.417 to 0.585) | 0.224 (0.179 to 0.302) | 1.160 |
| ss_cold | lp | 0.571 | 0.325 | 1.702 | 100.000 (0 of 100,000 over) | 0.583 (0.466 to 0.700) | 0.314 (0.250 to 0.422) | 1.112 |
| ss_hot | full | 0.516 | 0.200 | 1.314 | 100.000 (0 of 100,000 over) | 0.588 (0.517 to 0.660) | 0.191 (0.152 to 0.257) | 1.168 |
| ss_hot | lp | 0.425 | 0.261 | 1.457 | 100.000 (0 of 100,000 over) | 0.480 (0.403 to 0.556) | 0.205 (0.163 to 0.275) | 0.871 |
| ff_hot | full | 0.546 | 0.198 | 1.354 | 100.000 (0 of 100,000 over) | 0.603 (0.533 to 0.674) | 0.188 (0.150 to 0.253) | 1.195 |
| ff_hot | lp | 0.420 | 0.248 | 1.432 | 100.000 (0 of 100,000 over) | 0.463 (0.393 to 0.533) | 0.188 (0.150 to 0.253) | 0.775 |

## Disagreements

At ss_hot, full range, the model's mean of 0.516 % lies outside the transistors' band of 0.517 to 0.660 % by -0.001 %.
