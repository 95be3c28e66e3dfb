* Colrail top level
.subckt colrail vin vss vout vref ibias en lp
xrange vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold gate colrail_range
xbbgen vin vss en_b enb_b vbn vbp colrail_bbgen
xota vin vss vref fb gate vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b vss colrail_pass
xdiv vout fb vss colrail_divider
xwells vin vss vbn vbp colrail_wells

* wire load, estimated at 0.1 fF per um of route
* The other nets reach the drawn core, whose extraction now holds their wiring.
cw_lp lp_b vss 5f
.ends colrail
