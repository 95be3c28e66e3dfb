# Design notes

Failures met while bringing up the first cut, each with its cause and the fix that went in. Figures come from scratch ngspice runs of the schematic netlists with the kit's combined models, at the corner named.

## PMOS mirrors left the input pair in triode
The first OTA used self-cascode PMOS mirrors of 8/(2+1) um. At tt the diode node sat at 0.46 V with 1.8 V in, so the pair had 0.1 V across it, and at ss, -20 C and 1.6 V it would have had none. The cause is the pfet_01v8 threshold, which climbs to about 1 V at long channel (1.36 V of VSG for 10 uA in an 8/3 device at tt). The fix splits the channel length the other way round from the NMOS side: a 0.15 um source half keeps VSG near 0.98 V at ss and -20 C, and a 1 um drain half in the forward-biased well supplies the output resistance (2% current change from 0.4 to 1 V of VSD at ff and 85 C, against 20% with both halves short).

## Miller zero resistor cancelled the compensation at heavy load
With Rz = 10 kOhm the loop crossed unity at 14 to 20 MHz at 1 and 10 mA, with -25 and 14 degrees of margin at tt. Above the zero at 1/(2 pi Rz Cc) the gate node looks like Rz to VOUT, so the loop gain levels off at about beta Gm Rz, which was near 2. Rz is now about 3.5 kOhm, which keeps that plateau well under 1 and leaves the zero above the crossover.

## Booster standing currents moved VOUT by 4.7% in the low-power range
The first booster drove the gate from a PMOS source and an NMOS sink, each with its own mirror. Their standing currents did not cancel (short-channel DIBL in the bias devices, and two mirror types), and the OTA had to unbalance its 1 uA branches to absorb the difference: VOUT read 1.362 V at tt and 0.05 mA. The booster now injects into the OTA's own diode nodes (sink side into the REF branch, source side into the FB branch), so both standing currents pass through the same mirrors as the input pair and cancel like a second pair. Every booster device has L of 1 um or more.

## Droop and overshoot near the limit
At 0.1 mA the pass device is in weak inversion, and the first 100 ns of a 10 mA/us load ramp are carried by the Miller coupling of VOUT onto the gate. The first cut drooped 126 mV and overshot 139 mV at ss and 85 C. Three changes brought both under 120 mV: the booster works through the OTA mirrors with a 1:4 gain, its bias is 0.75 uA in the full range and 0.25 uA in the low-power range, and a tail boost adds tail current while one branch of the pair carries more than twice the other. A larger Miller capacitor (24 pF) did not help, and a smaller Rz made the droop worse.

## Booster currents fooled the balance detector
The start-up hold of the booster's source side was first taken from mirrors of the OTA's diode nodes. Once the booster injected into those nodes, a rising VOUT made the detector read balance at once, so the source side was released at the start and fought the start-up. The detector now senses a tenth of the input pair (one finger of ten a side) through its own diodes, so it sees the pair alone.

## VOUT crept into regulation after start-up
With the source side held, VOUT still took 6 to 15 us to cover its last 20 mV. The rise of VOUT had coupled the sink side's bias node about 1.2 V above its bias, which switched off that side's standing current until the 2 us node recovered. colrail_range now exports sthold (high while EN is low and during the 5 us start-up hold), which shorts both booster bias resistors. Start-up at the four corners then took 1.2 to 4.9 us.

## Duplicate device names in colrail_range
Adding the split booster bias reused the names xmstf and xmbf, and ngspice stopped with 'device already exists'. The devices were renamed; names inside a block must be unique regardless of case.

## The body-bias generator's zero-current state was a DC solution
The first start-up sense pull-up was a PMOS gated by the core's own mirror gate, so it switched off together with the core. The zero-current state then left the sense node floating, and an operating point at ss, -20 C and 1.6 V landed there and stayed there through a 70 us transient with EN high. The pull-up is now three long PMOS in series with their gates at VSS (0.1 to 0.3 uA), against three copies of the core's transfer device (about 0.9 uA). With the core off the sense node is high and the injector conducts, so the zero state is no longer a solution. An operating point started from a nodeset in the zero state lands in the running state at tt, ss and ff, -20 and 85 C, 1.6 and 1.95 V.

## DC sweeps and operating points failed to converge
Every point of a nested .dc sweep of the whole regulator needed gmin stepping (about 1.5 s a point, six minutes for one accuracy run), and some points ended with the body-bias generator half on. The plain .op failed outright at ss, -20 C, low-power range and 0.1 mA, and ngspice's default 10 us transient fallback returned an unsettled state with VOUT at 1.04 V. The high loop gain around a pass device in weak inversion is the cause; the failure moves with small changes of the wells netlist and of options, so no single device is to blame. The accuracy and dropout testbenches now run as transients from an EN edge, and the benches that need an operating point use a 150 us transient operating point (optran 0 0 0 100n 150u 0), after which every post checks that VOUT and the body-bias generator are in their running state.

## Low-power accuracy across mismatch missed by the booster
The first mismatch run put 7 of 120 low-power samples above 2.5 % (worst 2.73 % at ff and 85 C), while the full range stayed under 1.1 %. The booster's standing currents (about 1 uA against the 1 uA branches of the low-power range) came from devices of 1 to 2 um2. All booster devices are now long and 16 to 128 um2; the worst sample at any corner is 1.11 %.

## Larger booster devices slowed the droop response
The first larger booster moved its sink side through three mirrors (its own, P2 to P4, N1 to N2) and raised the droop at ss and 85 C from 113 to 125 mV. The coupled PMOS now feeds the NMOS mirror's diode directly, and each coupled device carries four times ibst, which brought the droop to 108.9 mV.

## Gain margin of the full range sat a few dB from unity
At 1 to 10 mA the loop gain at the pass gate levels off above the Miller zero. With the gate driven, the pass device and Rz act like a diode load on the gate, so the plateau is about Gm Rz, the OTA's and the booster's transconductance times Rz (near 1 with 3.5 kOhm). The OTA's mirror poles then turn the phase through -180 deg near 30 MHz while the gain is still within 6 to 9 dB of unity: 5.9 dB at 3 mA and ss_cold, 7.1 dB at tt. Rz also sets the gate kick that the booster gives on a load step, so every way of lowering the plateau costs droop. Three attempts were run on the schematic (gain margin worst over the full range's loads, then droop and overshoot of step_full, both at ss_hot):

| Attempt | Change | Gain margin, ss_hot | Worst gain margin | Worst phase margin | step_full at ss_hot |
|---|---|---|---|---|---|
| first cut | Rz 3.5 kOhm, Cc 16.4 pF | 8.5 dB (3 mA) | 5.9 dB (ss_cold, 3 mA) | 59.0 deg (ff_hot) | 108.9 / 105.5 mV |
| 1 | Rz 2.3 kOhm | 11.8 dB (3 mA) | 9.1 dB (ss_cold, 3 mA) | 53.3 deg (ff_hot) | 111.6 / 109.6 mV |
| 2 | Rz 1.6 kOhm, Cc 33 pF | 14.5 dB (3 mA) | 11.7 dB (ss_cold, 3 mA) | 71.4 deg (ff_hot) | 115.2 / 140.2 mV, step_lp 123.1 / 134.8 mV |
| 3 | Rz 2.8 kOhm bypassed by 1 pF | 12.7 dB (1 mA) | 10.8 dB (ss_cold, 1 mA) | 54.1 deg (ff_hot) | 114.3 / 109.0 mV |

The first attempt left ss_cold under 10 dB, and the second missed both step rows because the larger Miller capacitor takes more charge per volt of gate swing. The third keeps Rz near its old value below a few MHz, where the step is decided, and lets the 1 pF bypass pull the plateau down above about 10 MHz. It went in. Bypasses of 2 to 4 pF raised the gain margin to 11 to 14 dB but pushed the ss_hot droop to 118 to 122 mV. With the drawn core extracted the droop at ss_hot reads 117.7 mV (2 % margin), which is the figure to watch in any later change of the loop.

## Low-power start-up wandered for 30 us at a crossing
The extracted core missed startup_lp at ss, 1.6 V, 85 C with resistors and capacitors low: 35.3 us against 20 us, where the schematic read 6.3 us. Both netlists showed the same waveform. The rise of VOUT couples through the booster's 4 pF onto its sink-side bias node and pumps it to about 2.2 V, above VIN, where the ibst diode cannot take the charge back, so only the ibst sink discharges it. With low RC the start-up hold ended after about 3.5 us, and the low-power range's 0.25 uA took 30 us more, while the missing standing current of the sink side moved VOUT by up to 37 mV. The schematic stayed 1 mV inside the 13 mV band, the extraction 1 mV outside. The hold resistor went from 1.44 to 2.9 MOhm (about 10 us), so the full range's 0.75 uA finishes the recovery inside the hold. At that crossing startup_lp then read 6.8 us, at ss_cold 12.0 us and at tt 8.4 us, because the low-power figure now includes the step at the end of the hold.

## Loop benches found no operating point at cold crossings
The loop benches first seeded every load's Newton operating point from one settled start at the lightest load. At ff and sf, 1.6 V and -20 C, Newton and both stepping methods failed from that seed at the heavier loads, ngspice fell back to a transient operating point, and the bench refused it. A load whose seed fails now gets a transient start of its own, and its Newton point is taken from there. Before that change the benches took every operating point from a 150 us transient start. Such a point is no equilibrium when the loop rings (with the planted Miller fault, one run at tt had not finished after 15 minutes and was stopped), and at 1 mA and tt it left 434 nA in the gate wire, where a Newton point leaves 26 pA. Phase margins moved by under 0.4 deg between the two methods at tt.

## Model's low-power points read up to 1.2 mV off the transistors
The first model bench stepped the transistors up through the loads in each pass, as the accuracy benches do, and the low-power points after each VIN step read 0.3 to 1.2 mV away from the model, where every other point agreed within 50 uV. The transistors had not settled. After a VIN step together with a load change the low-power loop recovers with a tail of 10 to 15 us, which still shows about 1 mV after 50 us, well inside the 1 % band that the step rows judge. The bench now falls through the loads in each pass, so no level follows a large release, and holds the first level of each pass 150 us longer in the low-power range (50 us in the full range). At tt the largest difference dropped from 1.37 to 0.03 mV.

## ngspice log checks read a deck title as a failure
The OTA deck of the model bench was first titled after the error amplifier, and the word "error" in the title, which ngspice echoes into its log, tripped the log check that looks for ngspice errors. The deck is now titled after the OTA. Deck titles and vector names must stay clear of the words that check looks for.

