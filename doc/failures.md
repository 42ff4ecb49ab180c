# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic.

## comparator

**Late trip on a ramp.** A NAND SR latch sat directly on the StrongARM outputs OA and OB, and the gate load it showed depended on the state it held. The comparator favoured its last decision and tripped about 30 mV late on a slow ramp. Fix: identical inverters on OA and OB drive a NOR latch, so both outputs see the same load at every strobe.

**Threshold moved across corners.** A reference pair with twice the channel length of the signal pair scaled the threshold by a gm ratio that moved from 69 to 98 mV over the corners. Fix: each reference branch is built from the signal pair's own 2.5/0.4 finger, two in series with three fingers each. Without mismatch the trip point is 96 to 99 mV at every corner.

**Offset over target.** With 0.6 um2 input devices the offset sigma was 12.7 mV in a scratch run, against a 10 mV target. Fix: 1 um2 signal devices and six-finger reference branches, about 7 mV.

**Thresholds off on an OTA output.** A single comparator at 0.63 V of input common mode read -7 mV on the comparator bench, but in the stage pair (thresholds bench, tt and ff_cold) stage b decided below 85 mV and the flash's outer thresholds sat near +-124 mV, which cost the converter 45.3 dB at ff_cold. The OTA outputs sit about 45 mV above the ladder's 0.6 V common mode, and with one tail for both pairs that extra overdrive moved current from the stacked reference branches to the signal pair. Fix: the reference pair is the signal pair's own 2.5/0.4 device on its own 1/0.13 tail. Stage thresholds are now within 15 mV of +-100 mV and flash thresholds within 13 mV of their targets, except F2 at ff_cold (176 mV). The offset sigma rose from 7.1 to 11.4 mV (30 samples, tt), within the 15 mV limit.

**Flash F2 at ff_cold.** After the fix the flash's upper threshold reads 176.3 mV at ff_cold and 211 mV at ss_cold, so the flash and stage b thresholds drift outward by about 35 mV from fast to slow corners, against the direction that a single comparator shows with ideal references. Attempt 1: separate tails (above), 30.8 mV of error at ff_cold against 20. Attempt 2: a reference pair 5 % wider, in a shorter scratch run, gave 194 mV at ff_cold but over 213 mV at ss_cold. A size ratio cannot hold both ends. Kickback between comparators that share the OTA output is the next suspect, not yet tested. After the CMFB moved to the early phases, which lowered the output common mode, the CI record gives 16.1 mV at ff_cold and 21.0 mV at ss_cold, where F2 and F0 reach the bench's input limit of +-215 mV.

