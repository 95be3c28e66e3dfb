* Colrail error amplifier: current-mirror OTA with transient gate booster
.subckt colrail_ota vin vss ref fb out vout ib ibst en_b enb_b vbn vbp sthold

* input pair, FB on the non-inverting side
* 50/0.5 lvt a side in ten 5 um fingers (25 um2 for offset), gm/ID near 20 at 10 uA
* nine fingers feed the mirrors, the tenth a sense branch for the balance detector, so the
* detector sees the pair alone and never the booster currents injected at n1 and n2
xm1 n1 fb ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xm2 n2 ref ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xm1s s1 fb ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2s s2 ref ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS mirrors, self-cascode 60/(0.15+1), gm/ID near 20 at 10 uA
* pfet_01v8 reaches about 1 V of threshold at long L, so the source half is short to keep the pair
* in saturation at 1.6 V and -20 C, and the long drain half gives the output resistance
* (2% current change from 0.4 to 1 V of VSD at ff and 85 C, against 20% with both halves short)
* drain halves in n-wells at VBP; their source junctions are counted in colrail_wells
xmp1s p1m n1 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp1d n1 n1 p1m vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp3s p3m n1 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp3d out n1 p3m vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp2s p2m n2 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp2d n2 n2 p2m vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp4s p4m n2 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp4d n3 n2 p4m vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0

* NMOS output mirror, self-cascode 5/(2+1): 15 um2, gm/ID near 10 at 10 uA
* drain halves in isolated p-wells at VBN
xmn1s n1m n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1d n3 n3 n1m vbn sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=0 pd=10.58 ps=0
xmn2s n2m n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2d out n3 n2m vbn sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=0 pd=10.58 ps=0

* tail boost: extra tail current while the pair is far from balance, none near it
* each side compares a tenth of one branch with a fifth of the other, so it stays off until
* one branch carries twice the other (about 36 mV at VOUT); the excess is mirrored with a gain
* of 5, so the regeneration has a loop gain of 0.5 and at most doubles the tail
* FB low (droop, start-up): 0.1 I(REF) against 0.2 I(FB), excess through xa
xmtas tam n1 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtad xa n1 tam vbp sky130_fd_pr__pfet_01v8 l=1 w=12 nf=2 ad=1.74 as=0 pd=12.58 ps=0
xmtan tan n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtand xa n3 tan vbn sky130_fd_pr__nfet_01v8 l=1 w=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
xmtax xa xa vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtay ya xa vin vin sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtaz ya ya vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtat ib ya vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FB high (overshoot): 0.1 I(FB) against 0.2 I(REF), excess through xb
xmtbs tbm n1 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtbd xb n1 tbm vbp sky130_fd_pr__pfet_01v8 l=1 w=6 nf=1 ad=1.74 as=0 pd=12.58 ps=0
xmtbn tbn n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtbnd xb n3 tbn vbn sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0 pd=2.58 ps=0
xmtbx xb xb vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtbt ib xb vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* booster bias: PMOS diode on the ibst sink (0.25 uA low-power, 0.75 uA full), held off while disabled
* every booster device is long and large, because DIBL and mismatch in the standing currents
* would show as offset against the 1 uA branches of the low-power range
xmb0 ibst ibst vin vin sky130_fd_pr__pfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbpu ibst en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a copy of ibst into the NMOS bias diode
xmb2 nbias ibst vin vin sky130_fd_pr__pfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpd nbias enb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink side: VOUT falling turns the coupled PMOS on, which feeds the NMOS mirror's diode, so N2
* pulls the gate down through one mirror only
* both sides work through the OTA's own mirrors, so their standing currents (1 uA each) cancel at
* the output like a second input pair, instead of leaving a sink and a source to match
* 0.5 MOhm and 4 pF hold the coupling for about 2 us; the large capacitor keeps the kT/C
* noise of the node low and the coupling ratio high against the large coupled devices
xrb1 ibst ba vss sky130_fd_pr__res_high_po w=0.35 l=540
xcb1 vout ba sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* shorted during the start-up hold, because the rise of VOUT would otherwise leave ba high
* and the booster's standing current missing for several us, so VOUT would creep into regulation
xmsh1 ba sthold ibst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32/4 against the 8/4 bias diode: 4 x ibst (1 uA low-power, 3 uA full), weak inversion,
* 128 um2 for matching
xmbs1 n3 ba vin vin sky130_fd_pr__pfet_01v8 l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* source side: VOUT rising turns the coupled NMOS on, drawing from the FB branch, so P3 pulls
* the gate up
xrb2 nbias bb vss sky130_fd_pr__res_high_po w=0.35 l=540
xcb2 vout bb sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* 16/4 against the 4/4 bias diode: 4 x ibst, weak inversion (gm/ID near 25), 64 um2 for matching
xmbr1 n1 bb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* balance detector: det is high once the FB branch carries over half the REF branch
* it releases the source side only near regulation, so the booster cannot hold back start-up
xmsd1 s1 s1 vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd2 s2 s2 vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp det s1 vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdq y2 s2 vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdy y2 y2 vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L half of the diode: sinks half the REF sense current
xmdn det y2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdip hold det vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdin hold det vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shorts the source side's bias resistor while hold or sthold is high
xmsh2 bb sthold nbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsh bb hold nbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends colrail_ota
