* Colrail undervoltage lockout: VIN ramped slowly up and down with EN tied to VIN

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* The thresholds are the figures, so VIN sweeps through them at every corner: 0.6 to 1.75 V
* and back at 4 mV/us, slow against the lockout's own nodes
Vin vin 0 pwl(0 0.6 10u 0.6 297.5u 1.75 317.5u 1.75 605u 0.6)

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN and LP: EN follows VIN, full range
Ren vin en 1k
Rlp lp 0 1k

* 0.1 mA resistive load
Cout vout 0 100p
Rload vout 0 13k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout xdut.enok
tran 100n 605u 0 0.5u
wrdata uvlo.txt v(vin) v(vout) v(xdut.enok)
.endc

.end