**Flash outer thresholds at ss_cold, third attempt.** The bench searched the outer flash thresholds only within +-215 mV, and at ss_cold it reported its own edge (21 mV). With the search widened to +-250 mV, the CI record (model bench's thresholds run) puts F2 at +219.6 and F0 at -219.5 mV at ss_cold and +187.4 and -189.5 mV at ff_cold, so the outer thresholds move outward by about 32 mV from fast to slow devices. Attempt 3 took the outer references one ladder segment higher (0.55 and 0.75 V, reference common mode 0.65 V instead of 0.6 V), so that they sit nearer the OTA output's common mode. In scratch runs of the thresholds bench ff_cold moved to +211.6 and -212.4 mV (+205.6 and -208.2 with the original taps in a scratch run of the wide search) and tt and ss_hot went beyond 215 mV (7.4 and 12.2 mV before), so a higher reference common mode moves the thresholds outward by about 12 % at every corner. Reverted. A scratch run at ss_cold read F2 beyond +241 mV, but it agreed digit for digit with the run on the shifted taps and contradicts the CI record, so it is not counted. The stage-b comparators on the same output sit at +-107 mV at ss_cold, so whatever compresses the flash's input grows with the 200 mV reference: the next suspects are the CMFB refresh, which switches on the early edge where the flash strobes, and the dummy stage-a load that the flash switches at the same instant. The bench keeps the wider search.

**Flash outer thresholds centred by VOCM.** Fourth attempt. The thresholds bench gave the outer flash thresholds at +-219.6 mV at ss_cold (23.6 mV of error bound against 20) and +187.4 and -189.5 mV at ff_cold, with brackets of 6 to 8 mV, half of which is part of the bound. Raising the output common mode moves them inward at every corner: VOCM 10 mV higher (divider 432 and 494 um) gave +-206.9 mV at ss_cold but -183.1 mV at ff_cold (20.2 mV), and 5 mV higher (436 and 490 um) gave +-212.9 mV at ss_cold and 20.2 mV at ff_cold again, on the edge of one bracket. With the bench giving each outer flash comparator a fourth level (brackets of 2.8 to 5.6 mV) and VOCM 5 mV higher, the flash errors are 6.6 (tt), 15.6 (ss_cold), 9.3 (ss_hot), 17.5 (ff_cold) and 10.7 mV (ff_hot), against 23.6 mV at ss_cold with the old VOCM and the finer search (`signoff sim checks/design.toml thresholds`, scratch runs). Fix: VOCM 0.529 VDD. The cause of the outward drift from fast to slow corners is still not known; this centres it.

**First decision unreliable.** The first decision after the operating point can be wrong even 4 mV from the trip point. The comparator bench strobes twice well below each ramp before it starts.

## boot_switch

**Bottom plate below VSS at turn-on.** The floating boost capacitor pulled its bottom plate 0.33 V below VSS as CK rose, which put 1.59 V on MXON's gate at ff_cold. Fix: MBHOLD holds the bottom plate at VSS for about 0.2 ns, gated by a slow inverter.

**Overstress from a gated input device.** A CK-gated device from IN to the bottom plate, tried first, lifted the top plate above VDD while MCHG's gate was still low, putting 1.49 V on MCHG and losing boost through it. Dropped in favour of the bottom-plate hold.

**Slow inverter coupling.** The first slow inverter (0.3/3 um NMOS) coupled CK onto its output, which reached 1.64 V. Fix: a 0.15/1.2 um NMOS.

## mdac

**Sampler THD at ss_cold.** With VCMI at 0.6 V and 1.14 V of supply, the 2u/4u summing-node reset pair sat near threshold (up to 13.5 kOhm). The tracking current through it moved the summing node by up to 30 mV, nonlinearly, at the sampling instant, and the sampler's THD was -46.7 dBc against -60 (sampler bench, ss_cold). Fix: the reset pair is four times as wide (8u NMOS, 16u PMOS), which gave -78 dBc in a shorter scratch run. The DAC switches measured 3.7 kOhm (PMOS) and 7 kOhm (NMOS) at ss_cold and are now 4u each.

**Capacitor step at the stage thresholds.** The transfer bench's mismatch run at tt gave step_lsb 0.453 in sample 2 and 0.327 in sample 8 against 0.25 (CI record of the previous session, schematic). The finite OTA gain (stage gain 1.996) alone leaves about 0.13 LSB at each stage-a threshold, and the rest is Cs against Cf. The schematic drew Cs as m = 2 and Cf as m = 4 instances of the 50 fF unit, and the kit's cap_cmim draws one mismatch figure for an instance whatever its m, so the m = 4 Cf mismatched as one 50 fF unit would: twice the sigma of four units that the drawn array holds. Fix: one instance a unit in the mdac schematic (C1[1:0], C3[3:0] and so on), as drawn. The same run then gave 0.0488 to 0.2195 LSB over the ten samples, worst in sample 6 (`signoff sim signoff/pipe8.toml transfer --corner tt`, scratch run). Second recorded attempt; the first was the run that found it.

## ota_dual, cmfb and bias

**Telescopic gain short.** The kit's NMOS intrinsic gain is only 15 to 25, so a plain telescopic stage reached 42 to 50 dB against the 56 dB row. Fix: each NMOS cascode gate is driven by a small PMOS-input booster.

**Mirror error from finger width.** Mirror fingers of 2.5 um against a 5 um reference carried 40 % less than expected. Fix: identical finger widths everywhere.

**Tail current lost to drain voltage.** The tail at a 0.12 V drain against a reference diode at 0.28 to 0.37 V lost 15 to 30 % of its current. Fix: the reference's drain is held at the tail level by a VCMI-gated cascode, with a replica of the tail switch.

**Tail current low at ss_cold.** The constant-gm current alone fell to 60 % of its typical value at ss_cold (tail 22 of 37 uA). Fix: a Vgs/R current is added to it.

**Tail switch drop.** A 5 mV drop across the tail switch cost 14 % of the tail current in weak inversion. Fix: a wider switch and the replica.

**Common-mode bumps in the gaps.** Switching both tails off in the non-overlap gaps gave bumps of about 40 mV in the output common mode. Fix: tail A stays on through both gaps.

**VCTRL kicked at start.** A refresh set with no charge at t = 0 kicked VCTRL. Fix: the ota bench holds VCTRL for the first period.

**Switches in .ac.** An ngspice `sw` element stays off in .ac whatever its control says, which broke the loop paths of the ota bench. B-source conductances stand in for them there.

## ladder

**Tap recovery slower than planned.** The plan took each tap as 9.4 kOhm into 1 pF and expected 10 ns. The neighbouring taps are capacitors too, so the string behaves as an RC line whose slowest time constant is near 33 ns, and the taps recover in 32 to 49 ns. The threshold T5 - T3 is still within 0.11 mV of 100 mV at every strobe, so this is left as it is. Reaching 10 ns would need 1.2 kOhm segments and about 42 uA.

## thresholds bench

**Run stopped on the ramp.** With trtol = 20 or 15 the bench stopped with "timestep too small" at the VDDA bond wire during the supply ramp or at a CLK rising edge. Fix: the default trtol and the clock starting after the ramp, as in the other stage-pair benches.

**Control-language traps.** `let d = a > b` writes to a file named b (use `gt`), `compose v values 0.1 -0.1` joins the minus sign to the value before it, and vectors made before `tran` live in the constants plot, where assigning to their elements afterwards makes shorter copies.

## sampler bench

**Bench timed out.** The bond wires (2.5 nH with 400 fF pads) rang at about 5 GHz after every clock edge and forced 10 ps steps. Fix: each pad goes to its own pin's ground, and the bench has damped on-chip decoupling.

**Bench still took 14 to 20 minutes a corner.** Each supply island rang against the bench ground at about 14 GHz through its parallel bond wires for about 5 ns after every clock edge, which forced steps of about 4 ps. Fix: a damped path from each ground island to the board (10 pF with 6 or 10 Ohm), and four sampler copies on one clock generator, each taking 32 samples of the same coherent record. A corner now takes about 4 minutes.

## noise bench

**.noise stopped at once.** ngspice aborts with "Noise input source has no AC value" unless the named input source has `ac 1`.

**Amplification noise over its budget.** Stage a's amplification gives 190 uV at the input at tt and 238 uV at ss_hot, against a 130 uV budget. The OTA's gain boosters set it: their 0.3/0.3 PMOS input pairs give 234 uV of the 379 uV at the output at tt, 172 uV of it flicker. The total (286 uV at tt, 350 uV at ss_hot) still met the 400 uV limit, with 1 % of margin at ff_hot (396 uV). Fix: booster inputs of 2.4/1.2 um, mirrors of 1/4 um and twice the booster current. At tt the boosters' share of the output noise fell from 223 uV (161 uV flicker) to 144 uV (30 uV flicker), and ff_hot from 318 to 289 uV with the method of the next entry.

**Held noise circuit counted leakage for ever.** The reset devices' junction and gate-leakage shot noise built up on the floating summing node of the held circuit from 1 kHz, and gave 431 uV of the 566 uV at the output at ff_hot. In the converter that node floats for one 50 ns phase. Fix: those sources are integrated from 1 MHz, which matches one phase, and the bench also prints the figure the old way (output_held_uv).

## converter top

**Stage-b decisions wrong, SNDR 31.8 dB.** The first whole-converter record gave 31.8 dB (conv bench, tt, schematic). The stage residues were right to about 3 mV, but stage 2's comparators kept their old decision for residues under about 0.27 V. They strobed on P2 falling, the edge on which the output bootstrap opens Cf of stage a, so the OTA loop opened and the output moved while the comparators decided. Fix: every comparator strobes on its early phase (CK = P1EB or P2EB), 0.5 ns before the main edge, while the loop is still closed. This is also the stage's sampling instant.


**Transient stopped on a clock edge.** The first whole-converter runs stopped with "timestep too small" at a bond-wire node, once with trtol = 50 during the supply ramp. With trtol = 20 the run went on at tt, and stopped at other corners (see below). We also added 20 pF of cap_cmim across VDDA and 40 pF across VDDD, because the clock drivers draw about 1 pC from VDDD at each edge and the bond wire alone let the supply bounce by 0.2 V.

**Run time.** With reltol = 1e-4 the whole converter took about 6 minutes for its first 200 ns, so a 64-point record would take hours. The transient benches of the stage pair and the converter run with reltol = 1e-3, which is about five times faster. A later attempt with trtol = 20 as well is described below.

**Whole converter still slow.** With the damped supply network, the default trtol and the record started 850 ns after the clock, the conv bench at tt had not finished after 40 CPU minutes. A 1.2 us scratch run of its deck took 4291 accepted steps and 20,093 solver iterations, 18 ms each, for 1424 transistors: about 92 steps within 2 ns of each clock edge and one per ns between edges. KLU cut the run by 12 %. The record itself (64 samples, 77 periods) and the transistor count set the rest, so the bench takes 41 to 44 minutes a corner in the CI record, more than three times the 12 minutes planned. The three attempts so far: the damped supply network with the trtol and clock-start fixes, the record started 500 ns earlier, and KLU.

**Supply ramp stops a stage-pair bench at ss_cold.** The memory bench stopped with "timestep too small" at the VDDA bond wire 133 ns into the supply ramp at ss_cold, while the other four corners ran (shift_lsb 0.005 to 0.023 LSB). We first took this for the lightly damped LC network of bond wires, pads and decoupling. Fix, first part: one bench network in benches/supplies.inc for every deck, with each pad on its own pin's ground, a damped path from each ground island to the board, and 20 Ohm across each wire for the package's loss. The runs still stopped, see the next entry.

**Runs stopped where a latch decides.** With that network in place, settle, memory and conv at tt still stopped with "timestep too small" at the VDDA bond wire: at 129 ns and 1.48 us (settle), 98.6 ns (memory) and 226.5 ns (conv). The waveforms up to the failure showed the cause. In the last accepted step the clock generator's delay gates or the flash comparators' SR latches had moved by 0.7 V at once, because trtol = 20 let the step grow to 0.3 to 0.7 ns across a regenerative decision, and the solver then found no solution from there at any step size. The bond-wire node only reported it, as the most sensitive node to the chip's current. Fix: trtol back to the kit's default in the stage-pair and converter benches, and the bench clock starts once the supply ramp has ended. A scratch run of the settle deck to 1 us took 89 s with trtol = 20 and 127 s with the default, and passed.

**Stage-pair benches too slow for CI.** Each bench spent about 1.5 us of warm-up before it measured, and the settle bench ran a second pair on a clock four times slower as its reference, so a corner took 16 to 19 minutes. The settle bench's waveforms show the residues within 0.01 mV of their final values 500 ns after the clock starts, while VCMI creeps on for microseconds without moving them. Fix: the benches measure from about 1 us, the settle bench reads each residue 49.5 ns into a phase that the bench clock stretches to 150 ns and again at its end, so one pair serves as its own reference, and the memory bench drives its full-scale samples one after the other into one pair instead of four pairs side by side.

## bench supply ramp

**Runs stop in the supply ramp.** In the CI record of c5aa5d3 the settle run at ss_cold stopped with "timestep too small" at the VDDA bond wire 129.6 ns into the 200 ns supply ramp, and the model bench's pair_high run at ff_cold at 92.3 ns, both before the clock starts; in the next CI run (73d583d) the pair_low run, the same circuit until the staircase starts, stopped at the same instant. The same benches had passed the ramp at those corners before the CMFB, mdac and VOCM changes of this session, so the stop follows the path that the solver takes through the ramp rather than one element. A dump of the settle run's last time points shows stage a's comparator latches resolving, the OTA's cascode nodes and the CMFB gate line GC2 moving by about 0.1 V as the supply passes 0.74 V. Trials on the two failing decks, run to 300 ns (scratch runs): itl4 = 100, gmin = 1e-10 and maxord = 2 stop at the same instant; rshunt = 1e12 takes the model run through but stops the settle run later (164.8 ns); trtol = 3 takes one of the two through; trtol = 1 takes both through, but a settle run to 600 ns then needs 107 instead of 59 CPU seconds, and ngspice's option command after a stop at 250 ns did not bring the CPU back. That left the rows of the two runs on the pending list, and the planted model fault with them.

**Cause and fix of the ramp stops.** ngspice's debug output (`set ngdebug`) on the failing settle deck shows every node of the solution NaN from the step after 129.559 ns on, and with itl4 = 2 the run stops at the same instant, so the solution goes wrong within the first two iterations of that step. ngspice's OSDI loader (its source, read for this) evaluates the kit's transistors at the previous iterate, where ngspice's built-in models predict from their stored state, so once a solution is NaN every retry at a smaller step starts from NaN, and the retries end below the minimum step. Which transistor first returned NaN was not found. A single run says little, because any change moves the solver's path, so each trial ran the two failing decks (settle at ss_cold, the model bench's pair at ff_cold) with the ramp at each of 190 to 209 ns, to 260 ns, 40 runs a trial (scratch runs):

