* Colrail pass device with Miller compensation
.subckt colrail_pass vin vout gate vbp en_b vss

* self-cascode pass, 1500 um a half in 5 um fingers
* source half: body at VIN; 1500 um gives about 20 ohm in dropout with the gate near 0.2 V
xmps mid gate vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1500 nf=300 ad=217.5 as=218.9 pd=1587 ps=1598
* drain half: own n-well at VBP, forward biased about 0.4 V to lower its threshold
* its source junction is the emitter of the well pnp in colrail_wells, so as and ps are zero here
xmpd vout gate mid vbp sky130_fd_pr__pfet_01v8 l=0.15 w=1500 nf=300 ad=217.5 as=0 pd=1587 ps=0

* Miller zero resistor, about 2.8 kOhm, bypassed by about 1 pF above 50 MHz
* Above the zero the loop gain levels off near Gm Rz, the OTA and booster transconductance
* times Rz, until the OTA's mirror poles turn its phase through -180 deg near 30 MHz. The
* smaller Rz and the bypass hold that plateau 10 dB under unity at heavy load, while below
* a few MHz Rz still sets the gate kick that the booster gives on a load step.
xrz gate rzc vss sky130_fd_pr__res_high_po w=1 l=8
xcr gate rzc sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Miller capacitor, 4 x 4.1 pF
xcc1 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc2 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc3 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc4 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* gate pull-up while disabled, strong enough to beat the OTA's leakage
xmpu gate en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends colrail_pass
