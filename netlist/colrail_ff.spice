* Colrail supply feedforward into the pass gate, full range only
.subckt colrail_ff vin vss ibias gate en_b sthold full_on fulln

* The booster's sink-side PMOS has its source at VIN and its gate held to VOUT by 4 pF above
* 80 kHz, so VIN ripple reaches the pass gate through the NMOS mirror. The gate must also follow
* VIN against the Miller capacitor. Two PMOS sources from VIN supply both currents in place of
* the loop. Neither sees VOUT, so neither adds a path around the loop.

* replica bias, a copy of the ibst diode, mirrors and pull-up: 0.25 uA always, 1.0 uA in the
* full range, so the replica follows the booster's bias
* It has a diode of its own, because the start-up pump on ibst would drag the replica's
* capacitor along, which stretched start-up to 26 us.
* diode in two parts, one finger always and three more in the full range only, so rbias and the
* replica's gate stay put when the bias current steps by 4 on a range change
xmrb rbias rbias vin vin sky130_fd_pr__pfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrbf rbf rbias vin vin sky130_fd_pr__pfet_01v8 l=4 w=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmrbfs rbf full_on rbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrbpu rbias en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrb0 rb0 ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb0s rbias en_b rb0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb1 rb1 ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrb1s rbias full_on rb1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* booster replica, capacitor at VSS
* 96/4 against the 32/4 diode carries three quarters of the booster's current (3 uA), and
* 1 MOhm with 2 pF keeps its 2 us with half the start-up charge; tuned in the psrr bench
xmrp gate rpg spo vin sky130_fd_pr__pfet_01v8 l=4 w=96 nf=12 ad=13.92 as=15.08 pd=99.48 ps=115.14
xrrp rbias rpg vss sky130_fd_pr__res_high_po w=0.35 l=1080
xcrp rpg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* minimum switch, shorted during the hold, so the diode charges the capacitor directly
xmrsh rpg sthold rbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* also shorted outside the full range, until about 2 us after the outputs switch back in
* The replica's source steps up by about 0.4 V on that edge and its gate capacitance kicked the
* gate 40 mV, which the 1 MOhm took 15 us to remove, so VOUT sat up to 4 mV high.
xrsd fulln fulld vss sky130_fd_pr__res_high_po w=0.35 l=3100
xcsd fulld vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* set at once outside the full range, so even a short low-power pulse gives the whole short on return
xmfds fulld full_on vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrsl rpg fullhold rbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fulld buffered, so the short lasts until fulld crosses half of VIN and not only until it falls
* one threshold above rbias (about 0.5 us)
xmfd1p fdn fulld vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd1n fdn fulld vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd2p fullhold fdn vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfd2n fullhold fdn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* differentiator: 3.4 pF holds the mirror input at VSS, so the 10x output carries 34 pF worth
* of VIN's slope up to about 0.3 MHz
* 4/0.5 at 0.4 uA and 40/0.5 at 4 uA, near weak inversion. L = 4 costs 9 dB of PSRR, because
* the larger gate area lowers the mirror pole. The 800 um pass device needs 10x where the
* 1500 um one needed 8x (PSRR at ss and 85 C 27.6 dB with 8x, 34.2 dB with 10x).
xmdd dd dd vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.4 pF rather than 3.2, which wins back the 0.9 dB of PSRR at ss, 85 C that the cascode costs
xcdd dd vss sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2
xmdo dco dd spo vin sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* cascode, gate at VSS: at 10 mA the gate sits near 0.3 V, and the 0.5 um output's
* channel-length modulation there put 0.9 uA into the gate at sf, -20 C, 1.6 V
xmdc gate vss dco vin sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=10.58 ps=15.87
* input bias: two 1/10 units of IBIAS, 0.2 uA each; pulled to VIN while disabled
xmdb db ibias vss vss sky130_fd_pr__nfet_01v8 l=10 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmdbs dd en_b db vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdpu dd en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* differentiator start-up
* 0.4 uA alone needs 9 us to pull 3.2 pF down from VIN, so during the hold a 16/0.5 diode with
* 1.6 uA more joins the input at the same current density. Its switch sits in the helper's
* drain, so a late 1.6 uA stays in the helper's own branch. The 1.6 uA is eight 0.2 uA units.
xmdh dh dd vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdhs dh sthold dd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdhb dhb ibias vss vss sky130_fd_pr__nfet_01v8 l=10 w=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmdhb1 dhb1 en_b dhb vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdhb2 dh sthold dhb1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs and sinks switched at their sources, so their drains stay on the gate in both ranges
* Drain switches left both drains at a rail in the low-power range, and their swing back onto the
* gate kicked VOUT by about 50 mV on the return to the full range. The switches are wide, so the
* drop at 7 uA stays under 0.5 mV and does not unbalance the weak-inversion mirrors.
xmfo spo fulln vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmsk sks full_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate sinks for both DC currents (6.8 uA), in fingers of their mirrors' own width
* Wider fingers ran 20 % high at ff and 85 C.
xmrs0 gate ibias sks vss sky130_fd_pr__nfet_01v8 l=8 w=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmrs1 gate ibias sks vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16
* 19 fingers (3.8 uA) against the 4 uA output, which runs a few per cent light near VIN; with 20
* the no-load FB error at fs, 85 C and 1.6 V reached the loop bench's 5 mV
xmds gate ibias sks vss sky130_fd_pr__nfet_01v8 l=10 w=19 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8
.ends colrail_ff