| Trial | Runs that stopped in the ramp | CPU a run |
|---|---|---|
| decks unchanged | 7 of 40 | 22 s |
| every rppd an ideal resistor | 6 | |
| no VDDA bond wire (the pin node was then named) | 5 | |
| trtol = 1 | 4 | 27 s |
| KLU (the same instants as unchanged) | 7 | 17 s |
| the comparators' clocks held low until 220 ns | 3 (the other 29 stops at the hold's own edge) | |
| a breakpoint every 1 ns during the ramp | 1 | 34 s |
| a breakpoint every 0.5 ns during the ramp | 0 | 55 s |
| a breakpoint every 0.2 ns during the ramp | 0 | 110 s |
| a breakpoint every 0.5 ns from 0.3 of the ramp to 10 ns after it (after the CI record, not adopted) | 0 | 48 s |

So the stops follow the step length across the regenerative decisions at low supply, not one element. Fix: the bench supply network (benches/supplies.inc) sets a breakpoint every 0.5 ns over the ramp and 20 ns after it, through a pulse source on a node of its own. It covers every bench's ramp but the start-up bench's 1 us and 10 ms ones. In the CI record of 21de9c7 every run came through its ramp at every corner, and both configurations ended SIGNOFF PASS; the guard made most runs 1 to 2.5 minutes longer under CI load and each conv run 4 to 6, and the whole CI run took 109 of its 120 minutes (pending list, ci_time).

