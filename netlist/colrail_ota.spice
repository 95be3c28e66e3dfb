* Colrail error amplifier: current-mirror OTA with transient gate booster
.subckt colrail_ota vin vss ref fb out vout ib ibst en_b enb_b vbn vbp

* input pair, FB on the non-inverting side
* 50/0.5 lvt a side (25 um2 for offset), 10 uA at gm/ID near 20 in the full range
xm1 n1 fb ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm2 n2 ref ib vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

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

* booster bias: PMOS diode on the 0.5 uA ibst sink, held off while disabled
* every booster device has L of 1 um or more, because short-channel DIBL would upset the
* standing currents, which must cancel on the gate to well under the 1 uA low-power branch current
xmb0 ibst ibst vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpu ibst en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.25 uA into the NMOS bias diode
xmb2 nbias ibst vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbpd nbias enb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink side: VOUT falling turns the coupled PMOS on, whose NMOS mirror pulls the gate down
* 2 MOhm and 1 pF hold the coupling for about 2 us
xrb1 ibst ba vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcb1 vout ba sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1/1 at 0.25 uA, weak inversion (gm/ID near 17)
xmbs1 xs ba vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs2 xs xs vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs3 out xs vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source side: VOUT rising turns the coupled NMOS on, whose PMOS mirror pulls the gate up
xrb2 nbias bb vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcb2 vout bb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1/2 at 0.25 uA, weak inversion (gm/ID near 25)
xmbr1 xr bb vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbr2 xr xr vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbr3 out xr vin vin sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* balance detector: det is high once the FB branch carries over a third of the REF branch
* it releases the source side only near regulation, so the booster cannot hold back start-up
xmpds pdm n1 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xmpdd det n1 pdm vbp sky130_fd_pr__pfet_01v8 l=1 w=15 nf=2 ad=2.175 as=0 pd=15.58 ps=0
xmnds ndm n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndd det n3 ndm vbn sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
xmdip hold det vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdin hold det vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shorts the source side's bias resistor while hold is high
xmsh bb hold nbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends colrail_ota
