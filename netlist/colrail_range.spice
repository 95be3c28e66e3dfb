* Colrail range switch, enable buffers and start-up hold
.subckt colrail_range vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold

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

* lpact = NAND(lp_b, expired): low once the low-power range may take over
xmn1pa lpact lp_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1pb lpact expired vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1na lpact lp_b n1s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1nb n1s expired vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full_on = en_b AND lpact
xmn2pa fulln en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2pb fulln lpact vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2na fulln en_b n2s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2nb n2s lpact vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfop full_on fulln vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfon full_on fulln vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IBIAS diode, W/L 2/4: 1 uA at gm/ID near 12, long for matching and output resistance
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA tail: 2x always, 18x more in the full range
xmtl tl ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtf tf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmstl ib en_b tl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstf ib full_on tf vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VOUT bleeder: 2x always, 18x more in the full range, so the pass never runs below 2 uA
xmbl bl ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbf bf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmsbl vout en_b bl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsbf vout full_on bf vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster bias: 0.25x always, 0.5x more in the full range, where the booster must be stronger
xmib0 st ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib0s ibst en_b st vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1 stf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1s ibst full_on stf vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends colrail_range