**CI close to its 120 minutes.** The CI record of 21de9c7 took 109 minutes, against 84 for the run of 73d583d. Two cuts were tried after it in scratch runs and not adopted. The step guard from 0.3 of the ramp on instead of from zero kept the 40 sweep runs clean but saved only 7 of its 33 CPU seconds a run (table above). KLU for every deck gave the CI record's figures at tt to four or more digits (settle 0.001424 LSB, memory 0.012513, OTA gain 63.198 dB, sampler -95.757 dBc, start-up 0), and on the 40 sweep decks run to 260 ns it took 19 % less CPU (17.5 against 21.7 s, the same instants of stop); but the noise bench and the model bench's noise run stopped with "singular matrix" at a PSP noise node, so KLU could serve only the transient decks, and that was not run at every corner. A conv run at tt with KLU took 39 minutes, mostly alone on the machine, and gave the CI record's SNDR and power (48.933 dB, 0.4073 mW); the CI record's conv runs took 46 to 49 minutes under full load, so the gain there is not yet measured on equal terms. Not fixed: the row stands on the pending list.

## ota bench

**Operating point fails.** In CI's run the ota bench's .op stopped with "timestep too small" at the VDD bond wire at tt and ff_cold, and gave no gain at ss_hot, while ss_cold gave 62.9 dB, 92.0 deg and a CMFB margin of 97.7 deg. Fix: both copies on the shared supply network, the held copy's next-stage plates parked on the references with 1 GOhm, and rshunt on the held copy, because at ss_cold gmin stepping failed and the transient fallback started from the ramp sources at 0 V.

