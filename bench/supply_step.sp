* Colrail supply steps, 1.6 -> 1.95 -> 1.6 V with 1 us edges, both ranges, and supply ripple

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* The row fixes the two supply levels, so this deck sets VIN itself; the corner sets process
* and temperature. Rise at 20 us, fall at 70 us, each 1 us long.
.param vlow = 1.6
.param vhigh = 1.95
.param ripple = 0
Vin vstep 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 70u {vhigh} 71u {vlow})
* ripple runs hold VIN at one level and add 100 kHz from 10 us
Vripple vin vstep sin(0 {ripple} 100k 10u)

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

* EN stays high, so an ideal sink is safe here
.param iload = 10m
Cout vout 0 100p
Iload vout 0 dc {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 150 us transient operating point at 1.6 V, as in the other transient benches
* The transient operating point steps by up to 1 us, not 100 ns: its end only seeds the Newton
* solution, which came out the same to the printed digit at ss_hot in the 10 mA load step for
* half of its Newton iterations.
optran 0 0 0 1u 150u 0

* full range at 10 and 0.1 mA, low-power range at 1 and 0.05 mA
* reset forgets the save list, so it is given again before each run
* Steps of up to 100 ns: the 20 ns print step alone would cap every step at 20 ns, 6,000 points
* a record, most of them on settled levels. Against that cap the moves changed by under 0.6 mV
* and the settling times by under 0.02 us at the four corners, for a third of the CPU time.
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 120u 0 100n
wrdata full_10000ua.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

alterparam iload = 0.1m
reset
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 120u 0 100n
wrdata full_100ua.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

alterparam lpsel = 1
alterparam iload = 1m
reset
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 120u 0 100n
wrdata lp_1000ua.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

alterparam iload = 0.05m
reset
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 120u 0 100n
wrdata lp_50ua.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

* low-power range at 1 mA under 100 mV of ripple at each end of the rail
alterparam iload = 1m
alterparam ripple = 0.1
alterparam vhigh = 1.6
reset
save vin vout xdut.full_on xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 60u 0 100n
wrdata ripple_1600mv.txt v(vout) v(xdut.full_on) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)

alterparam vlow = 1.95
alterparam vhigh = 1.95
reset
save vin vout xdut.full_on xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
tran 20n 60u 0 100n
wrdata ripple_1950mv.txt v(vout) v(xdut.full_on) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
