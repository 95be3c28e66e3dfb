* Colrail pass device alone: gate capacitance at 10 mA

xdut vin vout gate vbp en_b 0 isense colrail_pass

* supply through 0.2 Ohm of package and rail
Vsupply supply 0 {vdd}
Rsupply supply vin 0.2

* VBP as the body-bias generator gives it: VIN less about 15/22 of a V_BE, through the 15
* res_high_po units of its string (about 0.69 MOhm). The level follows the generator's VIN - VBP
* at 10 mA in the regulator (0.500, 0.416 and 0.286 to 0.290 V at -20, 27 and 85 C, CI run of
* commit a56c936) within 12 mV.
Bvbp vbp_level 0 v = v(vin) - 0.4155 + 2.02m * (temper - 27)
Rvbp vbp_level vbp 690k

* enabled; the limit's sink holds isense near VSS below the limit
Ren vin en_b 1k
Vsense isense 0 0

* VOUT held at its regulated level, and the gate set where the pass device carries 10 mA
Vout vout 0 1.3
Vgate gate 0 dc 0.8 ac 1

.control
set num_threads=1
dc vgate 0.1 1.5 1m
meas dc gate_10ma find v(gate) when i(vout)=10m
set gate_volts = $&gate_10ma
alter vgate dc = $gate_volts

* total, with VOUT held: the Miller network is most of it
ac dec 20 10k 10meg
let gate_current = imag(i(vgate))
meas ac gate_imag find gate_current at=100k
let gate_pf = abs(gate_imag) / (2 * pi * 100k) * 1e12
echo "gate_pf = $&gate_pf"

* to the rails alone: VOUT moves with the gate, so the Miller network carries no current, and
* what is left is the pass device's gate to its channel and wells and the wiring to VIN, VSS
* and VBP, which the drawing can only add to
alter @vout[acmag] = 1
ac dec 20 10k 10meg
let rails_current = imag(i(vgate))
meas ac rails_imag find rails_current at=100k
let gate_rails_pf = abs(rails_imag) / (2 * pi * 100k) * 1e12

echo "gate_v = $gate_volts"
echo "gate_rails_pf = $&gate_rails_pf"
.endc

.end