## Supply rejection stopped at 16 dB
PSRR at 100 kHz and 10 mA read 16.0 dB at tt and 15.2 dB at ss_hot, against the 30 dB stretch limit. The figures in this note come from runs of the psrr bench on working copies of commit 9c5aff1 (extracted core), except where a run is named. At tt the loop gain at the gate wire is 26.5 dB at 100 kHz, and the gate moves 1.11 times the ripple while VOUT keeps 0.16 of it. The Miller capacitor ties the gate to VOUT, so the gate follows VIN only as far as the loop drives it. Holding the OTA's own supply quiet raised the figure to 25.8 dB, close to the loop gain, and holding only the booster's bias diode and sink-side PMOS quiet gave 26.4 dB. The booster's coupled PMOS has its source at VIN, and above the 80 kHz corner of its 0.5 MOhm and 4 pF its gate follows VOUT, so ripple on VIN turns it on and the NMOS mirror pulls the gate down. The body-bias generator, the wells and the range switch moved the figure by under 0.1 dB. Forcing VBP onto VIN gained only 0.4 dB.

The first attempt copied the booster's sink side into colrail_range, with the same 32/4 device and the same 0.5 MOhm from ibst but with its 4 pF at VSS, sourcing into the gate against an NMOS sink of the same 3 uA. PSRR rose to 24.7 dB at tt and 21.7 dB at ss_hot. It was dropped, because startup_full at ss_cold took 26.5 us (limit 20) and the loop benches refused their operating points. The start-up pump on ibst also charged the replica's 4 pF, and ibst recovered only after the hold. The gate probe carried the mismatch between replica and sink, 35 nA against the 10 nA check, and 600 nA while the sink's fingers were 4 um wide, which run 20 % high at ff and 85 C.

The second attempt is the supply feedforward of the architecture document: a replica bias diode of its own, a 24/4 replica on 1 MOhm and 2 pF, and a differentiator (a 4/0.5 diode held at VSS by 3.2 pF, mirrored 8 times into the gate) that supplies the current moving the gate against the Miller capacitor. Both sources work in the full range only, and the loop probe sees them on the OTA's side. A differentiator with L = 4 reached only 27 dB, because its gate area lowered the mirror pole. The differentiator's input at first took 10 us to come down from VIN, so VOUT sat 2 % high until then, and a helper diode now joins that input during the hold while the replica's capacitor is shorted to its diode. Switching the outputs in only at the end of the hold left a 16 mV spike on VOUT and was not kept. Replacing both sources with ideal currents removed the extra droop listed below, and holding their inputs quiet, cascoding their outputs or a self-cascode differentiator output each gave back 0.1 mV at most.

The signoff run of signoff/colrail.toml on commit 6284fd4 with the second attempt applied met every row, with PSRR of 38.3, 36.4, 35.3 and 37.0 dB at tt, ss_cold, ss_hot and ff_hot. It cost quiescent current (iq_full_typ 88.4 to 94.8 uA, iq_lp_typ 17.0 to 17.7 uA), noise (31.3 to 35.0 uVrms at tt, 35.0 to 39.6 uVrms at ff_hot, about 16 to 19 uVrms added in quadrature) and full-range droop (117.7 to 118.0 mV at ss_hot, 115.6 to 116.4 mV at ff_hot). Phase and gain margins moved by under 0.1. The DC conductance and mismatch of the sources and sinks show in accuracy_full, whose worst mismatch sample rose from 0.55 % to 0.82 % (ff_hot). No third attempt was made.

## Range return overshoots more with the feedforward
With the supply feedforward, the return from the low-power to the full range in the function bench peaks at 47, 54, 49 and 42 mV above 1.30 V at tt, ss_cold, ss_hot and ff_hot (signoff run named in the note above), where commit 6284fd4 peaked at 30 mV at ss_cold. The review of the changed plan traced part of it to the replica, whose bias drops to 0.25 uA in the low-power range and must slew back through 1 MOhm. Keeping that bias at 0.75 uA in both ranges lowered the ss_cold peak only to 47.5 mV in the function bench, for 0.5 uA more low-power current, and was not kept. VOUT is back within 1 mV about 9 us after LP falls (12 us at ss_hot). No row of the specification judges the range change beyond the function row, which stays under 0.45 %.

## Model bench set the length of CI
With the supply feedforward in place, the signoff run of colrail.toml took 33 minutes, and the model bench was the last to finish in both its spec rows and its faults (11 and 16 minutes at ss_cold). At ss_cold most of its 30 mismatch samples fell back to gmin stepping, at 7 to 21 s a sample. Each sample now starts Newton from a .nodeset of the first sample's operating point, and the two ranges' OTA runs and the mismatch samples run two at a time, each in a folder of its own. The bench at ss_cold went from 7.2 to 4.7 minutes with the same figures to the printed digit (`signoff sim` at commit 6284fd4 with the feedforward applied), and the whole CI run of commit 6141a6b took 19 minutes. Some samples still need gmin stepping at ss_cold.

## Low-power start-up missed at one crossing
With the supply feedforward, `make crossings` on the extracted core at commit 6141a6b gave startup_lp a settling time of 29.7 us at ss_hot_rc_low (limit 20), where commit 6284fd4 gave 6.8 us. Both circuits show the same late bump. The rise of VOUT pumps the booster's bias node (ibst) to about 1.94 V, and at this crossing's short RC the start-up hold ends about 6.5 us after EN, while ibst is still at 1.55 V. From there only the low-power range's 0.25 uA pulls it back, and as it reaches the booster's bias (about 0.65 V, near 30 us after EN) the booster's standing currents return and VOUT rises by 13 mV for about 20 us. At commit 6284fd4 the bump stayed 0.03 mV inside the 1 % band, and with the feedforward it leaves the band by 0.23 mV, so the settling time jumps to the end of the bump (heavy load, rerun of the bench with the internal nodes saved). The schematic crossing still settles in 6.8 us. The earlier review of the hold (F1) proposed timing the hold from a copy of ibst. We chose a faster recovery instead: during the hold, while EN is high, a further mirror of IBIAS sinks from ibst. Runs of `signoff sim` at the crossings on working copies of commit 7523503 set its size. At 1.5 uA the crossing settled in 8.7 us, but startup_full slowed from 1.8 to 5.6 us at tt and from 3.7 to 7.4 us at ss_cold, because the booster's coupled PMOS then carries more than its NMOS copy and VOUT sat over 1 % off until the hold ended. At 0.5 uA (commit c2c87b3) the four corners were unchanged and the crossing settled in 6.9 us, with the bump down to 7.9 mV, but `make crossings` then found startup_lp at ff_cold_top_rc_high, where the hold is longest, at 21.9 us against 10.3 us before, for the same reason. At 0.25 uA the crossing settles in 7.0 us with an 11.1 mV bump, 1.9 mV inside the band, and startup_lp at ff_cold_top_rc_high takes 10.2 us. That size was kept. `make crossings` at commit 24c2b15 meets every row at every crossing on the extracted core and on the schematics, with startup_lp at 7.0 us (ss_hot_rc_low) and 10.2 us (ff_cold_top_rc_high).

## Return to the full range kicked the pass gate
The range_change bench (LP up and down, 50 us apart, at 0.1 and then 1 mA) showed a spike of about 100 ns on VOUT when LP fell at 1 mA, 52 to 67 mV over the four corners, followed by a tail of about 4 mV that took 5 to 8 us to settle within 2 mV (`signoff sim` of range_change at commit c9a18e8, extracted core). The waveforms of the range switch, saved in a scratch copy of the deck at ss_cold, show two causes. The feedforward's outputs and sinks were switched at their drains, so in the low-power range the source node sat at VIN and the sink node at VSS. When LP fell, both swung onto the gate, the sink node by 0.6 V, and the charge they took pulled the gate down 20 mV within 50 ns. The replica's diode current also steps from 0.25 to 0.75 uA, so its gate had to slew about 45 mV through the 1 MOhm, and the replica sourced too little for about 15 us.

| Attempt | Change | Excursion after LP falls, 1 mA, ss_cold | Settling, worst corner |
|---|---|---|---|
| before | drain switches, one 8/4 replica diode | 66.7 mV | 7.8 us (ss_hot) |
| 1 (scratch, ss_cold) | sources and sinks switched at their sources, drains always on the gate; replica diode split 2.67/4 plus 5.33/4 | about 20 mV | not run; VOUT sat 3 mV high, because the 2.67 um fingers fall in another model bin than the replica's 8 um fingers |
| 2 (scratch, ss_cold) | as 1, diode split 8/4 plus 16/4 with 8 um fingers, replica 72/4 | 18.7 mV | not run; the rising source rail kicked the replica's gate 40 mV through its gate capacitance, and the tail came back |
| 3 | as 2, replica's gate also shorted to its diode outside the full range and for about 1.5 us after (2.9 MOhm and 1 pF on fulln) | 18.7 mV | 5.9 us (ss_hot), 4.8 us (ff_hot), 3.3 us (tt), 0.9 us (ss_cold) |

The third attempt went in (commit 84749b3). With the drains always on the gate, the sinks' source rail falls and the sources' source rail rises on the return, and neither node touches the gate. The replica now runs at a third of its old current density (0.75 uA in 24/4 in the full range, 0.25 uA in 8/4 in the low-power range), so its gate voltage is the same in both ranges. The booster's bias looked like the cause of the remaining settling time, because ibst also steps from 0.25 to 0.75 uA inside the drawn OTA and its two bias nodes follow through 0.5 MOhm. A fourth attempt shorted both bias nodes to their diodes for about 2 us after the return (sthold raised by a pulse from full_on and the delayed fulln), and the settling at ss_hot grew to 8.1 us: ibst then had to drag the 4 pF of the sink side's node with its own 0.75 uA, and VOUT peaked 7 mV high during the short. The waveforms of a scratch copy at ss_hot showed the replica's gate still 10 mV above its diode 5 us after the return. The short of attempt 3 is an NMOS gated by the RC node itself, so it opened once fulld fell one threshold above rbias, about 0.5 us after the edge, long before the diode had settled. In the fifth attempt fulld drives the short through two inverters (fullhold), so it holds until fulld crosses half of VIN, about 2 us, and the booster's bias is left alone. range_to_full_settle then reads 0.70, 0.56, 1.04 and 0.69 us at tt, ss_cold, ss_hot and ff_hot (`signoff sim` of range_change on the extracted core, working copy of commit cc5398d with the change), and the fifth attempt went in.

## Supply ramp overshoot
With EN tied to VIN and a 100 us ramp, VOUT overshot 6.20 % in the full range at ss_cold and 5.45 % in the low-power range at ff_hot (signoff run of commit 24c2b15). The two are different failures.

In the full range at ss_cold the OTA cannot regulate until VIN reaches about 1.4 V, because its PMOS mirrors need about 1.15 V of VSG and the body-bias generator is still off. The feedforward's NMOS sinks are mirrors of IBIAS and work at any VIN, while its PMOS sources starve, so the sinks held the gate low and VOUT followed VIN up to 1.38 V. Taking the feedforward out of a scratch copy brought the peak to 1.3 %. With the source-switched feedforward above, whose replica needs less headroom, the full range reads 2.64 % (tt), 2.08 % (ss_cold), 0.21 % (ss_hot) and 1.77 % (ff_hot).

