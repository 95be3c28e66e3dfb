Colrail design review
=====================

The plan was read in three rounds by reviewers who were given only the specification and the plan, and who worked concrete cases through it by hand calculation: the first round on the original plan (R1 to R11), a second reading of that plan (S1 to S5), and a review of the changed plan that went with the first transistor cut (C1 to C7). A fourth review read the landed netlists and loop benches of the first cut (D1 to D6). Later reviews of changed plans follow at the end. Every finding below was then checked against simulation. Figures in the first three tables come from the ``signoff run`` of ``signoff/colrail.toml`` on the schematic netlists of commit ade9cd0 (tt unless another corner is named), before any layout was drawn. Figures in the last table name their own run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - R1
     - With VREF on the non-inverting input the loop is positive, because the PMOS pass device inverts; VOUT stays at 0 or latches near VIN.
     - serious
     - FB on the OTA's non-inverting input, so OUT rises with FB; ports named ref and fb.
     - function (function_typ); loop_full and loop_lp, whose post fails on positive feedback at low frequency
     - function_typ 0.356 %; pm_full 66.2 deg, pm_lp 70.5 deg
   * - R2
     - A 0.1 to 10 mA step with 1 us edges needs 0.38 V of gate swing at tt; the linear OTA gives about 8 uA at 120 mV of error, so the hand model peaks near 155 mV at tt and 237 mV at ss_hot.
     - serious
     - Transient gate booster (VOUT coupled onto weak-inversion devices that work through the OTA's mirrors) and a tail boost that adds tail current far from balance.
     - step_full and step_lp at every corner, loop benches with the booster in place
     - full droop/peak 87.3/81.7 mV at tt, 108.9/105.5 mV at ss_hot; low-power 85.4/85.3 mV at tt, 106.7/107.9 mV at ss_hot
   * - R3
     - Low-power start-up at ss_cold with a 2 uA tail takes about 20.8 us against 20 us.
     - serious
     - colrail_range holds the full-range tail, bleeder and booster bias for about 5 us after EN rises.
     - startup_lp at ss_cold and tt
     - 4.20 us at tt, 7.64 us at ss_cold
   * - R4
     - An ideal current sink in the start-up and function benches pulls VOUT to about -0.9 V while EN is low.
     - serious (bench)
     - Resistive loads in the start-up and function benches; ideal sinks only where EN stays high.
     - startup_full, startup_lp, function
     - startup_full 2.55 us, startup_lp 4.20 us, function 0.356 %
   * - R5
     - The 3-sigma OTA offset of the first sizes (19 to 22 mV at VOUT) breaks the 32.5 mV accuracy budget.
     - serious
     - Pair 50/0.5 um a side; mirrors with comparable area; booster devices long and large, because their standing currents act like a second pair against the 1 uA low-power branches.
     - accuracy_full_mismatch and accuracy_lp_mismatch, 30 samples at every corner
     - worst of 30 at tt 0.616 % (full) and 0.859 % (low-power); worst at any corner 1.11 % (low-power, ff_hot)
   * - R6
     - A 100 us VIN ramp with EN tied high lets VOUT follow VIN and overshoot.
     - moderate
     - The tail boost was added; the ramp overshoot is still above the 5 % at which the plan asks for a fix, so it stays on the pending list. No row of the specification judges it.
     - startup_full and startup_lp, printed as ramp_overshoot_pct
     - 6.74 % full at tt, 5.09 % low-power at ff_hot (open)
   * - R7
     - Dropout at ss_cold comes near 280 mV if the gate stops at 0.35 V, and accuracy at 1.6 V and 10 mA then loses loop gain.
     - moderate
     - Pass device 1500 um a half; the dropout bench prints the gate voltage at the dropout point.
     - dropout at ss_cold and ss_hot; accuracy_full at the slow corners
     - 116 mV with the gate at 0.153 V (ss_cold), 105 mV with 0.205 V (ss_hot)
   * - R8
     - With a VIN ramp, VBP follows VIN, so a settling time taken from the ramp start can never meet 20 us.
     - moderate (bench)
     - The EN case is timed from the EN edge and the ramp case from VIN reaching 1.6 V.
     - bbgen_startup
     - 8.0 us at tt (EN case), worst 12.3 us at ss_hot
   * - R9
     - The VBN clamp needs the complement of EN, and colrail_range had no ports for the buffered levels.
     - moderate
     - colrail_range outputs en_b, enb_b and lp_b.
     - function, iq_full, iq_lp
     - iq_full 88.4 uA, iq_lp 17.0 uA
   * - R10
     - Low-power Gm is 16 to 21 uS, not 25 uS.
     - moderate
     - Covered by the booster and the tail boost.
     - step_lp at ss_hot and ff_hot
     - 106.7/107.9 mV at ss_hot, 106.2/106.5 mV at ff_hot
   * - R11
     - With EN high and IBIAS missing, the gate is held only by leakage.
     - noted
     - None: no row covers a missing bias, and a standing pull-up would cost quiescent current. The README states that IBIAS must be present whenever EN is high.
     - none
     - not simulated

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - S1
     - A Tian probe at FB leaves the booster loop closed, so it reads T_ota / (1 + T_boost) and can print a high margin while the real one is low.
     - serious (bench)
     - The judged probe sits in the wire from the OTA output to the pass gate, which carries the OTA's and the booster's current; the FB probe is printed only. A test keeps the probe copy of the top level equal to netlist/colrail.spice.
     - loop_full, loop_lp
     - at 0.1 mA and tt the gate probe reads 66.2 deg, the FB probe 103.5 deg
   * - S2
     - A body-bias generator that never starts is settled at once, so bbgen_startup reports about 0 us.
     - serious (bench)
     - Before timing, the post requires the final core voltage (at least 0.3 V), VBN and VIN - VBP (0.2 to 0.7 V) to lie outside the zero-current state. The same check runs in every bench that starts from an operating point. The start-up was also changed so that the zero-current state is no DC solution.
     - bbgen_startup and every other bench's post
     - core 0.615 V, VBN 0.421 V, VIN - VBP 0.422 V at tt
   * - S3
     - Junction currents in the VBP wells are partly counted as MOS diodes with no collector, so the substrate current is undercounted and iq_lp can pass while silicon fails.
     - serious
     - The drain halves' source junctions have as = ps = 0 and are represented by the kit's pnp_05v5 and npn_05v5 in colrail_wells, whose collectors reach the substrate and VIN. VBN and VBP are set by resistor taps of the generator's V_BE string, because a junction-fed well at 0.4 V carries only pA and would take about 0.5 ms to settle.
     - iq_full, iq_lp
     - well bipolar collectors 2.8 nA at tt and 24.5 nA at ff and 85 C (block operating point)
   * - S4
     - A booster that holds its coupling for over 5 us fights the start-up, because a rising VOUT turns its source side on.
     - serious
     - The source side's bias resistor is shorted while the pair is far from balance (a detector on a tenth of the input pair) and during the start-up hold; the sink side's resistor is shorted during the start-up hold.
     - startup_full, startup_lp
     - 2.55 us and 4.20 us at tt, 7.64 us low-power at ss_cold
   * - S5
     - A booster whose coupled NMOS sinks and PMOS sources at the gate has the wrong polarity and gives positive feedback.
     - serious
     - Already handled in the first cut: the coupled PMOS feeds the NMOS mirror's diode (gate pulled down as VOUT falls) and the coupled NMOS draws from the FB-side PMOS diode (gate pulled up as VOUT rises).
     - loop_full, loop_lp (gate probe), step_full, step_lp
     - negative feedback at every load and corner; pm_full 59.0 deg worst (ff_hot)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - C1
     - The Miller zero (about 2.8 MHz) sits inside the crossover band, so the high-frequency plateau beta Gm Rz reaches about 1 at 10 mA, and more at ff and -20 C.
     - moderate
     - Rz stays near 3.5 kOhm; a larger Rz lowered the gain margin to 6 dB at 1 mA in scratch runs. The ff and -20 C crossing is not in CI and has not been run.
     - loop_full (gain margin printed); the crossings run
     - pm_full worst 59.0 deg at ff_hot; crossings not run (pending)
   * - C2
     - The plan said the tail boost's excess is mirrored with a gain of 0.5, which would add only 5 % of tail.
     - moderate
     - The circuit mirrors the excess with a gain of 5 (loop gain 0.5, at most twice the tail); the plan's text was wrong and is corrected.
     - step_full, step_lp
     - see R2
   * - C3
     - The quiescent-current table did not add up, and its margins are under 20 %.
     - moderate
     - The table now gives design values and the measured totals, with the unitemised remainder stated. The margins stand at 11.6 % (full) and 15 % (low-power).
     - iq_full, iq_lp
     - 88.4 uA and 17.0 uA at tt
   * - C4
     - Miller coupling alone needs about 121 mV of droop at 85 C, so the row depends on the OTA and booster charge in the first 100 ns.
     - moderate
     - The booster's sink side now feeds the NMOS mirror's diode directly (one mirror instead of three), with four times ibst standing in each coupled device. The margin is 9 %.
     - step_full, step_lp at ss_hot and ff_hot
     - 108.9 mV worst droop, 107.9 mV worst peak
   * - C5
     - No-load phase margin is low (output pole below the crossover), and a handset load can release to zero.
     - noted
     - None: no load is outside both load spans of the specification; the figure is printed.
     - loop_full and loop_lp (pm_noload_deg)
     - 23.6 deg full and 19.1 deg low-power at tt; 17.7 deg worst (low-power, ss_cold)
   * - C6
     - Two 1 pF bias nodes through 2 MOhm add about 66 uVrms of kT/C noise in the low-power range.
     - noted (stretch)
     - 4 pF with 0.5 MOhm, same time constant.
     - noise (full range, 10 mA)
     - 31.5 uVrms at tt, 35.2 uVrms at ff_hot; the low-power range has no noise bench
   * - C7
     - The plan did not say whether the IBIAS diode stays connected while EN is low.
     - noted
     - Already handled: the diode stays connected, so the pin sits at one VGS; the README says so.
     - function (EN low at the start)
     - not printed

Review of the first cut
-----------------------

This review read the landed netlists and loop benches of the first cut. Figures come from the ``signoff run`` of each configuration in the CI run of commit 9b34cee, with the drawn core extracted (capacitance only) and the other blocks as schematics, worst over the four corners unless a corner is named, and from ``make crossings`` where the crossings are named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - D1
     - At 1 to 10 mA the gate-probe loop gain sits within a few dB of unity from 3 to 20 MHz and turns through -180 deg near 30 MHz: 5.9 dB of gain margin at 3 mA and ss_cold, 7.1 dB at tt. Drawn-core parasitics or a crossing could move the crossover onto -180 deg.
     - serious
     - Rz from 3.5 to 2.8 kOhm with a 1 pF MIM bypass, the third of three recorded attempts (design notes); rows gm_full and gm_lp (at least 10 dB) added to the project's configuration.
     - loop_full and loop_lp (gm_full, gm_lp, pm_full, pm_lp), step_full and step_lp; the crossings
     - gm_full 10.9 dB (ss_cold), gm_lp 19.8 dB (ss_cold); pm_full 53.6 deg (ff_hot); step_full droop 117.7 mV (ss_hot)
   * - D2
     - The body-bias generator's own Miller-compensated loop had no bench; its margins were quoted from runs outside CI.
     - serious
     - Command bench bbgen_loop on the generator alone: it splits the gate of the transfer device in the netlist that signoff supplies (schematic or extraction), checks that exactly that terminal moved, and runs Tian probes there from a Newton operating point.
     - bbgen_loop in signoff/colrail_bbgen.toml (bbgen_pm, bbgen_gm), every corner
     - 68.9 deg and 12.3 dB (ss_hot); 80.3 deg and 15.9 dB at tt
   * - D3
     - The OTA's tail boost is a regenerative loop (loop gain 0.5) and nothing showed that it never latches; the output's hysteresis alone cannot tell.
     - moderate
     - Bench ota_boost on the OTA alone, FB swept 100 mV each way of REF and back at 1 mV/ms in both ranges; the post fails on a side that stays on all the way back.
     - ota_boost in signoff/colrail_ota.toml, every corner and 30 mismatch samples at tt
     - hysteresis at most 0.012 mV, balance current shift at most 1.2e-4 %. The bench also showed that the FB-low side turns on only 56 to 77 mV below REF in the full range and not within 100 mV in the low-power range, because the booster's standing currents load the mirrors that the boost compares. The load-step rows are met without it, so it is recorded, not changed.
   * - D4
     - The crossings of process, supply and temperature outside the four corners had not been run.
     - moderate
     - ``make crossings`` runs each block's benches at eight crossings and writes signoff's verdicts into doc/; run on the schematic core and on the extracted core.
     - make crossings, make crossings-schematic
     - schematic core (commit a84abbd): every row met. Extracted core (commit 0adebb8): the first run missed startup_lp at ss_hot_rc_low (35.3 us) and found no Newton point at three cold crossings; after the longer hold and the per-load seeding every row is met, least margin in the full-range droop (117.8 mV at ff_hot_rc_high) and gain margin (10.6 dB at ss_cold_top)
   * - D5
     - No planted fault guarded the compensation.
     - moderate
     - fault_miller_to_vin returns the Miller capacitor to VIN. Its first runs never finished, because a transient operating point of a ringing loop is no equilibrium; the loop benches now seed Newton operating points from one settled start.
     - faults of signoff/colrail.toml
     - caught in CI; in a ``signoff sim`` of the patched copy pm_full fell to -21 deg at ss_cold and -19 deg at tt
   * - D6
     - The review document said the plan was broken by hand.
     - noted
     - It now says what was done: reviewers given only the specification and the plan read it and worked cases by hand.
     - none
     - not applicable

Review of the plan as changed for the drawn core
------------------------------------------------

The plan as changed for the loop repair, the drawn core, the block benches and the crossings was read by a reviewer given only the specification and that plan, working by hand. Its findings, checked against simulation:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - E1
     - The 1 pF bypass has its corner near 57 MHz, not 10 MHz as the plan said, so by hand it lowers the plateau by only 1.1 dB at 30 MHz, and a hand model of the full range at 10 mA and 30 MHz gives 3 to 9 dB of gain margin.
     - serious
     - The plan's wording was wrong and is corrected. The hand model does not hold against simulation: the -180 deg point lies at 20 to 36 MHz with the gain 11 to 16 dB under unity, and the gain margin falls monotonically above it at every load. The reviewer's alternative (roll the booster off above 5 MHz, Rz near 1.8 kOhm) matches the first and second recorded attempts, which lost the gain margin at 1 mA or the load-step rows.
     - loop_full at every corner and crossing (gm_full)
     - gm_full 10.9 dB at ss_cold, extracted core; worst crossing in the crossings tables
   * - E2
     - The gate-wire current check passes at any converged point, right or wrong, and a seeded Newton point that falls back to gmin or source stepping could land out of regulation.
     - moderate
     - At ss_cold 10 of the 30 operating points of loop_full did need source stepping. A point is now accepted only with VOUT within 5 % of 1.30 V, FB within 5 mV of VREF, the generator in its running window and under 10 nA in the gate wire. The accuracy, dropout, step and start-up benches are transients and need no operating point; psrr and noise (stretch rows) keep the transient start.
     - loop_full, loop_lp; tests of the post
     - every operating point of both loop benches accepted at the four corners
   * - E3
     - The tail boost's turn-on point is set by the pair's current ratio alone in weak inversion, so a boost mirrored with twice the gain (loop gain 1) would run away without hysteresis or a shift at balance, and ota_boost would pass it.
     - moderate
     - ota_boost also prints the peak VIN-port current over the sweep against its balance value; rows ota_boost_peak and ota_boost_peak_mc hold it under 2, because the boost at most doubles the tail. The reviewer's CPU estimate of 17 to 50 minutes did not hold: the bench takes 2 to 4 s a run.
     - ota_boost at every corner and 30 mismatch samples
     - peak ratio 1.13 at tt
   * - E4
     - The divider fault need not wait for the model: one unit dropped gives 1.35 V, 3.85 % high, which fails accuracy_full on transistors.
     - noted
     - fault_divider_unit is built and must fail accuracy_full; its effect on the model waits for the model and stays listed.
     - faults of signoff/colrail.toml
     - see the sign-off report
   * - E5
     - The plan's VBP text read as the transfer current across 15 units, which would give 1.36 V_BE.
     - noted
     - The text now says the string current, twice the transfer current, flows in the VBP string (15/22 V_BE).
     - bbgen_startup (VIN - VBP printed)
     - VIN - VBP 0.428 V at tt, 0.33 to 0.50 V over the corners

Review of the start-up hold and the loop benches' operating points
------------------------------------------------------------------

The start-up hold was lengthened after the review above, because the crossings showed a low-power start-up of 35 us (design notes). The plan with that change, the seeding of the loop benches' operating points, the peak-current row and the divider fault was read once more by a reviewer given only the specification and the plan, by hand. Its findings, checked against simulation (``make crossings`` at commit 0adebb8 on the extracted core, and ``make signoff``):

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - F1
     - With resistors and MIM low and an early buffer trip, the 10 us hold could end about 0.9 us before the booster's bias node recovers, and the leftover charge would upset VOUT at the end of the hold.
     - moderate
     - None beyond the longer hold: the measured start-up at the low-RC crossings settles well inside the limit, with the end of the hold included in the settling time. The reviewer's alternative, a hold timed from a copy of ibst, would track the recovery better and is kept in mind for a later change of colrail_range.
     - startup_lp and startup_full at ss_hot_rc_low, ff_hot_bottom and ff_cold_bottom
     - startup_lp 6.8 us at ss_hot_rc_low, worst 11.0 us at any crossing (ff_hot_rc_high) and 12.0 us at the corners (ss_cold)
   * - F2
     - The plan text still described one seed and the gate-current test alone, which passes every converged point; a point in the generator's zero-current state would regulate VOUT and FB normally.
     - serious (text)
     - The plan now states the seeding, the fallback to a start at the load itself and every acceptance window; the generator windows were already checked by the post at every operating point.
     - loop_full and loop_lp; tests of the post
     - every operating point of both loop benches accepted at the four corners and eight crossings
   * - F3
     - The peak-current figure of ota_boost and its limit were not in the plan.
     - noted
     - Added to the bench table (at most 2).
     - ota_boost
     - 1.28 worst (ff_hot), 1.23 worst of 30 mismatch samples
   * - F4
     - The plan said the divider fault waited for the model; the model's agreement row could not see that fault, because the model is refitted from the faulted copy.
     - noted
     - The fault is built against accuracy_full; the plan now names the model's predicted output error as the figure it must move.
     - faults of signoff/colrail.toml
     - caught (accuracy_full)

Review of the supply feedforward
--------------------------------

The supply feedforward in colrail_range (second attempt at PSRR, design notes) changed the plan. That plan was read by a reviewer given only the specification and the changed plan, by hand. Its findings were checked against the ``signoff run`` of ``signoff/colrail.toml`` on commit 6284fd4 with the feedforward applied, on the extracted core, and against ``signoff sim`` of the function bench where named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - P1
     - The sources and sinks add about 1.3 uS at the gate, so across the full-range load span the net gate current drifts by about 0.6 uA, 3.7 mV at VOUT by hand. Their mismatch adds about 0.27 uA sigma, 1.7 mV at VOUT. A model fitted without colrail_range on the held gate would miss both.
     - moderate
     - The model's OTA runs and mismatch runs already hold colrail_range's gate port on the held gate, and the plan now says so. The longer devices proposed (8/2 and 64/2 in the differentiator) were not tried, because accuracy stays far inside 2.5 % and longer differentiator devices lowered the mirror pole in the second attempt.
     - accuracy_full and its mismatch run; model rows; ``make yield``
     - accuracy_full worst 0.27 % (ff_hot), worst of 30 samples 0.82 % (ff_hot), against 0.19 % and 0.55 % before; model_loadreg at most 0.097 mV
   * - P2
     - The replica's bias falls to 0.25 uA in the low-power range and slews back through 1 MOhm, so on the return to the full range the gate is about 1.5 uA short and VOUT sits about 9 mV high for about 7 us.
     - minor
     - Keeping the replica bias at 0.75 uA in both ranges was tried and lowered the ss_cold peak only from 53.6 to 47.5 mV, so it was not kept. The overshoot is stated in the datasheet's operating notes.
     - function at ss_cold (``signoff sim``), function rows
     - range-return peak 42 to 54 mV above 1.30 V, against 30 mV at ss_cold before; function row 0.45 % worst
   * - P3
     - The plan's 5 uVrms of added noise is low; kT/C on the replica's gate and the 8x copy of the differentiator's bias noise give about 11 uVrms by hand.
     - minor (stretch row)
     - The plan now gives the measured addition.
     - noise
     - 35.0 uVrms at tt and 39.6 uVrms at ff_hot, against 31.3 and 35.0 before, 16 to 19 uVrms in quadrature
   * - P4
     - The text gave 6.5 uA for the feedforward and the budget row 6.6 uA.
     - minor (text)
     - The text now reads 6.6 uA.
     - iq_full_typ
     - 94.8 uA at tt (limit 100)

The reviewer found nothing in loop stability at every load, the low-power range, dropout, the start-up hold, disable, load steps or temperature. It could not work through the order in which the sources and sinks switch off when LP rises, and pointed at the function bench. Its change to the low-power range at 125 us keeps VOUT between 1.294 and 1.306 V at ss_cold, as it did before the change (1.293 to 1.305 V).

After this review, ``make crossings`` at commit 6141a6b on the extracted core showed the hazard of F1 at ss_hot_rc_low. The booster's bias node was still recovering when the short hold ended, and its late bump left the 1 % band, so startup_lp settled in 29.7 us there (design notes).

Review of the start-up hold's recovery sink
-------------------------------------------

The fix adds a mirror of IBIAS that sinks from ibst while EN is high and the hold lasts. The plan with that change was read by a reviewer given only the specification and the plan, by hand, while the sink was 0.5 uA. Its findings were checked with ``signoff sim`` at the crossings, and with ``make crossings`` on the extracted core at commits c2c87b3 (0.5 uA) and 24c2b15 (0.25 uA), whose figures the last column gives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - H1
     - If the pump leaves the same charge on ibst whatever the sink, 1.25 uA in place of 0.75 uA cannot clear it within a short hold, so the 13 mV bump only moves earlier, to 17 to 25 us after EN.
     - serious
     - None beyond the sink. In simulation the larger sink also holds the pump down during VOUT's rise (ibst peaks at 1.81 V with 0.25 uA more, against 1.94 V), and the bump shrinks and comes earlier, inside the 1 % band. The hold timed from a copy of the booster, which the reviewer proposed, has not been built. The case of LP rising a few us after a full-range hold was not simulated.
     - startup_lp at ss_hot_rc_low, extracted core
     - bump 11.1 mV about 23 us after EN, 1.9 mV inside the band; settling 7.0 us
   * - H2
     - The extra sink raises the booster's coupled PMOS current while its NMOS copy stays at 3 uA, so about 2 uA more is pulled from the gate during the hold; at 85 C that is about 1.2 % at VOUT, and the start-up cannot settle before the hold ends.
     - moderate
     - Confirmed at 0.5 uA, at the crossing with the longest hold (ff_cold_top_rc_high), where startup_lp took 21.9 us. The sink was halved to 0.25 uA, and the offset then stays inside the band.
     - startup_lp and startup_full at every crossing, extracted core
     - startup_lp 10.2 us and startup_full 1.9 us at ff_cold_top_rc_high

Review of the range change and supply ramp
------------------------------------------

The change switches the supply feedforward at its sources, splits the replica's bias diode by range and shorts the replica's gate on the return to the full range, for the new range-change and supply-ramp rows. A first cut had been simulated on a working copy when the plan with that change was read by a reviewer given only the specification and the plan, by hand, and the findings were worked into the circuit before it landed. The last column comes from ``signoff sim`` of the named benches at the four corners on the extracted core, at commit c2b33f8 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - G1
     - A 100 us VIN ramp with EN tied to VIN, LP high, ff and 85 C. The hold's delay node trails the buffered EN by 0.28 V, so the hold ends near 0.57 V of VIN, before regulation. The booster's sink-side bias node then lags VIN by about 39 mV, its coupled PMOS carries 2.4 times its standing current, and the 2 uA tail cannot cancel it (5.44 % in the first cut).
     - serious
     - A VIN slew sense (2 pF into an NMOS diode mirrored 50 times against a weak pull-up) keeps the range switch in the full range while VIN rises. Shorting only the booster's bias nodes during the ramp, as the reviewer proposed among other options, raised the figure to 7.4 %, because ibst then dragged the node's 4 pF up the ramp.
     - startup_lp and startup_full, ramp case, every corner
     - low-power ramp overshoot 3.52, 2.98, 1.74, 2.35 % and full range 2.64, 2.08, 0.21, 1.77 % (tt, ss_cold, ss_hot, ff_hot)
   * - G2
     - LP falls at ss and 85 C. VOUT settles within 2 mV in 5.9 us against 5 us. The reviewer traced it to the booster's bias nodes, which must move 45 mV through 0.5 MOhm when ibst steps from 0.25 to 0.75 uA.
     - serious
     - The short of the booster's bias nodes that the reviewer proposed was built and made it worse (8.1 us). The waveforms showed the replica's gate 10 mV off 5 us after the edge: its short, an NMOS gated by the RC node itself, opened about 0.5 us after the edge. The short is now gated through two inverters (fullhold) and lasts about 2 us.
     - range_change, every corner
     - range_to_full_settle 0.70, 0.56, 1.04, 0.69 us
   * - G3
     - The replica's diode now runs at a third of the booster's current density, so its transfer of VIN ripple at 100 kHz no longer copies the booster's, and PSRR falls to an estimated 25 to 33 dB.
     - minor (stretch row)
     - Confirmed in part: PSRR fell from 35.4 to 38.4 dB to 32.0 to 33.9 dB. A diode of L = 12 at the booster's density restored 34.4 to 37.8 dB but pushed the ramp overshoot to 5.2 % (full range, tt) and 6.8 % (low-power range, ss_cold), so it was not kept (design notes). PSRR stays above the stretch row's 30 dB.
     - psrr, every corner
     - 33.5, 33.9, 32.3, 32.0 dB
   * - G4
     - An LP pulse of about 1 us: the replica short's delay node never charges past half of VIN, so the return gets no short, and the kick on the replica's gate recovers through 1 MOhm for several us.
     - minor
     - A PMOS sets the delay node to VIN at once outside the full range.
     - none of the rows, whose LP edges are 50 us apart; the change was simulated in range_change at the four corners
     - no change in range_change (excursions 9.7 to 18.7 mV)

The reviewer could not net the channel charge of the sinks and the kick on the shared IBIAS line against the 30 mV excursion rows, which the bench now measures (range_to_full_excursion 15.3, 18.7, 15.4 and 10.8 mV; range_to_lp_excursion 11.1, 9.7, 13.2 and 13.5 mV). It also could not reconcile the full range's lower ramp overshoot with the change as described. We have not found the mechanism either, and rely on the rows at the corners and crossings. It found no fault in the quiescent current, the loop gain at the cold corners, the droop at ss and 85 C, the edge into the low-power range, the switches' headroom, enable and disable, or noise.

Review of the load-step margin and the pass device's size
---------------------------------------------------------

The change shrinks the pass device to 800 um a half, raises the full-range booster bias to 1.0 uA once the start-up hold has expired, takes the full-range tail and bleeder to 18 uA, sets Rz to 3.5 kOhm and Cc to 15.8 pF, and grows the feedforward's replica and differentiator to follow. It also carried the VIN slew sense of the range switch. The sweep that chose it had run on working copies, and the merged circuit had been simulated at a few corners, when the plan with the change was read by a reviewer given only the specification and the plan, by hand. The last column comes from the ``signoff run`` of ``signoff/colrail.toml`` at commit b80c1e5 and from ``make crossings`` on the extracted core at the same commit, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - K1
     - At 1.6 V and ss the 800 um device needs a gate of about 0.23 V for 15 mA, below the 0.25 V floor of the model's pass sweep and across the knee where the OTA's output mirror leaves saturation, so the model's full-range fit must bend and model_loadreg at the ss corners is at risk.
     - moderate
     - Confirmed: model_shape read 0.328 mV at ss_cold against 0.25 mV, with the fit residual at 400 uV. The full range's OTA terms are now fitted up to 11 mA.
     - model_curves at ss_cold and ss_hot (``signoff sim``, commit with the change)
     - shape_err_mv 0.070 (ss_cold), 0.098 (ss_hot)
   * - K2
     - The 108 mV rows are shown only at ss_hot, where Rz is high and the booster's kick largest; with resistors low at the hot crossings the kick falls and the peak may pass 108 mV.
     - moderate
     - None needed: the hot crossings with resistors low stay inside 108 mV.
     - step_full and step_lp at ss_hot_rc_low and ff_hot_bottom (make crossings)
     - step_full 101.4/100.7 and 101.7/103.9 mV, step_lp 102.2/102.1 and 102.0/104.4 mV (working copy of the load-step change)
   * - K3
     - If the replica's bias follows ibst during the hold (0.75 uA), the replica sources 2.25 uA against a 3.0 uA sink, 1.55 uA out of the gate in all, close to the 2 uA that once held a start-up outside 1 % at the longest hold.
     - moderate
     - None: the replica's bias is a mirror of IBIAS of its own and runs at 1.0 uA during the hold, so only the booster's deferred 0.25 uA is missing there. Start-up at the longest hold stays inside the row.
     - startup_lp and startup_full at ff_cold_top_rc_high
     - startup_lp 10.0 us (working copy of the load-step change); startup_full and startup_lp met at every crossing
   * - K4
     - loop_lp is not reported after the change, and Rz and Cc raise the low-power plateau by 1 to 1.7 dB.
     - moderate
     - None needed.
     - loop_lp at every corner and crossing
     - gm_lp at least 18.4 dB, pm_lp at least 66.2 deg
   * - K5
     - The feedforward's sources give 7.0 uA and its sinks take 6.8 uA, 0.2 uA into the gate that comes and goes with each range change; the 10x differentiator is not explained.
     - minor
     - None: the differentiator's sink is one finger short on purpose, because its short-channel output runs light near VIN and 20 fingers put the no-load FB error at fs, 85 C, 1.6 V at the loop bench's 5 mV; 10x was needed for PSRR with the smaller pass device (design notes). The range-change rows hold the effect.
     - range_change and psrr at every corner
     - range excursions 7.7 to 13.4 mV; PSRR 30.6 to 33.8 dB
   * - K6
     - The slew sense releases up to about 34 us after VIN stops at ss, -20 C, so an EN edge soon after a ramp may start in the full range and drop into the low-power range late; its threshold spreads from about 1 to 6 mV/us.
     - minor
     - None built. The low-power ramp's printed settling grows to 33 us at ss_cold for that reason. No row judges an EN edge shortly after a ramp, and this case was not simulated.
     - startup_lp (ramp case, printed settling)
     - ramp_settle_us up to 39 us (ss_hot), printed only
   * - K7
     - The plan gave dropout as both 191 and 193 mV, left out the hot dropout, counted the booster's currents as four times ibst where three flow, and had an out-of-date crossover range.
     - minor (text)
     - The plan's figures now name their run.
     - dropout at ss_cold and ss_hot
     - 195.4 and 189.3 mV

After this review, ``make crossings`` found two cases at -20 C and 1.6 V that it had not raised: the supply ramp overshoots at ff_cold_bottom and sf_cold_bottom, where ibst collapses below about 1.4 V of VIN, and the full-range loop bench finds no point at 10 mA at sf_cold_bottom, where FB sits 5.86 mV under VREF. Both are in the design notes and in signoff/pending.

Review of the supply edges, the current limit and the undervoltage lockout
--------------------------------------------------------------------------

The plan gained an edge sense on VIN in both directions, a current limit with a sense device beside the pass halves, an undervoltage lockout on EN, and the supply feedforward as a block of its own. It was read by a reviewer given only the specification and the changed plan, who worked five cases by hand (a short at ff, 85 C, 1.95 V and at ss, -20 C, 1.6 V, the low-power supply step at ss and 85 C, the 100 us ramp at ff and -20 C, the 10 mA point at sf, -20 C, 1.6 V, and the quiescent-current budget). No circuit of the change had been simulated when it was read. The fixes were then worked into the circuits. The last column comes from the ``signoff run`` of ``signoff/colrail.toml`` at commit 021751d on the extracted core, worst over the four corners, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - R16-1
     - In a short from 10 mA the limit loop has no dominant pole. The gate's 16 pF to VOUT dominates only up to the Miller zero near 2.9 MHz, and above it the gate sees Rz and about 2.5 pF of pass gate. The hand estimate crosses unity at 40 to 85 MHz with 0 to 19 deg of phase margin.
     - high
     - 20 pF with 2 kOhm on isense; loop_limit breaks the loop in the limit's output wire, with VOUT held at 0 V through 1 ohm and at 1.235 V.
     - loop_limit (limit_loop_pm, limit_loop_gm)
     - 54.2 deg (ff_hot) and 23.5 dB (ss_cold) at worst
   * - R16-2
     - In dropout at 10 mA (ss, -20 C, about 1.48 V) the pass device is in triode at 195 mV while the sense device, its drain near VSS, is saturated. The sense reads 1.9 to 2.2 times high, so the limit acts at the dropout point.
     - medium
     - The sense drain is held at VOUT by a common-gate pair of lvt PMOS biased from a 0.63 um copy of the sense finger, which needs no bias line.
     - dropout (dropout_with_limit), limit (limit_knee)
     - dropout 192.9 mV (ss_cold) and 187.2 mV (ss_hot), as without the limit; 5 % point 16.5 to 17.8 mA
   * - R16-3
     - VIN current in the short: about 22.5 mA at ff, 85 C and 23.5 mA at ss, -20 C by hand, inside 30 mA once R16-1 is fixed.
     - none
     - None needed.
     - short (short_supply)
     - 20.2 to 21.0 mA
   * - R16-4
     - Release of the short: the Miller network holds VOUT near 0.4 V right after release and the OTA slews it up, and no path to an overshoot above 5 % was found by hand.
     - none
     - None needed for the overshoot. The low-power range then took 26 to 38 us to settle, which the review did not foresee, and the limit now raises a flag that holds the full range through a short and about 8 us after it (design notes).
     - short (short_release_overshoot, short_release_settle)
     - overshoot at most 1.23 % (ss_hot), settling at most 15.3 us (ss_cold)
   * - R16-5
     - The rising slew sense trips at 1 to 6 mV/us, which a 100 us ramp needs, but 100 mV of 100 kHz ripple on VIN reaches 63 mV/us and would hold the low-power range in the full range for much of each period. No one slope threshold passes the ramp and rejects the ripple.
     - high
     - The lockout's release starts the start-up hold, and both edge senses decide near 150 mV/us with 0.16 and 0.13 pF. A ripple case at 1.6 and 1.95 V in the low-power range holds the full range off (supply_ripple_full_on). The low-power 100 us ramp still overshoots at ff_hot, where the hold ends with VIN 0.5 V short of its final level.
     - supply_step (ripple case), startup_lp (ramp)
     - 0 us in the full range under ripple at every corner (``signoff sim`` at commit 9121744); low-power ramp overshoot 5.15 % at ff_hot, missed and pending
   * - R16-6
     - A sense with no standing current needs about 0.25 V of VIN travel before it decides (0.66 to 0.9 us of a 0.35 V/us edge), and the falling half on 0.1 uA about 0.45 us, so VOUT would move 100 to 150 mV against the 60 mV aim.
     - medium
     - Each half rests at about half its decision current (38 nA), and a falling-edge second stage carries nothing at rest. The takeover still comes 0.28 us into a rise and 0.37 us into a fall.
     - supply_step (supply_step_lp_move)
     - 107.8 to 116.4 mV against 60 mV, missed after four attempts and pending (``signoff sim`` at commit 9121744)
   * - R16-7
     - A lockout from a PMOS diode and a V_BE releases near 1.31 V at ff, -20 C, under the 1.44 V where the regulator starts cleanly, and its process spread is wider than the window from 1.44 to 1.55 V.
     - high
     - The release on the generator's running state was built and dropped, because the generator takes up to 15.6 us to start at ss_cold and an EN start then settled in 24.3 us. The lockout is a replica of the booster bias diode's headroom (seven 0.5/20 PMOS in series against about 17 nA), switched on with EN and reset while EN is low.
     - uvlo, startup_full and startup_lp (ramp), dropout
     - release 1.256 to 1.444 V, trip 1.200 to 1.393 V over the corners and the four cold crossings; ramp overshoot at most 1.37 % there (``signoff sim`` at commit 096cc1c)
   * - R16-8
     - The 10 mA point at sf, -20 C, 1.6 V leaves the gate at 0.54 to 0.61 V by hand, and the feedforward's net 0.46 uA into the gate moves FB by about 1.6 mV. The plan's sources (7.0 uA) and sinks (6.8 uA) differ.
     - none
     - The headroom holds. The differentiator's output now drives the gate through an 8/0.15 PMOS cascode, because its channel-length modulation put 0.9 uA into the gate at 10 mA at sf, -20 C, 1.6 V and FB sat 5.86 mV under VREF. The feedforward's net DC gate current is printed at every load and corner.
     - loop_full (ff_gate_na, fb_err at each load)
     - at sf_cold_bottom, 10 mA: FB -4.28 mV, point found (``signoff sim`` of a working copy of commit 3fba6a3 with the cascode)
   * - R16-9
     - The new blocks add 0.24 uA (full) and 0.14 uA (low-power) of quiescent current, and about 0.34 and 0.24 uA with the fixes above, inside the 0.58 and 0.28 uA left.
     - none
     - None needed.
     - iq_full, iq_lp
     - 94.88 and 17.96 uA at tt

Faults found after review
-------------------------

These were found after the reviews above, not by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
     - Measured
   * - E1
     - Low-power range, 0.05 mA, EN low for 0.5 us: the re-enable overshoots 5.34 % at ff_hot.
     - minor
     - Tail doubled during the start-up hold with LP high.
     - startup_lp
     - 3.27 % at ff_hot (signoff run at commit 7e30889)
   * - E2
     - Datasheet claims: PSRR over 30 dB (ff, VIN 1.6 V misses) and lockout hysteresis (under 20 mV on a ramp ten times slower).
     - none
     - Documents narrowed to what holds.
     - psrr; uvlo
     - 28.3 and 29.3 dB (signoff sim at commit 1952cb8); slow ramp not run
   * - E3
     - Low-power start, ss, 85 C, VIN 1.95 V: 20.27 us to settle; the booster's lagging bias node holds the gate after the hold.
     - minor
     - 4 uA more OTA tail for the release delay.
     - startup_lp_settle_ss_top
     - 16.09 us (signoff run, commit 2a2e874)
