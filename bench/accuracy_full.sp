* Colrail output accuracy, full range: load and supply staircase

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* The regulator is started from EN and stepped through its loads and supplies in a
* transient, because DC sweeps of it need gmin stepping at almost every point, which is
* slow and can leave the body-bias generator in a false state.
* VIN starts at the corner's supply for the enable, drops to 1.6 V at 17 us before the first
* load level, then rises to 1.95 V in 50 mV steps, one every 230 us from 250 us
Vin vin 0 pwl(0 {vdd} 16u {vdd} 17u 1.6 250u 1.6 251u 1.65 480u 1.65 481u 1.7 710u 1.7 711u 1.75 940u 1.75 941u 1.8
+ 1170u 1.8 1171u 1.85 1400u 1.85 1401u 1.9 1630u 1.9 1631u 1.95)

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us to 1.6 V, a valid high at every step of VIN; full range
Ven en_source 0 pwl(0 0 5u 0 5.01u 1.6)
Ren en_source en 1k
Rlp lp 0 1k

* 0.1 mA resistor. From 20 us a sink raises the total to 0.2, 0.5, 1, 2, 5 and 10 mA,
* drops back to 0.1 mA, and repeats this every 230 us (1 V of pattern is 1 mA).
* VOUT has a tail of about 10 us after a load change, so the levels are 30 us long. The 0.1 mA
* level follows the VIN step and the release of 10 mA, and is held 50 us.
Cout vout 0 100p
Rload vout 0 13k
Vpattern pattern 0 pwl(0 0 50u 0 51u 0.1 80u 0.1 81u 0.4 110u 0.4 111u 0.9 140u 0.9 141u 1.9
+ 170u 1.9 171u 4.9 200u 4.9 201u 9.9 229u 9.9 230u 0) r=0 td=20u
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
tran 100n 1860u 0 5u
wrdata accuracy.txt v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
.endc

.end
