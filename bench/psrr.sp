* Colrail supply rejection at 10 mA in the full range and at 1 mA in the low-power range

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply with the AC stimulus, reference and bias
Vin vin 0 dc {vdd} ac 1
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled; LP follows VIN when lpsel = 1
.param lpsel = 0
Ren vin en 1k
Elp lp_source 0 vin 0 {lpsel}
Rlp lp_source lp 1k

.param iload = 10m
Cout vout 0 100p
Iload vout 0 dc {iload}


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
op
wrdata psrr_op.txt v(vin) v(vout) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
ac dec 20 1k 10meg
wrdata psrr.txt v(vout)

* low-power range at 1 mA; reset forgets the save list
alterparam lpsel = 1
alterparam iload = 1m
reset
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
op
wrdata psrr_lp_op.txt v(vin) v(vout) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
ac dec 20 1k 10meg
wrdata psrr_lp.txt v(vout)
.endc

.end
