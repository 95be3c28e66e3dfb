* Colrail top level
.subckt colrail vin vss vout vref ibias en lp
xrange vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold colrail_range
xbbgen vin vss en_b enb_b vbn vbp colrail_bbgen
xota vin vss vref fb gate vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b vss colrail_pass
xdiv vout fb vss colrail_divider
xwells vin vss vbn vbp colrail_wells

* wire loads, estimated at 0.1 fF per um of route
cw_gate gate vss 30f
cw_fb fb vss 10f
cw_ib ib vss 10f
cw_ibst ibst vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 30f
cw_en en_b vss 20f
cw_enb enb_b vss 20f
cw_lp lp_b vss 5f
cw_sthold sthold vss 10f
cw_vref vref vss 10f
.ends colrail
