* Colrail OTA tail boost over a slow FB triangle, full and low-power range

xdut vin 0 ref fb out vout ib ibst en_b enb_b vbn vbp sthold colrail_ota

* supply and enables
Vin vin 0 {vdd}
Ren vin en_b 1k
Renb enb_b 0 1k
Rsthold sthold 0 1k

* body bias, through the generator's tap resistances
Vvbn vbn_source 0 0.4
Rvbn vbn_source vbn 220k
Vvbp vbp_source 0 {vdd-0.4}
Rvbp vbp_source vbp 680k

* tail and booster bias from the range switch
* The range mirrors' output resistance and capacitance are estimates.
.param itail=20u iboost=0.75u
Iib ib 0 {itail}
Rib ib 0 5Meg
Cib ib 0 0.2p
Iibst ibst 0 {iboost}
Ribst ibst 0 20Meg
Cibst ibst 0 0.1p

* reference, and FB through the divider's Thevenin resistance
Vref ref_source 0 0.9
Rref ref_source ref 10k
* 50 us at balance, then 1 mV/ms down to 0.8 V, up to 1.0 V, down to 0.8 V and back to
* balance, where it holds for 2 ms
* The ramps are this slow because OUT follows FB through balance with a time constant of
* 0.1 to 0.5 ms, and any lag would read as hysteresis. The post checks that OUT crosses
* mid-supply at the same FB both ways.
Vfb fb_source 0 pwl(0 0.9 50u 0.9 100.05m 0.8 300.05m 1.0 500.05m 0.8 600.05m 0.9 602.05m 0.9)
Rfb fb_source fb 107k

* pass device and Miller network on OUT
* The pass has its own supply and its drain is held at 1.30 V by its own source, because the
* full pass current would otherwise swamp the VIN-port current and move VOUT.
Vin_pass vin_pass 0 {vdd}
Vdrain drain 0 1.3
xmps mid out vin_pass vin_pass sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
xmpd drain out mid vbp sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=0 pd=846.4 ps=0
xrz out rzc 0 sky130_fd_pr__res_high_po w=1 l=10
xcr out rzc sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc1 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc2 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc3 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc4 rzc vout sky130_fd_pr__cap_mim_m3_1 w=45 l=38

* VOUT at 1.30 V through 100 Ohm, with the regulator's 100 pF
Vvout vout_source 0 1.3
Rvout vout_source vout 100
Cvout vout 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vin fb ref out vout xdut.ya xdut.xb vin#branch
tran 100u 602.05m
wrdata ota_boost_full.txt v(fb) v(ref) v(out) v(vin) v(xdut.ya) v(xdut.xb) i(vin)

* low-power range; reset forgets the save list
alterparam itail=2u
alterparam iboost=0.25u
reset
save vin fb ref out vout xdut.ya xdut.xb vin#branch
tran 100u 602.05m
wrdata ota_boost_lp.txt v(fb) v(ref) v(out) v(vin) v(xdut.ya) v(xdut.xb) i(vin)
.endc

.end
