* Colrail output short, 1 ohm to VSS for 10 us, both ranges

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

Vin vin 0 {vdd}

* reference and bias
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

* the range's full load, and a 1 ohm short from 20 to 30 us with 10 ns edges
.param iload = 10m
Cout vout 0 100p
Iload vout 0 dc {iload}
Vshort shorted 0 pwl(0 0 20u 0 20.01u 1 30u 1 30.01u 0)
Bshort vout 0 i = v(vout) * v(shorted)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 150 us transient operating point, as in the other transient benches
* The transient operating point steps by up to 1 us, not 100 ns: its end only seeds the Newton
* solution, which came out the same to the printed digit at ss_hot in the 10 mA load step for
* half of its Newton iterations.
optran 0 0 0 1u 150u 0

* full range at 10 mA, then the low-power range at 1 mA
* Steps of up to 100 ns: the 10 ns print step alone would cap every step at 10 ns. Against that
* cap the short currents changed by under 0.02 mA, the overshoots by under 0.03 % and the
* settling times by under 0.03 us at the four corners, for a fifth of the CPU time.
save vin#branch vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 10n 60u 0 100n
wrdata short_full.txt v(vout) i(vin) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

* The low-power OTA slews the Miller capacitor back with its 2 uA tail after the release,
* so this record runs 70 us past it.
alterparam lpsel = 1
alterparam iload = 1m
reset
save vin#branch vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 10n 100u 0 100n
wrdata short_lp.txt v(vout) i(vin) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