In the low-power range at ff_hot the loop regulates through the ramp, but the booster's bias node (ba) is charged from ibst through 0.5 MOhm while its 4 pF goes to VOUT. At 19.5 mV/us it lags VIN by 35 mV, the coupled PMOS carries almost three times its standing current, and the OTA's 1 uA branches cannot cancel it, so FB sits 48 mV high at the end of the ramp. Forcing the start-up hold on until the ramp ends (which shorts ba to ibst) held the peak at 0.3 % in a scratch run. A slew detector on the delay capacitor (2 pF from VIN into a 1:40 NMOS mirror) did that in the circuit and brought the low-power figure to 4.51 % at ff_hot, but the full range then overshot 11.3 % at ss_cold and 9.0 % at tt, because the hold keeps the full-range currents on while the OTA has no headroom. It was taken out. The low-power figure was then 5.44 % at ff_hot (4.55 % at tt, 3.03 % at ss_hot).

Two more attempts kept the full-range currents out of it. The start-up hold never holds during such a ramp anyway, because EN follows VIN and the delay node follows the buffered EN, so the hold has expired by the time VIN reaches 0.5 V. A slew sense (2 pF from VIN into a 1/4 NMOS diode, mirrored 50 times against a weak PMOS pull-up that carries nothing while VIN is steady) first shorted only the booster's bias nodes while VIN rose, through the OTA's sthold port. The low-power figure rose to 7.40 % at ff_hot, because ibst then had to drag the sink side's 4 pF, whose far end is VOUT, up the ramp with its 0.25 uA. The same sense now keeps the range switch in the full range while VIN rises (a third input of the NAND that makes lpact), so a ramp with LP high runs like the full-range ramp and drops into the low-power range when VIN stops. The low-power ramp then overshoots 3.52, 2.98, 1.74 and 2.35 % at tt, ss_cold, ss_hot and ff_hot, and the full range 2.64, 2.08, 0.21 and 1.77 % (`signoff sim` of startup_lp and startup_full on the extracted core, working copy of commit cc5398d with both changes). The low-power range's printed ramp settling grows to 33 us at ss_cold and 39 us at ss_hot, because it now includes the change into the low-power range at the end of the ramp. No row judges it. iq_lp and iq_full at tt read 17.72 and 94.80 uA, unchanged, because the sense's pull-up carries nothing once VIN is steady.

The source-switched feedforward (commit 84749b3) costs a little elsewhere, from `signoff sim` on the extracted core at that commit: PSRR falls to 33.4, 33.8, 32.2 and 31.8 dB at tt, ss_cold, ss_hot and ff_hot (from 38.4, 36.3, 35.4 and 37.1 dB), step_full at ss_hot reads 118.4/112.3 mV against 118.0/111.8 mV, step_lp at ss_hot 111.9/112.0 mV against 111.5/111.8 mV, and startup_full settles in 3.9 us at ss_cold against 3.7 us. The likely cause of the PSRR loss is the replica's current density. The 8/4 and 24/4 diode carries a third of the booster's 0.375 uA a square, so the replica no longer copies the booster's transfer of VIN ripple at 100 kHz. A diode of 8/12 and 16/12, which keeps the booster's density, with the replica back near 24/4 (22.5/4, because the short channel runs high against the long diode), restored PSRR to 36.9, 34.4, 36.3 and 37.8 dB, but its higher V_SG starved the replica during a VIN ramp, and the ramp overshoot came back at 5.2 % (full range, tt) and 6.8 % (low-power range, ss_cold). Switching the feedforward's outputs off while VIN rises, with the same slew sense that holds the full range, made it worse, 8.5 % and 9.2 % at tt. The ramp rows gate and PSRR is a stretch row, so the 8/4 and 24/4 diode stays. iq_full and iq_lp at tt read 94.8 and 17.7 uA as before, the full range's phase and gain margins at ff_hot read 53.7 deg and 13.1 dB, and the low-power range's phase margin at ff_hot reads 65.0 deg against 65.1 deg.

## Sign-off run set the length of CI again
A fresh clone's .ci/run of commit 5763774, with nothing else changed, took 23.0 minutes and 6,562 CPU-s (user and system, `/usr/bin/time -v`) on this 8-core machine, run at nice 10 beside two other simulation jobs. On a slower machine a run of the same commit had taken 71 minutes, with 39 minutes in the spec rows and 30 in the faults. The model bench ran three times at every corner, once for its rows and once for each model fault, because a fault reruns the whole bench of its row. Each run swept the pass device over 5,239 gate and drain points and ran the 30 mismatch samples, which only feed the yield table. At ss_cold the 1.6 V pass sweep needed dynamic gmin stepping at most points and took 155 of the sweep's 184 s. The 240 mismatch runs of the accuracy rows took most of the rest.

