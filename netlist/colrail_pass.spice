* Colrail pass device with Miller compensation
.subckt colrail_pass vin vout gate vbp en_b vss isense

* self-cascode pass, 800 um a half in 5 um fingers
* source half: body at VIN; 800 um keeps dropout under 200 mV at 10 mA with the gate near 0.2 V,
* and its smaller gate lets the booster move the gate further in the first 100 ns of a load step
xmps mid gate vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
* drain half: own n-well at VBP, forward biased about 0.4 V to lower its threshold
* its source junction is the emitter of the well pnp in colrail_wells, so as and ps are zero here
xmpd vout gate mid vbp sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=0 pd=846.4 ps=0

* current sense, one 5 um finger of each half (1/160), drawn inside the pass array
xmss smid gate vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=0.725 as=0.734 pd=5.29 ps=5.36
xmsd sdrain gate smid vbp sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=0.725 as=0 pd=5.29 ps=0

* sense drain held at VOUT
* xmha and xmhb are a common-gate pair at equal current density, so sdrain sits where xmha's
* source does. Without it the sense finger stays saturated while the pass device is in triode
* in dropout and reads about twice the load there. xmha's current is an eighth of the sense
* current, from a narrow copy of the sense finger mirrored into hg, which needs no bias line.
xmhb isense hg sdrain sdrain sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
xmha hg hg vout vout sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbs bmid gate vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.63 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmbd bn gate bmid vbp sky130_fd_pr__pfet_01v8 l=0.15 w=0.63 nf=1 ad=0.183 as=0 pd=1.84 ps=0
xmbn1 bn bn vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 hg bn vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller zero resistor, about 3.5 kOhm, bypassed by about 1 pF above 45 MHz
* Above the zero the loop gain levels off near Gm Rz, the OTA and booster transconductance
* times Rz, until the OTA's mirror poles turn its phase through -180 deg near 30 MHz. The
* bypass holds that plateau 10 dB under unity at heavy load, while below a few MHz Rz still
* sets the gate kick that the booster gives on a load step. 3.5 kOhm fits only with the
* 800 um pass device, whose smaller gate raised the gain margin by 1.4 dB; it cuts both step
* peaks by about 1 mV against 3.15 kOhm.
xrz gate rzc vss sky130_fd_pr__res_high_po w=1 l=10
xcr gate rzc sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Miller capacitor, 3 x 4.1 pF and 3.5 pF
xcc1 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc2 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc3 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* trimmed by 0.6 pF, which takes 1.5 mV off both overshoots and leaves 1 deg more low-power
* phase margin than before the pass device shrank
xcc4 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=38

* gate pull-up while disabled, strong enough to beat the OTA's leakage
* L = 0.5 because at 0.15 its off-state leakage reached 10 nA at ff and 85 C with the gate low
xmpu gate en_b vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends colrail_pass