**OTA gain short at the hot corners.** The held copy's 1 GOhm summing-node resistors carried about 0.2 nA of reset-device leakage at 105 C, which lifted the OTA inputs by 0.2 V and squeezed the input devices and cascodes: 52.3 dB at ff_hot. Fix: 1 GH inductors set the DC level of the summing nodes in the held copy. The old design then read 58.8 dB at ff_hot and the present one 61.4 dB.

**Clocked output common mode above VOCM.** With the clocked copy on the real stage pair, the output common mode at the end of each phase sits 6 to 32 mV above VOCM (7.6 and 16.6 mV at tt), while the held copy sits at VOCM, so op_error_mv is 7.3 to 14.9 mV against 5 and the locked OTA figures are withheld. VCTRL agrees within 4 mV. Attempt 1: refresh capacitors of 60 fF instead of 30 fF moved the offset by -30 %. Attempt 2: all refresh switches at half width moved it by 0. Attempt 3: the four switches on VCTRL at half width moved it by +40 %. So the switches' own channel charge is not the cause. The waveforms around each phase end showed it: the comparators strobing on the early edge kick the output common mode down by 13 to 24 mV within 0.4 ns, and the CMFB's refresh switches, on the main phases, opened about 0.6 ns later, so the loop balanced the kicked values. Fix (attempt 4): the CMFB refreshes on P1E and P2E, and op_error_mv is 1.9 to 3.0 mV at every corner. A further trial with 100 kOhm of rppd in series with each refresh capacitor made the common mode worse (+1.5 and +10.4 mV at tt) and was dropped.

## correction logic and flow

**Hold repair ran out of buffers.** The first flow run stopped in clock-tree synthesis with RSZ-0060 (maximum buffer count) after inserting 102 hold buffers: 92 endpoints missed hold by up to 0.71 ns. The worst was the removal check of the reset synchroniser's first register against RST_N, constrained with a minimum input delay of 0, and the rest were register-to-register paths that the 0.5 ns clock uncertainty and a 0.2 ns repair margin pushed under. Fix: RST_N is a false path (its assertion is asynchronous and its release passes the synchroniser), and the hold margin is 0.1 ns. The flow then closes with 0.07 ns of hold slack at the fast corner and 0.87 ns at the slow one.

**Registers never reset in the testbench.** With RST_N low from time zero and released before the first clock edge, no register saw a reset edge, and D and DVALID stayed unknown. This is a testbench artefact, but a real one for a user too: the reset must span clock edges, so the datasheet asks for at least two rising edges of reset, and the benches hold it that long.

