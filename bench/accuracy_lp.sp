* Colrail output accuracy, low-power range: load and supply staircase

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* The regulator is started from EN and stepped through its loads and supplies in a
* transient, because DC sweeps of it need gmin stepping at almost every point, which is
* slow and can leave the body-bias generator in a false state.
* VIN starts at the corner's supply for the enable, drops to 1.6 V at 17 us before the first
* load level, then rises to 1.95 V in 50 mV steps, one every 250 us from 270 us
Vin vin 0 pwl(0 {vdd} 16u {vdd} 17u 1.6 270u 1.6 271u 1.65 520u 1.65 521u 1.7 770u 1.7 771u 1.75 1020u 1.75 1021u 1.8
+ 1270u 1.8 1271u 1.85 1520u 1.85 1521u 1.9 1770u 1.9 1771u 1.95)

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us to 1.6 V, a valid high at every step of VIN; low-power range
Ven en_source 0 pwl(0 0 5u 0 5.01u 1.6)
Ren en_source en 1k
Rlp vin lp 1k

* 0.05 mA resistor. From 20 us a sink raises the total to 0.1, 0.2, 0.5 and 1 mA,
* 50 us a level, drops back to 0.05 mA, and repeats this every 250 us (1 V of pattern is 1 mA).
* VOUT has a tail of about 10 us after a load change, hence the long levels.
Cout vout 0 100p
Rload vout 0 26k
Vpattern pattern 0 pwl(0 0 50u 0 51u 0.05 100u 0.05 101u 0.15 150u 0.15 151u 0.45 200u 0.45 201u 0.95
+ 249u 0.95 250u 0) r=0 td=20u
Gload vout 0 pattern 0 1m

* The levels are read once settled, so the time step needs no more truncation-error accuracy
* than the default reltol of 1e-3 gives: trtol = 70 offsets the tenfold tighter reltol of the
* sign-off options for that error alone, and Newton iteration keeps reltol = 1e-4. It takes
* about 45 % of the accepted time points off the staircase and moves the settled levels by
* under 50 uV, inside the 130 uV that reltol = 1e-4 allows each Newton solution at 1.3 V.
.option trtol=70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot
* Steps of up to 5 us. With 2 us steps half of the accepted time points lay on the settled
* levels, five every 10 us; 5 us steps moved the level means by under 8 uV and took 28 % of the
* accepted points and 20 % of the Newton iterations off the full-range staircase at tt.
tran 100n 2020u 0 5u
wrdata accuracy.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
