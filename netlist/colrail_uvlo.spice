* Colrail undervoltage lockout
.subckt colrail_uvlo vin vss ibias en enok bias_en bias_enb

* generator enable, straight from EN
xmg1p bias_enb en vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1n bias_enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmg2p bias_en bias_enb vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2n bias_en bias_enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica switch and reset
* While EN is low the replica is cut from VIN and ok is held at VSS, so a later EN edge at a low
* VIN cannot find the replica's gates charged and release before the sink has drained them.
xmtop r0 bias_enb vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrst ok bias_enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* headroom replica: seven long PMOS in series with their gates at VSS, against the sink below
* Their threshold tracks the booster's 8/4 bias diode, which sets the lowest VIN the OTA works at.
* Seven units put the release 0 to 0.13 V above that diode's need plus its sink.
xmr1 r1 vss r0 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 r2 vss r1 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr3 r3 vss r2 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr4 r4 vss r3 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr5 r5 vss r4 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr6 r6 vss r5 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr7 ok vss r6 vin sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink, IBIAS mirrored through three 0.5/20 units in series (about 17 nA), on only while EN is high
xmk1 ok ibias k1 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk2 k1 ibias k2 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk3 k2 ibias k3 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmks k3 bias_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enok = EN AND ok; long input devices keep the crowbar of the slow ok edge small
xmna enokb ok vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb enokb bias_en vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc enokb ok nand vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd nand bias_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop enok enokb vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon enok enokb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends colrail_uvlo
