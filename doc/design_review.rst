Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. Each finding below has its failing case, its severity, the fix built into the design, and the test or run in this project that covers it. A second review added C1 and C2, a review of the first converter as built added D1 to D7, and a review of the plan for the drawn pair, the model and the logic added R10 to R16. A review of the drawn pair as built added E1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold, bootstrapped switches on the CMFB control node VCTRL pump 4 to 10 fC a phase to ground. VCTRL has no DC path, so the output common mode sits 40 to 200 mV above VOCM.
     - serious
     - Every control-side CMFB switch takes its boost from a bootstrap referred to VBP, never from VCTRL.
     - settle bench, common_p1_mv and common_p2_mv at every corner
   * - R2
     - At ff_hot, the idle input pair's gates sit at VCMI with its tail off. Its source floats up and the pair shunts the shared cascode nodes, costing 3 to 9 dB of gain.
     - serious
     - Each input pair has its own NMOS cascode pair, and the idle side's cascode gates are pulled to VSS.
     - rows ota_gain_a and ota_gain_b, each measured with the other side idle
   * - R3
     - In .ac and .noise the switched-capacitor CMFB leaves VCTRL with no DC path. The operating point pulls it to 0 V and the outputs rail.
     - serious
     - In those benches alone each refresh branch is replaced by its resistance 1/(f Cr), and the operating point is compared with the clocked transient.
     - ota bench, op_error_mv (fails above 5 mV)
   * - R4
     - At ss_hot and 1.14 V, five stacked devices sized at -40 C leave saturation at the residue extremes, and gain falls towards 30 to 40 dB there.
     - serious
     - Stack devices in weak or moderate inversion, VOCM at about 0.63 V, dynamic tests at -1 dBFS.
     - ota bench, gain_a_swing_db and gain_b_swing_db (design figures), rows conversion and sfdr
   * - R5
     - At ff_cold, stage 6 drives only the flash's 15 fF. The load falls from 0.7 to 0.3 pF and a 60 deg margin drops to about 40 deg.
     - serious
     - The flash carries a dummy stage-a sampling array (400 fF per side), so all three pairs see the same load.
     - flash2 netlist, conv at every corner, ota bench on the shared load
   * - R6
     - At the ss corners with worst-case rppd and cap_cmim, GBW falls to 64 to 68 MHz and settling to 0.1 LSB needs 46 to 48 ns against 45.
     - serious
     - gm of at least 0.39 mS per side at typical, 65 deg phase margin target, 10 ns slewing in the budget, load recounted at 0.75 pF.
     - rows memory_effect and settling at every corner
   * - R7
     - At 1.26 V, the output bootstrap holds its gate near 2 V while Cf's plate is still at 0.4 V, so 1.6 V sits across the oxide for 0.1 to 0.2 ns.
     - minor
     - The boost is bounded so that no terminal sees more than 1.5 V at 1.26 V.
     - switch sweep (make switch-sweep), vgs_max_v at ff_cold and ff_hot
   * - R8
     - The memory bench as planned drove the previous sample at 0.95 FS, a 0.72 V step instead of 0.8 V, and read 10 % low.
     - minor
     - The previous sample is driven at +-FS, with a 10 % over-range case recorded apart.
     - memory bench, shift_lsb and overrange_lsb
   * - R9
     - The ladder taps recover in about 10 ns, not 5, and three stages kick the references with 240 fC at once (12 mV on 20 pF).
     - minor
     - Figures corrected. Both still settle well within a phase.
     - conv bench
   * - C1
     - The plan left the phases, the capture edge and each bit's delay unstated. Logic that captures every bit on rising CLK, with P1 on CLK high, takes stages 2, 4 and 6 from the wrong sample, while a bench built on the same assumption still passes.
     - serious
     - The clocking and raw decision timing are fixed in the design notes. Each bit is captured half a period after its strobe, stages 2, 4 and 6 on falling CLK. The conv bench reconstructs codes from the timed decisions with that table.
     - conv bench, whose timed decisions now pass through rtl/pipe8_logic.sv in Icarus before the spectrum (rtl_mismatches against the table's own reconstruction), the replay tests, and the logic bench, which changes each bit at its strobe time
   * - C2
     - A start-up test with a fast supply ramp alone can pass a beta multiplier whose start-up circuit is too weak, because ramp coupling kicks the loop out of its zero-current state. With a 10 ms ramp the kick is a few pA.
     - serious
     - The startup bench also ramps the bias block over 10 ms, times from valid supply, takes the last crossing of half the current and requires it to stay above half until the end.
     - startup bench at every corner, the worse of the two ramps
   * - D1
     - On a clean clone with 8 cores, CI failed after 64 minutes. conv passed its 40-minute time-out at four corners and ota its 30 minutes, while memory and settle took 16 to 19 minutes a corner. Most of the time went into steps of a few ps around every clock edge and into 1.5 us of warm-up before each bench measured.
     - serious
     - One damped supply network for every deck, the kit's default trtol, the bench clock started after the supply ramp, and measurements from about 1 us, once the residues have settled within 0.01 mV. The settle bench stretches single phases of one pair instead of running a second pair four times slower, and the memory bench drives its full-scale samples in sequence into one pair. Every time-out is at least 2.5 times the measured CPU time.
     - CPU time of every bench in the README, from the CI run
   * - D2
     - The memory bench stopped at ss_cold and the settle bench at ff_cold with "timestep too small" at a supply bond wire. Each of the ota, noise, startup and sampler decks wrote its own bond wire.
     - serious
     - benches/supplies.inc holds the one network, with pads on their own pin's ground, 20 Ohm of package loss across each wire and a damped die-to-board path, and the on-chip decoupling has a series rppd. The remaining stops came from trtol = 20, which stepped across latch decisions, and later from 1 ns steps across latch decisions at low supply, after which the solution turned NaN; the network now sets a breakpoint every 0.5 ns through the ramp. See the failure log.
     - every bench at every corner in signoff run
   * - D3
     - The comparators on the OTA outputs decide away from their thresholds. conversion gave 45.3 dB at ff_cold with the flash's outer thresholds tens of mV from +-200 mV and stage b's near +-60 mV.
     - serious
     - The OTA outputs sit about 45 mV above the ladder's common mode, and with one tail for the signal pair and the stacked reference branches the threshold followed that common mode. The reference pair is now the signal device on its own tail, which puts stage thresholds within 15 mV of +-100 mV at every corner and conversion at 48.5 dB or more. The flash's outer thresholds still miss by 21 mV at ss_cold.
     - thresholds bench, rows stage_thresholds and flash_thresholds at every corner, and conversion
   * - D4
     - The ota bench's clocked copy loaded the OTA with ideal switches and held VCTRL with another, and its held-phase operating point failed at ss_hot and ss_cold, so five OTA rows had no value there.
     - serious
     - The clocked copy is the real stage pair with flash2, clkgen, bias, ladder and decoupling, and the held copy sets its floating summing nodes with 1 GH inductors, which also removed a leakage-driven gain loss at 105 C. Both copies converge at every corner. The clocked output common mode then sat 6 to 32 mV above VOCM, because the comparators' kickback on the early edge pulled the outputs down just before the CMFB's refresh switches opened on the main edge. The CMFB now refreshes on the early phases, and the agreement is within 1.9 to 3.0 mV.
     - ota bench, project row ota_operating_point (op_error_mv at most 5 mV) and the five OTA rows at every corner
   * - D5
     - The settle bench stepped the shared output by 0.3 V only, while the largest step in use is 0.8 V, from stage b's +Vref to stage a's -Vref and back.
     - minor
     - The settle bench adds the +-FS sequence, which steps the output by 0.8 V in both directions, and reports the worst of five cases.
     - settle bench, error_lsb and fall_step_v, back_step_v
   * - D6
     - The noise estimate was 396 uV at ff_hot against 400 uV, and the drawn pair adds summing-node capacitance (R11).
     - serious
     - Booster inputs of 2.4/1.2 um with 1/4 um mirrors and twice their current. The leakage shot noise on the floating summing node is now integrated over one phase, as in the converter, instead of for ever. The estimate is 219 to 294 uV over the corners.
     - project row noise_margin (at most 360 uV) at every corner
   * - D7
     - cap_cmim mismatch moves each stage's DAC step against its gain, which leaves a step in the corrected transfer at each stage threshold. No run showed how much of the budget it takes.
     - minor
     - The transfer bench runs a staircase of held levels through one pair and fits the step at every threshold, with 10 mismatch samples at typical. Its first run missed (0.453 LSB), because the mdac drew Cs and Cf as m = 2 and m = 4 instances, which the kit mismatches as single units; the schematic now draws one instance a unit, as the array is drawn, and the run gives 0.049 to 0.220 LSB.
     - project row transfer_step (at most 0.25 LSB, 10 samples)
   * - R10
     - The model's thresholds come from a separate comparator run while the transistors decide inside the pair. A check level 6 to 9 mV from a threshold can take the other decision, which moves a residue by Vref (32 or 64 LSB) although the code stays right.
     - serious
     - The model's stage pair is driven with the decisions that the transistors took, residues are compared, and the thresholds are compared apart.
     - model bench, row model_agreement (transfer_error_lsb) and threshold_error_mv, and the test model_agreement_beside_threshold with a level 2.4 mV from stage b's threshold
   * - R11
     - The noise row could not see the layout: the held-phase schematic carries 10 fF on each summing node, and summing straps that cross units of the other polarity would add about 18 fF across them.
     - serious
     - Each array half is strapped over its own eight units only, so no summing strap crosses a unit of the other polarity (2.2 fF across stage a's summing nodes in the extraction). The noise bench reads the summing-node, cross and output wiring of the drawn pair's extraction and sets them in its deck: 41 fF more on each summing node and 202 to 219 fF on the outputs give 253.6 uV at tt against 254.0 uV on the schematic estimates.
     - noise bench (command), noise and noise_margin at every corner, and the tests noise_wiring_*
   * - R12
     - The model bench as first planned, 42 levels each with its own warm-up and a sampler rerun, takes about 36 minutes a corner.
     - serious
     - One warm-up, then one period a level, a 16-sample sampler run, and the runs side by side.
     - model bench, transistor_cpu_minutes (23.4 to 24.9 CPU minutes over the five corners in the CI record against the 8 planned, see the model notes and the failure log); open on the pending list
   * - R13
     - At held levels the previous residue is a fixed multiple of the input, so a fit folds the memory coefficient into the gain.
     - minor
     - The pair run ends with the memory bench's full-scale pairs, and m comes from the two 0 V levels after +FS and -FS.
     - model bench, memory_coefficient and memory_shift_lsb beside the memory row at every corner, and the test model_fit_memory_apart_from_gain
   * - R14
     - The model is refitted to the faulty transistors on every run, so a planted bias fault moves both sides of transfer_error_lsb.
     - minor
     - The model fault names sndr_db.
     - fault vocm_divider_resistor, fails = "spec:sndr"
   * - R15
     - DNL from the -1 dBFS record leaves the end codes empty and gives mid codes about 11 hits.
     - minor
     - DNL comes from a second model run, 65536 samples 0.5 dB over full scale.
     - model bench, stretch row dnl_stretch (dnl_lsb)
   * - R16
     - Reset released as the supply settles lets DVALID rise 0.7 us later, while the CMFB needs about 1.5 us, so at least nine wrong codes leave flagged valid.
     - minor
     - DVALID rises on the 35th rising CLK edge after RST_N rises (a two-register reset synchroniser, then a count of 32), 3.4 us after release at 10 MS/s. The conv records start 0.85 us after the clock and are right at every corner, so the count has a margin of about four. The datasheet gives the count.
     - logic bench (no valid code missing after the count) and the reset test (no unknown output, no valid flag before the count, after both a power-up and an asynchronous mid-period reset)
   * - E1
     - Each summing node couples more to half A's bottom plates than to half B's, so the drawn Cs halves differ and the converter fails SNDR and SFDR.
     - serious
     - None yet.
     - pending row extracted_pair_in_converter, failure log
