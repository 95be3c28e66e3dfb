* Colrail dropout at 10 mA

.include ../netlist/colrail.spice

xdut vin_cell 0 vout vref ibias en lp colrail

* metal of the drawn pass cell from its VIN pin to its VOUT pin, which a capacitance-only
* extraction leaves out; a row sets rmetal from the layout script's figure, and VIN is read at the pin
.param rmetal = 1u
Rmetal vin vin_cell {rmetal}

* The regulator is started from EN and VIN is ramped down in a transient, because DC
* sweeps of it need gmin stepping at almost every point, which is slow and can leave the
* body-bias generator in a false state. At 0.5 mV/us the ramp moves the dropout point by
* well under 1 mV.
Vin vin 0 pwl(0 1.95 40u 1.95 1540u 1.2)

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us and then follows VIN; full range
Ven en_source 0 pwl(0 0 5u 0 5.01u 1.95 40u 1.95 1540u 1.2)
Ren en_source en 1k
Rlp lp 0 1k

* sink zero until VOUT is up
Cout vout 0 100p
Iload vout 0 pwl(0 0 20u 0 21u 10m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout xdut.gate xdut.enok xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 100n 1540u 0 1u
wrdata dropout.txt v(vin) v(vout) v(xdut.gate) v(xdut.enok) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
