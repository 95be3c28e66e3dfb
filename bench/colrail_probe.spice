* Colrail top level with loop-gain probes at the pass gate and at FB
.subckt colrail_probe vin vss vout vref ibias en lp
xuvlo vin vss ibias en enok bias_en bias_enb colrail_uvlo
xrange vin vss ibias enok lp vout ib ibst en_b enb_b lp_b sthold full_on fulln limiting colrail_range
xff vin vss ibias gate_ff en_b sthold full_on fulln colrail_ff
xbbgen vin vss bias_en bias_enb vbn vbp colrail_bbgen
xota vin vss vref fb gate_ota vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b vss isense colrail_pass
xilim vin vss ibias isense gate_lim en_b limiting colrail_ilim
xdiv vout fb_div vss colrail_divider
xwells vin vss vbn vbp colrail_wells

* wire load, estimated at 0.1 fF per um of route
* The other nets reach the drawn core, whose extraction now holds their wiring.
cw_lp lp_b vss 5f
* lockout to range switch, about 50 um
cw_enok enok vss 5f
* range switch to feedforward, about 100 um each
cw_fon full_on vss 10f
cw_foff fulln vss 10f
* pass array to current limit, about 100 um
cw_isense isense vss 10f
* current limit to range switch, about 100 um
cw_lim limiting vss 10f

* The gate probe carries the OTA's and the booster's current alike, so it breaks
* every path into the gate. The supply feedforward sits on the OTA's
* side, because its sources and sinks match only to a few per cent and the operating
* point check allows 10 nA in the probe. The FB probe leaves the booster loop closed.
* Each series source has + on the node that its shunt source feeds.
vprobe gate_ota gate dc 0 ac 0
iprobe vss gate_ota dc 0 ac 0
vfbprobe fb_div fb dc 0 ac 0
ifbprobe vss fb_div dc 0 ac 0

* feedforward's net DC current into the gate, + on the feedforward's side
vffprobe gate_ff gate_ota dc 0

* The limit probe breaks the current limit's own loop in its output wire. Below the limit
* that wire carries nothing, so it leaves the main loop alone.
vlimprobe gate_lim gate dc 0 ac 0
ilimprobe vss gate_lim dc 0 ac 0
.ends colrail_probe
