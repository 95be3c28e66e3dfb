# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit 6141a6b, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from its fixed-seed runs of those blocks alone. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.347 | 0.194 | 1.147 | 100.000 (0 of 100,000 over) | 0.302 (0.243 to 0.362) | 0.160 (0.128 to 0.216) | 0.620 |
| tt | lp | 0.449 | 0.268 | 1.462 | 100.000 (0 of 100,000 over) | 0.417 (0.337 to 0.497) | 0.214 (0.170 to 0.287) | 0.903 |
| ss_cold | full | 0.314 | 0.193 | 1.121 | 100.000 (0 of 100,000 over) | 0.278 (0.222 to 0.334) | 0.151 (0.120 to 0.202) | 0.557 |
| ss_cold | lp | 0.552 | 0.305 | 1.601 | 100.000 (0 of 100,000 over) | 0.491 (0.387 to 0.596) | 0.279 (0.223 to 0.376) | 1.095 |
| ss_hot | full | 0.398 | 0.196 | 1.221 | 100.000 (0 of 100,000 over) | 0.354 (0.289 to 0.420) | 0.175 (0.139 to 0.235) | 0.739 |
| ss_hot | lp | 0.387 | 0.232 | 1.309 | 100.000 (0 of 100,000 over) | 0.412 (0.349 to 0.475) | 0.169 (0.135 to 0.227) | 0.725 |
| ff_hot | full | 0.458 | 0.206 | 1.302 | 100.000 (0 of 100,000 over) | 0.414 (0.345 to 0.484) | 0.186 (0.148 to 0.250) | 0.820 |
| ff_hot | lp | 0.390 | 0.214 | 1.258 | 100.000 (0 of 100,000 over) | 0.419 (0.344 to 0.494) | 0.201 (0.160 to 0.270) | 0.845 |

## Disagreements

At ss_hot, lp range, the model's sigma of 0.232 % lies outside the transistors' band of 0.135 to 0.227 % by +0.005 %.
