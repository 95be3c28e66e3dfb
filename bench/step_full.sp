* Colrail load step, full range, 0.1 to 10 mA

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, full range
Ren vin en 1k
Rlp lp 0 1k

* 0.1 mA to 10 mA at 20 us and back at 45 us, 1 us edges
Cout vout 0 100p
Iload vout 0 pwl(0 0.1m 20u 0.1m 21u 10m 45u 10m 46u 0.1m)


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
tran 20n 70u
wrdata step.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
