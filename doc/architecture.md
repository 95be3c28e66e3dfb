# Colrail architecture

Colrail is a capless LDO for the always-on domain of a handset SoC, in SKY130. It regulates 1.30 V from a 1.6 to 1.95 V rail, up to 10 mA in the full range and 1 mA in the low-power range, into an on-chip 100 pF load. The loop is a two-stage Miller design. A current-mirror OTA drives the gate of a self-cascode PMOS pass device, and a resistive divider feeds VOUT back against the external 0.9 V reference. The mirrors and the pass device are self-cascodes whose drain-side halves sit in forward-biased wells (NMOS drain halves in deep-n-well isolated p-wells at VBN, PMOS drain halves in their own n-wells at VBP), which lowers the drain half's threshold.

The pass device inverts, so FB goes to the OTA's non-inverting input and OUT (the pass gate) rises with FB.

```
 VREF ------------------------------------+ ref
 IBIAS --> [range] --ib, ibst, sthold-----> [ota] --out = GATE--+--[Rz]--[Cc]--+
 EN -> [uvlo] -enok-> |  en_b, enb_b, lp_b  ^ fb      ^ vout    |              |
 LP ------------>     |  bleeder on VOUT    |         |      [pass] VIN -> VOUT --+-- VOUT (100 pF)
          full_on, fulln --> [ff] --------------------------->+ |  isense        |
           [bbgen] VBN, VBP --> ota, pass   |  [ilim] <---------+-+ (pulls GATE up) |
                                   FB <-- [divider] <--------------------------------+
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

One leaf block a file in netlist/, each a hand-written ngspice subcircuit. netlist/colrail.spice holds only the instances and the estimated wire loads of the nets that no drawn cell reaches (lp_b, full_on, fulln, and the new blocks' enok and isense). The core, colrail_ota and colrail_bbgen, is drawn (see Layout), and the regulator's sign-off simulates its extraction with the other blocks as schematics.

| Block | Ports | Content |
|---|---|---|
| colrail_ota | vin vss ref fb out vout ib ibst en_b enb_b vbn vbp sthold | current-mirror OTA with B = 1, tail from ib; transient gate booster; tail boost; balance detector |
| colrail_bbgen | vin vss en_b enb_b vbn vbp | self-biased V_BE-referenced current (npn V_BE across a res_high_po string), start-up, VBN and VBP from resistor taps |
| colrail_pass | vin vout gate vbp en_b vss isense | pfet_01v8 self-cascode, 800 um a half, L = 0.15 um; a sense copy of one 5 um finger a half, its drain held at VOUT; Miller Cc (15.8 pF MIM) in series with Rz (about 3.5 kOhm, bypassed by 1 pF of MIM); gate pull-up while disabled |
| colrail_divider | vout fb vss | 13 equal res_high_po units of 38.5 kOhm, 4 above FB and 9 below, one dummy each end |
| colrail_range | vin vss ibias en lp vout ib ibst en_b enb_b lp_b sthold full_on fulln limiting | IBIAS diode and switched mirrors for the OTA tail (18 or 2 uA, about 36 uA during the start-up hold with LP high, and 6 uA for about 11 us after the full range hands over to the low-power range), the booster bias ibst (1.0 or 0.25 uA) and a VOUT bleeder (18 or 2 uA); EN and LP buffers; start-up hold; VIN edge sense that holds the full range through a supply edge |
| colrail_ff | vin vss ibias gate en_b sthold full_on fulln | supply feedforward into the pass gate: replica of the booster's sink side, VIN differentiator and their DC sinks, full range only |
| colrail_ilim | vin vss ibias isense gate en_b limiting | current limit: the sense finger's current against 100 times IBIAS, 20 pF and 2 kOhm on isense, and a PMOS mirror that pulls the pass gate towards VIN above it |
| colrail_uvlo | vin vss ibias en enok bias_en bias_enb | undervoltage lockout: EN reaches the range switch as enok only while VIN can carry the OTA; buffers EN for the generator |
| colrail_wells | vin vss vbn vbp | kit pnp_05v5 and npn_05v5 for the forward-biased source junctions of every drain half, and the well diodes |

### OTA
The input pair is nfet_01v8_lvt, 50/0.5 um a side in ten fingers. Nine fingers feed the mirrors. The tenth finger of each side is a sense branch that feeds only the balance detector.

The PMOS mirrors are self-cascodes of 60/0.15 um (source half, body at VIN) over 60/1 um (drain half, body at VBP). pfet_01v8 reaches about 1 V of threshold at long channel, so a long source half would leave the input pair in triode at 1.6 V and -20 C. The long drain half supplies the output resistance. The NMOS output mirror is 5/2 over 5/1 um, drain half at VBN.

The transient gate booster senses VOUT through two 4 pF MIM capacitors onto two bias nodes, each held at its bias through 0.5 MOhm (2 us). A falling VOUT turns on a coupled PMOS (32/4 um) that feeds the NMOS mirror's diode, so N2 pulls the gate down through one mirror. A rising VOUT turns on a coupled NMOS (16/4 um) that draws from the FB-side diode node, so P3 pulls the gate up. Each coupled device carries four times ibst at rest (1 uA low-power, 4 uA full), and both standing currents pass through the OTA's mirrors, so they cancel like a second input pair. The booster devices are long and large because their mismatch shows as offset against the 1 uA branches of the low-power range.

The tail boost adds tail current while one branch carries more than twice the other. Each side compares a tenth of one branch with a fifth of the other, and the excess is mirrored with a gain of 5 into the tail node, so the regeneration has a loop gain of 0.5 and at most doubles the tail. It is off near balance, so it does not change the small-signal loop.

The booster's source side would fight a start-up, so its bias resistor is shorted while the pair is far from balance (hold, from the balance detector: the FB sense branch below half the REF sense branch) and during the start-up hold (sthold from colrail_range). The sink side's resistor is shorted during sthold only, because a rising VOUT would otherwise leave that node high and the standing current missing for several us.

### Range and start-up hold
colrail_range holds the full-range tail, bleeder and booster bias for about 10 us after EN rises (2.9 MOhm and 5 pF on the buffered EN, reset while EN is low) and exports sthold, which is high while EN is low and during that hold. The rise of VOUT at start-up pumps the booster's sink-side bias node (ibst) about 0.3 to 0.6 V above VIN, and only the ibst sink pulls it back, so the hold must outlast that recovery at the shortest RC. During the hold, and only while EN is high, a further 0.25 uA mirror of IBIAS sinks from ibst, so it pulls back 1.0 uA in all. Without it, at the shortest hold RC the node was still at 1.55 V when the hold ended, the low-power range's 0.25 uA took another 20 us to bring the booster back, and its return put a 13 mV bump on VOUT about 30 us after EN. The extra sink also raises the booster's coupled PMOS current while its NMOS copy stays put, so the pair must cancel the difference at the gate until the hold ends. A larger sink is not used, because at 0.5 uA that offset held VOUT outside 1 % for the whole of a long hold at ff, -20 C, with resistors and capacitors high. For the same reason the last 0.25 uA of the full range's ibst is switched in only once the hold has expired, so ibst is 0.75 uA during the hold and 1.0 uA after it.

With LP high the OTA's tail is doubled during the hold, to about 36 uA, by a third mirror of IBIAS switched by EN, LP and the hold, for the sake of a re-enable. When EN falls for a moment, VOUT sags only to about 1 V at light load while the gate is pulled to VIN. Once EN returns, the OTA drives the gate through the pass device's threshold faster than VOUT can answer, and the gate ends up about 130 mV past its settled level with VOUT only 0.3 V short of its target. The OTA must then pull the gate back before VOUT passes 1.30 V, and the doubled tail gives it twice the current to do so. The extra current flows only during the hold, so it costs no quiescent current. The full range starts without it, because the tail's step at the end of the hold moves VOUT by about 8 mV there, while in the low-power range the tail falls to 2 uA at that moment anyway.

When the full range ends, ibst does not go straight to its low-power 0.25 uA. For about 11 us (ss_hot, less at the faster corners) the 0.25 uA mirror is swapped for a stacked pair of the same unit, which sinks about half as much, and then the 0.25 uA returns. A direct step left the booster's bias nodes creeping through their 0.5 MOhm for some 20 us and VOUT 4 mV low. The undershoot and the second, smaller step drive the nodes back the other way and cancel most of that tail. The window is set by its own delay (2.9 MOhm and 2.9 pF), charged at once while full_on is high and discharged once it falls, so it follows every end of the full range: a range change, the start-up hold with LP high, an edge hold and a short. At rest the delay node sits at VSS and nothing in it draws current.

The same window adds 4 uA to the OTA's 2 uA low-power tail (a further mirror of IBIAS switched by EN, unsettled and fulln). While ibst steps down, the booster's sink-side bias node follows it through 0.5 MOhm, and for some microseconds its coupled PMOS carries nearly twice its standing current into the NMOS mirror, which pulls the gate down. With the 2 uA tail alone the OTA barely answered: at ss, 85 C and VIN 1.95 V the end of the start-up hold lifted VOUT by 29 mV, and VOUT then came back at only 2 mV/us, so a low-power start at 0.05 mA took 20.3 us to settle to 1 % (`signoff sim` of startup_lp at commit b961c57). With 4 uA more it takes 16.1 us (signoff run at commit 2a2e874). The extra current ends with the window, when the node has caught up, so the step moves VOUT by under 1 mV. A larger share settles faster (18 uA: 14.1 us) but leaves the low-power loop in the window with 40 deg of phase margin at ff and 85 C, where 4 uA leaves 54 deg (loop_lp with the share forced on, design notes). At rest the window is closed, so the share draws no quiescent current.

A VIN ramp with EN tied to VIN gets no hold, because the delay node follows the buffered EN up the ramp. The undervoltage lockout mends this, since its enok edge starts the hold once VIN can carry the OTA. Until enok drives the en port, a 100 us ramp with LP high overshoots 9.9 % at tt and 12.6 % at ss_cold (startup_lp on the extracted core at commit 4099d93), because the edge sense below does not see a ramp of 16 mV/us.

### Supply feedforward
Left to the loop, a 100 kHz ripple on VIN reaches VOUT only 16 dB down at 10 mA. The Miller capacitor ties the gate to VOUT, so the gate follows VIN only as far as the loop drives it, and the loop gain at the gate is about 26 dB at 100 kHz. The booster costs another 10 dB: its sink-side PMOS has its source at VIN, and above the 80 kHz corner of its bias network its gate follows VOUT, so VIN ripple turns it on and the NMOS mirror pulls the gate down. colrail_ff therefore sources the gate's share of the ripple current directly from VIN in the full range:

| Part | Devices | Current (full) | What it supplies |
|---|---|---|---|
| replica bias | 32/4 diode (8/4 low-power) and copies of the ibst mirrors | 1.0 uA (0.25 uA low-power) | gate bias of the replica |
| booster replica | 96/4 PMOS, gate on the bias through 1 MOhm, 2 pF to VSS | 3.0 uA | the booster's ripple current, with the capacitor at VSS instead of VOUT |
| differentiator | 4/0.5 diode held at VSS by 3.2 pF, 40/0.5 output | 0.4 + 4.0 uA | about 32 pF of VIN's slope up to 0.3 MHz, for the Miller capacitor |
| gate sinks | NMOS mirrors of IBIAS | 6.8 uA | the DC currents back out of the gate |

Neither source sees VOUT, so neither adds a path around the loop, and the loop gain near crossover is unchanged. In the loop benches they sit on the OTA's side of the gate probe, because sources and sinks match only to a few per cent and the operating-point check allows 10 nA in the probe. During the start-up hold the replica's capacitor is shorted to its diode and a 16/0.5 helper diode with 1.6 uA joins the differentiator's input, so both inputs settle within about 4 us of EN. Outside the full range the outputs and sinks are switched off at their sources, so their drains stay on the gate and a return to the full range swings no node that touches it. The two diodes keep their bias (0.65 uA), and the replica's diode loses three of its four fingers together with three quarters of its current, so the replica's gate sits at the same voltage in both ranges. That gate is also shorted to its diode outside the full range and for about 2 us after it returns (fullhold, the full-range enable delayed by 2.9 MOhm and 1 pF and buffered by two inverters), because the replica's source rail steps by about 0.4 V on that edge. The cost is 8.4 uA of quiescent current, 16 to 19 uVrms of noise added in quadrature, a little droop on the hot corners, and a few dB of PSRR against a replica that runs at the booster's own current density (design notes). The sources and sinks also load the gate, by about 1.3 uS from a hand estimate, which lowers the full range's DC gain at 1 mA (47 dB at tt in the model of the CI run of commit 6141a6b, against 51 dB at commit 6284fd4), and add their mismatch to the offset. The model's OTA runs and its mismatch runs therefore include colrail_range with its gate port on the held gate.

### Supply edges
A handset battery rail steps. VIN moving 0.35 V in 1 us must move the pass gate with it, against the Miller capacitor, or the pass device's VSG changes by the whole step. That takes 15.8 pF x 0.35 V/us = 5.5 uA into the gate for the length of the edge. The full range has it from the feedforward's differentiator (32 pF worth of slope, about 11 uA on such an edge). The low-power range has a 2 uA tail and no feedforward, so its gate slews for about 3 us behind VIN, and VOUT rose 150 to 163 mV and fell 226 to 246 mV on a 1.6 -> 1.95 -> 1.6 V step at 1 mA (signoff/colrail.toml on the extracted core at commit 3502f01).

The low-power range therefore borrows the full range for the length of an edge. colrail_range senses the slope of VIN in both directions and, while it exceeds about 150 mV/us and for about 8 us after, pulls slewn low, which forces lpact high, so the tail, bleeder, booster bias and the feedforward's outputs switch in as on a range change. A 100 mV ripple at 100 kHz peaks at 63 mV/us and must never trip it.

Each half is a PMOS diode (2/1 um) from VIN that carries 38 nA into a sink and drives a MIM capacitor to VSS, so the diode current is the bias plus C dVIN/dt. A copy of it is compared with a mirror of IBIAS. Each half rests at about half of its decision current, so about 40 mV of VIN travel decides, and with the diode's subthreshold slope of about 55 mV an e-fold that travel sets the response time.

| Half | Capacitor | Comparison | Decides at |
|---|---|---|---|
| rising | 0.16 pF | one copy against 1.6 times the bias (a 0.42/15 NMOS) | about 150 mV/us |
| falling | 0.13 pF | two copies against the bias | about 150 mV/us |

The falling half's output, fdet, drives a 0.42/0.15 PMOS against an 84 nA sink, so it needs to fall only one PMOS threshold, and that stage carries nothing at rest. An lvt PMOS there leaked past the sink at ff_hot and held the full range on. Either half discharges a 0.13 pF hold node (hld), and a copy of the rising half's diode at 2/2 um recharges it in about 8 us, so the booster's bias nodes have followed VIN before the low-power range returns. The recharge stops while VIN falls, because the diode then starves. The two halves cost 4 x 38 nA, and iq_lp_typ rose from 17.72 to 17.89 uA at tt.

With LP high the edge hold also raises sthold, which shorts the booster's bias resistors in the OTA and the replica's capacitor in colrail_ff. The booster's sink-side PMOS has its source at VIN and its gate on 0.5 MOhm, so through a rising edge its gate lags VIN and it pulls the pass gate down, while the replica that cancels this in the full range is still held to its diode for 2 us after the range change. Without the short VOUT climbed back to +58 mV during the full range (tt, 1 mA). In the full range sthold stays with the start-up hold alone, so the full range's own edge response is unchanged.

| Corner | lp_move | lp_settle | full_move | full_settle |
|---|---|---|---|---|
| tt | 111.3 mV | 8.3 us | 18.3 mV | 2.8 us |
| ss_cold | 107.8 mV | 10.0 us | 17.0 mV | 3.0 us |
| ss_hot | 116.4 mV | 11.1 us | 27.6 mV | 3.5 us |
| ff_hot | 114.0 mV | 7.1 us | 21.1 mV | 2.6 us |

The figures are from supply_step on the extracted core at the commit that carries this section, and the worst move is always on the falling edge at 1 mA (the rising edge gives 64 to 77 mV). The ripple runs keep the low-power range at every corner. The takeover takes about 0.28 us on a rise and 0.37 us on a fall (colrail_range alone at tt), and in that time the low-power VOUT moves about 0.24 V/us, so the 60 mV aim is not met. Reaching it needs the takeover within about 0.15 us.

The feedforward moves into a leaf block of its own, colrail_ff, with the same devices and switching as before, so that colrail_range holds only the range logic and its mirrors. colrail_range exports full_on and fulln for it.

### Current limit
Without a limit a shorted output drew 38 mA (ss_cold), 68 mA (tt) and 99 mA (ff_hot) from VIN, and its release at ff_hot put a 248 mV spike on VOUT. colrail_pass therefore holds a sense finger, one 5 um finger of each half of the pass device (source half at VIN, drain half in the VBP well, gates on the pass gate), so it carries 1/160 of the pass current. It is drawn inside the pass array and must stay an exact copy of one finger. Its current leaves the pass block on isense and is sunk in colrail_ilim by an NMOS mirror of IBIAS with a gain of 100. The sink is 100/2 um against the IBIAS diode's 2/4, because below the limit it runs in triode and a longer channel coupled the 55 mV swing of isense between 0.1 and 10 mA into every mirror of IBIAS (1.8 mV more step peak at ss, 85 C). Its ratio then runs a little light, and the 5 % point of the limit bench moved from 21.97 to 17.8 mA at ss_cold and from 18.96 to 16.5 mA at ff_hot (`signoff sim` on a working copy of commit d9f244e).

In the low-power range the 2 uA OTA took 26 to 38 us to recover from a released short, because VOUT stalls near 0.4 V while the Miller capacitor holds the gate up. The limit therefore raises a flag (limiting, a 1/24 copy of its mirror's diode against about 0.1 uA from IBIAS, which carries nothing at rest), and the range switch treats it like a supply edge: the full range holds through the short and for about 8 us after it.

Below the limit the sink takes the whole sense current in triode and isense sits within a few mV of VSS. Above it isense rises and turns on a detector NMOS, whose current a PMOS mirror (gain 4) sources into the pass gate, until the sense current equals the sink. The pass current then settles near 160 x 100 uA = 16 mA, a little more where the sense finger and the pass device see different drain voltages. Nothing flows in the limit's own branches below the limit, and the detector's foot is switched off with en_b.

The sense finger's drain (sdrain) is held at VOUT by a common-gate pair of pfet_01v8_lvt at equal current density, xmhb (20/0.5, sense current) from sdrain to isense and the diode xmha (2.5/0.5) from VOUT, their gates joined at hg. xmha carries an eighth of the sense current, taken from a 0.63 um copy of the sense finger through an NMOS mirror, so the hold needs no bias line and costs an eighth of the sense current twice over. Without the hold the sense finger stays saturated while the pass device is in triode at the dropout point, and it reads the 10 mA load there as about 20 mA. In a short VOUT is near VSS, hg falls to VSS and sdrain rests one VSG above it (about 0.9 V), so the sense finger sees about 1 V of VSD against the pass device's whole VIN and reads low by its channel-length modulation. That error, about 1.45 times at tt, sets the short-circuit current rather than the nominal 16 mA.

| Port | Block | Function |
|---|---|---|
| isense | colrail_pass, colrail_ilim | sense current, held drain, into the sink |
| gate | colrail_ilim | pass gate, sourced above the limit |
| ibias | colrail_ilim | gate of the IBIAS diode in colrail_range |
| en_b | colrail_ilim | high while enabled; low switches the detector off |
| limiting | colrail_ilim, colrail_range | high while the mirror sources into the gate; it discharges the edge hold, so the range switch holds the full range through a short and about 8 us after it |

The limit's loop runs from the gate through the sense finger, isense, the detector and the PMOS mirror back to the gate. The gate alone cannot be its dominant pole, because above the Miller zero (2.9 MHz) it sees only Rz and the pass device's own gate capacitance, so isense carries 20 pF of MIM through 2 kOhm. The pole then lies at isense, and the 2 kOhm puts a zero near 4 MHz that takes the phase back before the gate's own pole. The loop is broken by a Tian probe in the wire from colrail_ilim to the gate (bench/colrail_probe.spice), with VOUT held through 1 ohm at VSS (the short) and at 1.215 V, where the limit's current lifts it to the 5 % point. The rows ask for 45 deg and 10 dB in both.

During a short the OTA pulls the gate down with all its tail and booster current, and the mirror must source more than that. It settles within about 2 us of the start of the short. On release the Miller capacitor lifts the gate with VOUT, VOUT stalls at 0.3 to 0.4 V, and the OTA then slews VOUT up through the Miller capacitor. The full range recovers within 1 % in about 3.5 us. The low-power range has only its 2 uA tail for that slew and takes over 20 us, with or without the limit (design notes).

Quiescent current at no load is the sense current plus the hold's two eighths, 0.16 uA (full) and 0.04 uA (low-power) at tt.

### Undervoltage lockout
A 100 us VIN ramp with EN tied to VIN overshoots 8.5 % (full) and 9.0 % (low-power) at ff, -20 C and 1.6 V without a lockout, because below about 1.4 V of VIN at -20 C the booster's bias ibst collapses, its coupled PMOS drives the OTA's output mirror, the gate sits at VSS and VOUT follows VIN until the body-bias generator starts (design notes). colrail_uvlo passes EN to colrail_range as enok only while VIN can carry the OTA. Below that the whole regulator is disabled, the gate is pulled to VIN and the pass device is off. The rise of enok starts the 10 us start-up hold, which also covers the end of a ramp.

The generator takes its enable from the lockout, not from colrail_range. The lockout buffers EN with two inverters of its own (bias_en, bias_enb), so the generator starts with EN whatever VIN is. The drawn cell keeps its ports.

| Port | Direction | Function |
|---|---|---|
| vin, vss | supply | |
| ibias | input | gate of the IBIAS diode in colrail_range |
| en | input | EN pin |
| enok | output | EN, passed on while VIN is high enough, to colrail_range |
| bias_en, bias_enb | output | buffered EN and its complement, to colrail_bbgen |

enok is EN AND ok. The node ok is pulled up by a headroom replica, seven pfet_01v8 of 0.5/20 in series with their gates at VSS, and pulled down by about 17 nA, three 0.5/20 NMOS in series mirrored from IBIAS. The replica's current passes the sink once VIN exceeds roughly the threshold of a long PMOS plus a few hundred mV, and that threshold moves over process and temperature as the threshold of the booster's 8/4 bias diode does, which sets the lowest VIN the OTA works at. We found a V_BE in the stack too high by about 0.3 V at 20 nA (1.65 V at tt) and a single diode too spread out in weak inversion, so the replica runs near moderate inversion, where the spread is smallest. The hysteresis comes from the replica's own gate capacitance, which lags the sink on a moving VIN, so it grows with the ramp rate. No switch steps the current.

While EN is low a 1/0.15 PMOS cuts the replica from VIN, a switch opens the sink and a small NMOS holds ok at VSS, so the lockout draws nothing. The replica then starts from discharged gates on every EN edge. It takes 1.5 to 2.7 us to charge them and release enok at the bottom of the rail (EN stepped at a steady VIN in scratch runs: 1.55 us at tt and 1.8 V, 2.54 us at ss_cold and 2.69 us at sf_cold_bottom, both at 1.6 V). A replica left charged from VIN would release at once, but an EN edge at a VIN under the threshold would then find ok high until the sink had drained the gates. That took 28.7 us at ff_cold_bottom and 1.35 V, with VOUT up to 1.318 V.

Earlier the pull-up also passed through a pfet_01v8_lvt gated by the generator's VBP, so enok waited for the generator, which takes up to 15.6 us to start at ss_cold. The lockout's thresholds do not need that condition. On slow ramps without a lockout the generator starts at 1.235 V (tt), 1.357 V (ss_cold), 0.978 V (ss_hot) and 1.269 V (ff_cold_bottom), under the rising thresholds below, and on the 100 us ramp the start-up hold covers the generator's lag.

The thresholds on the uvlo bench's ramp (0.6 -> 1.75 -> 0.6 V at 4 mV/us, EN tied to VIN), from `signoff sim` of uvlo on the extracted core at commit 096cc1c:

| Corner | Rising (V) | Falling (V) | Hysteresis (mV) |
|---|---|---|---|
| tt | 1.326 | 1.270 | 56.5 |
| ss_cold | 1.372 | 1.314 | 58.1 |
| ss_hot | 1.276 | 1.209 | 66.5 |
| ff_hot | 1.256 | 1.200 | 56.0 |
| ff_cold_bottom | 1.372 | 1.323 | 48.8 |
| sf_cold_bottom | 1.444 | 1.393 | 50.8 |
| tt_cold_bottom | 1.373 | 1.320 | 53.1 |
| fs_cold_bottom | 1.302 | 1.246 | 56.0 |

With the generator enabled from EN and an ideal lockout, the 100 us ramp at ff_cold_bottom gave at most 0.4 % (full) and 1.35 % (low-power) for any release from 1.30 to 1.46 V. On a 4 mV/us ramp without a lockout the regulator takes control at 1.33 V (tt, ss_hot), 1.34 V (ff_cold_bottom) and 1.36 V (ss_cold, where the generator only starts at 1.357 V). At tt and the hot corners that point is the dropout at 0.1 mA and not a limit of the loop, whose own need there (the booster diode and its sink) is 1.16 to 1.27 V. The thresholds must meet:

| Threshold | Bound | Why |
|---|---|---|
| rising | above the VIN at which the loop takes control at that corner (1.33 to 1.36 V at -20 C, the dropout point or lower when warm) | no ramp overshoot |
| rising | at most 1.55 V at every corner and crossing | releases inside the rail with room for ripple |
| falling | at most 1.45 V, below the dropout point at the slow corners (VIN about 1.48 V at 10 mA) | the dropout bench measures the pass device, not the lockout |
| hysteresis | at least 20 mV on the uvlo bench's 4 mV/us ramp | a VIN moving through a threshold must not toggle the regulator; not met for a VIN resting near a threshold, where the lag that makes the hysteresis vanishes |

The dropout bench prints enok at the dropout point and fails if the lockout has tripped above it. It reads the lockout released at 1.477 V (ss_cold) and 1.470 V (ss_hot) at commit 096cc1c.

### Quiescent-current budget of the new blocks
iq_lp_typ must stay at most 18.0 uA and iq_full_typ at most 95.0 uA at tt (17.72 and 94.42 uA at commit 3502f01), which leaves 0.28 and 0.58 uA, and two project rows (iq_lp_budget, iq_full_budget) hold those bounds. The new blocks draw, at tt with no load:

| Block | Full (uA) | Low-power (uA) | Source |
|---|---|---|---|
| edge sense in colrail_range (two halves at 38 nA, their copies and sinks) | 0.17 | 0.17 | iq_lp at tt, 17.886 against 17.72 uA (`signoff sim` at commit 4099d93) |
| sense finger into isense (its drain hold adds an eighth twice over) | 0.16 | 0.03 | the iq decks at tt with VIN of each block through its own probe (commit b48c4e4) |
| colrail_ilim | under 0.001 | under 0.001 | as above |
| colrail_uvlo | 0.018 | 0.018 | as above |
| iq bench total | 94.88 | 17.96 | `signoff run` at commit b48c4e4 |

### Body-bias generator
Eight npn_05v5 devices (16 um2) set V_BE across 22 res_high_po units (about 0.61 uA at 27 C), with a PMOS mirror and an NMOS transfer device closing the loop, a Miller capacitor with a nulling resistor, and an enable foot. VBN is the tap 15/22 up the string (0.68 V_BE). VBP is VIN less the drop of the string current (twice the transfer current, sunk by two copies of the transfer device) across 15 units, 15/22 of V_BE or about 0.42 V at 27 C. Junction-fed wells at 0.4 V carry only pA in the kit's models, so a well node fed by a junction alone would take about 0.5 ms to settle. The resistor taps settle in a few us. A sense node on a tap just below rtop turns on an injector while the core is off.

## Budgets

Quiescent current, tt, no load. The rows are design values from the mirror ratios and biases; the totals are the iq benches' figures at tt from the last signoff run, and the rows leave about 9.9 uA (full) and 1.4 uA (low-power) of the measured total unitemised (signoff run of colrail.toml at commit b48c4e4).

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
| edge sense, current limit and lockout (below) | 0.35 | 0.22 |
| iq bench total (limit) | 94.9 (100) | 17.96 (20) |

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
| loop_full, loop_lp | pm_deg and gm_db per load; no-load margins, FB-probe margin, FB error, gate voltage and the feedforward's net DC current into the gate printed per load |
| startup_full, startup_lp | settle_us, overshoot_pct; startup_lp also raises EN again after a 0.5 us drop from its settled 0.05 mA state, and the worst of both starts is judged against VOUT's mean 145 to 155 us after the first EN edge, where it has stopped moving; a project row takes startup_lp at ss, 85 C, VIN 1.95 V as well; 100 us VIN ramp printed |
| bbgen_startup | settle_us of core voltage, VBN and VIN - VBP, after a check that they lie in windows that exclude the zero-current state |
| iq_full, iq_lp | iq_ua |
| psrr, noise | stretch figures; psrr also prints the low-power range at 1 mA (33.9 dB full, 8.5 dB low-power at tt, commit 4099d93, whose range switch differs from the later one only in a device that carries nothing at rest) |
| supply_step | VIN 1.6 -> 1.95 -> 1.6 V with 1 us edges, 50 us apart, at 10 and 0.1 mA (full) and 1 and 0.05 mA (low-power): largest move from the level before each edge, settling within 1 % of the new level; then 100 mV of 100 kHz ripple on 1.6 and on 1.95 V in the low-power range at 1 mA: time in the full range (ripple_full_on_us, held at 0) |
| short | VOUT shorted to VSS through 1 ohm for 10 us from 10 mA, both ranges: VIN current from 2 us after the short to its end, overshoot and settling after the release |
| limit | full range, the load raised until VOUT falls 5 % under 1.30 V, at the corner's VIN |
| loop_limit | pm_deg and gm_db of the current limit's loop, VOUT held through 1 ohm at VSS and at 1.215 V; VOUT, VIN current and the limit's gate current printed |
| uvlo | VIN ramped slowly up and down with EN tied to VIN: the lockout's rising and falling thresholds and its hysteresis |

The drawn cells each have a configuration of their own (kind analog), with one bench on the cell alone that holds on its extraction as well as on its schematic.

| Bench | Configuration | Figures |
|---|---|---|
| bbgen_loop | colrail_bbgen | pm_deg and gm_db of the generator's own loop, broken at the gate of its transfer device (the one MOS from collector to pgate, found by its terminals in the netlist that signoff supplies, and checked to be the only terminal moved), with Tian probes there; VBN and VBP loaded by the wells and the drain halves they bias |
| ota_boost | colrail_ota | the OTA alone, loaded by the pass gate and Miller network, FB swept 100 mV each way of REF and back at 1 mV/ms in both ranges; hysteresis of the tail boost's turn-off point (at most 5 mV), the shift of the VIN-port current at balance (at most 1 %) and the peak VIN-port current over the sweep against its balance value (at most 2, because the boost at most doubles the tail while a boost with a loop gain of 1 or more runs away), at every corner and over 30 mismatch samples |

## Layout

The core is drawn by layout/colrail_ota.py and layout/colrail_bbgen.py, gdstk scripts with fixed placement and a track per net, run by `make layout` into build/gds/. Every PMOS drain half sits in an n-well of its own at VBP with an n+ ring, every NMOS drain half in an isolated p-well at VBN with a p+ ring, inside a deep n-well tied to VIN by its n-well ring, and each cell has a p+ ring at VSS, the only substrate tap. The input pair is common-centroid (nine main fingers and the sense finger of each side interleaved about the centre, dummies at both ends), the mirror halves are interdigitated, and the booster's coupled devices sit beside their bias diodes. Resistor strings are regular arrays of 45 um units with dummies at both ends. The generator's npn are a 4 by 2 array of the kit's own rf npn cell, which Magic extracts as npn_05v5_W1p00L2p00. MIM capacitors are plain plates. Extraction is capacitance only.

The pass device is drawn by layout/colrail_pass.py, with the sense fingers, their drain hold, the Miller network and the gate pull-up. The source half sits in n-wells at VIN and the drain half in n-wells of its own at VBP, each well with its n+ ring, and mid is joined between them in metal. The sense fingers sit inside the array, in the same wells and with the same finger as the pass halves. Magic's extraction gives no wire resistance, so the script computes the resistance of its straps from the kit's sheet and via resistances and prints it: from the VIN pin to the pass fingers, to the sense finger, and the whole drop from the VIN pin to the VOUT pin at 10 mA, which must stay under 10 mV. The row dropout_drawn_metal runs the dropout bench at the slow corners with that resistance in series with VIN and holds it at 252 mV, 12 mV over dropout_with_limit. Magic extracts the array finger by finger, and colrail/fingers.py merges each device's fingers, which share every net in a capacitance-only extraction, back into one instance, so that the regulator's benches can simulate 11 devices and not 332. The regulator still simulates the pass device's schematic, because on the extraction the load-step peak margin rows fail (design notes). The drawing can only add capacitance, so the pass cell's own row judges the one figure that wiring moves most: the gate's capacitance to the rails at 10 mA (bench pass_gate, with VOUT moving with the gate so that the Miller network carries no current). The schematic gives 1.44 to 1.64 pF over the four corners (`signoff sim --schematic` at commit 4d92b6d), and the plan allows 0.3 pF of drawn gate wiring (about 1.2 fF for the gate heads and straps of each of the 160 finger pairs, and 0.1 pF for the straps to the Miller network and the OTA), so the row holds it at 1.95 pF.

## Verification

signoff/colrail.toml (kind models) includes the locked limits, lists the leaf blocks and takes colrail_ota and colrail_bbgen from their layouts. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C) and ff_hot (1.95 V, 85 C), with res and cap high on the slow corners and low on the fast one. The accuracy rows run 30 mismatch samples at every corner. signoff/colrail_ota.toml and signoff/colrail_bbgen.toml (kind analog) check DRC, LVS and extraction of each cell and judge its block bench.

`make crossings` runs each block's benches once, outside CI, at the crossings that the specification's ranges allow and the four corners leave out (crossings/), and writes signoff's verdicts into doc/.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_top | ss | 1.95 V | -20 C | high |
| ff_hot_bottom | ff | 1.6 V | 85 C | low |
| ff_cold_bottom | ff | 1.6 V | -20 C | low |
| ff_cold_top_rc_high | ff | 1.95 V | -20 C | high |
| sf_cold_bottom | sf | 1.6 V | -20 C | typical |
| tt_cold_bottom | tt | 1.6 V | -20 C | typical |
| fs_cold_bottom | fs | 1.6 V | -20 C | typical |
| fs_hot_bottom | fs | 1.6 V | 85 C | typical |
| ss_hot_rc_low | ss | 1.6 V | 85 C | low |
| ff_hot_rc_high | ff | 1.95 V | 85 C | high |

Planted faults, each a patch in tests/faults/ applied to a copy: the Miller capacitor returned to VIN instead of VOUT (must fail step_lp_droop, the shortest bench that shows the lost margin at every corner), and the deep n-well left out from under the NMOS drain halves of colrail_ota (must fail lvs, because VBN then joins the substrate). A divider unit dropped from the bottom string gives 1.35 V, 3.8 % high, and must fail accuracy_full on the transistors and vout_model_v in the model, which fits its divider from the patched netlist. The model's own guard gives its OTA infinite gain, which flattens the load-regulation curve and must fail model_loadreg. The sense finger's drain hold returned to VOUT instead of isense hides the sense current from the limit, so a short draws whatever the pass device carries, and must fail short_supply.

## Behavioural model

colrail/model.py holds one equation per block, and VOUT is the point where the four agree. It is no fit of the regulator's curve.

| Block | Equation | Fitted from |
|---|---|---|
| divider | FB = k (1 + dk) VOUT, with VOUT / R drawn from VOUT | model_divider.sp, VOUT swept 1.2 to 1.4 V |
| OTA | FB - REF = Vos + c (REF - 0.9 V) + (VG - VG1) / A + a (VG - VG1)^2 + dVos, at zero output current | model_ota.sp, for each range at every VIN step of the accuracy benches: the gate held by a source, FB stepped 3 mV each way of REF, and the crossing of the gate current read at every gate (25 mV steps) |
| pass device | ID (VSG, VSD), a bicubic surface of asinh (ID / 1 uA) for each of 1.6, 1.8 and 1.95 V, linear in VIN between them | model_pass.sp, with the generator and wells running: the gate in 50 mV steps at each drain point, the drain every 50 mV over VOUT 1.2 to 1.45 V and at most 250 mV apart from there out to 10 mV and 0.76 V of VSD |
| bleeder | a current for each range and VIN | read in the OTA run, where the range switch sinks it from VOUT |

VG1 is the gate that carries 1 mA of load at that VIN, and the OTA's terms are fitted over the gates that carry 20 uA to 11 mA (full range) or 20 uA to 2 mA (low-power range). The loop is solved by bisection on the gate. When the pass device cannot carry the load even with the gate at 0.25 V, the lowest gate characterised, the model is in dropout and VOUT alone is solved from the pass device's surface. The mismatch terms dVos (one for each range) and dk come from 30 fixed-seed runs of the OTA at its 1 mA gate and of the divider, alone.

colrail/model_bench.py runs these block decks through the corner's header and netlist, then runs the whole regulator on transistors in model_loadreg.sp: 0.1 to 10 mA and 0.05 to 1 mA, falling through the loads, at the corner's VIN, at 1.6 and 1.95 V, and with REF at 0.92 V. In the full range the first level of each pass is 60 us long and the others 30 us, and in the low-power range 150 us and 50 us, because its loop has a longer tail. The work is split over four command benches that list every block. Benches share no files, so each one fits the blocks it needs itself, and each fault reruns only the bench of its own row. The OTA's DC sweeps hold VBN and VBP by sources at the levels that the body-bias generator gives at each supply with the gate at its 1 mA point: with the generator in the sweep, Newton iteration failed at almost every low-power point and each fell back to gmin stepping, while the generator's outputs move by at most 2.5 mV over a sweep, some 6 uV at the OTA's input.

| Bench | Fits | Transistor curves | Prints | Leaves for later |
|---|---|---|---|---|
| model | pass device and OTA terms at the corner's VIN, both ranges | the corner's VIN | loadreg_err_mv (the locked row), each range's offset and gain | model_points.json |
| model_curves | the whole model, every VIN | every pass | shape_err_mv (each curve less its 1 mA point), vin_err_mv, vref_err_mv, the OTA fits' worst residual | model_parameters.json, model_points.json |
| model_nominal | pass device and full-range OTA terms at the corner's VIN | none | vout_model_v, the model's 1 mA output | |
| model_mismatch | pass device and OTA terms at the corner's VIN, both ranges, then 30 fixed-seed samples of the OTA and the divider with the generator in the circuit | none | the mismatch sigmas; no row judges them, so `signoff run` leaves the bench out | model_mismatch.json |

`make yield` runs the model_mismatch bench at the four corners with `signoff sim` into build/yield, rebuilds each corner's model from model_curves of the last signoff run and draws 100,000 samples of the mismatch terms, then writes doc/yield.md. `make plots` draws the model's curves from model_curves.

