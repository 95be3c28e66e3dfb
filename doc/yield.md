# Output-accuracy yield

Written by `make yield` (colrail/yields.py); do not edit.

The model and the transistor samples both come from the signoff run of colrail.toml on commit 24c2b15, with the drawn core extracted. At each corner the model's blocks were fitted from that run's block simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from its fixed-seed runs of those blocks alone. The model then drew 100,000 samples of those terms (seeds 2025 to 2032, one stream for each row of the table) and solved VOUT on each range's accuracy grid (VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure is its worst error from 1.30 V, as in the accuracy benches.

The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the sigma), so they are approximate for a figure that is a worst case over a grid.

| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) | Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | full | 0.279 | 0.143 | 0.866 | 100.000 (0 of 100,000 over) | 0.252 (0.215 to 0.288) | 0.097 (0.077 to 0.131) | 0.547 |
| tt | lp | 0.430 | 0.249 | 1.355 | 100.000 (0 of 100,000 over) | 0.474 (0.395 to 0.553) | 0.212 (0.169 to 0.285) | 0.992 |
| ss_cold | full | 0.245 | 0.140 | 0.830 | 100.000 (0 of 100,000 over) | 0.222 (0.182 to 0.262) | 0.107 (0.086 to 0.144) | 0.541 |
| ss_cold | lp | 0.541 | 0.284 | 1.495 | 100.000 (0 of 100,000 over) | 0.599 (0.502 to 0.696) | 0.259 (0.206 to 0.348) | 1.131 |
| ss_hot | full | 0.332 | 0.146 | 0.943 | 100.000 (0 of 100,000 over) | 0.290 (0.251 to 0.328) | 0.103 (0.082 to 0.138) | 0.542 |
| ss_hot | lp | 0.355 | 0.205 | 1.153 | 100.000 (0 of 100,000 over) | 0.381 (0.317 to 0.446) | 0.173 (0.138 to 0.233) | 0.815 |
| ff_hot | full | 0.393 | 0.156 | 1.028 | 100.000 (0 of 100,000 over) | 0.341 (0.296 to 0.385) | 0.119 (0.094 to 0.159) | 0.620 |
| ff_hot | lp | 0.353 | 0.185 | 1.107 | 100.000 (0 of 100,000 over) | 0.315 (0.258 to 0.373) | 0.154 (0.122 to 0.206) | 0.695 |

## Disagreements

At tt, full range, the model's sigma of 0.143 % lies outside the transistors' band of 0.077 to 0.131 % by +0.012 %.
At ss_hot, full range, the model's mean of 0.332 % lies outside the transistors' band of 0.251 to 0.328 % by +0.004 %.
At ss_hot, full range, the model's sigma of 0.146 % lies outside the transistors' band of 0.082 to 0.138 % by +0.008 %.
At ff_hot, full range, the model's mean of 0.393 % lies outside the transistors' band of 0.296 to 0.385 % by +0.008 %.
