* Colrail start-up from enable and from a supply ramp, low-power range

.include ../netlist/colrail.spice

xdut vin 0 vout vref ibias en lp colrail

* supply constant, or a 100 us ramp from 0 when ramp = 1
.param ramp = 0
Vin vin 0 pwl(0 {vdd*(1-ramp)} 100u {vdd})

* reference and bias
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* EN rises at 5 us, or follows VIN through the ramp; with drop = 1 it falls again at 165 us for
* 0.5 us, a re-enable from a settled regulator with VOUT still charged
* The enable records run 160 us past EN, because the start-up is judged against the level VOUT
* holds 145 to 155 us after EN: at ss, 85 C and 1.95 V VOUT still creeps 0.5 mV down after 65 us.
.param drop = 1
Ven en_step 0 pwl(0 0 5u 0 5.01u {vdd*(1-ramp)} 165u {vdd*(1-ramp)} 165.01u {vdd*(1-ramp)*(1-drop)}
+ 165.5u {vdd*(1-ramp)*(1-drop)} 165.51u {vdd*(1-ramp)})
Een en_source en_step vin 0 {ramp}
Ren en_source en 1k
Rlp vin lp 1k

* resistive load, because an ideal sink would pull VOUT below ground while EN is low
.param rload = 26k
Cout vout 0 100p
Rload vout 0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin en vout

* enable at 0.05 mA, then the re-enable
tran 50n 195u
wrdata enable_light.txt v(vin) v(en) v(vout)
* reset forgets the save list, so it is given again after each reset
alterparam drop = 0
alterparam rload = 1.3k
reset
save vin en vout
tran 50n 165u
wrdata enable_heavy.txt v(vin) v(en) v(vout)

* supply ramp with EN tied to VIN
alterparam ramp = 1
alterparam rload = 26k
reset
save vin en vout
tran 50n 180u
wrdata ramp_light.txt v(vin) v(en) v(vout)
alterparam rload = 1.3k
reset
save vin en vout
tran 50n 180u
wrdata ramp_heavy.txt v(vin) v(en) v(vout)
.endc

.end
