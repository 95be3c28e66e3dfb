* Colrail model: the whole regulator's load-regulation curves on transistors (run by colrail.model_bench)

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* VIN and REF step between segments, each a pass through the loads
{supply}
{reference}
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us to 1.6 V, a valid high at every VIN
Ven en_source 0 pwl(0 0 5u 0 5.01u 1.6)
Ren en_source en 1k
{range}

* the whole load is a sink, 1 V of pattern a mA, 50 us a level with 1 us edges
* Each pass falls through the loads, so that no level follows a large load release, whose
* overshoot the light loads discharge only slowly.
Cout vout 0 100p
{pattern}
Gload vout 0 pattern 0 1m