## ota_cmfb layout

**Generator guard rings fail DRC.** Transistors drawn by the kit's Magic generator with `guard 1` failed pSD.i and pSD.j in the kit's KLayout deck (the ring's implant comes within 0.3 um of the gate), and the nf = 1 devices also failed M1.b, M1.d and M2.d. Fix: devices are drawn with `guard 0`, and the script draws a tap strip under each device, 0.8 um below its diffusion, inside an N-well of its own for PMOS.

**Gate contacts of narrow fingers too close.** With the generator's gate vias, the 0.5 um fingers gave 120 M2.b errors and the 0.3 um fingers 56 M1.b and M1.d errors: the gate contact lies 0.16 um from the drain and source Metal1, and the gate and strip vias 0.08 um apart on Metal2. Fix: `viagate 0`, the gate strap is lifted 0.45 um above the contacts on Metal1, and fingers under 0.45 um get a poly extension and a contact of the script's own, 0.55 um above the diffusion.

**Resistors missing in the match.** Magic's rppd generator writes no EXTBlock (111/0) into the GDS, so the match found no resistor where R1 and R2 were drawn. Fix: each resistor is twelve 15 um segments of the kit's KLayout rppd PCell, read into Magic with `gds readonly true`, in series through Metal5 tracks. The match merges them into one 180 um device.

**Coupling between input and output tracks.** The first complete cell put 39 fF between OUTP and OUTN, 4 fF between INBP and INBN, 20 fF from INAN to VSS and 16 fF from INBP to XBN (extracted layout, `signoff extract`), because the tracks of a channel were stacked in the order the nets were met and the two sides of a signal ran side by side, or next to long tracks, up to the cell edge. Fix: in every channel the positive and negative tracks take opposite ends with a free track beside each (two beside the inputs), and both get the same span. The Metal4 lines of each device also go tap, gate, source, drain from left to right, so that no drain line runs beside its gate line. The couplings fell to 4.7 fF between the outputs, 0.13 fF between the inputs, 8 fF from INAN to VSS and 3.5 fF from INBP to XBN.

**Inner nodes loaded by long tracks.** With every multi-channel net joined by a spine beside the rows, the cascode nodes carried 62 to 92 fF of wiring, VCTRL 120 fF and the whole cell 2861 fF, because each channel's track ran from its devices to the cell side. Fix: those nets get spines among the devices, at the free position nearest the middle of their own lines. The cascode nodes fell to 42 to 50 fF, VCTRL to 77 fF, the whole cell to 2190 fF, and the cell from 177 to 146 um in width. With the spines placed before the tracks, nets whose spans do not overlap now share a track, which took the height from 227 to 158 um.

**Boost lost in the CMFB.** With the cell in the stage pair, the extracted pair held its output common mode 156 to 214 mV above VOCM at the end of each phase (3 mV on the schematic), because the bootstrapped refresh switches no longer turned on fully. The boosted nodes carried about as much wiring as their 38 fF boost capacitors or more (in the cell alone TO1 71 fF, TO2 82 fF, TC1 69 fF, GO1 54 fF, extracted layout, `signoff extract`). The floorplan had spread each booster over the whole width of rows 8 to 10 (CM21 at the left end, CM22 at the right end, the booster capacitors at the two ends of the top row), so the top plates and gate lines ran as long tracks side by side, and TO1 alone coupled 30 fF to TO2 and 18 fF to TC2. Fix: each booster is placed directly below the eight switches it drives and above its two capacitors, its nodes take the lowest tracks of their channels with a free track above each, and their spines lie over their own Metal4 lines. TO, TC, QO and QC fell to 4.5 to 13.8 fF and the gate lines to 13.8 to 15.2 fF, with DRC clean and the match unchanged. The stage pair has not been simulated again with these figures.

**VBP replica four times stiffer.** After the CMFB boosters were compacted (below), the settle bench on the extraction met at tt, ss_cold, ff_cold and ff_hot (0.111, 0.244, 0.036 and 0.060 LSB) and missed at ss_hot (2.05 LSB). A probe of the settle deck on the extraction at tt (0.8 us, scratch run) showed the output common mode 243 to 284 mV above VOCM, VCTRL equal to VBP instead of set apart from it by the common-mode error, VBP drifting from 0.52 to 0.79 V over the first 500 ns, and the VOCM booster's top plates reaching only about VDD (1.19 V) where the schematic reaches about 1.7 V. Attempt: the VBP replica at four times its width and current, so that the refresh charge cannot drag VBP. VBP drifted exactly as before, at tt and at ss_hot, so the replica's stiffness is not the cause. Reverted. The booster top plates explain it: TO1 rests at VOCM (0.63 V) and rises by only 0.55 V when its plate driver rises by 1.2 V, because its 37.5 fF boost capacitor now shares the charge with about 14 fF of its own wiring, 14 fF on the switch-gate line GO1 that it drives and a few fF of device capacitance. The schematic has almost none of that and boosts by about 1.05 V. With their gates near 1.16 V, the refresh switches pass VOCM and the outputs (0.6 to 1.0 V) with a few hundred mV of overdrive or none, so the refresh stops working as the outputs rise. The VBP booster does the same from VBP. Next step: boost capacitors of about 150 fF (10 um square), which keep more than 80 % of the boost against these parasitics, in the schematic and the drawn cell together.

**Boost capacitors of 150 fF.** Fix of the two entries above: the four CMFB boost capacitors C7 to C10 at 10 um square (about 150 fF) instead of 5 um, in the cmfb schematic and in the drawn cell, whose outline and pins stay where they were (DRC clean and the match passes, `signoff run signoff/stage_pair.toml --only drc,lvs`). The extracted wiring on TO1, TO2, TC1 and TC2 stays at 13.5 to 15.3 fF. The settle bench on the new extraction gave 0.0083 (tt), 0.0204 (ss_cold), 0.0365 (ss_hot), 0.0028 (ff_cold) and 0.0061 LSB (ff_hot), against 0.25, with the output common mode 50 to 65 mV above VOCM at the end of P2 and -22 to +7 mV at the end of P1 (`signoff sim signoff/stage_pair.toml settle`, scratch runs). The P2 offset, against 3 mV on the schematic, is not explained yet.

## model

**Model bench over its CPU plan.** The plan gave the model bench 8 CPU minutes a corner, from an estimate of 0.5 minutes per microsecond of stage-pair simulation. The stage pair with flash2, clkgen, bias, ladder, decoupling and the bench supply network runs at about 2.1 minutes per microsecond at tt instead, in the transfer bench (11.6 minutes for 5.28 us) as in the model bench's pair run (11.2 minutes for 5.61 us: warm-up to 1 us, 42 levels, then 0, -FS and 0). The thresholds deck adds 4.8 to 6.3 minutes for its 2.3 us, the sampler run 1.4 to 1.8 and the noise run 0.2, so a corner takes 17.5 to 21.7 CPU minutes (model bench at the five corners, schematic). A 2 us scratch run of the pair deck at tt shows where the time goes: 6412 accepted and 1961 rejected time points, 31,339 solver iterations at 8.5 ms each for 619 MOS devices (stage pair 365, flash2 120, clkgen 100, bias 34), and 231 of its 268 s in loading the device models, against 24 s in factoring the matrix. So KLU, which cut a scratch run of the transfer deck by 5 % only (663 s against 695 s, side by side), cannot help much, and the decks keep the default solver. Not fixed. The staircase already runs one period a level after a single warm-up, and the remaining cost is set by the 45 levels and the device count.

**Planted model fault gave no value at two corners.** The CI run of the previous session ended SIGNOFF FAIL on the faults check alone: with the bias core resistor at a quarter of its length (sixteen times the core current) the model bench's pair run stopped at ff_cold and ss_hot with "timestep too small" on the bench's VDDA bond wire 0.83 us into the run, and signoff counts a run without a value as no catch. The fault also reran the model bench at five corners two at a time, about 20 minutes a corner one ngspice run after another, which with the converter's 67 minutes would have taken CI past 120. Fix: the fault is now the VOCM divider's upper resistor at a quarter of its length, which every corner simulates (sndr_db 31.5 to 34.9, scratch runs), and the model bench runs its pair deck in two halves with four ngspice runs side by side, 6.6 minutes a corner at tt against 11.5 before.

## stage pair layout

**Narrow transistors failed DRC from the generator.** The kit's Magic generator puts the poly contact of a device narrower than about 0.6 um per finger within 0.18 um of the diffusion contacts (M1.b), and the diffusion contact's Metal1 of a 0.15 um device is under the 0.09 um2 minimum (M1.d). Fix: the script passes gate_to_polycont 0.4 to the generator for those devices and adds a Metal1 stub on each diffusion contact, away from the gate.

**Standard-cell pins missed by the vias.** The kit's NAND2 and NOR2 cells carry a fixed bounding box, and Magic's getcell puts that box's corner, the cell origin, at the cursor, where a generated device gets the corner of its drawn box. The gating row's vias landed 0.24 um beside the pins, and LVS found the inputs open. Fix: library cells are placed by their origin. Pin centres on a 5 nm half-grid then left 5 nm slivers between vias (M2.a, M3.a), so the pin centres are rounded to 10 nm first.

**OUTP and OUTN shorted at the OTA.** The Metal4 stub under each of the OTA's Metal5 side pins reached into the OTA cell and touched its own Metal4, which shorted the two outputs in LVS. Fix: a side pin continues 1 um outwards on Metal5 before it drops to Metal4, and a top or bottom pin continues 1.2 um on Metal4 before its Via3.

**Summing nodes routed through the channels.** The first top wired the summing nodes like every other net, up to the channel above the blocks and back down to the OTA, which gave 88 to 95 fF on each summing node in the extraction. Fix: stage a's array is mirrored so that its pins face the OTA, and each summing node takes a direct Metal4, Metal3, Metal4 path across the gap to its OTA input (52 to 69 fF, of which 14 fF is the summing track beside VCMI in the array's switch row).

