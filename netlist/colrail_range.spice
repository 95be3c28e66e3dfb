* Colrail range switch, enable buffers and start-up hold
.subckt colrail_range vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold gate

* EN buffer, two inverters
xmen1p enb_b en vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen1n enb_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen2p en_b enb_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen2n en_b enb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LP buffer
xmlp1p lpn lp vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp1n lpn lp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlp2p lp_b lpn vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp2n lp_b lpn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up hold delay: 2.9 MOhm and 5 pF, about 10 us to the inverter threshold
* The hold must outlast the recovery of the booster's sink-side bias node, which the rise of
* VOUT pumps above VIN and only the ibst sink pulls back (about 7 us at 0.75 uA).
xrdly en_b dly vss sky130_fd_pr__res_high_po w=0.35 l=3100
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* reset while disabled, so a quick EN toggle restarts the full hold
xmrst dly enb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay detector; long channels keep the crowbar current small on the slow edge
* sthold is high while EN is low and for the hold after it rises
xmd1p sthold dly vin vin sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1n sthold dly vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2p expired sthold vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2n expired sthold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lpact = NAND(lp_b, expired, slewn): low once the low-power range may take over
* slewn is low while VIN rises fast, so a supply ramp with LP high runs in the full range
* long channels on slewn keep the crowbar of its slow edge small
xmn1pa lpact lp_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1pb lpact expired vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1na lpact lp_b n1s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1nb n1s expired n1t vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1pc lpact slewn vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1nc n1t slewn vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full_on = en_b AND lpact
xmn2pa fulln en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2pb fulln lpact vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2na fulln en_b n2s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2nb n2s lpact vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfop full_on fulln vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfon full_on fulln vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VIN slew sense: 2 pF into a 1/4 diode, mirrored 50 times against a weak pull-up
* A 100 us ramp to 1.6 V gives 32 nA into the diode and 1.6 uA in the mirror, against 0.1 to
* 0.6 uA of pull-up (two 0.42/8 PMOS with their gates at VSS). The pull-up carries nothing
* while VIN is steady, so the sense costs no standing current.
xcsl vin sld sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmsld sld sld vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslm slewn sld vss vss sky130_fd_pr__nfet_01v8 l=4 w=50 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xmslp1 slp vss vin vin sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslp2 slewn vss slp vin sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IBIAS diode, W/L 2/4: 1 uA at gm/ID near 12, long for matching and output resistance
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA tail: 2x always, 16x more in the full range
* 18 uA rather than 20 pays, with the bleeder, for the stronger booster bias below
xmtl tl ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtf tf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmstl ib en_b tl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstf ib full_on tf vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VOUT bleeder: 2x always, 16x more in the full range, so the pass never runs below 2 uA
* The bleeder sets the pass current the full-range load step starts from, so each 2 uA taken
* off it adds about 1 mV of droop.
xmbl bl ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbf bf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmsbl vout en_b bl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsbf vout full_on bf vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster bias: 0.25x always, 0.5x more in the full range, where the booster must be stronger
* The low-power share stays at 0.25x, because the booster's standing currents show as offset
* there (FB 5 mV off REF at ss, -20 C with 0.3x).
xmib0 st ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib0s ibst en_b st vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1 stf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1s ibst full_on stf vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a further 0.25x in the full range once the hold has expired, for 1.0 uA in all
* The booster's kick in the first 100 ns of a load step scales with ibst. During the hold this
* share stays off, because a larger booster bias there held a low-power start-up outside 1 %
* until the hold ended (19.4 us at ff, -20 C, 1.95 V, RC high).
* 0.65/4 because narrow units run light: 0.5/4 left 1.7 mV more droop at ss and 85 C, and
* 0.75/4 raised iq_full at tt to 95.2 uA
xmib3 stg ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmib3e stge expired stg vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib3s ibst full_on stge vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold-time recovery sink, 0.25x, while EN is high and the hold lasts
* At the shortest hold RC the pumped node was still at 1.55 V when the hold ended, and the
* low-power 0.25 uA took 20 us more to bring the booster back, which left a 13 mV bump on VOUT.
* A larger sink unbalances the booster during the hold, and at 0.5 uA the low-power start-up
* then waited for the end of a long hold (22 us at ff, -20 C, RC high).
xmib2 sth ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2e sthe en_b sth vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2s ibst sthold sthe vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply ripple feedforward, full range only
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

* differentiator: 3.2 pF holds the mirror input at VSS, so the 10x output carries 32 pF worth
* of VIN's slope up to about 0.3 MHz
* 4/0.5 at 0.4 uA and 40/0.5 at 4 uA, near weak inversion. L = 4 costs 9 dB of PSRR, because
* the larger gate area lowers the mirror pole. The 800 um pass device needs 10x where the
* 1500 um one needed 8x (PSRR at ss and 85 C 27.6 dB with 8x, 34.2 dB with 10x).
xmdd dd dd vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdd dd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmdo gate dd spo vin sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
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
.ends colrail_range
