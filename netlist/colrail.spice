* Colrail top level
.subckt colrail vin vss vout vref ibias en lp
xuvlo vin vss ibias en enok bias_en bias_enb colrail_uvlo
xrange vin vss ibias enok lp vout ib ibst en_b enb_b lp_b sthold full_on fulln limiting colrail_range
xff vin vss ibias gate en_b sthold full_on fulln colrail_ff
xbbgen vin vss bias_en bias_enb vbn vbp colrail_bbgen
xota vin vss vref fb gate vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b vss isense colrail_pass
xilim vin vss ibias isense gate en_b limiting colrail_ilim
xdiv vout fb vss colrail_divider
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
.ends colrail
