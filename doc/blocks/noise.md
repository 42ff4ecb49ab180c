# Noise estimate

The converter's input-referred noise is the kT/C noise sampled by every stage plus the noise each OTA adds while it amplifies, each referred back to the input through the gain in front of it. The ngspice transient is noiseless and there is no periodic noise analysis, so the figure is an estimate. The noise testbench holds the circuit in one switch configuration per phase, runs `.noise` on it and integrates the output noise.

## Method

**Sampling (P1, stage 1).** The input switches and the stage-1 `mdac` are held as they are just before P1E falls: bottom-plate switches on, summing-node reset on, DAC switches off. A bootstrap cannot hold its boosted gate in an operating point, because its capacitor has no DC path, so each `boot_switch` is replaced by its three switch devices (4u, 4u and 8u, l = 0.13u) with the gate held at VIN + VDD by a bench source. The output-node switch on Cf is present and off. The 25 Ohm source resistance belongs to the bench and is made noiseless.

The quantity that stage 1 keeps is the charge on each summing node, so the output is the charge-weighted voltage across the 400 fF of each side, 0.25 (BAP + BBP) + 0.5 BFP - SUMP, minus the same on the negative side, formed by a noiseless behavioural source. The noise is integrated from 1 kHz to 1 THz. The spectrum is flat at about 5.2 nV/rtHz up to a few hundred MHz, set by the summing-node reset, and by 100 GHz it holds 98 % of the total power.

**Amplification (P2, stage a).** Pair A of `ota_dual` is active with the `bias` cell, stage a's `mdac` is flipped with D = 0, and stage b samples the output with its summing nodes reset, as in the held copy of the ota testbench. The next pair's stage a, stage b's two comparators in reset and 150 fF of wiring per output load the output. The next stage a has its plates parked on the references, as the flash's dummy load has in P2. The CMFB is the same .ac model as in the ota testbench, with each refresh branch replaced by its switched-capacitor conductance f Cr. That is the one idealisation.

Stage a's summing nodes float while it amplifies. A 1 GH inductor from each of them to VCMI sets their DC level and is open above a few Hz, so it neither loads the loop nor makes noise. We used 1 GOhm resistors before. At 105 C the junction leakage of the summing-node reset devices (about 0.2 nA) lifted the OTA inputs by up to 0.2 V through them, which squeezed the input devices and cascodes and cost the OTA 3 to 6 dB of gain in this testbench.

The differential output noise is integrated from 1 kHz to 1 GHz and divided by the stage gain of 2. The lower end takes in the OTA's flicker noise for records of up to about 10000 samples. Above 1 GHz the output noise comes from the switches on the output node, which we count as stage b's sampling noise.

**Leakage on the summing nodes.** The shot noise of the junction and gate leakage of the devices on stage a's summing nodes (the reset devices and the OTA inputs) is a white current that integrates on the summing-node capacitance for as long as the node floats. In the converter the node floats for one phase, T = 50 ns, which leaves a charge variance of q I T. In the held circuit it floats indefinitely, and an integral from 1 kHz overstates that variance by a factor of 1000. An integral from 1/(2 pi^2 T) = 1 MHz gives the one-phase value, so the testbench runs the amplification noise a second time from 1 MHz and takes these sources (ibd, ibs, igd and igs of the six devices) from that run. At ff_hot this term is 431 uV at the output when held indefinitely and 13 uV over one phase; at 27 C it is small in either case.

**Later stages.** Every stage uses the same cells, so stage k + 1 contributes the stage-1 sampling noise divided by 2^k and the amplification noise divided by 2^(k+1). Over stages 2 to 6 this sums to

    later^2 = (sampling^2 + amplification^2) x (1 - 4^-5) / 3

and the total is input^2 = sampling^2 + amplification^2 + later^2. The flash is left out, since its noise is divided by 64.

## Checks

