* Colrail current limit
.subckt colrail_ilim vin vss ibias isense gate en_b limiting

* sense sink, 100 times IBIAS against the 1/160 sense finger, so about 16 mA of pass current
* Below the limit it takes all of the sense current in triode and holds isense near VSS.
* L = 2 rather than the IBIAS diode's 4: in triode the sink's channel couples isense's swing into
* the shared IBIAS line, and at L = 4 the 55 mV swing of a load step cost 1.8 mV of step peak
* at ss and 85 C. Its ratio then runs light: the 5 % point of the limit bench fell by 13 to 19 %.
xmsk isense ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=100 nf=10 ad=14.5 as=17.4 pd=112.9 ps=135.48

* dominant pole of the limit loop, 20 pF with a 2 kOhm zero near 4 MHz
* The gate alone cannot dominate, because above the Miller zero it sees only Rz and the pass
* device's own gate.
xrc isense rcm vss sky130_fd_pr__res_high_po w=1 l=5.5
xcc1 rcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2 rcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc3 rcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc4 rcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* detector, off while EN is low
xmdt det isense dsw vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmen dsw en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* mirror into the pass gate, gain 4
* It must source more than the OTA's whole pull-down (50 to 100 uA at the start of a short).
* L = 1 keeps its off-state leakage into the gate under 1 nA at ff and 85 C.
* 5 MOhm holds det at VIN while the mirror is off, so a Newton operating point cannot wander into
* a state where the limiting flag holds the full range; it takes 0.1 uA once the limit acts
xrdet vin det vss sky130_fd_pr__res_high_po w=0.35 l=875
xmpd det det vin vin sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmpo gate det vin vin sky130_fd_pr__pfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8

* limiting flag for the range switch, high while the mirror sources into the gate
* A 1/24 copy of the mirror's diode against about 0.1 uA from IBIAS, so it carries nothing at rest.
xmfl limiting det vin vin sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfk limiting ibias vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends colrail_ilim
