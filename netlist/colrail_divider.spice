* Colrail feedback divider, 1.30 V to 0.9 V
.subckt colrail_divider vout fb vss

* string above FB, 4 units
* each unit w=1 l=117: 38.5 kOhm at 325 ohm/sq, 117 um2 so the 3 sigma ratio error stays near 4 mV at VOUT
xrt1 vout t1 vss sky130_fd_pr__res_high_po w=1 l=117
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=117
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=117
xrt4 t3 fb vss sky130_fd_pr__res_high_po w=1 l=117

* string below FB, 9 units (ratio 9/13 sets 1.30 V from 0.9 V)
xrb1 fb b1 vss sky130_fd_pr__res_high_po w=1 l=117
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=117
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=117
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=1 l=117
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=1 l=117
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=1 l=117
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=1 l=117
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=1 l=117
xrb9 b8 vss vss sky130_fd_pr__res_high_po w=1 l=117

* end dummies, shorted to the substrate
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1 l=117
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1 l=117
.ends colrail_divider
