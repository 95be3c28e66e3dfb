* Colrail current limit: full range, the load raised slowly until VOUT falls well below 1.30 V

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

Vin vin 0 {vdd}

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, full range
Ren vin en 1k
Rlp lp 0 1k

* 10 mA at rest, then 0.1 mA/us up to 45 mA; with 100 pF the ramp draws 1 mV/us, so VOUT is
* within a few mV of its static curve
Cout vout 0 100p
Iload vout 0 pwl(0 10m 20u 10m 370u 45m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The transient operating point steps by up to 1 us, not 100 ns: its end only seeds the Newton
* solution, which came out the same to the printed digit at ss_hot in the 10 mA load step for
* half of its Newton iterations.
optran 0 0 0 1u 150u 0
save vin#branch vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 100n 370u 0 0.5u
wrdata limit.txt v(vout) i(vin) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
