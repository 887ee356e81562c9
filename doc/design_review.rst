Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by reading and arithmetic, with an ideal model of the modulator equations, and reported only faults that they could show with a failing case. No circuit was simulated in the review. A later review of one change to the plan (the advance output and the idle cycles of the common-mode feedback) added rows 8 and 9, and a second reading of the plan added rows 10 to 12. Rows 13 to 19 come from a review of the first whole circuit, which read every netlist and bench, ran CI on a clean clone and ran conversions at 0.2, 0.85 and 1.5 V at each corner. Rows 20 to 26 come from a review of the project after integrator1 was drawn, made before the model, the trim, the logic bench and the flow were built. It read every netlist, bench and configuration, ran CI on a clean clone, and worked the cases of the remaining work by reading, arithmetic and an ideal model of the equations; nothing was simulated on transistors for it. Rows 27 and 28 were raised when the datasheet was planned, after the model and the trim were built. Rows 29, 31, 33 and 34 come from the review of the work beyond the specification. Row 29 compared the model's codes with whole transistor conversions and reran the fit with the clock generator; the others were worked by reading, arithmetic and a python model of the idle counter, with nothing simulated on transistors. Rows 30 and 32 of that review belong to the power-down mode and to the decimator, which are not built yet. Rows 35 to 41 come from the review of the compact drawing, which read the extracted netlists, the CMFB bench's runs and CI's run folders and made a few runs outside the project on the CI build. Rows 42 and 43 come from a review of the plan's change for the robustness of the drawn core, worked by reading and arithmetic. Rows 44 and 45 of that review belong to the power-down mode and the redrawn clock generator. No requirement was eased for any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 22 9 30 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The comparator evaluated the stale y2 in cycle 0 while the reset phase set its SR latch. With a negative stale y2 the reset input outlasts the set, so the DAC applies v[0] = -1 while the logic counts +1. The result is 514 codes (23.6 mV) off at every input.
     - blocking
     - The StrongARM is clocked by p1c = p1 and not RSTp2, so in cycle 0 the set is the latch's only input. RST passes a latch in the clock generator that is transparent only in p2, so p1r and p1c cannot glitch where p1 lags CLK. The logic samples BIT in cycle 0 like in every other cycle.
     - Bench latch (clock generator and comparator through a reset cycle with y2 held at -0.5 V, 0 and +0.5 V), row latch_race of the project's configuration. The conversion rows at every corner.
   * - 2
     - The whole-circuit conversion costs 36 to 46 CPU-min a corner at the measured rate of 17 CPU-s per simulated us for 240 switching MOSFETs. That passes the default 30-minute run limit, and all corners with samples and faults pass 120 minutes on a 2-core machine.
     - blocking
     - The conversion deck holds at most about 220 MOSFETs outside the kit's stdcell buffers, has few edge times per cycle, starts from the operating point, and saves only the nodes that it measures. Its bench has a 60-minute limit. Model samples are 5 a corner, and planted circuit faults target block benches.
     - The 10-cycle slice timing and the CPU time of every bench, in the README with the run that made them, and the duration of the CI run.
   * - 3
     - With b1 = a1 = 1/3 the first integrator peaks at 1.28 V differential (VREF +- 0.64 V an output) near 0.2 and 1.5 V, beyond the 1.2 V swing budget.
     - serious
     - Ci1 is 100 units, so b1 = a1 = 0.3. Integrator 2 uses Cs2:Cd2:Ci2 = 10:6:20, which keeps a2 = 2 c1 a1. y1 then peaks at 1.15 V and y2 at 0.83 V, and the decimator is unchanged.
     - Whole conversions from 0.2 to 1.5 V at typical and at 0.2 and 1.5 V at slow (`make sweep`) record the settled extremes and the peaks of y1 and y2. Bench steps compares each integrator step with the equations near the extremes.
   * - 4
     - beta f_unity = 7 MHz gives 173 ns of linear settling plus 30 ns of slewing, 203 ns against 200 ns, with nothing left for the second pole or the extracted wiring.
     - minor
     - The integration-phase loop needs beta f_unity >= 9 MHz at slow with every load attached.
     - Bench settling at the slow corner, on the schematic now and on the extracted layout later.
   * - 5
     - Noise was missing from the trimmed error budget. The plan's own terms give 61 uV rms (0.18 mV at 3 sigma), and trim words from single conversions add 0.22 to 0.26 mV.
     - minor
     - Noise is carried at 0.25 mV and the trim averages 8 conversions at each trim point. The 0.5 mV stretch row needs lower noise or extended counting.
     - Bench noise (an estimate from .noise) and the model bench, which is not built yet.
   * - 6
     - The VREF current was claimed to be independent of the signal, but the input top plates and the 17-unit group draw 1.72 uA at 0.2 V and 1.41 uA at 1.5 V.
     - minor
     - The claim is dropped. The datasheet reports the VREF current against VIN.
     - The conversion bench prints the mean VREF current, and `make sweep` gives it from 0.2 to 1.5 V for the datasheet.
   * - 7
     - The offset budget counted OTA1 once, but its offset reaches the input through both Cs1 and Cd1, and capacitor and DAC-half mismatch add about 0.8 mV.
     - minor
     - OTA1 needs sigma <= 1.4 mV, which takes an input pair near 100 um^2 a device.
     - Bench offset, 30 mismatch samples at typical.
   * - 8
     - A hub that ties START high and releases rst_n as CLK starts gets one idle cycle before cycle 0, while the switched-capacitor CMFB of the OTAs may still hold its outputs near a rail. Every early cycle that the first integrator does not transfer costs about 255/32640 of 1.5 V (11.7 mV at 0.85 V).
     - serious
     - After rst_n is released the logic keeps busy low and RST asserted for 12 falling CLK edges, whatever START does. Bench cmfb starts the CMFB of both OTAs from either rail with RST held, and the slowest case (OTA1 from the supply rail at the fast corner, schematic) took 11 cycles, so the count carries one cycle of margin. rst_n must be asserted across any clock stop.
     - Bench cmfb at every corner from both rails, row cmfb_idle_cycles of the project's configuration. Bench logic checks the 12 idle cycles after rst_n with START tied high, after power-up and after rst_n in mid-conversion (row logic_bench).
   * - 9
     - At the slow corner a cycle of the conversion deck costs about 7.4 CPU-s, so 33 idle cycles would add 240 CPU-s to a run.
     - minor
     - The conversion deck starts from the operating point with START tied high, and runs the 12 idle cycles that the logic holds after rst_n. Its CPU time is measured with them.
     - CPU time of the conversion in the README.
   * - 10
     - A hub that switches channel on DONE corrupts the next back-to-back conversion. DONE rises with cycle 0 of the next conversion, so a hub on the same clock switches after cycle 0 has sampled the old channel. That sample weighs 255 of 32640, so a 1.3 V step costs 10.2 mV.
     - serious
     - The logic has an output advance that is high for cycle 255, whose input sample has no weight in the result. The input must have settled before CLK falls in cycle 0.
     - Bench logic (row logic_bench) checks ADVANCE at every CLK edge against its own reference, and switches the channel while ADVANCE is high, where every result must land within 1 mV of its own channel.
   * - 11
     - A model bench that trims again at each corner hides the drift of offset and gain after a production trim at 3.3 V and 27 C.
     - serious
     - The model bench is not built yet. Its description in the pending list carries the rule: trim words are derived at 3.3 V and 27 C for each process corner and mismatch sample, then kept at the corner's supply and temperature, and the trimmed budget gets a drift term.
     - The model bench, when it is built.
   * - 12
     - A mid-scale conversion cannot see a swapped input branch or a clipping OTA, because at 0.85 V the input branches deliver no net charge and y1 stays small.
     - serious
     - Bench steps drives both integrators at 0.2 V and 1.5 V with the bit sequence of the ideal equations, which takes y1 and y2 to their extremes, and compares every step with the equations.
     - Bench steps at every corner, row integrator_steps of the project's configuration.
   * - 13
     - The conversion bench read no result. At every corner it stopped with "expected 17 result bits, got 6", because the loop in the deck that printed the bit levels lost values.
     - blocking
     - Each result bit and DONE are read by a measure of their own at a fixed time after DONE rises, and the parser of the bench decodes those measures and fails on a missing one.
     - The conversion rows at every corner, and the tests of the measurement script (make test).
   * - 14
     - CPU time. The slow conversion took 1886 CPU-s with the step held to 1 ns, and splitting the capacitor groups into units adds about a third.
     - serious
     - trtol is restored to 7 and the step limited to 5 ns, which halved the time and kept the codes. The aim of 15 CPU-min at slow with the first integrator extracted is not met: three attempts at looser step control are recorded in the note on the conversion's CPU time, and the item is listed in the pending list with its figure.
     - CPU time of every bench at every corner in the README, from the CI run. The 1 ns run at typical and 0.85 V (code 0) against the deck (code 0).
   * - 15
     - The noise, settling and steps decks reached their operating point only through ngspice's transient fallback, so the noise estimate sat on an operating point that was not shown.
     - serious
     - The CMFB control node of each OTA gets a DC path at its balance point, open in the transient, and the benches give the other capacitor-only nodes nodesets. On the schematic the operating points converge without stepping, and their node voltages are compared with the transient at the same phase. On the extracted integrator1 the noise deck needs dynamic gmin stepping, with no fallback to a transient.
     - Benches noise, settling and steps at every corner, and the note on the benches' operating points.
   * - 16
     - The SC CMFB of both OTAs starts from whatever its capacitors hold. In the conversion run the output common modes started at 3.2 V and took five cycles to reach VREF, and a hub that ties START high got one idle cycle.
     - serious
     - As row 8. Bench cmfb starts both loops from either rail at every corner, and the logic holds 12 idle cycles after rst_n whatever START does. The conversion deck ties START high.
     - Row cmfb_idle_cycles of the project's configuration at every corner, and the conversion rows. With the extracted integrator1 the operating point at slow falls back to a transient, which drops an .ic, so the bench holds both CMFB gates at the start voltage by switches that open 2 ns into the run, and prints no figure unless both gates started there.
   * - 17
     - The offset row failed with one sample at -10.8 mV, because copies made with m= share one mismatch draw and the capacitor groups were single instances with m=.
     - serious
     - Every capacitor unit is its own instance, and no m= is left in circuits/.
     - Bench offset, 30 mismatch samples, row integrator_offset.
   * - 18
     - The conversion deck could not start at slow with VIN at 1.5 V: the operating point ended with too many analog and event-driven alternations at the bridge of the bit, and the transient failed at t = 0.
     - serious
     - The operating point holds the RST latch of the clock generator and the CMFB control nodes by .ic, and BIT enters the logic through a kit buffer. On the schematic the operating point then converged by gmin stepping at 0.2, 0.85 and 1.5 V at every corner. With the extracted integrator1 it still falls back to a transient at slow, where the .ic is lost, but the conversion starts and the idle cycles settle the CMFB.
     - One-cycle starts at 0.2, 0.85 and 1.5 V at every corner on the schematic, and whole conversions at slow and 1.5 V on the schematic and on the extracted integrator1, outside CI (README). The CMFB start-up bench prints no figure where the .ic is lost.
   * - 19
     - A pending reason of the first landing said that the result bits were fixed, while CI showed that they were not.
     - minor
     - Each pending reason states what the last CI run printed.
     - signoff/pending, printed by CI.
   * - 20
     - No model row could catch a circuit slip. The two-point trim removes what a slip does to gain and offset (OTA1's gain cut from 88 to 40 dB moves the untrimmed ends by 8 mV and the trimmed error by 0.1 mV), the agreement row compares a slipped circuit with a model fitted to the same circuit, and a slip in circuits/ota1.sp reaches only the ota1 bench, since every other bench simulates the extracted integrator1.
     - serious
     - The model bench prints its untrimmed error at 0.2 V and at 1.5 V, and row model_untrimmed_ends of the project's configuration holds both within 2 mV at typical. The planted slip is in integrator2, which the model bench simulates as written: the last unit of every DAC half left out, so a2 falls from 0.3 to 0.2.
     - Row model_untrimmed_ends and the planted fault integrator2_dac_short. On a patched copy, `signoff sim signoff/artsig.toml model --corner typical --samples 0` fitted a2 = 0.200 and gave -2.85 and +4.14 mV at 0.2 and 1.5 V, against +0.28 and +0.74 mV unpatched. Once integrator2 was drawn, a patch of its schematic alone no longer reached the model, so the fault became integrator2_dac_unit_in_sampling_group, a sizing slip in both the schematic and the array table (c1 0.6, a2 0.2): -4.60 and +4.60 mV on a patched clone, caught in the CI run of commit 2132734.
   * - 21
     - A fault aimed at row model_trimmed_error would rerun 15 model runs after every other check, about 25 minutes of CI.
     - serious
     - The model-moving fault is aimed at row model_untrimmed_ends, which is judged at typical without samples and so reruns one model run.
     - The fault integrator2_dac_short in CI (now integrator2_dac_unit_in_sampling_group), and CI's wall time against that of the slow conversion.
   * - 22
     - The block runs behind delta_mv, run after the slow conversion, would add about 3 CPU-minutes to CI's longest run.
     - serious
     - The conversion command starts the conversion in the background, runs the block runs for the model while it goes, waits for both, and prints its own wall time.
     - The conversion bench's printed wall time and CI's wall time.
   * - 23
     - The datasheet's transistor curves (the swing and the VREF current against VIN) need whole conversions at other inputs, which CI cannot afford.
     - serious
     - The datasheet's swing and VREF curves come from `make sweep`, which runs whole conversions side by side and writes a table that names its commit, its CPU time and its log. The 0.85 V point and the energy come from CI.
     - doc/sweep.txt and doc/sweep_slow.txt with their logs, from `make sweep` on commit 07a9122, and the datasheet's tables, each of which names its run.
   * - 24
     - With unity trim, 0.0 V and 1.7 V give only about 28 % of the 17-bit range, so an out-of-range case of the logic bench cannot show saturation.
     - minor
     - The logic bench checks monotonic, unwrapped codes from 0.0 to 1.7 V with unity trim (case range), and saturation at both ends of the 17-bit range with trim words at their extremes (case trim_extremes).
     - Bench logic, row logic_bench of the project's configuration, and the planted fault logic_raw_sum that it catches.
   * - 25
     - The README's main command failed on a fresh clone: `make conversion` stopped at once because build/pex/integrator1.spice did not exist, and `make swing` and `make signoff` did the same.
     - serious
     - Each of them depends on the targets that build the logic, the model and the layout first.
     - `make conversion` and `make test` on a fresh clone.
   * - 26
     - The model bench has 30 conditions (5 samples at 3 corners, each at the corner and at the trim conditions), so long block runs would make it the costliest bench.
     - minor
     - Each condition gets one ngspice session with one transient of 11.5 clock cycles at each input (two idle reset cycles, then the first nine steps of a conversion), the second input set by alterparam and reset, which keeps the mismatch of the sample. A session took 28 s at typical. Where the corner is at the trim conditions (typical) one session serves both. The comparator's threshold (a bisection) and the noise estimate add about 3 s.
     - The model bench's printed wall time in CI.
   * - 27
     - A divider or thermistor network on the multiplexed channel sees the 30-unit sampling branch switched at 2 MHz, and nothing gave the load that it makes, the largest source resistance that settles within a phase, or the error that a filter capacitor on the channel causes.
     - serious
     - The loads bench measures the pin current from 0.2 to 1.5 V. It fits an equivalent input resistance of 1.16 MOhm, finds that a source of 20 kOhm without a capacitor settles to within 8 uV and one of 30 kOhm leaves 36 uV, and that with 100 kOhm and 10 pF the pin sits 64 mV off at 0.2 V. The datasheet gives the formula of that error, which is linear in VIN, so the trim removes it when the channel at test has the source resistance of the field.
     - Bench loads of datasheet/artsig_datasheet.toml (`make loads`) on commit 07a9122 at typical, with the extracted integrator1. It is not part of CI.
   * - 28
     - The VREF current rose from 1.9 to 4.5 uA when integrator1 was drawn, and the rise was not broken down.
     - minor
     - The loads bench gives every element of integrator1 on VREF an ammeter of its own. The DAC halves draw 3.3 uA of the 4.2 uA of integrator1 at 0.85 V, against 1.3 uA by their design charge, because each of their bottom-plate nets carries 0.27 to 0.34 pF of extracted capacitance. The input N group draws 0.9 uA against 0.3 uA through its couplings to the other bottom plates. The datasheet gives the breakdown. No circuit was changed, since the VREF current has no limit.
     - Bench loads (`make loads`) on commit 07a9122, the VREF row of the conversion in CI, and the VREF curve of `make sweep`.
   * - 29
     - The model's gain was 0.1 % above the transistors': at typical it gave -14138, 12 and 14160 at 0.2, 0.85 and 1.5 V against -14122, 14 and 14148. The fit drove the integrators with ideal phases whose complements were aligned, so it missed the charge that OTA1's CMFB switches inject where p1b and p1 (and p2b and p2) cross 0.7 ns apart, and read it as a negative leak1.
     - serious
     - The fit's block runs drive both integrators through the transistor clock generator, from CLK and RST through kit buffers, as the conversion does. leak2 stays near -2e-3 on the real phases and in a fit of a whole conversion. The fit note traces it to the edges of OTA2's CMFB switches, mostly the rise of p2b 0.7 ns before p2 falls.
     - `make model-codes LIMIT=0.2` against doc/sweep.txt of `make sweep` on commit 2132734, every drawn block extracted: the model is within 0.092 mV (2 codes) of the transistors at all seven inputs, 0 at 0.2 V and -0.092 mV at 1.5 V. The model-fit note gives the runs on the first drawing.
   * - 31
     - rst_n released within the removal window of a CLK fall could leave bits 2 to 0 of the idle counter either way, so START could be sampled at the 10th falling edge, 9 idle cycles against the 10 that the CMFB needed from the supply rail at fast.
     - serious
     - rst_n is asserted asynchronously and released through two negative-edge stages, which release every other flip-flop just after a CLK fall. The idle count of 12 then follows in full, so the integrators are reset for 14 falling edges after the release. rst_n is a false path in the flow's constraints.
     - Bench logic, case reset_release (rst_n released 50 ps before and 50 ps after a CLK fall, START tied high), and the release counts of cases start_tied_high and reset_mid_conversion, row logic_bench. Bench flow, rows flow_slack_slow and flow_slack_fast.
   * - 33
     - CI had no time margin once every block is extracted. The slow conversion had taken 1,096 to 2,342 CPU-s across CI runs, and the undrawn clock generator and comparator hold most of its time points.
     - serious
     - Each block's estimated parasitics are timed on the 10-cycle slow slice by Newton iterations before it is drawn, and the drawn block again after. The comparator's estimated parasitics gave 54,559 iterations against 54,821 without them, and the slice with both integrators and the comparator extracted 52,206.
     - The slices in the note on the conversion's CPU time, and CI's wall time in the README with every landing.
   * - 34
     - The CMFB bench named xdut.xintegrator2.xota.cmc. Once integrator2 is extracted the netlist is flat (xota_cmc), and signoff maps a name one level down only, so ngspice would make a new, unconnected node: the hold switch would hold nothing and the start check would read the empty node and pass.
     - serious
     - The bench names the flat node of both integrators, and the target of the hold switches dips by 0.1 V while they are closed. The run stops 3 ns in and prints no figure unless each switch carried at least 5 fC (105 to 210 fC for OTA1 and 33 to 43 fC for OTA2 at typical). The conversion deck and the model's block runs find each OTA's node name in the netlist.
     - The planted fault cmfb_hold_name (OTA1's switch named xota.cmc inside the extracted integrator1), caught by row cmfb_idle_cycles; the run stops after 3 ns at every corner.
   * - 35
     - The y nodes of both CMFB banks are switched by NMOS devices alone, and the rise of each phase to channel C runs beside their drains, so the order of the p1 and p2 tracks set OTA2's common mode (-30.9 mV in one order, -0.4 mV in the other at typical).
     - serious
     - Every phase riser of the CMFB row runs up to the higher of the p1 and p2 tracks (and of p1b and p2b), so each y node takes 1.77 fF from either phase. The y switches stay NMOS (row 43).
     - The CMFB bench with the tracks of integrator2's channel C in the other order, once, from a copy of the layout script on the final sizes: OTA2 +0.33 mV at typical and +2.46 mV at fast, against +0.29 and +2.41 mV in the order kept. Rows cmfb_common_mode_ota1 and cmfb_common_mode_ota2 at every corner.
   * - 36
     - OTA1 from the supply rail at fast took 12 cycles against the 12 idle cycles of the logic, and the slow walk was not traced.
     - serious
     - Traced: with the outputs at ground the sinks' gates in deep inversion load cmc with about 1.6 pF against the 115 fF bank, so a phase removes about 7 % of the distance. A clamp from cmc to vbn (gate and drain on cmc) starts the walk one threshold above vbn. The slowest start is 8 cycles, four under the idle count.
     - Row cmfb_idle_cycles, now at most 9, at every corner from either rail.
   * - 37
     - Magic wrote the diffusion of a whole node on one device and lean.tcl multiplied a merged device's junctions by its fingers, so integrator1's folded node xota_xcore_fa carried 338.7 um^2 against the 76.1 um^2 that Magic measured. The kit's subcircuit adds junctions of its own wherever as is 0. The comparator dropped its extracted junctions instead, so two blocks followed two rules.
     - minor
     - Every drawn block is extracted with Magic's distributed junctions (``ext2spice -d``), so each device line carries its share of its nodes' diffusion by width and the shares add up to Magic's totals. lean.tcl multiplies a merged line's per-finger share by its fingers and refuses a MOS line with ad, as, pd or ps missing or 0. The comparator's own rule is gone.
     - tests/lean.test on netlists with known shares, a line with as = 0, a garbled value and a missing file. Every row of the three blocks in CI.
   * - 38
     - No figure showed the stability of the drawn OTAs: the ota1 and ota2 benches hold the schematic OTAs alone.
     - serious
     - Bench hold applies a small charge step to the summing nodes (differential) and to cmc (common mode) of both extracted integrators in the hold phase and reads the highest point of each response against its settled value. The loop of the flat netlist cannot be opened, so the limit is the 13 % overshoot of a two-pole loop with the specification's 55 deg of phase margin. Every response is monotonic, on the extracted netlists and on the schematics (--schematic), at every corner and at the six crossings.
     - Row hold_step_peak at every corner; tests/hold_step.test checks the measure on RLC steps of known damping.
   * - 39
     - The VREF current of a 0.85 V conversion was 2.731 uA at typical against the 2.5 uA goal of the compact floorplan, because integrator2's DAC bottom-plate nets carried 64 to 69 fF of wiring each.
     - minor
     - Integrator2's DAC units stand in columns beside its array, above their switches, with their tracks at the foot of the switch channel. Their nets carry 14 to 16 fF, and the conversion draws 2.358 uA at typical. The DAC ratio a2 moved by about +0.8 %, which scales only the residue; the model fits it.
     - Row vref_current_compact at typical, with the three attempts in the integrator2 layout note.
   * - 40
     - CI kept three and a half minutes of margin, and the slow conversion took 1,448 CPU-s. KLU found no operating point for the whole deck.
     - serious
     - The conversion deck finds its operating point with the default solver in a 2 fs transient, hands every node inside the blocks to the KLU run as .ic, and fails if the KLU run starts more than 0.1 mV away or steps. Codes, errors, VREF and supply currents are unchanged at every corner, and a whole slow conversion took 787 CPU-s with its block runs on a lightly loaded machine (1,309 with the default solver). In the CI run of commit 32c015e it took 1,005 CPU-s with every configuration running at once, which is still over the 900 CPU-s aim (listed in signoff/pending), and CI took 19 min 7 s on 8 cores. The steps deck gave figures that moved in the fourth digit on KLU and keeps the default solver; the other transient decks were not tried.
     - CI's wall time and the conversion's CPU time in the README; the slices and whole runs in the note on the conversion's CPU time; tests/hold.test on the hand-over of the operating point.
   * - 41
     - Nothing recorded a conversion right after an over-range input.
     - minor
     - None needed: a conversion at VIN = VDD followed at once by one at 0.2 V gives the same second code as a single 0.2 V conversion at slow (-14144) and at fast (-14150), with KLU and with the default solver.
     - ``make overrange`` (datasheet configuration), recorded in the datasheet and doc/overrange.txt. Not part of CI.
   * - 42
     - The common mode was set by a DC offset: vbn came from a diode at another length and current density than the sinks, so cmc - vbn was +8.3 mV (OTA1) and -13.0 mV (OTA2) at typical on the schematic.
     - serious
     - OTA1's diode is re-ratioed (its error moves 1.7 mV across corners), and OTA2 refreshes its banks from a replica of one half of its core at two fifths of its currents (20 uA). The y switches shrank to 0.45 um by 0.45 um, and OTA2's CMFB capacitors grew from 6 um to OTA1's 8.5 um, which halves the common-mode shift of the clock charge that the switches still leave (+10.3 mV at fast with 6 um). On the extracted integrators OTA1 settles -1.24 to +0.34 mV and OTA2 -1.93 to +2.41 mV from VREF.
     - The CMFB bench prints cmc - vbn and both common modes at every corner. Rows cmfb_common_mode_ota1 and cmfb_common_mode_ota2, met at every corner.
   * - 43
     - A complement-driven device on a y node cannot cure the order dependence.
     - serious
     - The y switches stay NMOS and the risers are matched (row 35).
     - As row 35.
   * - 44
     - The datasheet named no VREF source, though the switched groups draw charge from VREF at each phase edge.
     - minor
     - The Pins row asks for 100 nF at the pin and 10 Ohm or less, as in the benches.
     - Documents only.
