* Colrail model: OTA with its range switch, generator and pass gate (run by colrail.model_bench)

xrange vin 0 ibias en lp range_vout ib ibst en_b enb_b lp_b sthold full_on fulln 0 colrail_range
xff vin 0 ibias gate en_b sthold full_on fulln colrail_ff
* the body-bias generator, or VBN and VBP held at the levels it gave at the same point
{generator}
xwells vin 0 vbn vbp colrail_wells
xota vin 0 ref fb gate vout ib ibst en_b enb_b vbn vbp sthold colrail_ota
xpass vin vout gate vbp en_b 0 vout colrail_pass

* The gate is held by a source and FB is stepped around REF: the zero crossing of the
* source's current is where the OTA holds that gate in the closed loop.
Vgate gate 0 1.2
Vfb fb_source 0 0.9
Rfb fb_source fb 100k

* VOUT held at its regulated level; the bleeder's current is read in its own branch
Vout vout 0 1.3
Vbleed range_vout vout 0

* supply, reference, bias and enable
Vin vin 0 1.8
Vref vref_source 0 0.9
Rref vref_source ref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Ren vin en 1k
{range}

* every DC point starts from the last one, and the OTA's high output impedance needs more
* Newton steps than the default to get there without gmin stepping
* rshunt puts 1 TOhm from every node to ground. Without it, the low-power sweep at ss_cold and
* 1.65 V still fell back to gmin stepping at every point (40 s against 17 s). It draws about
* 1 pA from a node at 1 V, and moved the OTA's output current by at most 0.3 nA of about 120 nA.
.option itl1=500 itl2=500 rshunt=1e12
