# Colrail architecture

Colrail is a capless LDO for the always-on domain of a handset SoC, in SKY130. It regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load. The loop is a two-stage Miller design. A current-mirror OTA drives the gate of a self-cascode PMOS pass device, and a resistive divider feeds VOUT back against the external 0.9 V reference. The mirrors and the pass device are self-cascodes whose drain-side halves sit in forward-biased wells (NMOS drain halves in deep-n-well isolated p-wells at VBN, PMOS drain halves in their own n-wells at VBP), which lowers the drain half's threshold.

The pass device inverts, so FB goes to the OTA's non-inverting input and OUT (the pass gate) rises with FB.

```
 VREF ---------------------------------+ ref
 IBIAS --> [range] --ib, ibst, sthold--> [ota] --out = GATE--+--[Rz]--[Cc]--+
 EN, LP -->   |   en_b, enb_b, lp_b      ^ fb      ^ vout    |              |
              |   bleeder on VOUT        |         |      [pass] VIN -> VOUT --+-- VOUT (100 pF)
           [bbgen] VBN, VBP --> ota, pass |         |         |                 |
                                   FB <-- [divider] <--------+-----------------+
 [wells]: well diodes and parasitic bipolars of every forward-biased well
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | input rail and local supply |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.30 V | regulated output, 0.1 to 10 mA (full), 0.05 to 1 mA (low-power) |
| VREF | input | 0.9 V | reference from the SoC, gate only |
| IBIAS | input | 1 uA | bias current sourced into the pin by the SoC from VIN, terminated in an NMOS diode; must be present whenever EN is high |
| EN | input | CMOS, VIN domain | 1 enables; 0 turns every current off and pulls the pass gate to VIN |
| LP | input | CMOS, VIN domain | 1 selects the low-power range |

Colrail has no clocked or synthesised logic. EN and LP are static pins, buffered by transistor inverters in colrail_range.

## Blocks

One leaf block a file in netlist/, each a hand-written ngspice subcircuit. netlist/colrail.spice holds only the instances and the estimated wire load of the one net (lp_b) that no drawn cell reaches. The core, colrail_ota and colrail_bbgen, is drawn (see Layout), and the regulator's sign-off simulates its extraction with the other blocks as schematics.

| Block | Ports | Content |
|---|---|---|
| colrail_ota | vin vss ref fb out vout ib ibst en_b enb_b vbn vbp sthold | current-mirror OTA with B = 1, tail from ib; transient gate booster; tail boost; balance detector |
| colrail_bbgen | vin vss en_b enb_b vbn vbp | self-biased V_BE-referenced current (npn V_BE across a res_high_po string), start-up, VBN and VBP from resistor taps |
| colrail_pass | vin vout gate vbp en_b vss | pfet_01v8 self-cascode, 800 um a half, L = 0.15 um; Miller Cc (15.8 pF MIM) in series with Rz (about 3.5 kOhm, bypassed by 1 pF of MIM); gate pull-up while disabled |
| colrail_divider | vout fb vss | 13 equal res_high_po units of 38.5 kOhm, 4 above FB and 9 below, one dummy each end |
| colrail_range | vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold gate | IBIAS diode and switched mirrors for the OTA tail (18 or 2 uA), the booster bias ibst (1.0 or 0.25 uA) and a VOUT bleeder (18 or 2 uA); EN and LP buffers; start-up hold; supply feedforward into the pass gate (full range) |
| colrail_wells | vin vss vbn vbp | kit pnp_05v5 and npn_05v5 for the forward-biased source junctions of every drain half, and the well diodes |

### OTA
The input pair is nfet_01v8_lvt, 50/0.5 um a side in ten fingers. Nine fingers feed the mirrors. The tenth finger of each side is a sense branch that feeds only the balance detector.

The PMOS mirrors are self-cascodes of 60/0.15 um (source half, body at VIN) over 60/1 um (drain half, body at VBP). pfet_01v8 reaches about 1 V of threshold at long channel, so a long source half would leave the input pair in triode at 1.6 V and -20 C. The long drain half supplies the output resistance. The NMOS output mirror is 5/2 over 5/1 um, drain half at VBN.

The transient gate booster senses VOUT through two 4 pF MIM capacitors onto two bias nodes, each held at its bias through 0.5 MOhm (2 us). A falling VOUT turns on a coupled PMOS (32/4 um) that feeds the NMOS mirror's diode, so N2 pulls the gate down through one mirror. A rising VOUT turns on a coupled NMOS (16/4 um) that draws from the FB-side diode node, so P3 pulls the gate up. Each coupled device carries four times ibst at rest (1 uA low-power, 4 uA full), and both standing currents pass through the OTA's mirrors, so they cancel like a second input pair. The booster devices are long and large because their mismatch shows as offset against the 1 uA branches of the low-power range.

The tail boost adds tail current while one branch carries more than twice the other. Each side compares a tenth of one branch with a fifth of the other, and the excess is mirrored with a gain of 5 into the tail node, so the regeneration has a loop gain of 0.5 and at most doubles the tail. It is off near balance, so it does not change the small-signal loop.

The booster's source side would fight a start-up, so its bias resistor is shorted while the pair is far from balance (hold, from the balance detector: the FB sense branch below half the REF sense branch) and during the start-up hold (sthold from colrail_range). The sink side's resistor is shorted during sthold only, because a rising VOUT would otherwise leave that node high and the standing current missing for several us.

### Range and start-up hold
colrail_range holds the full-range tail, bleeder and booster bias for about 10 us after EN rises (2.9 MOhm and 5 pF on the buffered EN, reset while EN is low) and exports sthold, which is high while EN is low and during that hold. The rise of VOUT at start-up pumps the booster's sink-side bias node (ibst) about 0.3 to 0.6 V above VIN, and only the ibst sink pulls it back, so the hold must outlast that recovery at the shortest RC. During the hold, and only while EN is high, a further 0.25 uA mirror of IBIAS sinks from ibst, so it pulls back 1.0 uA in all. Without it, at the shortest hold RC the node was still at 1.55 V when the hold ended, the low-power range's 0.25 uA took another 20 us to bring the booster back, and its return put a 13 mV bump on VOUT about 30 us after EN. The extra sink also raises the booster's coupled PMOS current while its NMOS copy stays put, so the pair must cancel the difference at the gate until the hold ends. A larger sink is not used, because at 0.5 uA that offset held VOUT outside 1 % for the whole of a long hold at ff, -20 C, with resistors and capacitors high. For the same reason the last 0.25 uA of the full range's ibst is switched in only once the hold has expired, so ibst is 0.75 uA during the hold and 1.0 uA after it.

A VIN ramp with EN tied to VIN gets no hold, because the delay node follows the buffered EN up the ramp. A slew sense therefore keeps the range switch in the full range while VIN rises faster than a few mV/us: 2 pF from VIN into a 1/4 NMOS diode, mirrored 50 times against a weak PMOS pull-up, pulls slewn low, which is the third input of the NAND that makes lpact. A 100 us ramp gives 1.6 to 2 uA in the mirror against 0.1 to 0.6 uA of pull-up. With LP high the ramp then runs like a full-range ramp and drops into the low-power range when VIN stops. Without it, the booster's sink-side bias node lags VIN by about 35 mV behind its 0.5 MOhm on such a ramp, the coupled PMOS carries almost three times its standing current, and the low-power OTA cannot cancel it. The pull-up carries nothing while VIN is steady, so the sense costs no quiescent current.

### Supply feedforward
Left to the loop, a 100 kHz ripple on VIN reaches VOUT only 16 dB down at 10 mA. The Miller capacitor ties the gate to VOUT, so the gate follows VIN only as far as the loop drives it, and the loop gain at the gate is about 26 dB at 100 kHz. The booster costs another 10 dB: its sink-side PMOS has its source at VIN, and above the 80 kHz corner of its bias network its gate follows VOUT, so VIN ripple turns it on and the NMOS mirror pulls the gate down. colrail_range therefore sources the gate's share of the ripple current directly from VIN in the full range:

| Part | Devices | Current (full) | What it supplies |
|---|---|---|---|
| replica bias | 32/4 diode (8/4 low-power) and copies of the ibst mirrors | 1.0 uA (0.25 uA low-power) | gate bias of the replica |
| booster replica | 96/4 PMOS, gate on the bias through 1 MOhm, 2 pF to VSS | 3.0 uA | the booster's ripple current, with the capacitor at VSS instead of VOUT |
| differentiator | 4/0.5 diode held at VSS by 3.2 pF, 40/0.5 output | 0.4 + 4.0 uA | about 32 pF of VIN's slope up to 0.3 MHz, for the Miller capacitor |
| gate sinks | NMOS mirrors of IBIAS | 6.8 uA | the DC currents back out of the gate |

Neither source sees VOUT, so neither adds a path around the loop, and the loop gain near crossover is unchanged. In the loop benches they sit on the OTA's side of the gate probe, because sources and sinks match only to a few per cent and the operating-point check allows 10 nA in the probe. During the start-up hold the replica's capacitor is shorted to its diode and a 16/0.5 helper diode with 1.6 uA joins the differentiator's input, so both inputs settle within about 4 us of EN. Outside the full range the outputs and sinks are switched off at their sources, so their drains stay on the gate and a return to the full range swings no node that touches it. The two diodes keep their bias (0.65 uA), and the replica's diode loses three of its four fingers together with three quarters of its current, so the replica's gate sits at the same voltage in both ranges. That gate is also shorted to its diode outside the full range and for about 2 us after it returns (fullhold, the full-range enable delayed by 2.9 MOhm and 1 pF and buffered by two inverters), because the replica's source rail steps by about 0.4 V on that edge. The cost is 8.4 uA of quiescent current, 16 to 19 uVrms of noise added in quadrature, a little droop on the hot corners, and a few dB of PSRR against a replica that runs at the booster's own current density (design notes). The sources and sinks also load the gate, by about 1.3 uS from a hand estimate, which lowers the full range's DC gain at 1 mA (47 dB at tt in the model of the CI run of commit 6141a6b, against 51 dB at commit 6284fd4), and add their mismatch to the offset. The model's OTA runs and its mismatch runs therefore include colrail_range with its gate port on the held gate.

### Body-bias generator
Eight npn_05v5 devices (16 um2) set V_BE across 22 res_high_po units (about 0.61 uA at 27 C), with a PMOS mirror and an NMOS transfer device closing the loop, a Miller capacitor with a nulling resistor, and an enable foot. VBN is the tap 15/22 up the string (0.68 V_BE). VBP is VIN less the drop of the string current (twice the transfer current, sunk by two copies of the transfer device) across 15 units, 15/22 of V_BE or about 0.42 V at 27 C. Junction-fed wells at 0.4 V carry only pA in the kit's models, so a well node fed by a junction alone would take about 0.5 ms to settle. The resistor taps settle in a few us. A sense node on a tap just below rtop turns on an injector while the core is off.

## Budgets

Quiescent current, tt, no load. The rows are design values from the mirror ratios and biases; the totals are the iq benches' figures at tt from the last signoff run, and the rows leave about 9.7 uA (full) and 1.4 uA (low-power) of the measured total unitemised (signoff run of colrail.toml at commit b80c1e5).

| Item | Full (uA) | Low-power (uA) |
|---|---|---|
| IBIAS pin and its 20 MOhm source impedance | 1.1 | 1.1 |
| OTA tail and mirror branches | 36 | 4 |
| booster (ibst bias, its copy, the two coupled devices and the P3 to N2 branch that carries their difference) | 14 | 3.5 |
| tail boost and balance detector | 2.5 | 0.3 |
| bleeder | 18 | 2 |
| supply feedforward (two bias diodes, replica, differentiator) | 8.4 | 0.65 |
| divider | 2.6 | 2.6 |
| bbgen, start-up sense included | 2.1 | 2.1 |
| well junctions and parasitic bipolars | under 0.1 | under 0.1 |
| iq bench total (limit) | 94.4 (100) | 17.7 (20) |

Stability. The loop gain is taken at the wire from the OTA output to the pass gate, which carries the currents of the OTA, the booster and the supply feedforward. The crossover is about beta Gm / (2 pi Cc). The loop benches of the signoff run at commit b80c1e5 read 1.5 to 5.7 MHz over the full range's loads and 0.2 to 0.6 MHz over the low-power range's. Above the zero at 1/(2 pi Rz Cc), with the gate driven, the pass device and Rz load the gate like a diode, so the loop gain levels off near Gm Rz, where Gm counts the booster as well as the pair. That plateau lasts until the OTA's mirror poles turn the phase through -180 deg near 30 MHz, so it sets the gain margin, which must be at least 10 dB at every load of each span (rows gm_full and gm_lp of the project's configuration). Rz also sets the gate kick that the booster gives in the first 100 ns of a load step, so Rz cannot simply shrink. Rz is about 3.5 kOhm, bypassed by 1 pF. The bypass corner lies near 45 MHz, so it leaves the kick alone, and in simulation it added about 3 dB of gain margin at the cold corners, where the -180 deg point lies between 20 and 40 MHz, for about 3 mV more droop (design notes).

Load step. At 0.1 mA the pass device is in weak inversion, and the first 100 ns of a 10 mA/us ramp is carried by the Miller coupling of VOUT onto the gate. The booster and the tail boost add gate current once the error exceeds a few tens of mV. The droop is decided within about 80 ns of the start of the ramp, so a bias that follows the load current comes too late, and what counts is the booster's bias, Rz and the gate capacitance of the pass device (design notes).

Dropout. With 800 um a half the dropout at 10 mA is 195.4 mV at ss_cold and 189.3 mV at ss_hot (signoff run of colrail.toml at commit b80c1e5), which leaves about 85 mV of the 280 mV limit for the metal of the drawn pass device.

## Benches

Plain ngspice decks in bench/, with VREF through 10 kOhm, IBIAS from a 1 uA source with 20 MOhm and 1 pF, EN and LP through 1 kOhm with 10 ns edges, and VOUT loaded with 100 pF. Start-up and function benches use resistive loads. Loop benches use bench/colrail_probe.spice, a copy of the top level with Tian probes in the gate wire (judged) and at FB (printed). Newton iteration rarely finds the regulator's operating point from scratch, and a transient start is no equilibrium when a loop rings, so the loop benches are run by colrail/loop.py. A 150 us transient start at the lightest load writes every node voltage, and those seed a Newton operating point at each load; where that seed fails, the load gets a transient start of its own. A point is accepted only with VOUT within 5 % of 1.30 V, FB within 5 mV of VREF, the generator's core voltage, VBN and VIN - VBP inside the windows of bbgen_startup (which exclude its zero-current state) and under 10 nA in the gate wire (a transient snapshot of a loop that is still slewing leaves hundreds of nA there). A load that no seed passes fails its rows. Python post scripts in colrail/post.py turn the written vectors into figures with colrail/measure.py.

| Bench | Figures |
|---|---|
| function | vout_err_pct through enable, 1 and 5 mA, low-power at 0.5 mA and back |
| accuracy_full, accuracy_lp | err_pct over load and VIN 1.6 to 1.95 V, also as 30-sample mismatch rows |
| dropout | dropout_mv at 10 mA, gate voltage there printed |
| step_full, step_lp | droop_mv, peak_mv, settle_us |
| loop_full, loop_lp | pm_deg and gm_db per load; no-load margins and FB-probe margin printed |
| startup_full, startup_lp | settle_us, overshoot_pct; 100 us VIN ramp printed |
| bbgen_startup | settle_us of core voltage, VBN and VIN - VBP, after a check that they lie in windows that exclude the zero-current state |
| iq_full, iq_lp | iq_ua |
| psrr, noise | stretch figures |

The drawn cells each have a configuration of their own (kind analog), with one bench on the cell alone that holds on its extraction as well as on its schematic.

| Bench | Configuration | Figures |
|---|---|---|
| bbgen_loop | colrail_bbgen | pm_deg and gm_db of the generator's own loop, broken at the gate of its transfer device (the one MOS from collector to pgate, found by its terminals in the netlist that signoff supplies, and checked to be the only terminal moved), with Tian probes there; VBN and VBP loaded by the wells and the drain halves they bias |
| ota_boost | colrail_ota | the OTA alone, loaded by the pass gate and Miller network, FB swept 100 mV each way of REF and back at 1 mV/ms in both ranges; hysteresis of the tail boost's turn-off point (at most 5 mV), the shift of the VIN-port current at balance (at most 1 %) and the peak VIN-port current over the sweep against its balance value (at most 2, because the boost at most doubles the tail while a boost with a loop gain of 1 or more runs away), at every corner and over 30 mismatch samples |

## Layout

The core is drawn by layout/colrail_ota.py and layout/colrail_bbgen.py, gdstk scripts with fixed placement and a track per net, run by `make layout` into build/gds/. Every PMOS drain half sits in an n-well of its own at VBP with an n+ ring, every NMOS drain half in an isolated p-well at VBN with a p+ ring, inside a deep n-well tied to VIN by its n-well ring, and each cell has a p+ ring at VSS, the only substrate tap. The input pair is common-centroid (nine main fingers and the sense finger of each side interleaved about the centre, dummies at both ends), the mirror halves are interdigitated, and the booster's coupled devices sit beside their bias diodes. Resistor strings are regular arrays of 45 um units with dummies at both ends. The generator's npn are a 4 by 2 array of the kit's own rf npn cell, which Magic extracts as npn_05v5_W1p00L2p00. MIM capacitors are plain plates. Extraction is capacitance only.

## Verification

signoff/colrail.toml (kind models) includes the locked limits, lists the six leaf blocks and takes colrail_ota and colrail_bbgen from their layouts. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with res and cap high on the slow corners and low on the fast one. The accuracy rows run 30 mismatch samples at every corner. signoff/colrail_ota.toml and signoff/colrail_bbgen.toml (kind analog) check DRC, LVS and extraction of each cell and judge its block bench.

`make crossings` runs each block's benches once, outside CI, at the crossings that the specification's ranges allow and the four corners leave out (crossings/), and writes signoff's verdicts into doc/.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_top | ss | 1.95 V | -20 C | high |
| ff_hot_bottom | ff | 1.6 V | 85 C | low |
| ff_cold_bottom | ff | 1.6 V | -20 C | low |
| ff_cold_top_rc_high | ff | 1.95 V | -20 C | high |
| sf_cold_bottom | sf | 1.6 V | -20 C | typical |
| fs_hot_bottom | fs | 1.6 V | 85 C | typical |
| ss_hot_rc_low | ss | 1.6 V | 85 C | low |
| ff_hot_rc_high | ff | 1.95 V | 85 C | high |

Planted faults, each a patch in tests/faults/ applied to a copy: the Miller capacitor returned to VIN instead of VOUT (must fail pm_full), and the deep n-well left out from under the NMOS drain halves of colrail_ota (must fail lvs, because VBN then joins the substrate). A divider unit dropped from the bottom string gives 1.35 V, 3.8 % high, and must fail accuracy_full on the transistors and vout_model_v in the model, which fits its divider from the patched netlist. The model's own guard gives its OTA infinite gain, which flattens the load-regulation curve and must fail model_shape.

## Behavioural model

colrail/model.py holds one equation per block, and VOUT is the point where the four agree. It is no fit of the regulator's curve.

| Block | Equation | Fitted from |
|---|---|---|
| divider | FB = k (1 + dk) VOUT, with VOUT / R drawn from VOUT | model_divider.sp, VOUT swept 1.2 to 1.4 V |
| OTA | FB - REF = Vos + c (REF - 0.9 V) + (VG - VG1) / A + a (VG - VG1)^2 + dVos, at zero output current | model_ota.sp, for each range at every VIN step of the accuracy benches: the gate held by a source, FB stepped 3 mV each way of REF, and the crossing of the gate current read at every gate (25 mV steps) |
| pass device | ID (VSG, VSD), a bicubic surface of asinh (ID / 1 uA) for each of 1.6, 1.8 and 1.95 V, linear in VIN between them | model_pass.sp, with the generator and wells running: the gate in 50 mV steps at each drain point, the drain every 50 mV over VOUT 1.2 to 1.45 V and at most 250 mV apart from there out to 10 mV and 0.76 V of VSD |
| bleeder | a current for each range and VIN | read in the OTA run, where the range switch sinks it from VOUT |

VG1 is the gate that carries 1 mA of load at that VIN, and the OTA's terms are fitted over the gates that carry 20 uA to 11 mA (full range) or 20 uA to 2 mA (low-power range). The loop is solved by bisection on the gate. When the pass device cannot carry the load even with the gate at 0.25 V, the lowest gate characterised, the model is in dropout and VOUT alone is solved from the pass device's surface. The mismatch terms dVos (one for each range) and dk come from 30 fixed-seed runs of the OTA at its 1 mA gate and of the divider, alone.

colrail/model_bench.py runs these block decks through the corner's header and netlist, then runs the whole regulator on transistors in model_loadreg.sp: 0.1 to 10 mA and 0.05 to 1 mA, falling through the loads, at the corner's VIN, at 1.6 and 1.95 V, and with REF at 0.92 V. In the full range the first level of each pass is 60 us long and the others 30 us, and in the low-power range 150 us and 50 us, because its loop has a longer tail. The work is split over three command benches that list all six blocks. Benches share no files, so each one fits the blocks it needs itself, and each fault reruns only the bench of its own row.

| Bench | Fits | Transistor curves | Prints | Leaves for later |
|---|---|---|---|---|
| model | pass device and OTA terms at the corner's VIN, both ranges | the corner's VIN | loadreg_err_mv (the locked row), each range's offset and gain, the mismatch sigmas | model_mismatch.json (30 fixed-seed samples) |
| model_curves | the whole model, every VIN | every pass | shape_err_mv (each curve less its 1 mA point), vin_err_mv, vref_err_mv, the OTA fits' worst residual | model_parameters.json, model_points.json |
| model_nominal | pass device and full-range OTA terms at the corner's VIN | none | vout_model_v, the model's 1 mA output | |

`make yield` rebuilds each corner's model from model_curves and draws 100,000 samples of the mismatch terms of the model bench, then writes doc/yield.md. `make plots` draws the model's curves from model_curves.