- The rppd resistors make noise in `.noise`. An rppd of 91.5 kOhm (0.5/180 um) gave 38.95 nV/rtHz at 1 kHz and 27 C, against 38.9 nV/rtHz for 4kTR.
- The inductors and `noisy=0` resistors make no noise.
- KLU breaks `.noise`, so the testbench uses the default solver.
- A 1 kOhm resistor on 400 fF in the same deck serves as a ruler. Its integrated noise times the square root of 2 gives 2kT/C for 400 fF per side at the corner's temperature (ktc_uv).
- Supplies and references come from `benches/supplies.inc`. Its sources ramp, so the control section sets each one's DC value to the last point of its ramp before the operating point. The comparator thresholds come from the `ladder` cell.
- The output common mode is checked against VOCM (within 50 mV) and is printed as output_cm_mv. With the next stage parked and the summing nodes on inductors, the operating point converges by gmin stepping at every corner, and a corner takes 10 to 20 s of CPU.

## Hand calculation

With 400 fF per side, 2kT/C is 144 uV rms at 27 C and 161 uV at 105 C. The plan budgeted 0.16 mV for sampling, 0.13 mV for stage-a amplification and 0.12 mV for the later stages, 0.24 mV in total at 105 C.

## Results

All figures come from the schematic, from the noise testbench run with `signoff sim` at each corner (values in uV rms, referred to the converter input unless noted). A corner takes 10 to 16 s of CPU.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input_uv | 254.0 | 233.8 | 294.1 | 219.5 | 289.2 |
| sampling_uv | 159.2 | 158.9 | 188.7 | 136.0 | 169.8 |
| amplification_uv | 151.9 | 125.4 | 171.1 | 132.8 | 184.2 |
| later_uv | 127.0 | 116.8 | 147.0 | 109.7 | 144.6 |
| output_uv (OUTP - OUTN, not referred) | 303.9 | 250.8 | 342.2 | 265.6 | 368.5 |
| output_held_uv (leakage held indefinitely) | 307.6 | 251.4 | 431.0 | 278.0 | 566.5 |
| leakage_uv at the output, one phase | 1.5 | 0.5 | 8.1 | 2.6 | 13.4 |
| ktc_uv (2kT/C, 400 fF per side) | 143.9 | 126.8 | 161.5 | 126.8 | 161.5 |
| sampling_cf_uv (across Cf only) | 212.8 | 198.5 | 242.4 | 188.4 | 238.0 |

The row limit is 400 uV, and the worst corner (ss_hot) leaves 26 % of it for the summing-node capacitance of the drawn pair. With the leakage held indefinitely, as the testbench counted it before, ff_hot would read about 381 uV.

The sampled noise exceeds 2kT/C by 10 % at 27 C and 17 % at 105 C. Almost all of it comes from the summing-node reset devices, whose channel noise in the kit's model is a little above 4kT/R. The input switches add about 34 uV per side. The voltage across Cf alone carries more noise than the stored charge does, because each capacitor has its own switch, so sampling_cf_uv is printed only for comparison.

At tt the output noise of 304 uV breaks down as follows (each group's devices added in power, from a scratch run of the same circuit). The second column is the OTA before its boosters were resized, in the same testbench.

| Devices | uV at the output | of which flicker | before the resize |
|---|---|---|---|
| Booster input pairs (2.4/1.2 PMOS) | 144 | 30 | 223 (161 flicker) |
| Booster mirrors (1/4 NMOS) | 96 | 12 | 134 |
| Booster tails | 82 | 7 | 45 |
| PMOS loads | 169 | 53 | 169 |
| Input pair A | 139 | 72 | 137 |
| PMOS and NMOS cascodes | 39 | 3 | 37 |

The boosters' input devices were the smallest devices in the signal path, and their flicker noise dominated. With 32 times the area the flicker part is gone, and the doubled current lowers their thermal noise. The booster tails now carry twice the current and add a little more. The PMOS loads and the input pair are now the largest contributors, as in an ordinary telescopic stage.
