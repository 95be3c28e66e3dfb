* Colrail output noise at 10 mA, full range

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply, reference (the noise input) and bias
Vin vin 0 {vdd}
Vref vref_source 0 dc 0.9 ac 1
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, full range
Ren vin en 1k
Rlp lp 0 1k

Cout vout 0 100p
Iload vout 0 dc 10m


* the default solver stays, because KLU gives wrong .noise results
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
op
wrdata noise_op.txt v(vin) v(vout) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)
noise v(vout) Vref dec 20 10 100k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc

.end
