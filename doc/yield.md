# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit 2a2e874, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from fixed-seed runs of those blocks alone, which `make yield` makes with `signoff sim` of the model_mismatch bench on the same files. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.407 | 0.194 | 1.177 | 100.000 (0 of 100,000 over) | 0.473 (0.389 to 0.557) | 0.224 (0.178 to 0.301) | 1.048 |
| tt | lp | 0.494 | 0.306 | 1.670 | 100.000 (0 of 100,000 over) | 0.600 (0.491 to 0.709) | 0.292 (0.233 to 0.393) | 1.297 |
| ss_cold | full | 0.349 | 0.183 | 1.099 | 100.000 (0 of 100,000 over) | 0.422 (0.339 to 0.506) | 0.224 (0.178 to 0.301) | 0.961 |
| ss_cold | lp | 0.584 | 0.344 | 1.804 | 100.000 (0 of 100,000 over) | 0.713 (0.593 to 0.833) | 0.322 (0.256 to 0.432) | 1.544 |
| ss_hot | full | 0.448 | 0.180 | 1.178 | 100.000 (0 of 100,000 over) | 0.513 (0.436 to 0.591) | 0.208 (0.165 to 0.279) | 1.017 |
| ss_hot | lp | 0.431 | 0.266 | 1.488 | 100.000 (0 of 100,000 over) | 0.529 (0.439 to 0.619) | 0.242 (0.193 to 0.325) | 1.043 |
| ff_hot | full | 0.514 | 0.183 | 1.261 | 100.000 (0 of 100,000 over) | 0.569 (0.490 to 0.648) | 0.211 (0.168 to 0.284) | 1.136 |
| ff_hot | lp | 0.431 | 0.256 | 1.477 | 100.000 (0 of 100,000 over) | 0.479 (0.390 to 0.567) | 0.238 (0.189 to 0.319) | 0.952 |

## Disagreements

At ss_cold, lp range, the model's mean of 0.584 % lies outside the transistors' band of 0.593 to 0.833 % by -0.009 %.
At ss_hot, lp range, the model's mean of 0.431 % lies outside the transistors' band of 0.439 to 0.619 % by -0.008 %.