**Settling on the extraction misses.** `signoff sim signoff/stage_pair.toml settle --corner tt` on the first extraction gave error_lsb 0.251 against 0.25, with the output common mode 200 mV (P2) and 248 mV (P1) below VOCM, while the same deck on the schematic (`--schematic`) gave 0.00136 LSB and 3 mV. In the extraction the CMFB's boost and sense nodes inside the OTA cell carry 40 to 100 fF of wiring against their 30 to 37 fF capacitors (tc1 80 fF, tc2 100 fF, to1 81 fF, gc2 75 fF), so the bootstrapped refresh switches get a fraction of their boost and the common-mode loop no longer holds VOCM. The OTA's outputs also carry about 250 fF each against the 150 fF of the budget. Not fixed here; see the stage pair layout note.

**CMFB charge pumps dead in the extraction.** With the OTA cell's later version the settle bench on the extraction gave 0.134 LSB at tt and 0.096 at ff_cold, and missed at ss_cold (0.545), ss_hot (0.513) and ff_hot (2.85), with the output common mode 120 to 560 mV off VOCM. A scratch probe of the same deck, cut to 700 ns at tt, read the CMFB's gate nodes from 500 to 700 ns: GO1 peaked at 33 mV and GC1 at 91 mV, against 1.65 V and 1.79 V on the schematic, and the pump node TO1 swung from 0.09 to 0.55 V against 0.47 to 1.67 V. The pump nodes TO1, TO2, TC1 and TC2 carry 113 to 129 fF of wiring against their 37.5 fF pump capacitors, so the cross-coupled pumps never start and the refresh switches never close. The wiring lies inside the OTA cell. Not fixed here.

