# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit 5e8bb2a with uncommitted changes, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from its fixed-seed runs of those blocks alone. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.225 | 0.112 | 0.687 | 100.000 | 0.232 (0.189 to 0.276) | 0.117 (0.093 to 0.157) | 0.506 |
| tt | lp | 0.408 | 0.224 | 1.213 | 100.000 | 0.422 (0.338 to 0.507) | 0.226 (0.180 to 0.304) | 0.974 |
| ss_cold | full | 0.227 | 0.131 | 0.741 | 100.000 | 0.226 (0.171 to 0.280) | 0.145 (0.116 to 0.195) | 0.503 |
| ss_cold | lp | 0.534 | 0.265 | 1.407 | 100.000 | 0.540 (0.448 to 0.632) | 0.246 (0.196 to 0.331) | 1.110 |
| ss_hot | full | 0.254 | 0.108 | 0.708 | 100.000 | 0.268 (0.227 to 0.309) | 0.110 (0.088 to 0.148) | 0.553 |
| ss_hot | lp | 0.327 | 0.181 | 1.015 | 100.000 | 0.370 (0.292 to 0.447) | 0.207 (0.165 to 0.278) | 0.871 |
| ff_hot | full | 0.281 | 0.115 | 0.747 | 100.000 | 0.289 (0.254 to 0.325) | 0.096 (0.076 to 0.128) | 0.469 |
| ff_hot | lp | 0.308 | 0.155 | 0.945 | 100.000 | 0.366 (0.306 to 0.427) | 0.162 (0.129 to 0.218) | 0.754 |

The model's mean and sigma lie inside the transistors' bands at every corner and range.
