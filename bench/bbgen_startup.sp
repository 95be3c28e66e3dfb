* Colrail body-bias generator start-up, from enable and from a supply ramp

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply constant, or a 100 us ramp from 0 when ramp = 1
.param ramp = 0
Vin vin 0 pwl(0 {vdd*(1-ramp)} 100u {vdd})

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us, or follows VIN through the ramp
Ven en_step 0 pwl(0 0 5u 0 5.01u {vdd*(1-ramp)})
Een en_source en_step vin 0 {ramp}
Ren en_source en 1k
Rlp lp 0 1k

* 0.1 mA resistive load
Cout vout 0 100p
Rload vout 0 13k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin en xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot

tran 50n 80u
wrdata enable.txt v(vin) v(en) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

* supply ramp with EN tied to VIN
* reset forgets the save list, so it is given again after each reset
alterparam ramp = 1
reset
save vin en xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 50n 160u
wrdata ramp.txt v(vin) v(en) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
