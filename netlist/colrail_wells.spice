* Colrail well junctions
.subckt colrail_wells vin vss vbn vbp

* well outlines (um2, um)
* the pass device's VBP well as layout/colrail_pass.py draws it; the others are estimates
.param pass_nwell_area=697 pass_nwell_perim=176.3
.param ota_nwell_area=600 ota_nwell_perim=100
.param pwell_area=600 pwell_perim=100
.param dnw_area=1200 dnw_perim=140

* PMOS drain halves: n-well base, p+ source emitter, substrate collector
* a regular list of 22, for 249 um2 of drain-half source (pass 232, OTA 17) at 11.56 um2 each
xpnp1 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp2 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp3 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp4 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp5 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp6 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp7 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp8 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp9 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp10 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp11 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp12 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp13 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp14 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp15 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp16 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp17 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp18 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp19 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp20 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp21 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp22 vss vbp vin sky130_fd_pr__pnp_05v5_W3p40L3p40

* NMOS drain halves: isolated p-well base, n+ source emitter, deep n-well collector
* a regular list of 12, for 12 um2 of drain-half source at 1 um2 each
xnpn1 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn2 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn3 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn4 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn5 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn6 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn7 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn8 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn9 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn10 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn11 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn12 vin vbn vss vss sky130_fd_pr__npn_05v5_W1p00L1p00

* n-well to substrate (kit nwdiode, pd2nw)
xnwpass vss vbp sky130_fd_pr__model__parasitic__diode_pd2nw area={pass_nwell_area} perim={pass_nwell_perim}
xnwota vss vbp sky130_fd_pr__model__parasitic__diode_pd2nw area={ota_nwell_area} perim={ota_nwell_perim}

* isolated p-well to deep n-well (pw2dn)
* The kit divides this diode's RS by its area, which leaves about a picoohm on the anode and
* makes the matrix singular on a high-impedance node such as VBN. The bottom area is therefore
* entered as sidewall length, 0.912 um per um2, which gives the same capacitance at 1.4 V reverse.
xpwdnw vbn vin sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim={pwell_perim+0.912*pwell_area}

* deep n-well to substrate (ps2dn)
xdnwsub vss vin sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perim}

.ends colrail_wells
