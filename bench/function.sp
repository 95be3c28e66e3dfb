* Colrail function: enable, load steps and range changes

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enable at 5 us, low-power range from 125 to 170 us
Ven en_source 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_source en 1k
Vlp lp_source 0 pwl(0 0 125u 0 125.01u {vdd} 170u {vdd} 170.01u 0)
Rlp lp_source lp 1k

* 0.5 mA resistor, plus a sink for the 1, 5, 1 and 0.5 mA steps
Cout vout 0 100p
Rload vout 0 2.6k
Iload vout 0 pwl(0 0 30u 0 31u 0.5m 60u 0.5m 61u 4.5m 90u 4.5m 91u 0.5m 120u 0.5m 121u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
tran 50n 200u
wrdata function.txt v(vout)
.endc

.end