The pass device is now swept on a placed grid of 835 points: the gate in 50 mV steps, and the drain every 50 mV over VOUT 1.2 to 1.45 V and at most 250 mV apart out to 10 mV and 0.76 V of VSD. Refitting the ss_cold model of the old run from that subset of its own points moved every model figure by under 0.1 uV. The model is split into three benches, and each one fits the blocks it needs. model_nominal (the divider fault's row) fits only the full range at the corner's VIN, and model_curves (the ideal-OTA fault's row) leaves out the mismatch samples. The model's staircase has full-range levels of 30 us, with 60 us after each VIN or REF step, and keeps 50 us and 150 us in the low-power range.

The full-range accuracy staircase holds each level for 30 us after the first, which stays at 50 us after each VIN step and the release of 10 mA. At ss_cold, 30 us levels read within 5 uV of the 50 us ones. The low-power levels still move by 60 to 90 uV between 40 and 50 us, so they were not shortened. Both accuracy benches now step by at most 2 us, which moved the settled levels by under 5 uV and cut the accepted time points by a fifth.

| Bench at ss_cold | Before: wall, CPU | After: wall, CPU | Figures before | Figures after |
|---|---|---|---|---|
| model | 339 s, 478 s | 112 s, 187 s | loadreg_err_mv 0.048239 | 0.048259 |
| model_curves | | 118 s, 194 s | shape_err_mv 0.077103, vin_err_mv 0.068939, vref_err_mv 0.047364 | 0.075832, 0.069041, 0.047290 |
| model_nominal | | 35 s, 35 s | vout_model_v 1.30017 | 1.30017 |
| accuracy_full, 2 samples | 17.1 s, 24.5 s | 13.6 s, 19.5 s | err_pct 0.072368 (samples 0.20124, 0.13536) | 0.072778 (0.20125, 0.13538) |
| accuracy_lp, 2 samples | 15.0 s, 22.5 s | 12.3 s, 18.4 s | err_pct 0.52675 (samples 0.56912, 0.91389) | 0.52715 (0.56915, 0.91363) |

Each line is `/usr/bin/time -v signoff sim signoff/colrail.toml BENCH --corner ss_cold -j 2` on the extracted core with the other blocks as schematics, before at commit 5763774 and after at commit 6fdc4c2, run one after the other on a shared machine. CPU is user plus system time, and repeated runs spread by up to a fifth. The three accuracy runs accepted 15,742 and 10,474 time points before and 10,282 and 7,710 after. The model bench's mismatch sigmas came out the same to the printed digit (2.0695 and 2.8245 mV, 0.029466 %), and 100,000 yield samples drawn at ss_cold from the new model and mismatch terms differ from the old ones by under 5e-6 % each. At ff_hot the three benches give loadreg_err_mv 0.096032, shape_err_mv 0.09799, vin_err_mv 0.096032, vref_err_mv 0.098767 and vout_model_v 1.3018 V, each within 1 uV of the CI run of commit 24c2b15, and at tt and ss_hot every model figure lies within 1.6 uV of that run. Planted at ss_cold, the divider fault makes model_nominal read 1.3502 V in 45 s, and the ideal OTA makes model_curves read 0.866 mV of shape error in 117 s, where the old model bench took over 5 minutes for each.

The whole CI run was then timed alone on this 8-core machine with `/usr/bin/time -v bash .ci/run` in fresh clones with the shared folder beside them. Commit 5763774 took 17.97 minutes and 5,839 CPU-s (584 s in the regulator's spec rows and 445 s in its faults). Commit 87d5527, which also carries the range-change bench and the margin rows, took 12.82 minutes and 4,529 CPU-s (482 s and 230 s), and 12.78 minutes and 4,536 CPU-s with nothing beside the clone. Listing the three model benches first in signoff/colrail.toml, so that the longest runs start first, took the spec rows from 632 to 482 s. The cut is 29 % of the wall time and 22 % of the CPU time, short of half. The accuracy rows' 240 mismatch staircases and the model benches' fits now set the spec rows, which use all 8 cores, and the ideal-OTA fault's model_curves run at ss_cold, about 200 s, sets the faults.

## Load steps 10 % under the limit
On the extracted core at commit 5763774 the full-range load step was the tightest row: 118.0 mV of droop at ss_hot and 118.3 mV at ff_hot_rc_high, against 120 mV. The low-power step read 111.5 / 111.8 mV (droop / peak) at ss_hot and up to 113.1 mV at the hot crossings. We aimed for 108 mV on both figures of both steps at every corner and crossing, with no gain margin under 10 dB, no phase margin under the old worst (53.7 deg full, 65.1 deg low-power, both at ff_hot), no more quiescent current at tt (94.8 and 17.7 uA), dropout under 240 mV and PSRR of 30 dB or more.

The step_full waveform at ss_hot shows why Rz and Cc alone only trade droop against margin. The droop peaks about 80 ns after the ramp starts, when the load has reached only 0.9 mA. By then the pass current must have grown about eightfold from its 0.12 mA, which in weak inversion is some 80 mV more VSG, and the gate gets there only through the Miller coupling and the booster's kick. The levers that act inside 80 ns are the booster's bias, Rz, the gate capacitance of the pass device and the current the step starts from (bleeder and load). A tail current that follows the pass current acts only after the gate has moved.

Each lever was swept on a working copy of commit 5763774 with the row's change applied, with `signoff sim` of each bench at the corner in the column head (extracted core, other blocks schematic). A dash marks a run not made, and "no point" a bench that refused its operating point. ibst is the booster bias of the full range unless the row says otherwise.

| Point | Change on commit 5763774 | step_full, ss_hot (mV) | step_lp, ss_hot (mV) | gm_full, ss_cold (dB) | pm_full, ff_hot (deg) | pm_lp, ff_hot (deg) | iq_full, tt (uA) | iq_lp, tt (uA) | psrr, ss_hot (dB) | Notes |
|---|---|---|---|---|---|---|---|---|---|---|
| B | none (commit 5763774) | 118.0 / 111.8 | 111.5 / 111.8 | 10.9 | 53.7 | 65.1 | 94.8 | 17.72 | 35.4 |  |
| S1 | ibst 1.0 uA in the full range | 111.9 / 105.6 | 111.5 / 111.8 | 10.7 | 52.8 | - | 99.4 | 17.72 | - |  |
| S2 | ibst 1.25 uA in the full range | 106.1 / 101.0 | 111.5 / 111.8 | 10.4 | 52.1 | - | 103.9 | 17.72 | - |  |
| S3 | ibst 0.375 uA in the low-power range (0.875 uA full) | 114.5 / 108.0 | 98.7 / 97.4 | 10.8 | 53.2 | 59.7 | 97.5 | 20.37 | - | loop_lp at ss_cold: FB 5 mV off REF |
| S4 | tail 30 uA | 109.1 / 99.5 | 111.5 / 111.8 | 9.1 | 48.1 | - | 118.5 | 17.72 | - |  |
| S5 | tail 30 uA, bleeder 10 uA | 114.5 / 102.0 | 111.5 / 111.8 | 9.1 | 45.7 | - | 106.6 | 17.72 | - | iq_full rings at no load (9.3 uA ripple) |
| S6 | bleeder 12 uA | 122.4 / 113.9 | 111.5 / 111.8 | 10.9 | 51.7 | - | 85.3 | 17.72 | - |  |
| S7 | load-following tail, 3 um copy of the pass device into ib | 117.4 / 110.1 | 109.3 / 109.1 | 10.5 | 53.5 | no point | 95.0 | 17.75 | - | loop_lp: positive feedback at low frequency |
| S8 | pass 1200 um | 113.2 / 111.0 | 109.2 / 110.3 | 11.4 | 54.7 | 65.5 | 94.8 | 17.72 | - | dropout 136 mV |
| S9 | pass 1000 um | 109.8 / 111.2 | 107.6 / 109.4 | 11.8 | no point | 65.8 | 94.9 | 17.72 | - | loop_full at ff_hot: 10.1 nA in the gate wire; dropout 159 mV |
| S10 | pass 800 um | 108.2 / 112.3 | 106.1 / 108.7 | 12.3 | no point | 66.2 | 94.9 | 17.72 | - | loop_full at ff_hot as above; dropout 191 mV |
| S11 | pass 1000 um, gate pull-up L = 0.5 um | 109.8 / 111.2 | 107.6 / 109.4 | 11.8 | 55.4 | 65.8 | 94.9 | 17.72 | - |  |
| S12 | Rz 3.5 kOhm | 117.2 / 109.5 | 109.3 / 110.4 | 9.1 | 57.0 | 66.3 | 94.8 | 17.72 | - |  |
| S13 | Rz 2.45 kOhm | 118.8 / 113.1 | 112.7 / 112.6 | 12.0 | 51.9 | 64.5 | 94.8 | 17.72 | - |  |
| S14 | bypass 0.5 pF | 116.4 / 111.3 | 111.5 / 111.7 | 10.0 | 53.9 | 65.1 | 94.8 | 17.72 | - |  |
| S15 | Miller capacitor 12.3 pF | 118.8 / 103.0 | 108.7 / 103.1 | 10.6 | 42.8 | 56.0 | 94.8 | 17.72 | - |  |
| S16 | pass 1000 um, pull-up, ibst 1.0 uA, tail 18 uA | 106.2 / 107.6 | 107.6 / 109.4 | 11.7 | 55.8 | 65.8 | 94.7 | 17.72 | - |  |
| S17 | pass 1000 um, pull-up, ibst 1.0 uA, bleeder 16 uA | 106.4 / 105.9 | 107.6 / 109.4 | 11.5 | 53.7 | 65.8 | 94.7 | 17.72 | - |  |
| S18 | pass 800 um, pull-up, ibst 1.0 uA, tail 18 uA | 104.1 / 108.8 | 106.1 / 108.7 | 12.1 | 56.6 | 66.2 | 94.7 | 17.72 | 23.8 |  |
| S19 | ibst 1.0 uA alone | - | - | - | - | - | - | - | 26.6 |  |
| S20 | pass 1000 um alone | - | - | - | - | - | - | - | 31.3 |  |
| K1 | pass 800 um, pull-up, ibst and replica 1.0 uA, tail and bleeder 18 uA, Rz 3.15 kOhm | 103.6 / 108.0 | 105.0 / 107.9 | 11.4 | 58.1 | 66.9 | 93.5 | 17.72 | 27.6 |  |
| L1 | as K1, Rz 3.5 kOhm, differentiator 9x | 102.4 / 106.8 | 103.9 / 107.2 | 10.7 | 59.9 | 67.5 | 93.9 | - | 29.8 |  |
| L2 | as K1, Miller capacitor 15.0 pF, differentiator 9x | 103.3 / 104.8 | 103.5 / 105.0 | 11.4 | 54.8 | 64.2 | 93.9 | - | 31.9 |  |
| L3 | as L1, Miller capacitor 15.0 pF | 102.2 / 103.6 | 102.4 / 104.4 | 10.6 | 56.6 | 64.8 | 93.9 | - | 31.9 |  |
| L4 | as K1, differentiator 10x | 103.6 / 108.1 | 105.0 / 107.9 | 11.4 | 58.1 | 66.9 | 94.3 | - | 32.9 |  |
| M2 | as L1, Miller capacitor 15.5 pF, differentiator 10x | 102.3 / 104.7 | 102.9 / 105.3 | 10.6 | 57.7 | 65.8 | 94.3 | 17.72 | 34.7 |  |
| M1 | as L1, Miller capacitor 15.8 pF, differentiator 10x | 102.3 / 105.3 | 103.2 / 105.9 | 10.6 | 58.4 | 66.3 | 94.3 | 17.72 | 34.2 | chosen |

What the sweep showed:
- Each 0.25 uA of full-range ibst takes about 6 mV off the droop and the overshoot (S1, S2), but costs 4.6 uA, because the booster carries 18 times ibst through its own devices and the OTA mirrors. Without a matching change to the supply feedforward's replica it also costs 9 dB of PSRR (S19). The low-power share works as well (S3), but a larger one moves FB 5 mV off REF at ss_cold through the booster's standing currents, which the loop bench refuses.
- A 30 uA tail helps (S4), but costs 24 uA and 5 deg of phase margin. The bleeder sets the current the step starts from, so cutting it to 12 uA added 4.4 mV (S6). An 18 uA tail pays for ibst at a cost of about 2.5 mV of droop and keeps the margins (S16). A 16 uA bleeder instead kept the overshoot lower but left 53.66 deg at ff_hot (S17).
- The load-following tail (S7) took 0.6 mV off the full-range droop, too late as expected. It also closes a loop of its own through the tail, which loop_lp read as positive feedback at low frequency, so it was dropped.
- The pass width is the lever that costs no current. 800 um took 10 mV off the full-range droop and 5 mV off the low-power one and raised the gain margin by 1.4 dB (S10), but the overshoot rose slightly, and dropout grew to 191 mV at ss_cold.
- Rz, the bypass and Cc alone trade as before (S12 to S15). With the smaller pass device there is margin for them again: Rz back at 3.5 kOhm and a 0.6 pF smaller Miller capacitor each take 0.7 to 1.5 mV off both overshoots (K1 to L1 to M1).
- The smaller pass device also lowered PSRR at ss_hot (S20, 1000 um alone). The differentiator of the supply feedforward grew from 8x to 10x, which brought PSRR at ss_hot back to 33 to 35 dB (L4, M1).
- A fast path at the gate that acts only on a large error was not tried, because the sweep reached the goal without it.

M1 went in. Against commit 5763774 it has the pass device at 800 um a half, ibst of 1.0 uA in the full range once the start-up hold has expired, with the feedforward replica following it, the full-range tail and bleeder at 18 uA, Rz at 3.5 kOhm, the Miller capacitor at 15.8 pF and the differentiator at 10x with a gate sink one finger short (below).

Two failures came up on the way. With the gate lower at 10 mA, the 2/0.15 gate pull-up of the smaller pass devices leaked 10.1 nA into the gate at ff_hot, more than the loop bench allows in the probe, so loop_full found no operating point (S9, S10). The pull-up is now 2/0.5 (S11). The first full run of M1 found loop_full refused at fs_hot_bottom, where the no-load FB error reached 5.00 mV against 4.49 mV before. The larger differentiator had added 0.6 mV of offset, because its short-channel output runs a few per cent light near VIN while its sink does not. The sink now has 19 fingers against the output's 20, which gives 3.90 mV there. The same run gave startup_lp 19.4 us at ff_cold_top_rc_high (10.2 us before), where the hold is longest, because the larger ibst during the hold held VOUT outside 1 % until the hold ended, as the 0.5 uA recovery sink had done (see the note on the low-power start-up above). The added 0.25 uA of ibst is now switched in only once the hold has expired, which gave 10.0 us. Narrow units run light, so that share is a 0.65/4 device (0.5/4 left 1.7 mV more droop at ss_hot, and 0.75/4 raised iq_full at tt to 95.2 uA).

M1 as committed, through `signoff sim` of each bench on the working copy of the last netlist commit (extracted core, other blocks schematic), at the four corners and at every crossing of the crossings configuration (worst value over the loads for the margins):

| Corner | step_full droop / peak (mV) | step_full settle (us) | step_lp droop / peak (mV) | step_lp settle (us) | gm_full (dB) | pm_full (deg) | gm_lp (dB) | pm_lp (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 79.0 / 79.0 | 1.15 | 80.1 / 81.4 | 1.67 | 11.2 | 65.0 | 20.9 | 69.8 |
| ss_cold | 64.6 / 65.2 | 1.12 | 63.7 / 65.7 | 1.46 | 10.7 | 69.7 | 19.0 | 74.6 |
| ss_hot | 102.5 / 106.0 | 1.28 | 103.0 / 105.8 | 2.79 | 12.6 | 69.1 | 21.9 | 74.1 |
| ff_hot | 98.8 / 98.8 | 1.31 | 100.5 / 101.6 | 2.42 | 12.5 | 58.3 | 23.2 | 66.3 |
| ss_cold_top | 63.3 / 63.1 | 1.12 | 62.7 / 64.1 | 1.49 | 10.2 | 69.1 | 18.7 | 74.1 |
| ff_hot_bottom | 101.7 / 103.9 | 1.33 | 102.0 / 104.4 | 2.94 | 13.6 | 58.8 | 23.8 | 67.5 |
| ff_cold_bottom | 63.7 / 65.2 | 1.12 | 63.4 / 66.5 | 1.39 | 11.4 | 61.7 | 20.8 | 67.1 |
| ff_cold_top_rc_high | 63.3 / 65.5 | 1.13 | 62.3 / 66.0 | 1.44 | 10.2 | 69.6 | 18.5 | 73.7 |
| sf_cold_bottom | 64.4 / 66.9 | 1.12 | 63.4 / 67.7 | 1.42 | 10.9 | 66.6 | 19.5 | 70.9 |
| fs_hot_bottom | 102.4 / 103.9 | 1.29 | 103.4 / 104.2 | 2.80 | 13.0 | 64.2 | 22.9 | 70.9 |
| ss_hot_rc_low | 101.4 / 100.7 | 1.32 | 102.2 / 102.1 | 2.87 | 13.4 | 58.4 | 24.0 | 68.1 |
| ff_hot_rc_high | 99.4 / 102.8 | 1.20 | 100.9 / 104.8 | 2.07 | 11.8 | 69.0 | 21.1 | 72.6 |

Every step figure is now under 108 mV, the worst being 106.0 mV (step_full peak at ss_hot). The least gain margin is 10.2 dB at ss_cold_top and ff_cold_top_rc_high, where commit 5763774 had 10.6 and 10.9 dB, and the least phase margins are 58.3 deg (full, ff_hot) and 66.3 deg (low-power, ff_hot). Further figures of the same runs:

| Bench | Corner | M1 | Commit 5763774 |
|---|---|---|---|
| iq_full (uA) | tt / ff_hot | 94.5 / 94.7 | 94.8 / 94.3 |
| iq_lp (uA) | tt / ff_hot | 17.72 / 18.17 | 17.72 / 18.15 |
| dropout (mV) | ss_cold / ss_hot | 192.7 / 186.8 | 112.6 / 105.9 |
| psrr (dB) | tt / ss_hot | 38.4 / 35.1 | 38.4 / 35.4 |
| accuracy_full, nominal (%) | ss_cold / ff_hot | 0.24 / 0.35 | 0.07 / 0.27 |
| accuracy_lp, nominal (%) | ss_cold / ff_hot | 0.54 / 0.13 | 0.53 / 0.12 |
| function (%) | tt | 0.41 | 0.36 |
| startup_full settle (us), overshoot (%) | worst of four corners | 4.06, 0.73 | 3.66, 0.72 |
| startup_lp settle (us), overshoot (%) | worst of four corners and crossings | 11.98, 2.18 | 12.09, 2.32 |

The full range's nominal accuracy moved by up to 0.17 %, from the larger booster bias and feedforward. The 30-sample mismatch rows were not rerun here. Dropout is 193 mV against the 280 mV limit, which leaves room for the metal drop of the drawn pass device.

## Low-power range change settled late with the 1.0 uA booster bias
With the load-step change merged onto the range-change fixes, range_to_lp_settle read 21.6 us at ss_hot (limit 20), against 14.0 us before (`signoff sim` of range_change on the extracted core, commit 003eb54). A scratch copy of the deck with the internal nodes saved shows why. ibst now falls from 1.0 to 0.25 uA when LP rises, so the booster's sink-side bias node climbs 104 mV and its source-side node falls 80 mV, each through its 0.5 MOhm with a time constant of about 5 us at this corner. Their standing currents do not fall together exactly, and the low-power OTA, with 1 uA a branch, leaves VOUT 4.3 mV low 8 us after the edge, from where it recovers as the nodes settle.

| Attempt | Change | range_to_lp_settle, ss_hot | Other figures, ss_hot |
|---|---|---|---|
| 1 | as merged | 21.6 us | step_full 103.2 / 107.1 mV |
| 2 | both booster bias nodes shorted to their diodes for about 2 us after LP rises (the OTA's sthold port raised by a pulse from a delayed full_on) | 25.2 us | range_to_lp_excursion 18.4 mV against 10.4 mV |
| 3 | the 0.25 uA share of ibst that waits for the hold left off, so ibst is 0.75 uA in the full range | 16.7 us | step_full 109.2 / 113.5 mV, over the 108 mV rows |

The short of attempt 2 takes the booster's coupling away while VOUT still moves, and ibst must then drag the sink side's 4 pF with 0.25 uA. Attempt 3 meets the row but gives back the load-step margin. The merged circuit stays, and range_to_lp_settle is listed in signoff/pending with its best figure with the 1.0 uA bias, 21.6 us at ss_hot. The other three corners settle in 11.9 to 16.3 us (signoff run of colrail.toml at commit b80c1e5).


## Low-power range change settled late, mended by a booster-bias undershoot
The slow part of range_to_lp_settle is not the ibst step itself but the recovery of the booster's bias nodes. Once ibst reaches 0.25 uA, the sink-side diode supplies the charging current of its 4 pF through the 0.5 MOhm, the NMOS bias diode copies that extra current, and both nodes creep to their low-power levels with a time constant of 5 to 7 us at ss_hot. The low-power loop follows the difference of the two standing currents, so VOUT sat 4 mV low 8 us after LP rose and took until 21.6 us to come within 2 mV.

Scratch copies of the deck with ideal sources on ibst and sthold sorted the ideas out (ss_hot, 1 mA edge):

| Shape | range_to_lp_settle |
|---|---|
| as drawn | 21.6 us |
| both bias resistors shorted for 4 us from the edge, or from 1 us | 25.4, 24.8 us (VOUT 13 mV low) |
| the 0.75 uA released exponentially over 3 or 6 us | 26.2, 30.6 us |
| 100 to 150 nA fed into ibst, decaying over 3 to 15 us | 19.5 to 20.9 us |
| 100 to 150 nA fed into ibst for 6 to 13 us, then removed | 17.6 to 19.8 us |

A slower release only moves the same offset later, and a short removes the booster while the range change still moves VOUT. What works is a brief undershoot of ibst. The nodes overshoot towards their low-power levels, and the return to 0.25 uA then kicks them back, which cancels most of the tail.

colrail_range now sinks about half the low-power ibst for a window after full_on falls. The 0.25 uA mirror is switched out and a stacked pair of its 1/8 unit is switched in, so the full range and the low-power rest keep the very same devices and currents as before. The window comes from its own RC (2.9 MOhm and 2.9 pF), charged through a PMOS while full_on is high and discharged through the resistor once it falls. A first cut with 5 pF held the window for 19.5 us at ss_hot and settled in 20.3 us, and a split of the 0.25 uA mirror into two stacked halves ran 11 % light in the low-power range, so neither was kept.

`signoff sim` of range_change at commit b360b1f:

| Corner | to_lp_settle | to_lp_excursion | to_full_settle | to_full_excursion |
|---|---|---|---|---|
| tt | 12.4 us | 8.5 mV | 1.4 us | 14.4 mV |
| ss_cold | 10.5 us | 7.5 mV | 1.1 us | 18.3 mV |
| ss_hot | 17.6 us | 10.4 mV | 2.0 us | 14.4 mV |
| ff_hot | 13.5 us | 10.5 mV | 1.5 us | 12.1 mV |

Before, tt read 15.8 us. The other rows did not move. At tt iq_lp is 17.96 uA against 17.96 uA before, function 0.36 %. At ss_hot step_full gives 103.5 / 107.4 mV and step_lp 103.6 / 106.2 mV, the same as before to 0.01 mV. startup_lp settles in 12.84 us at ss_cold (12.82 us before) and startup_full in 6.53 us, with overshoots under 1.7 % and ramp overshoots under 3.5 %. supply_step at the four corners gives full_move 17.6 to 27.5 mV, full_settle 2.7 to 3.6 us, lp_settle 7.2 to 11.1 us and no time in the full range under ripple, and lp_move stays at 107.7 to 116.5 mV. These are within 0.6 mV and 0.12 us of the figures in the architecture's supply-edge table, which come from an earlier commit. supply_step was not run at 2fab9cd itself.

Note that at commit 2fab9cd range_change at ss_hot stops in its transient operating point (NaN, timestep too small), and so did it at commit db1347b, while 096cc1c runs. The cause is the 0.42/20 flag sink in colrail_ilim, the geometry that already failed the model's check at ss in the edge sense. The ss figures above therefore come from a copy of the tree in which that one device is a pair of 0.42/10 in series, which also gave the before figures at ss, and tt and ff_hot were run on the tree itself. The flag sink is now 0.42/8 (commit 021751d), with which these benches run at ss on the tree itself.

## Model's curve shape missed at ss_cold with the smaller pass device
The first signoff run with the 800 um pass device (commit b80c1e5, extracted core) gave model_shape 0.328 mV at ss_cold against 0.25 mV, and the fault fault_model_ideal_ota could then catch nothing. The worst points were the full range's 10 mA points at 1.6 V, 0.21 mV under the transistors, and the full range's OTA fit residual at ss_cold had risen from 36 to 400 uV. The OTA's terms were fitted over the gates that carry 20 uA to 15 mA. With 800 um at 1.6 V and ss, the 15 mA gate lies under 0.25 V, where the OTA's NMOS output mirror leaves saturation, and the quadratic term had to follow that knee. The fit now ends at 11 mA, above the heaviest load with the divider and bleeder, and `signoff sim` of model_curves gives shape_err_mv 0.070 at ss_cold and 0.098 at ss_hot.

## Supply ramp and the 10 mA loop point at the cold low-supply crossings
`make crossings` on the extracted core at commit b80c1e5 met every row at every crossing except two cases at -20 C and 1.6 V. A 100 us VIN ramp with EN tied to VIN overshoots 8.5 % (full range) and 9.0 % (low-power range) at ff_cold_bottom, and 5.8 % and 6.5 % at sf_cold_bottom. The same case at ff_cold_bottom read 8.4 % at commit c2b33f8, before the load-step change, so it is not new. A scratch copy of the deck with the internal nodes saved shows the cause. Below about 1.4 V of VIN at -20 C the ibst diode cannot carry its sink current, so ibst and the booster's sink-side bias node sit near VSS, the coupled 32/4 PMOS has all of VIN as its gate drive and feeds the output mirror, and the gate stays at VSS while VOUT follows VIN. The body-bias generator starts only at about 1.44 V of VIN, and VOUT then peaks at 1.41 V before the loop pulls it back. Neither the slew sense nor the hold can help, because the OTA has no headroom there. The mend is an undervoltage lockout that keeps EN low inside the regulator until VIN can carry the booster and the OTA. It is not built, and the case is listed in signoff/pending.

At sf_cold_bottom the full-range loop bench found no operating point at 10 mA, because FB sat 5.86 mV under VREF, where the bench accepts 5 mV. The 800 um pass device's gate sits near the OTA's floor there. The working copy of the load-step change, with the feedforward still switched at its drains, read 4.23 mV, and the merged circuit with the feedforward switched at its drains read 4.27 mV, so the switching at the sources costs 1.6 mV at this point. A switch of 40/0.15 um in place of 10/0.15 um on the sinks' source rail gave 5.68 mV. The drain switch had also worked as a cascode. With the drains on the gate, the 40/0.5 differentiator output sees all of VIN less a gate of about 0.2 V, and its channel-length modulation adds current into the gate just where the OTA has least gain left. Three attempts followed (`signoff sim` on working copies of commit 6776bc8, extracted core):

| Attempt | Change | FB at 10 mA, sf_cold_bottom | PSRR, ss_hot | Ramp overshoot, worst corner |
|---|---|---|---|---|
| 1 | replica and differentiator drain into a 8/0.15 PMOS cascode with its gate at VSS | -4.14 mV | 29.5 dB | 4.82 % (full range, ss_hot) |
| 2 | the same cascode as an 8/0.35 pfet_01v8_lvt with its gate on the replica's bias, so its source follows VIN | -3.82 mV | 28.3 dB | not run |
| 3 | as 1, with the replica's diode back at the booster's current density (8/4 for 1.0 uA) and a 24/4 replica | -4.15 mV | 34.3 dB | 8.15 % (low-power range, ss_cold) |

Each attempt finds the loop point at the crossing, but the first two push PSRR under the 30 dB of its stretch row and the first leaves the ramp row 0.18 % from its limit, and the third brings back the ramp overshoot that the low replica density had cured (see the supply ramp note). None went in, and the case is listed in signoff/pending.

## Short-circuit current read low by the sense finger
The first limit sank 125 times IBIAS, for a nominal 20 mA of pass current. The short bench at tt drew 30.8 mA 2 us into the short and settled at 29.4 mA (working copy of commit bff4303, extracted core). In the short hg falls to VSS, so sdrain rests one VSG of the hold device above it, about 0.9 V, and the 0.15 um sense finger sees about 1 V of VSD against 1.78 V on the pass device. Its channel-length modulation then reads the pass current about 1.45 times low. The sink went down to 100 times IBIAS (about 16 mA nominal), and the short then drew 24.6 mA at tt and 26.3 mA at ss_cold (commit 4d64583). The 5 % point of the limit bench sits where the drains match, 19.0 mA at ff_hot.

## Low-power release from a short is slow
After a short in the low-power range VOUT took 23 to 38 us to come back within 1 %, against 20 us, while the full range took 3.6 us at tt and 15.3 us at ss_cold. On release the Miller capacitor lifts the gate with VOUT, so VOUT stalls at 0.3 to 0.4 V with the pass device carrying only the load, and the low-power OTA must then slew about 1 V across 15.8 pF with its 2 uA tail. A scratch run at tt with the limit removed (isense tied to VSS) showed the same stall and VOUT still 22 mV low 20 us after the release, so the slew belongs to the main loop rather than to the limit. A smaller limit current makes it worse, because the gate rests higher during the short and VOUT stalls lower: 23.2 us with a 125 times sink and 29.2 us with the 100 times sink at tt.

A third attempt, on the guess that the limit's mirror kept sourcing into the gate after the release, added 200 kOhm from VIN to the mirror's diode node and halved the mirror. It gave 29.0 us at tt against 29.2 us and was not kept. The row short_release_settle stays missed in the low-power range, and the full range meets it at every corner (3.5 to 15.3 us).

## Full-range load-step peak at ss_hot
With the limit in place step_full at ss_hot peaks at 109.0 mV, against 107.1 mV at commit bff4303 and the 108 mV margin row. The droop moved by under 0.1 mV. Halving the limit's output mirror, whose drain sits on the gate, changed the peak by 0.04 mV, so the rise comes from the sense finger and its drain hold (their gate capacitance, and an eighth of the sense current drawn from VOUT) rather than from colrail_ilim. It is not mended.

## Start-up from EN waits for the generator
With the undervoltage lockout in place, enok rises only once the body-bias generator runs, because the lockout's pull-up passes through an lvt PMOS gated by VBP. The regulator's start-up from EN then begins when the generator has started instead of with it. `signoff sim` of startup_full at ss_cold on commit 5801417 gave a settling time of 18.28 us (limit 20), where the design notes above give 3.9 us, with the ramp overshoot at 0.134 %. At ff_cold_bottom the same commit gave 11.73 us (full) and 14.67 us (low-power) of settling and 0.93 % and 1.15 % of ramp overshoot, against 8.5 % and 9.0 % before. The margin on the settling row is the figure to watch. Dropping the generator condition from the lockout, or starting the hold's delay from bias_en while holding the range switch off until enok, are the ways back, and neither has been run.

## Limit's sink coupled the load step into the bias line
With the limit in place, step_full at ss_hot peaked at 108.5 mV against the 108 mV margin row (commit d9f244e, `signoff sim`, extracted core), 1.8 mV more than without it. Scratch copies of the deck showed that neither the sense finger alone nor the limit alone raised the peak, only the two together. Below the limit the 200/4 sink runs in triode, so its whole channel sits between isense and the shared IBIAS line, and the 55 mV that isense moves between 0.1 and 10 mA is coupled into every mirror of IBIAS while the loop is recovering. Isolating the sink's gate behind 2 or 10 MOhm brought the peak to 107.3 and 106.8 mV, but then the onset of a short kicked the isolated gate up and the short drew 42.3 mA (10 MOhm) and 31.9 mA (2 MOhm with 20 pF on the gate) at ss_cold. A sink of 100/2 couples a quarter of the charge: the peak reads 107.4 mV at ss_hot in a scratch run, and the short 20.7 mA (ss_cold) and 20.2 mA (ff_hot), with the 5 % point at 17.8 and 16.5 mA (`signoff sim` on a working copy of commit d9f244e with the change). The sink's ratio runs light at L = 2, which lowers the limit a little at every corner.

## Low-power supply edges slower than the 60 mV aim
With the edge sense in colrail_range, supply_step in the low-power range reads 111.3 mV (tt), 107.8 mV (ss_cold), 116.4 mV (ss_hot) and 114.0 mV (ff_hot) of largest move, against 246 and 257 mV at tt and ss_hot without it, and settles in 7.1 to 11.1 us (extracted core, the commit after 12192bd). The aim is 60 mV. The full range takes over about 0.28 us into a rising edge and 0.37 us into a falling one in a bench of colrail_range alone at tt, and the low-power VOUT moves about 0.24 V/us until then, so the peak comes before the takeover. Four attempts are logged:

| Attempt | Change | lp_move, tt | lp_settle, tt |
|---|---|---|---|
| 1 | one PMOS diode at 66 nA with 0.3 pF, copies against 52 and 40 nA, hold 2.5 us | 171.9 mV | 18.4 us |
| 2 | separate halves at 38 nA, each resting at half its decision current, hold 8 us | 111.2 mV | 13.7 us |
| 3 | as 2, sthold raised by the edge hold with LP high, and an lvt second stage on the falling half | 88.9 mV | 8.3 us |
| 4 | as 3, an lvt NMOS for the rising half's pull-down on hld | not run | |
| kept | as 3 with a plain PMOS in the falling half's second stage | 111.3 mV | 8.3 us |

In attempt 1 the decision needed 70 to 80 mV of VSG travel, because the PMOS diode's subthreshold slope is about 55 mV an e-fold, not the 35 mV of a steep device, and each return to the low-power range came while the booster's bias nodes still lagged VIN. In attempt 2 VOUT climbed back to +58 mV after the takeover, because the booster's sink-side PMOS pulls the pass gate down while its gate lags VIN, and the replica that cancels it in the full range stays shorted to its diode for 2 us after a range change. Attempt 3 went in at commit 4099d93, but at ff_hot the lvt PMOS of the falling half leaked past its 84 nA sink at rest, so the full range stayed on through the whole ripple run (ripple_full_on_us 50 us) and every low-power edge. A plain pfet_01v8 there costs 22 mV on the falling edge at tt and keeps the low-power range at every corner. Attempt 4 gained 13 ns at tt, but at ff_hot the lvt leakage likewise held hld low at rest, so it was dropped. The rest of the time is the sense's own travel, and a faster takeover needs either a steeper sense device or a smaller fraction of the bias, which mismatch does not allow against the ripple's 63 mV/us.

The rising sense no longer holds the full range through a slow ramp. With LP high a 100 us ramp with EN tied to VIN overshoots 9.9 % at tt and 12.6 % at ss_cold (startup_lp, commit 4099d93), so the ramp rows depend on the undervoltage lockout, whose enok edge starts the start-up hold.

## Lockout released without the generator
The lockout's wait for the generator (previous note) cost more than the settling margin at ss_cold. `signoff sim` at commit d9f244e gave 24.32 us of settling for startup_lp and 18.26 us for startup_full at ss_cold, against the 20 us rows. The generator condition is gone. The replica is now switched from VIN by a 1/0.15 PMOS on bias_enb, the sink by an NMOS on bias_en, and ok is held at VSS while EN is low, so the lockout still draws nothing then (commit 096cc1c). Taking the lvt switch out moved the thresholds by under 1 mV (uvlo at ff_cold_bottom, 1.3722 V rising and 1.3234 V falling against 1.3723 V and 1.3242 V), so the replica keeps its seven units.

A first version left the replica connected to VIN and only switched the sink. It released enok with EN, but an EN edge at a steady VIN under the threshold found the replica's gates charged, and at ff_cold_bottom and 1.35 V enok stayed high for 28.7 us, until the 17 nA sink had drained them, with VOUT up to 1.318 V (scratch run of the EN step). With the reset the same edge keeps enok low, and the replica costs 1.5 to 2.7 us of charging after EN at the bottom of the rail. `signoff sim` at commit 096cc1c, extracted core:

| Corner | startup_full settle (us) | startup_lp settle (us) | Ramp overshoot, full / low-power (%) |
|---|---|---|---|
| tt | 4.83 | 9.77 | 0.19 / 1.10 |
| ss_cold | 6.52 | 12.57 | 0.00 / 1.31 |
| ss_hot | 5.24 | 13.17 | 0.00 / 1.35 |
| ff_hot | 3.65 | 7.74 | 0.00 / 1.23 |
| ff_cold_bottom | 5.20 | 8.16 | 0.17 / 0.94 |
| sf_cold_bottom | 6.44 | 9.85 | 1.27 / 1.29 |
| tt_cold_bottom | 5.61 | 10.26 | 0.12 / 1.07 |
| fs_cold_bottom | 6.75 | 10.69 | 0.00 / 1.37 |

The start-up overshoot is at most 1.69 % (startup_lp, ff_hot). At ss_cold the settling is 2.5 us longer than the 4.0 us (full) and 0.6 us longer than the 12.0 us (low-power) of the circuit before the lockout, which is the replica's charge. The connected replica of the first version gave 4.01 and 11.96 us there. The dropout bench finds the lockout released at the dropout point (192.9 mV at ss_cold, 187.2 mV at ss_hot), and iq_lp and iq_full at tt read 17.799 and 94.714 uA, against 17.800 and 94.717 uA at commit d9f244e.

## Low-power release from a short mended by the limit's flag
The low-power range took 26 to 38 us to recover from a released short (note above). The limit now raises a flag while its mirror sources into the gate, and the flag discharges the range switch's edge hold, so the full range holds through the short and for about 8 us after its release, as after a supply edge. With a 0.42/20 sink on the flag the short bench's 150 us transient operating point failed at ss_cold ("timestep too small" at the first time point, in the deep n-well diode of colrail_wells), while the same bench ran at the commit before. With a 0.42/8 sink it runs, and the low-power release settles in 7.0 us at ss_cold against 38.1 us (`signoff sim` of short on a working copy of commit 2fab9cd with the change). At tt the 0.42/20 version gave 2.7 us against 29.2 us. The failure is the same fragility of the whole regulator's first time point that the note on operating points describes.

## Loop benches lost their Newton points with the limit's flag
The `signoff run` of signoff/colrail.toml at commit 021751d found no Newton operating point for loop_lp at three corners and for loop_full at ss_hot, and each load fell back to a transient operating point, which the loop benches refuse. Scratch copies of the tt deck converged with colrail_ilim removed, and with the range switch of commit bff4303, which has no input for the flag, but not without the lockout. The limit's mirror diode carries nothing below the limit, so Newton iteration can move det away from VIN, turn on the flag's copy and hold the full range, and no state near the seed satisfies both ranges. A 5 MOhm res_high_po from VIN to det pins det while the mirror is off and takes 0.1 uA once it acts. With it the tt deck converges, and loop_full and loop_lp find every point at tt and ss_hot (`signoff sim` at commit b4f2f91).

## Low-power supply ramp at ff_hot
With the lockout and the two-sided edge sense, a 100 us VIN ramp with EN tied to VIN and LP high overshoots 5.15 % at ff_hot (`signoff run` at commit 021751d), against 5 %, and at most 1.35 % at the other corners and the cold crossings. At ff_hot the lockout releases at 1.26 V, the 10 us start-up hold ends near 1.46 V, and VIN still rises at 19.5 mV/us for 25 us in the low-power range. The booster's sink-side bias node lags VIN by about 40 mV behind its 0.5 MOhm, its coupled PMOS carries about three times its standing current, and VOUT climbs about 0.11 V per volt of VIN until the ramp stops. Three attempts (`signoff sim` at ff_hot on working copies of commit b4f2f91):

| Attempt | Change | Ramp overshoot | Cost |
|---|---|---|---|
| 1 | lockout release starts the 10 us start-up hold (as built) | 5.15 % | |
| 2 | start-up hold capacitor 1.5 times larger | 5.23 % | startup_lp settles in 27.1 us at ss_cold |
| 3 | rising edge sense with 1.6 pF, deciding near 15 mV/us | 1.54 % | 49 us in the full range under 100 mV of 100 kHz ripple, and startup_lp settles in 19.7 us |

The third attempt shows the conflict that the review of this change found by hand: a ramp of 16 to 20 mV/us is slower than the 63 mV/us of the ripple, so no slope threshold sees the one and not the other. Attempt 1 stays, and the row is listed in signoff/pending.
## Low-power re-enable overshoot at ff_hot
startup_lp only started from a discharged output, so nothing raised EN again while VOUT was still charged. With a 0.5 us EN drop added to its 0.05 mA run, the second start overshot 4.20, 3.40, 4.31 and 5.34 % at tt, ss_cold, ss_hot and ff_hot (`signoff sim` of startup_lp at commit 224b5d3), and 5.14 % at the crossing ff_hot_bottom. While EN is low, VOUT sags only to about 1.1 V and the gate is pulled to VIN. When EN returns, the OTA drives the gate through the pass device's threshold at about 2 V/us, faster than VOUT can answer through 100 pF, so the gate reaches 1.435 V against its settled 1.566 V (ff_hot) while VOUT is still at 1.16 V. VOUT then passes 1.30 V with the pass device carrying several times the load, before the OTA has pulled the gate back.

Copies of that ff_hot deck, each with one change, run in ngspice on the extracted core, sorted the causes out:

| Change | Re-enable overshoot |
|---|---|
| none | 5.34 % |
| sthold not raised by the start-up hold | 5.31 % |
| range held in the low-power range through the hold | 5.23 % |
| booster's source side never shorted | 4.93 %, and the first start settles in 20.2 us |
| full-range tail off during the hold | 10.88 % |
| tail 1.5 times the full range's during the hold | 4.13 % |
| tail twice the full range's during the hold | 3.29 % |

The start-up hold and the held booster are not the cause. What decides the overshoot is how fast the OTA can pull the gate back once VOUT has passed its target, so a stronger tail helps even though it drives the gate down faster too. The first attempt added a third 16 uA tail mirror during the start-up hold in both ranges. It gave 2.57, 2.15, 2.68 and 3.29 % (signoff run on a working copy of commit 224b5d3), but in the full range the tail step at the end of the hold dipped VOUT by 8 mV at ss_hot in the function bench (function 0.61 % against 0.31 %), so the second attempt switches the extra tail by LP as well. The low-power figures stayed the same, and the full range starts as before. Its mirror was first a copy of the full range's 32/4, whose gate on IBIAS added 1.6 mV to range_to_full_excursion at ss_cold (19.78 against 18.20 mV), so it is now a 20/2 that carries the same current with a third of the gate. The signoff run of commit 7e30889 reads 2.55, 2.18, 2.63 and 3.27 % at the four corners, with every row that was met still met. startup_lp_ramp_overshoot moved from 5.068 to 5.087 % at ff_hot, supply_step_lp_move from 115.9 to 115.7 mV at ss_hot, and range_to_full_excursion from 18.20 to 18.71 mV at ss_cold. With the first attempt the EN drop was also varied at ff_hot: 3.54, 3.45, 3.29, 3.02 and 2.09 % for drops of 0.2, 0.3, 0.5, 1 and 2 us (5.34, 5.35, 5.34, 5.27 and 2.86 % before). A full-range re-enable at 0.1 mA, which no row judges, overshoots 4.42 % at ff_hot in a scratch run.

## CI time doubled by the supply-step, limit and lockout blocks
The signoff run of signoff/colrail.toml at commit 778aac2 (`/usr/bin/time -v signoff run signoff/colrail.toml -j 8`, alone on this 8-core machine) took 33:23 of wall time and 14,032 CPU-s (user plus system): 1,729 s in the spec rows and 274 s in the faults, after the first attempt below had already taken the model's mismatch samples out. The time from the first to the last file of each run folder gave each bench's job-seconds: the 240 accuracy mismatch staircases 5,137 s, supply_step 1,363 s, loop_full 748 s, short 630 s, loop_lp 564 s, range_change 515 s, model_curves 463 s, psrr 389 s, the two start-up benches 696 s and model 302 s, 12,620 s in all. Four causes stood out.

- **The body-bias generator in the model's DC sweeps.** Newton iteration failed at every point of the low-power OTA sweep at ss_cold and fell back to gmin stepping: 89,576 iterations and 133 s for one supply's sweep of 51 points, eight supplies in model_curves. With VBN and VBP held by sources at the generator's own levels the same sweep took 10 s with no gmin stepping; rshunt = 1e12 then took the 1.65 V sweep from 40 to 17 s. Each of the model bench's 30 mismatch samples also needed gmin stepping, about 40 s a sample at ss_cold, and they feed only the yield table.
- **The print step as the largest step.** ngspice caps the time step at the print step when no larger one is given, so `tran 20n 120u` takes at least 6,000 points however settled the circuit is. supply_step ran six such records a corner, short two at 10 ns, range_change one of 240 us at 20 ns.
- **Seeds far from the point.** The loop benches seeded every load's Newton point from the lightest load's transient start. At ss_cold the 3 mA point spent 77 s in gmin and source stepping before it failed and took a transient start of its own, and the 10 mA point needed gmin stepping at each of its five operating points.
- **Faults in slow benches.** The Miller capacitor returned to VIN left the loop bench in gmin and source stepping at every operating point: after 7 minutes it had finished one corner of four. The ideal-OTA fault reran model_curves, the longest model bench.

**First attempt (commit 778aac2).** The mismatch samples moved to a bench of their own, model_mismatch, which no row judges, so `signoff run` leaves it out and `make yield` runs it with `signoff sim`. The OTA's sweeps hold VBN and VBP at the generator's levels at the supply's 1 mA gate; over a sweep the generator's VBP moves by 2.5 mV, and holding it moved the OTA's output current by at most 0.19 nA of about 120 nA, some 6 uV at its input. The model rows at the four corners moved by at most 17 uV (model_curves at ss_cold went from 861 s of wall time and 1,298 CPU-s, alone with its two threads, to 204 s for the four corners at once). The ideal-OTA fault is judged by the locked model_loadreg row on the model bench, which now fits the corner's VIN alone (1.7 to 3.7 mV against 2 mV at three corners), and the accuracy staircases run with trtol = 70, which gives back the default truncation-error tolerance under the tenfold tighter reltol (err_pct at tt 0.3169 to 0.3205 %, 3,430 to 1,936 accepted points). The Miller fault went to step_full_droop, which missed: the full-range step on the faulted circuit rings on at tt, its post finds no settled level, and a row with no value at one corner does not count as caught.

**Second attempt (commit 51a95ae).** The transient operating points step by up to 1 us instead of 100 ns: their end only seeds the Newton solution, which came out the same to the printed digit in step_full at ss_hot for half of the start's Newton iterations. The loop benches seed each load from the one before (loop_full at the four corners: 748 to 122 job-s, every margin the same to the printed digit). The accuracy staircases step by up to 5 us (28 % fewer points, level means within 8 uV). supply_step, short and range_change step by up to 100 ns: against the print-step cap, the supply-step moves changed by under 0.6 mV and its settling times by under 0.02 us, the short currents by under 0.02 mA, the overshoots by under 0.03 % and the settling times by under 0.03 us, the range-change excursions by under 0.06 mV and its settling times by under 0.005 us, for a third, a fifth and a quarter of their CPU time. The Miller fault is judged by step_lp_droop, which gives a value at every corner (185 to 291 mV against 120 mV) in about a minute.

**Result.** `/usr/bin/time -v bash .ci/run` in fresh clones with the shared folder beside them and an empty HOME, alone on this 8-core machine, one after the other:

| Commit | Wall time | CPU time (user plus system) | colrail spec rows | colrail faults | colrail_ota | colrail_bbgen |
|---|---|---|---|---|---|---|
| 3502f01 | 39:23 | 14,835 s | 1,654 s | 567 s (4 faults) | 86 s of spec rows, 11 s of DRC | 6 s of DRC |
| a56c936 | 25:39 | 10,751 s | 1,251 s | 150 s (5 faults) | 84 s of spec rows, 8 s of DRC | 5 s of DRC |

Commit 3502f01 had taken 17:54 and 6,243 CPU-s on the machine on which it was first timed, so this machine runs the same CI about 2.2 times as slowly. On it the regulator's CI now takes 35 % less wall time and 28 % less CPU time than before the supply-step, limit and lockout blocks, with all five faults caught (the Miller fault by step_lp_droop, the ideal-OTA fault by model_loadreg). Against the signoff run of commit b48c4e4 every row moved by under 0.6 mV, 0.03 us, 0.02 mA or 0.01 % of output error, except the stretch row psrr, which rose at three corners (35.66 to 36.82 dB at tt, 32.88 to 33.79 dB at ss_cold and 33.16 to 33.52 dB at ff_hot; 31.08 dB at ss_hot in both). Its AC run starts from the operating point that the 1 us start leads to, so that point depends on the start's path by more than the other benches show; this was not traced further. The model's offset sigmas now come from `make yield`, which was not rerun here, so the datasheet's sigma column still names its earlier run.

## Pass device drawn
layout/colrail_pass.py draws the pass device as two rows of 161 fingers, one in an n-well at VIN for the source half and one in an n-well at VBP for the drain half, each with the sense finger at its centre beside the small device of the sense hold that shares its well (xmbs or xmbd). The MIM capacitors sit above the rows and not over them, because the kit's MIM rules do not allow them over poly, local interconnect or metal 1. The cell is 96.4 by 142.4 um, and its extraction adds 1,663 fF of wiring capacitance (`signoff run signoff/colrail_pass.toml` at commit 7a05bf6).

The script's own figure for the drop from the VIN pin to the VOUT pin at 10 mA is 22.43 mV, against the aim of 10 mV. Only 1.80 mV of it lies in metal, vias and local interconnect. The other 20.64 mV lies in the contacts to the p+ diffusion, which Magic's tech file gives 585 Ohm each: a 5 um finger has room for 14 of them on each strip, and the current crosses four strips (the source and drain of each half), about 2.06 Ohm in all. The finger width and strip width are set by the netlist, so no strapping removes it. A second drawing was made alongside (ten rows of 32 fingers in VIN and VBP well combs, gate bars at both ends of every finger, four contact columns on every source and drain strip). It computes 8.17 mV from the VIN pin to the VOUT pin at 10 mA, but the wide strips give mid 1,040 um2 of junction, VOUT 559 um2 and VIN 569 um2, against about 116 um2 each in the schematic. The drain half's forward-biased source junction, the emitter of the wells' vertical pnp, then has about twice the 232 um2 that the pnp list counts, and that pnp's collector current to the substrate comes out of the quiescent current, where iq_full_budget has 0.12 uA left. It was not taken, and the compact drawing stands. The kit's pfet model carries its own source and drain resistance (rdsw, about 55 Ohm per side for a 5 um finger), which likely covers much of this contact resistance already, so the dropout row that takes the whole 2.243 Ohm counts some of it twice and errs high.

Magic extracts the array as 332 single fingers. In the first signoff run of the regulator with the pass cell drawn, each accuracy mismatch staircase took about 53 s against 18 s with the schematic's two 160-finger devices, and the function bench 137 s against about 45 s, so CI would have run for well over an hour. With capacitance-only extraction every finger of a device sits on the same nets, so colrail/fingers.py merges them back into one instance with the summed width, junction areas and nf, and colrail.toml signs off on that netlist (its `extracted` key), which signoff matches against the schematic and against Magic's capacitance. The function bench at tt then took 41 s alone and read 0.3665 % against 0.3643 % with the schematic pass device.

## Drawn pass device ate the load-step peak margin
The signoff run of signoff/colrail.toml at commit 446b2c5, with the pass cell simulated from its merged extraction and the OTA and generator from theirs, met every row but two margin gates: step_full_peak_margin read 110.05 mV and step_lp_peak_margin 108.30 mV at ss_hot, against 108 mV (107.4 and 106.2 mV with the schematic pass device). The other rows moved little: pm_full 58.19 to 59.50 deg and gm_full 10.56 to 10.47 dB at their worst corners, psrr at ss_hot 31.08 to 30.82 dB, iq unchanged, and dropout_drawn_metal read 215.4 and 210.1 mV at ss_cold and ss_hot. The extraction adds 677 fF from rzc to VOUT, the coupling of the MIM plates' edges, to the 15.8 pF Miller capacitor, and about 0.16 pF to the gate's capacitance to the rails. The Miller capacitor was trimmed by 0.6 pF once before to take 1.5 mV off both peaks, so a trim of xcc4 by the drawn coupling is the first thing to try, but it would likely recover only about 1.7 mV of the 2.6 mV. The two circuit faults that patch colrail_pass.spice (the Miller capacitor to VIN and the sense drain to VOUT) also gave no value on the drawn cell, because a patched schematic no longer matches the unpatched drawing, so they must be planted in the layout script too. Because no margin gate may be eased, the regulator keeps the schematic pass device in colrail.toml until both are mended, and the drawn cell is signed alone in colrail_pass.toml.

The trim was then tried in a scratch copy with the drawn cell in the regulator, xcc4 shortened in both the netlist and the layout script, one `signoff sim` at the corner where each figure is worst:

| xcc4 (um) | step_full droop / peak, ss_hot (mV) | step_lp droop / peak, ss_hot (mV) | pm_full, ff_hot (deg) | gm_full, ss_cold (dB) | pm_lp, ff_hot (deg) |
|---|---|---|---|---|---|
| 45 x 38 (as drawn) | 105.47 / 110.05 | 105.33 / 108.30 | 59.50 | 10.47 | 67.42 |
| 45 x 30 | 105.48 / 108.29 | 104.57 / 106.81 | 57.69 | | |
| 45 x 25 | 105.49 / 107.15 | 104.14 / 105.84 | 56.51 | 10.39 | 65.02 |

The first line is the signoff run at commit 446b2c5. At 45 x 25 um (1.17 pF off, against the 0.68 pF that the drawing adds) every margin gate holds at its worst corner, with 0.85 mV, 1.5 deg and 0.39 dB to spare. It has not been run at every corner and row, so it is not in the design yet.

## Drawn pass device, open items
Two effects of the drawing are not yet in a simulation. The sense finger has a source strip of its own, about 44.8 Ohm from the VIN pin, where each pass finger shares its strips and sees about 88.6 Ohm. At the limit's 16 mA each pass finger carries about 100 uA, so the pass fingers lose roughly 4 mV more VSG than the sense finger, which would make the limit act some per cent earlier. Magic also gives the drain half's fingers a source area (0.7 um2 a finger), where the schematic has none, because colrail_wells models that junction with the pnp list. A simulation of the extraction with colrail_wells may therefore count the forward-biased junction twice. Both stand in signoff/pending.

## Low-power start-up at ss, 85 C, VIN 1.95 V
No sign-off corner and no crossing had slow devices, 85 C and VIN at 1.95 V together, and there the low-power start-up missed its 20 us: `signoff sim` of startup_lp at ss_hot with vdd 1.95 on commit b961c57 (extracted core) settled in 20.27 us at 0.05 mA and 19.86 us at 1 mA. The bench had also taken its final value from the 5 us before its EN drop at 70 us, while VOUT still crept 0.5 mV down, which read 19.95 us. It now runs its enable records 160 us past EN and judges both starts and the re-enable against VOUT's mean 145 to 155 us after EN, after a check that VOUT moved under a tenth of the band in the 10 us before, and the project row startup_lp_settle_ss_top judges this point.

At this point the start-up hold ends 13.8 us after EN, when full_on and sthold fall together. VOUT sat at 1.303 to 1.306 V and rose to 1.334 V within 0.3 us. The gate moved 25 mV up and then stood at 1.433 V, and VOUT came back at 1.6 to 2 mV/us. When the full range ends, ibst steps from 1.0 uA to about 0.13 uA, so its node rises about 65 mV, and the booster's sink-side bias node follows through 0.5 MOhm while its 4 pF hangs on VOUT. 1.5 us later it still sat 25 to 30 mV under ibst, so the coupled PMOS, in weak inversion, carried nearly twice its standing current into the NMOS mirror and pulled the gate down against the OTA's 2 uA tail. Copies of the light run in ngspice (20 ns step, circuit of commit b961c57) with one change each:

| Change | Overshoot | Settling to 1 % |
|---|---|---|
| none | 2.79 % | 20.21 us |
| bleeder's full-range share off with LP high | 1.92 % | 19.85 us |
| bleeder's full-range share kept through the release delay | 1.95 % | 25.99 us, from a second bump when it ends |
| the hold's 0.25 uA ibst sink kept through the release delay | 3.26 % | 25.48 us |
| third tail mirror never on | 2.76 % | 19.98 us |
| third tail mirror kept on 1.8 us after the hold | 1.64 % | 18.22 us, VOUT rising 7 mV when it ends |
| third tail mirror (18 uA) kept through the release delay | 1.65 % | 14.11 us |
| 2, 4, 6 and 9 uA more tail through the release delay | 2.49, 2.26, 2.09 and 1.91 % | 17.50, 15.98, 14.63 and 14.27 us |

The bleeder's step adds to the bump but does not set the slow return. A stronger tail does, as long as it lasts until the bias node has caught up: by the end of the release delay the step of the tail no longer moves VOUT (0.2 mV with 4 uA). Without the third tail mirror the case read 19.98 us, so that mirror only tipped it over the limit.

Attempt 1 (commit 5709952) switched the third mirror by unsettled instead of the hold, so its 18 uA ran whenever the full range ran with LP high and for the release delay after it. The point settled in 14.11 us, and the signoff run of that commit met every row met before, with supply_step_lp_move at 115.77 mV (115.72 mV before) and startup_lp_ramp_overshoot at 5.029 % (5.087 %). It also shortened range_to_lp_settle and the low-power release from a short. But the loop in those states had not been looked at, so loop_lp and loop_full were run with the extra tail's switch tied to VIN (`signoff sim` in working copies): the low-power loop kept 39.6 deg of phase margin at 50 uA at ff_hot (45.8 deg at tt), and the full range with 36 uA of tail 50.2 deg at 0.1 mA and 10.0 dB at 1 mA at ff_hot. That state already exists during the low-power start-up hold (the note on the re-enable above), but attempt 1 added it to every edge hold and short in the low-power range and the 11 us after them. It was not kept.

Attempt 2 (commit 2a2e874) leaves the third mirror on the hold and adds a fourth mirror of IBIAS, 8/4 for about 4 uA, switched by EN, unsettled and fulln, so it runs only for the release delay after the full range ends. With it forced on, loop_lp keeps 54.5 deg at ff_hot and 59.1 deg at tt, against 50 deg; 2 uA kept 59.6 and 64.0 deg but settled in 17.5 us. A latch that held the third mirror after the start-up hold only (ten devices) gave 14.14 us with range_change (tt, ss_hot) and short (ss_cold, ss_hot) as before, but left the 40 deg window in every low-power start, so it was not taken. The signoff run of commit 2a2e874 reads 16.09 us (0.05 mA) and 16.05 us (1 mA) at the point, and meets every row met before. The listed misses move by under 0.2 %: supply_step_lp_move 115.72 to 115.89 mV at ss_hot (`signoff sim` of supply_step at commit b961c57 against the signoff run), startup_lp_ramp_overshoot 5.087 to 5.049 % at ff_hot. range_to_lp_settle falls from 17.6 and 13.5 us to 0.43 and 0.37 us at ss_hot and ff_hot and range_to_lp_excursion from 10.3 and 10.4 mV to 8.2 and 8.3 mV, while range_to_full_excursion rises from 18.71 to 19.12 mV at ss_cold (limit 30). The new devices move the kit's mismatch draws again: the worst fixed-seed sample reads 1.14 % in the full range and 1.54 % in the low-power range (ss_cold, sample 8), against 1.24 and 1.43 % at commit 7e30889. `make crossings` at commit 2a2e874 keeps every crossing row's status except the release from a short at fs_cold_bottom, which is now met: the low-power release settles in 12.9 us (21.5 us at commit 7e30889), because it ends in the same handover, and the row reads 19.6 us from the full range. The low-power ramp overshoot falls from 6.59 and 7.44 % to 5.42 and 6.52 % at ff_cold_top_rc_high and ff_hot_rc_high, still over 5 %. At every crossing signoff sim also takes startup_lp_settle_ss_top with VIN at 1.95 V: 5.4 to 15.6 us (fs_cold_bottom).
