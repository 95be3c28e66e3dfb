* Colrail model: pass device with its generator, swept in gate and drain (run by colrail.model_bench)

xrange vin 0 ibias en lp vout ib ibst en_b enb_b lp_b sthold full_on fulln 0 colrail_range
xff vin 0 ibias gate en_b sthold full_on fulln colrail_ff
xbbgen vin 0 en_b enb_b vbn vbp colrail_bbgen
xwells vin 0 vbn vbp colrail_wells
xpass vin drain gate vbp en_b 0 vout colrail_pass

* the pass device's current is read in its own branch, apart from the bleeder's
Vgate gate 0 1.2
Vout vout 0 1.3
Vdrain drain vout 0

* supply, bias and enable, full range
Vin vin 0 1.8
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Ren vin en 1k
Rlp lp 0 1k

.option itl1=500 itl2=500
