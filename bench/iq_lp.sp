* Colrail quiescent current, low-power range, no load

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us rather than being tied high, so that the body-bias
* generator starts as it does in use instead of wherever the operating point lands
Ven en_source 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_source en 1k
Rlp vin lp 1k

Cout vout 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin#branch vout
* trapezoidal integration rings at alternate steps once the circuit has settled, which reads as
* a supply-current ripple of several uA that is not in the circuit; gear does not
option method=gear
tran 50n 100u
wrdata iq.txt i(vin) v(vout)
.endc

.end
