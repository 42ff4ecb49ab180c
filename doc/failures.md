# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic.

## comparator

**Late trip on a ramp.** A NAND SR latch sat directly on the StrongARM outputs OA and OB, and the gate load it showed depended on the state it held. The comparator favoured its last decision and tripped about 30 mV late on a slow ramp. Fix: identical inverters on OA and OB drive a NOR latch, so both outputs see the same load at every strobe.

**Threshold moved across corners.** A reference pair with twice the channel length of the signal pair scaled the threshold by a gm ratio that moved from 69 to 98 mV over the corners. Fix: each reference branch is built from the signal pair's own 2.5/0.4 finger, two in series with three fingers each. Without mismatch the trip point is 96 to 99 mV at every corner.

**Offset over target.** With 0.6 um2 input devices the offset sigma was 12.7 mV in a scratch run, against a 10 mV target. Fix: 1 um2 signal devices and six-finger reference branches, about 7 mV.

**First decision unreliable.** The first decision after the operating point can be wrong even 4 mV from the trip point. The comparator bench strobes twice well below each ramp before it starts.

## boot_switch

**Bottom plate below VSS at turn-on.** The floating boost capacitor pulled its bottom plate 0.33 V below VSS as CK rose, which put 1.59 V on MXON's gate at ff_cold. Fix: MBHOLD holds the bottom plate at VSS for about 0.2 ns, gated by a slow inverter.

**Overstress from a gated input device.** A CK-gated device from IN to the bottom plate, tried first, lifted the top plate above VDD while MCHG's gate was still low, putting 1.49 V on MCHG and losing boost through it. Dropped in favour of the bottom-plate hold.

**Slow inverter coupling.** The first slow inverter (0.3/3 um NMOS) coupled CK onto its output, which reached 1.64 V. Fix: a 0.15/1.2 um NMOS.

## mdac

**Sampler THD at ss_cold.** With VCMI at 0.6 V and 1.14 V of supply, the 2u/4u summing-node reset pair sat near threshold (up to 13.5 kOhm). The tracking current through it moved the summing node by up to 30 mV, nonlinearly, at the sampling instant, and the sampler's THD was -46.7 dBc against -60 (sampler bench, ss_cold). Fix: the reset pair is four times as wide (8u NMOS, 16u PMOS), which gave -78 dBc in a shorter scratch run. The DAC switches measured 3.7 kOhm (PMOS) and 7 kOhm (NMOS) at ss_cold and are now 4u each.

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

## sampler bench

**Bench timed out.** The bond wires (2.5 nH with 400 fF pads) rang at about 5 GHz after every clock edge and forced 10 ps steps. Fix: each pad goes to its own pin's ground, and the bench has damped on-chip decoupling.

**Bench still took 14 to 20 minutes a corner.** Each supply island rang against the bench ground at about 14 GHz through its parallel bond wires for about 5 ns after every clock edge, which forced steps of about 4 ps. Fix: a damped path from each ground island to the board (10 pF with 6 or 10 Ohm), and four sampler copies on one clock generator, each taking 32 samples of the same coherent record. A corner now takes about 4 minutes.

## noise bench

**.noise stopped at once.** ngspice aborts with "Noise input source has no AC value" unless the named input source has `ac 1`.

**Amplification noise over its budget.** Stage a's amplification gives 190 uV at the input at tt and 238 uV at ss_hot, against a 130 uV budget. The OTA's gain boosters set it: their 0.3/0.3 PMOS input pairs give 234 uV of the 379 uV at the output at tt, 172 uV of it flicker. The total (286 uV at tt, 350 uV at ss_hot) still meets the 400 uV limit, so the boosters are left as they are for now.

## converter top

**Stage-b decisions wrong, SNDR 31.8 dB.** The first whole-converter record gave 31.8 dB (conv bench, tt, schematic). The stage residues were right to about 3 mV, but stage 2's comparators kept their old decision for residues under about 0.27 V. They strobed on P2 falling, the edge on which the output bootstrap opens Cf of stage a, so the OTA loop opened and the output moved while the comparators decided. Fix: every comparator strobes on its early phase (CK = P1EB or P2EB), 0.5 ns before the main edge, while the loop is still closed. This is also the stage's sampling instant.


**Transient stopped on a clock edge.** The first whole-converter runs stopped with "timestep too small" at a bond-wire node, once with trtol = 50 during the supply ramp. With trtol = 20 the run goes on. We also added 20 pF of cap_cmim across VDDA and 40 pF across VDDD, because the clock drivers draw about 1 pC from VDDD at each edge and the bond wire alone let the supply bounce by 0.2 V.

**Run time.** With reltol = 1e-4 the whole converter took about 6 minutes for its first 200 ns, so a 64-point record would take hours. The transient benches of the stage pair and the converter run with reltol = 1e-3 and trtol = 20, which is about five times faster.

**Supply ramp stops a stage-pair bench at ss_cold.** The memory bench stopped with "timestep too small" at the VDDA bond wire 133 ns into the supply ramp at ss_cold, while the other four corners ran (shift_lsb 0.005 to 0.023 LSB). We first took this for the lightly damped LC network of bond wires, pads and decoupling. Fix, first part: one bench network in benches/supplies.inc for every deck, with each pad on its own pin's ground, a damped path from each ground island to the board, and 20 Ohm across each wire for the package's loss. The runs still stopped, see the next entry.

**Runs stopped where a latch decides.** With that network in place, settle, memory and conv at tt still stopped with "timestep too small" at the VDDA bond wire: at 129 ns and 1.48 us (settle), 98.6 ns (memory) and 226.5 ns (conv). The waveforms up to the failure showed the cause. In the last accepted step the clock generator's delay gates or the flash comparators' SR latches had moved by 0.7 V at once, because trtol = 20 let the step grow to 0.3 to 0.7 ns across a regenerative decision, and the solver then found no solution from there at any step size. The bond-wire node only reported it, as the most sensitive node to the chip's current. Fix: trtol back to the kit's default in the stage-pair and converter benches, and the bench clock starts once the supply ramp has ended. A scratch run of the settle deck to 1 us took 89 s with trtol = 20 and 127 s with the default, and passed.

**Stage-pair benches too slow for CI.** Each bench spent about 1.5 us of warm-up before it measured, and the settle bench ran a second pair on a clock four times slower as its reference, so a corner took 16 to 19 minutes. The settle bench's waveforms show the residues within 0.01 mV of their final values 500 ns after the clock starts, while VCMI creeps on for microseconds without moving them. Fix: the benches measure from about 1 us, the settle bench reads each residue 49.5 ns into a phase that the bench clock stretches to 150 ns and again at its end, so one pair serves as its own reference, and the memory bench drives its full-scale samples one after the other into one pair instead of four pairs side by side.

## ota bench

**Operating point fails.** In CI's run the ota bench's .op stops with "timestep too small" at the VDD bond wire at tt and ff_cold, and gives no gain at ss_hot, while ss_cold gives 62.9 dB, 92.0 deg and a CMFB margin of 97.7 deg. The held-mode operating point depends on the 1 GOhm resistors that set the floating summing nodes and on the CMFB's switched-capacitor resistors, and the inductive supply network makes the DC solution harder still. Not fixed yet.
