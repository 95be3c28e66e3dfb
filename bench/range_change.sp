* Colrail range change, both directions at 0.1 and 1 mA

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled; low-power range from 10 to 60 us and from 140 to 190 us
Ren vin en 1k
Vlp lp_source 0 pwl(0 0 10u 0 10.01u {vdd} 60u {vdd} 60.01u 0 140u 0 140.01u {vdd} 190u {vdd} 190.01u 0)
Rlp lp_source lp 1k

* 0.1 mA, then 1 mA from 110 us, 1 us edge
Cout vout 0 100p
Iload vout 0 pwl(0 0.1m 110u 0.1m 111u 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point as in the step benches: a 150 us start from the full supply
* The transient operating point steps by up to 1 us, not 100 ns: its end only seeds the Newton
* solution, which came out the same to the printed digit at ss_hot in the 10 mA load step for
* half of its Newton iterations.
optran 0 0 0 1u 150u 0
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
* Steps of up to 100 ns: the 20 ns print step alone would cap every step at 20 ns. Against that
* cap the excursions changed by under 0.06 mV and the settling times by under 0.005 us at the
* four corners, for a quarter of the CPU time.
tran 20n 240u 0 100n
wrdata range.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
