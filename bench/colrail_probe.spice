* Colrail top level with loop-gain probes at the pass gate and at FB
.subckt colrail_probe vin vss vout vref ibias en lp
xrange vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold gate_ota colrail_range
xbbgen vin vss en_b enb_b vbn vbp colrail_bbgen
xota vin vss vref fb gate_ota vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b vss colrail_pass
xdiv vout fb_div vss colrail_divider
xwells vin vss vbn vbp colrail_wells

* wire load, estimated at 0.1 fF per um of route
* The other nets reach the drawn core, whose extraction now holds their wiring.
cw_lp lp_b vss 5f

* The gate probe carries the OTA's and the booster's current alike, so it breaks
* every path into the gate. The range switch's supply feedforward sits on the OTA's
* side, because its sources and sinks match only to a few per cent and the operating
* point check allows 10 nA in the probe. The FB probe leaves the booster loop closed.
* Each series source has + on the node that its shunt source feeds.
vprobe gate_ota gate dc 0 ac 0
iprobe vss gate_ota dc 0 ac 0
vfbprobe fb_div fb dc 0 ac 0
ifbprobe vss fb_div dc 0 ac 0
.ends colrail_probe
