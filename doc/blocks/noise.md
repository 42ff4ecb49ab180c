# Noise estimate

The converter's input-referred noise is the kT/C noise sampled by every stage plus the noise each OTA adds while it amplifies, each referred back to the input through the gain in front of it. The ngspice transient is noiseless and there is no periodic noise analysis, so the figure is an estimate. The noise testbench holds the circuit in one switch configuration per phase, runs `.noise` on it and integrates the output noise.

## Method

**Sampling (P1, stage 1).** The input switches and the stage-1 `mdac` are held as they are just before P1E falls: bottom-plate switches on, summing-node reset on, DAC switches off. A bootstrap cannot hold its boosted gate in an operating point, because its capacitor has no DC path, so each `boot_switch` is replaced by its three switch devices (4u, 4u and 8u, l = 0.13u) with the gate held at VIN + VDD by a bench source. The output-node switch on Cf is present and off. The 25 Ohm source resistance belongs to the bench and is made noiseless.

The quantity that stage 1 keeps is the charge on each summing node, so the output is the charge-weighted voltage across the 400 fF of each side, 0.25 (BAP + BBP) + 0.5 BFP - SUMP, minus the same on the negative side, formed by a noiseless behavioural source. The noise is integrated from 1 kHz to 1 THz. The spectrum is flat at about 5.2 nV/rtHz up to a few hundred MHz, set by the summing-node reset, and by 100 GHz it holds 98 % of the total power.

**Amplification (P2, stage a).** Pair A of `ota_dual` is active with the `bias` cell, stage a's `mdac` is flipped with D = 0, and stage b samples the output with its summing nodes reset, as in the held mode of the ota testbench. The next pair's stage a, stage b's two comparators in reset and 150 fF of wiring per output load the output. The CMFB is the same .ac model as in the ota testbench, with each refresh branch replaced by its switched-capacitor conductance f Cr. That is the one idealisation. The 1 GOhm resistors that set the DC level of stage a's floating summing nodes are noiseless (`noisy=0`). Otherwise each of them would put a large low-frequency noise current into the summing node.

The differential output noise is integrated from 1 kHz to 1 GHz and divided by the stage gain of 2. The lower end takes in the OTA's flicker noise for records of up to about 10000 samples. Above 1 GHz the output noise comes from the switches on the output node, which we count as stage b's sampling noise.

**Later stages.** Every stage uses the same cells, so stage k + 1 contributes the stage-1 sampling noise divided by 2^k and the amplification noise divided by 2^(k+1). Over stages 2 to 6 this sums to

    later^2 = (sampling^2 + amplification^2) x (1 - 4^-5) / 3

and the total is input^2 = sampling^2 + amplification^2 + later^2. The flash is left out, since its noise is divided by 64.

## Checks

- The rppd resistors make noise in `.noise`. An rppd of 91.5 kOhm gave 39.2 nV/rtHz at 1 kHz, against 38.9 nV/rtHz for 4kTR.
- `noisy=0` removes a resistor's noise, and the `rshunt` conductance adds none.
- KLU breaks `.noise`, so the testbench uses the default solver.
- A 1 kOhm resistor on 400 fF in the same deck serves as a ruler. Its integrated noise times the square root of 2 gives 2kT/C for 400 fF per side at the corner's temperature (ktc_uv).
- At tt the operating point needs ngspice's transient fallback, as in the ota testbench. The output common mode is checked against VOCM (within 50 mV) and is printed as output_cm_mv.

## Hand calculation

With 400 fF per side, 2kT/C is 144 uV rms at 27 C and 161 uV at 105 C. The plan budgeted 0.16 mV for sampling, 0.13 mV for stage-a amplification and 0.12 mV for the later stages, 0.24 mV in total at 105 C.

## Results

All figures come from the schematic, from the noise testbench run with `signoff sim` (values in uV rms, referred to the converter input unless noted).

| Figure | tt | ss_hot |
|---|---|---|
| sampling_uv | 159.1 | 188.7 |
| ktc_uv (2kT/C, 400 fF per side) | 143.9 | 161.5 |
| sampling_cf_uv (across Cf only) | 212.8 | 242.4 |
| output_uv (OUTP - OUTN, not referred) | 379.5 | 475.5 |
| amplification_uv | 189.7 | 237.8 |
| later_uv | 142.9 | 175.2 |
| input_uv | 285.9 | 350.4 |

The row limit is 400 uV.

The sampled noise exceeds 2kT/C by 10 % at tt and 17 % at ss_hot. Almost all of it comes from the summing-node reset devices (about 108 uV per side at tt), whose channel noise in the kit's model is a little above 4kT/R. The input switches add about 34 uV per side. The voltage across Cf alone carries more noise than the stored charge does, because each capacitor has its own switch, so sampling_cf_uv is printed only for comparison.

The amplification noise exceeds its budget of 0.13 mV, by 1.5 times at tt and 1.8 times at ss_hot. At tt the output noise of 379 uV breaks down as follows (each group's devices added in power).

| Devices | uV at the output | of which flicker |
|---|---|---|
| Booster input pairs (0.3/0.3 PMOS) | 234 | 172 |
| Booster mirrors | 136 | 27 |
| PMOS loads | 150 | 54 |
| Input pair A | 125 | 73 |
| Everything else (booster tails, cascodes, switches, bias) | 178 | |

Without the boosters the OTA would come close to the budgeted 0.13 mV at the input. The booster input devices are the smallest devices in the signal path, and their flicker noise alone accounts for 86 uV at the input. Larger booster input devices would recover most of the margin if it is needed.
