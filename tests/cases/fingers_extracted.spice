* two-device cell as Magic writes it, fingers in either orientation
.subckt cell vin vout gate vbp
X0 vout gate mid vbp sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X1 mid gate vout vbp sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X2 mid gate vin vin sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X3 vin gate mid vin sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X4 vin gate mid vin sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X5 rzc vout sky130_fd_pr__cap_mim_m3_1 l=45 w=45
Cw0 gate mid 1e-15
.ends cell
