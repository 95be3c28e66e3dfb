* Colrail range switch, enable buffers, start-up hold and VIN edge sense
.subckt colrail_range vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold full_on fulln limiting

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
* sths is high while EN is low and for the hold after it rises
xmd1p sths dly vin vin sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1n sths dly vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2p expired sths vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2n expired sths vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lpact = NAND(lp_b, expired, slewn): low once the low-power range may take over
* slewn is low during a fast VIN edge and its hold, so the low-power range borrows the full range
xmn1pa lpact lp_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1pb lpact expired vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1na lpact lp_b n1s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1nb n1s expired n1t vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1pc lpact slewn vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1nc n1t slewn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full_on = en_b AND lpact
xmn2pa fulln en_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2pb fulln lpact vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2na fulln en_b n2s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2nb n2s lpact vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfop full_on fulln vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfon full_on fulln vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VIN edge sense
* Each half is a PMOS diode from VIN that carries a bias into a sink and drives a capacitor to
* VSS, so its current follows VIN's slope. Each rests at about half its decision current, so
* some 40 mV of VIN travel decides. Both decide near 150 mV/us: a supply edge is 350 mV/us,
* and 100 mV of 100 kHz ripple peaks at 63 mV/us. The sinks are 0.42/11 pairs in series
* (38 nA), because a single 0.42/22 fails the model's parameter check at ss.

* rising: 38 nA and 0.16 pF, a copy against one 0.42/15 (1.6 times the bias)
xcser sr vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xmserd sr sr vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsers sr en_b srs vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsers1 srs ibias srm vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsers2 srm ibias vss vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsero rdet sr vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmserr rdet ibias vss vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* falling: 38 nA and 0.13 pF, twice the current against 38 nA
xcsef sf vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmsefd sf sf vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsefs sf en_b sfs vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsefs1 sfs ibias sfm vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsefs2 sfm ibias vss vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsefo1 fdet sf vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsefo2 fdet sf vin vin sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsefr1 fdet ibias sfr vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsefr2 sfr ibias vss vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fdet needs to fall only one PMOS threshold, because fdetn's pull-down is an 84 nA sink
* that carries nothing at rest
xmsei1p fdetn fdet vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsei1n fdetn ibias vss vss sky130_fd_pr__nfet_01v8 l=11 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge hold: either half discharges hld, a quarter of the rising half's bias recharges it
* 0.2 pF at about 10 nA holds the full range for about 8 us after an edge, so the booster's
* bias nodes have followed VIN before the low-power range returns. The recharge stops while VIN
* falls, because the diode then starves, so a falling edge is covered to its end.
xmseh1 hld rdet vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmseh2 hld fdetn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a short holds it too, so the low-power range recovers from a released short in the full range
* With its 2 uA tail the low-power OTA took 26 to 38 us to pull the gate back across the Miller
* capacitor after VOUT had stalled near 0.4 V.
xmseh3 hld limiting vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsehp hld sr vin vin sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcseh hld vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* long channels keep the crowbar of hld's slow rise small
xmseb1p hldn hld vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseb1n hldn hld vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseb2p slewn hldn vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmseb2n slewn hldn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sthold = sths OR (edge hold AND lp_b)
* With LP high the edge hold also shorts the booster's bias resistors and the feedforward
* replica's capacitor, so their gates follow VIN. Otherwise the booster's sink-side PMOS, whose
* gate lags VIN behind 0.5 MOhm, pulls the pass gate down through most of a rising edge, while
* the replica that would cancel it is still held to its diode after the range change.
xmel1p edgelp hldn vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmel2p edgelp lp_b vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmel1n edgelp hldn els vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmel2n els lp_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh1p sthold expired vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh2p sthold edgelp vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh1n sthold expired shs vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh2n shs edgelp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS diode, W/L 2/4: 1 uA at gm/ID near 12, long for matching and output resistance
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA tail: 2x always, 16x more in the full range
* 18 uA rather than 20 pays, with the bleeder, for the stronger booster bias below
xmtl tl ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtf tf ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmstl ib en_b tl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstf ib full_on tf vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as much again during the start-up hold in the low-power range
* After a short EN drop VOUT has sagged only to about 1 V, and the OTA drives the gate from VIN
* to about 130 mV past its settled level before VOUT responds. The doubled tail turns the gate
* back before VOUT overshoots 5 %. The full range does without it, because there the tail's
* step at the end of the hold moved VOUT by 8 mV at ss and 85 C.
* 20/2 carries as much as the full-range share's 32/4 with a third of its gate. A 32/4 here put
* enough gate on IBIAS to add 1.6 mV to the excursion of a change to the full range (ss, -20 C).
xmth th ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=20 nf=5 ad=2.9 as=4.35 pd=21.45 ps=31.9
xmthl thl lp_b th vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmthe the en_b thl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmths ib sths the vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 uA more for the release delay after the full range ends (about 11 us at ss, 85 C)
* ibst then steps down and the booster's sink-side bias node lags it behind 0.5 MOhm, so the
* booster pulls the gate down against the 2 uA tail. At ss, 85 C and 1.95 V the end of the
* start-up hold lifted VOUT 2.8 % and the low-power start settled in 20.3 us; with 4 uA more,
* 2.3 % and 16.0 us. 2 uA gave 17.5 us and 18 uA 14.1 us, but in the low-power range with
* 18 uA more the loop kept only 40 deg of phase margin at ff and 85 C, and with 4 uA 54 deg.
* By the time unsettled falls the node has caught up, so the step no longer moves VOUT.
xmtw tw ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtws twe en_b tw vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtwu twf unsettled twe vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtwf ib fulln twf vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmib0s stx en_b st vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib0w ibst settled stx vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib0f ibst full_on stx vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about half of it for the first 11 us (ss_hot) after the full range ends
* Stepping ibst straight to 0.25 uA left VOUT 4 mV low for 20 us while the booster's bias nodes
* crept through their 0.5 MOhm. Sinking less for a while and then restoring the 0.25 uA
* kicks the nodes back the other way and cancels most of that tail.
xmiw1 sw ibias swm vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiw2 swm ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiws swe en_b sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiwu swf unsettled swe vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiwf ibst fulln swf vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* release delay, charged at once while full_on is high
* 2.9 MOhm and 2.9 pF, because the booster's own nodes settle over about 10 us at ss_hot
xmrlp rls fulln vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrls rls vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xrrls rls rlsr vss sky130_fd_pr__res_high_po w=0.35 l=3100
xmrln rlsr fulln vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrdp settled rls vin vin sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrdn settled rls vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrip unsettled settled vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrin unsettled settled vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold-time recovery sink, 0.25x, while EN is high and the hold lasts
* At the shortest hold RC the pumped node was still at 1.55 V when the hold ended, and the
* low-power 0.25 uA took 20 us more to bring the booster back, which left a 13 mV bump on VOUT.
* A larger sink unbalances the booster during the hold, and at 0.5 uA the low-power start-up
* then waited for the end of a long hold (22 us at ff, -20 C, RC high).
xmib2 sth ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2e sthe en_b sth vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2s ibst sths sthe vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends colrail_range
