# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit f2cee5f, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from fixed-seed runs of those blocks alone, which `make yield` makes with `signoff sim` of the model_mismatch bench on the same files. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.411 | 0.198 | 1.197 | 100.000 (0 of 100,000 over) | 0.441 (0.362 to 0.520) | 0.212 (0.169 to 0.285) | 1.119 |
| tt | lp | 0.465 | 0.279 | 1.515 | 100.000 (0 of 100,000 over) | 0.436 (0.311 to 0.560) | 0.334 (0.266 to 0.448) | 1.367 |
| ss_cold | full | 0.353 | 0.186 | 1.115 | 100.000 (0 of 100,000 over) | 0.388 (0.315 to 0.461) | 0.195 (0.155 to 0.262) | 1.006 |
| ss_cold | lp | 0.560 | 0.308 | 1.617 | 100.000 (0 of 100,000 over) | 0.518 (0.379 to 0.656) | 0.371 (0.295 to 0.499) | 1.425 |
| ss_hot | full | 0.455 | 0.185 | 1.206 | 100.000 (0 of 100,000 over) | 0.504 (0.431 to 0.577) | 0.196 (0.156 to 0.263) | 1.168 |
| ss_hot | lp | 0.409 | 0.248 | 1.383 | 100.000 (0 of 100,000 over) | 0.415 (0.310 to 0.520) | 0.282 (0.224 to 0.379) | 1.253 |
| ff_hot | full | 0.521 | 0.188 | 1.287 | 100.000 (0 of 100,000 over) | 0.566 (0.492 to 0.640) | 0.198 (0.158 to 0.266) | 1.240 |
| ff_hot | lp | 0.403 | 0.234 | 1.360 | 100.000 (0 of 100,000 over) | 0.391 (0.291 to 0.491) | 0.268 (0.213 to 0.360) | 1.210 |

The model's mean and sigma lie inside the transistors' bands at every corner and range.
