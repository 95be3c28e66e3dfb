* Colrail load step, low-power range, 0.05 to 1 mA

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, low-power range
Ren vin en 1k
Rlp vin lp 1k

* 0.05 mA to 1 mA at 20 us and back at 70 us, 1 us edges
Cout vout 0 100p
Iload vout 0 pwl(0 0.05m 20u 0.05m 21u 1m 70u 1m 71u 0.05m)


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Direct Newton iteration rarely converges on this circuit, and the default 10 us
* transient operating point leaves its slow nodes unsettled, so the operating point
* is a 150 us start from the full supply; the post checks that everything runs.
* The transient operating point steps by up to 1 us, not 100 ns: its end only seeds the Newton
* solution, which came out the same to the printed digit at ss_hot in the 10 mA load step for
* half of its Newton iterations.
optran 0 0 0 1u 150u 0
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 120u
wrdata step.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