**Output beside the comparator clock.** In the first channel order the shared OUTP and INP track lay next to P2EB, the strobe of stage b's comparators, and the extraction gave 24 fF from OUTP to P2EB. Fix: the signal tracks are the first tracks of each channel, next to the blocks, with VDD (above) and VSS (below) between them and the phase and bias lines. OUTP then couples 33 fF to VDD and nothing to a phase line.

**Cs halves unequal in the drawn pair.** With all three stage pairs taken from their Magic extraction, the whole converter gave SNDR 38.7 dB at tt and 40.0 dB at ss_hot and SFDR 42.2 and 45.1 dB, against 46 and 54, where an ideal 8-bit quantiser on the same sampled inputs gives 49.3 and 48.5 dB. Codes were off by up to 3 LSB (tt) and 4 LSB (ss_hot), worst near -100 mV and 0 V at the input. Those runs used the conv bench's circuit with a 16-sample coherent record at 4.375 MHz and -1 dBFS, too coarse for the rows, so a model was fitted to one extracted pair at each corner. It gave SNDR 40.7 to 42.0 dB and SFDR 45.9 to 48.0 dB at all five corners, 4096 points at 4.978 MHz. These are scratch runs on the extraction, read from the record of the finding and not repeated for this note. Cause: each summing node couples about 6.3 fF to the bottom-plate wiring of half A and 2.75 fF to that of half B, on 100 fF halves. The halves then act as 1.03 to 1.04 to one another and the stage gain is 2.02 to 2.03 (1.997 on the schematic), so the transfer jumps back by 2.5 to 3.3 LSB at each stage's -100 mV threshold, in all six stages. No row saw it, because the converter's benches and the model's pair runs simulate the schematic pair, and settling and memory, the two rows judged on the extraction, compare a residue with itself, which a DAC level error does not move. The same converter runs drew 0.678 mW at tt (VDDA 0.498, VDDD 0.173, references 0.007 mW) against 0.407 mW on the schematic pairs in the CI record, and 0.629 mW at ss_hot, because the drawn pair's phase lines and outputs carry their extracted wiring. Not fixed. The next step is summing-node drops at equal distance from both halves, or shielded, so that both halves carry the same wiring.
