* Colrail body-bias generator
.subckt colrail_bbgen vin vss en_b enb_b vbn vbp

* The mirrors are plain, because self-cascode drain halves would need VBN and VBP,
* which exist only once this core runs.

* core mirror
xmirror_in pgate pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16 at 0.31 uA, VSG 1.04 V
xmirror_q collector pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy for the core collector
xmirror_r1 rtop pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two copies feed the resistor
xmirror_r2 rtop pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtransfer pgate collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 5, low gm keeps the Miller cap small

* core junction, a regular list of 8 (16 um2, about 20 nA/um2, VBE 0.615 V at 27 C)
xqcore1 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore2 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore3 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore4 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore5 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore6 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore7 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqcore8 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00

* core resistor, a regular list of 22 units of 45.7 kOhm (0.61 uA at 27 C)
* VBN is the tap 15 units above rbot.
xrcore1 rtop sense_tap vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore2 sense_tap core2 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore3 core2 core3 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore4 core3 core4 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore5 core4 core5 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore6 core5 core6 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore7 core6 vbn vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore8 vbn core8 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore9 core8 core9 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore10 core9 core10 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore11 core10 core11 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore12 core11 core12 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore13 core12 core13 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore14 core13 core14 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore15 core14 core15 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore16 core15 core16 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore17 core16 core17 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore18 core17 core18 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore19 core18 core19 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore20 core19 core20 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore21 core20 core21 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrcore22 core21 rbot vss sky130_fd_pr__res_high_po w=0.35 l=45

* enable foot
xfoot rbot en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 mV at 0.94 uA

* loop compensation, Miller cap with a nulling resistor of 4 regular units (183 kOhm)
* Unity gain is 170 to 280 kHz with 69 to 89 deg of phase margin and 12 dB of gain margin.
xmiller collector miller0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xrmiller1 miller0 miller1 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrmiller2 miller1 miller2 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrmiller3 miller2 miller3 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrmiller4 miller3 rtop vss sky130_fd_pr__res_high_po w=0.35 l=45

* VBP sink, twice the transfer current through 15 resistor units
xsink1 vbp collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xtransfer
xsink2 vbp collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBP resistor, a regular list of 15 units
xrbias1 vin bias1 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias4 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias5 bias4 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias6 bias5 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias7 bias6 bias7 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias8 bias7 bias8 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias9 bias8 bias9 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias10 bias9 bias10 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias11 bias10 bias11 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias12 bias11 bias12 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias13 bias12 bias13 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias14 bias13 bias14 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrbias15 bias14 vbp vss sky130_fd_pr__res_high_po w=0.35 l=45

* start-up sense
* An always-on pull-up against two copies of the transfer device: sense is high whenever the
* core carries no current, so the zero-current state is no DC solution, and low (with the
* pull-up's 0.1 uA in triode below it) once the core runs.
xsense_p1 sense_p1 vss vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series, tens of nA
xsense_p2 sense_p2 vss sense_p1 vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_p3 sense vss sense_p2 vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_n1 sense collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies of xtransfer, 0.9 uA
xsense_n2 sense collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_n3 sense collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_c vin sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, lifts sense during a VIN ramp

* start-up injection
* The zero-current state leaves sense high, so xinject drives the collector up until
* xsense_q pulls sense low. While EN is low, xinject instead clamps the collector to en_b.
xinject en_b sense collector vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, then off
xpreset sense en_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* disable
xpgate_off pgate en_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xvbn_off vbn enb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, long for low leakage

.ends colrail_bbgen
