# comparator

`comparator` is a StrongARM latch with two NMOS input pairs on one regenerative core, followed by inverters and a NOR SR latch. One pair takes INP and INN, the other takes REFP and REFN with the opposite sign, so the core compares INP - INN against REFP - REFN. Each pair has its own tail. The latch resets while CK is low and decides on the rising edge. Q goes high when (INP - INN) > (REFP - REFN), and the SR latch holds Q and QB through the following reset, so a decision is valid from about 1.2 ns after CK rises until the next rising edge.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | no static current |
| INP, INN | input | signal, common mode 0.6 V (stage 1) or VOCM (every later stage and the flash), up to +-0.4 V differential |
| REFP, REFN | input | ladder taps, 0.55/0.65 V, 0.5/0.7 V or both 0.6 V |
| CK | input | resets while low, decides on the rising edge |
| Q, QB | output | decision and its complement, held until the next rising edge, about 20 fF each |

## Operation

While CK is low, M9 to M12 precharge OA, OB, X and Y to VDD and the tails M15 and M4 are off. When CK rises, the tails pull TAIL and TAILR down and the four input devices discharge X and Y. X carries INP (M1) and REFN (M3), Y carries INN (M2) and REFP (M13). Once X or Y has fallen by about one threshold, the latch NMOS M5 and M6 conduct, OA and OB start to fall, and the cross-coupled pair M5 to M8 regenerates. The side whose input wins goes low, so OA falls when INP - INN exceeds REFP - REFN.

OA and OB drive two identical inverters (M16 to M19). Their outputs SET and RST are low during reset and one of them rises after a decision. The NOR latch (M20 to M27) sets Q from SET and clears it from RST, and holds it while both are low.

The inverters are there on purpose. In a first version a NAND latch hung directly on OA and OB, and the gate capacitance it showed depended on the state it held. That made the comparator favour its last decision, and a slow ramp tripped 30 mV later than a constant input. With the inverters, both outputs see the same load at every strobe.

## Threshold and common mode

The threshold is the input at which the two pairs take equal differential currents, so it is REFP - REFN times the ratio of the pairs' transconductances. Only stage 1 sees its input at the ladder's common mode of 0.6 V. Every later stage and the flash sit on an OTA output, whose common mode is VOCM plus the CMFB's error, about 0.645 V at tt. The signal pair then runs with about 45 mV more overdrive than the reference pair.

In the first version both pairs shared one tail, and each reference branch was two devices in series. A shared tail turns the 45 mV into a shift of current from the reference pair to the signal pair, and the series stack's gm followed corner and reference level differently from the single signal device. With ideal references the stage threshold fell from 117 mV at a 0.6 V input common mode to 83 mV at 0.645 V, and the 200 mV threshold fell below 160 mV. In the stage pair, stage b's thresholds fell below 85 mV and the flash's outer ones to about 124 mV (see Results).

Now each pair has its own tail, and the reference devices are the signal device's finger. Before the strobe each tail node floats up to about one Vgs below its own pair's gates, and after the strobe both tails fall along nearly the same curve, so both pairs see nearly the same overdrive whatever their common modes. Identical devices also make the threshold exactly REFP - REFN at equal common modes, whatever their nonlinearity, which matters for the flash's 200 mV. What is left at VOCM is a loss of about 5 % at 100 mV and 9 % at 200 mV with ideal references.

| Threshold with ideal references (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 100 mV at 0.6 V common mode | 97.5 | 102.5 | 97.5 | 97.5 | 102.5 |
| 100 mV at 0.645 V | 92.5 | 87.5 | 92.5 | 92.5 | 92.5 |
| 200 mV at 0.645 V | 182.5 | 172.5 | 182.5 | 182.5 | 187.5 |

These come from scratch runs of single comparators with 5 mV input steps, so each figure is good to +-2.5 mV.

## Input devices

At a 0.6 V common mode and ss_cold, VDD is 1.14 V and the threshold voltages are about 0.1 V higher than typical. With its tail pulled low, an NMOS input has its full 0.6 V of gate drive. A 2.5/0.4 NMOS at ss_cold reaches 100 nA at 0.34 V and carries about 50 uA at 0.6 V, so it still has about 0.26 V of drive. A PMOS of the same size needs 0.43 V for 100 nA, and as an input it would see VDD - 0.6 V = 0.54 V minus the tail drop, only about 0.1 V more. The inputs are therefore NMOS.

## Sizing

The offset is dominated by threshold mismatch in the four input devices. The kit gives sigma(Vth) = 3.9 mV um / sqrt(WL) for sg13_lv_nmos, so four devices of 1 um2 (2.5/0.4) give sqrt(4) x 3.9 = 7.8 mV at the input. The latch devices are 2/0.4 (0.8 um2) for both NMOS and PMOS. Their offset is divided by the gain of the integration phase, about gm/Id x Vth = 3, and adds about 3.5 mV. Together these give about 8.5 mV. The 30-sample run gives 11.4 mV, within the 15 mV limit but above the 10 mV design target, so the latch's share is larger than this estimate. The first version, whose reference branches had six fingers each, gave 7.1 mV.

Each tail is a narrow 1/0.13 device. It limits the current, so the tail node stays above VSS and the input devices run at a higher gm/Id, which raises the integration gain. The reset switches are 0.5/0.13, enough to precharge in well under the 50 ns reset. The inverters are 1/0.13 PMOS over 0.5/0.13 NMOS, and the NOR latch uses 1/0.13 series PMOS and 0.5/0.13 NMOS to drive 20 fF.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1, M2 | NMOS | 2.5/0.4 | signal pair |
| M3, M13 | NMOS | 2.5/0.4 | reference pair |
| M15 | NMOS | 1/0.13 | signal pair's tail switch |
| M4 | NMOS | 1/0.13 | reference pair's tail switch |
| M5, M6 | NMOS | 2/0.4 | latch |
| M7, M8 | PMOS | 2/0.4 | latch |
| M9 to M12 | PMOS | 0.5/0.13 | reset of OA, OB, X, Y |
| M16 to M19 | PMOS, NMOS | 1/0.13, 0.5/0.13 | output inverters |
| M20 to M27 | PMOS, NMOS | 1/0.13, 0.5/0.13 | NOR SR latch |

## Loads

Each signal input presents about 3.8 fF while the comparator is in reset and 11 to 13 fF after a decision, when X and Y sit at VSS and the input devices are in triode (scratch .ac at tt, first version). An OTA output drives stage b's two comparators and the next pair's two stage-a comparators, which are always in opposite states, so it sees about 32 fF in either phase. CK drives the two tails and the four reset gates. Each REFP or REFN pin carries one input device, a sixth of the gate area of the first version's six-finger reference branch, so the charge it draws from its tap at the strobe is smaller in proportion.

## Results

All figures come from the schematic.

### In the stage pair

The thresholds bench (`signoff sim signoff/pipe8.toml thresholds`) runs one stage pair with its flash load, clkgen, bias, ladder and on-chip decoupling, driven through 25 Ohm, and finds every comparator's threshold at its own input just before its strobe. After the warm-up it sets one input level a period and bisects one comparator's threshold at a time: stage a's from the input, stage b's through stage a's gain of 2, and the flash's through both stages. Every level also records what the other comparators decided, so each threshold ends up between the highest input that left Q low and the lowest that set it. The bisection starts at the nominal threshold and keeps within 30 mV of it for the stage comparators and 20 mV for the flash. It takes two steps for each stage comparator and three for each outer flash comparator, so a stage threshold is known to 15 mV and a flash threshold to 4 to 14 mV (the bracket). The error figures take the far end of the bracket, and a threshold that no input brackets counts as a miss. The row `comparator_thresholds` asks for a positive margin_mv, the smaller of 30 mV less the worst stage error and 20 mV less the worst flash error.

| Threshold (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stage a, high and low | +-92.5 | +-92.5 | +-92.5 | +-92.5 | +-92.5 |
| stage b, high and low | +-92.3 | +-107.3 | +-92.2 | +-92.3 | +-92.2 |
| flash F2 | 190.0 | 211.0 | 204.8 | 176.3 | 189.2 |
| flash F1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| flash F0 | -191.1 | -211.0 | -205.3 | -182.3 | -188.3 |
| stage_error_mv | 15.3 | 15.0 | 15.3 | 15.2 | 15.4 |
| flash_error_mv | 12.0 | 12.8 | 7.9 | 30.8 | 12.6 |
| margin_mv (row, at least 0) | 8.0 | 7.2 | 12.1 | -10.8 | 7.4 |

The first version, on an earlier cut of the same bench, left stage b's thresholds below 85 mV in magnitude at tt, ff_cold and ff_hot, and the flash's outer thresholds near +-124 mV (bracketed only to 61 to 188 mV). Stage b was right only at the slow corners (+-107 mV at ss_cold, +-92 mV at ss_hot), and the flash only at ss_cold (+-196 mV).

The flash's outer thresholds still move by about 35 mV over the corners, from 176 mV at ff_cold to 211 mV at ss_cold, and stage b's move the same way (92 to 107 mV). With ideal references the corners differ by only 15 mV, the other way round. We think the rest is kickback between comparators that share the OTA output: when the input sits at one comparator's threshold, its neighbours decide early and pull the shared output while it is still deciding, and a slow corner with a weaker OTA feels it most. The F2 threshold at ff_cold misses the 20 mV limit. A 5 % wider reference pair, tried in a shorter run, put ff_cold at 194 mV but pushed ss_cold above 213 mV, so a size ratio alone cannot hold both ends.

### Alone

The comparator bench drives the comparator as the stage high comparator: REFP and REFN are 0.65 and 0.55 V through bond wires, with the ladder's 1 pF on each, the inputs sit at a 0.63 V common mode behind 25 Ohm, and CK comes from 50 Ohm with 100 ps edges at 50 MHz. The input ramps across the threshold in 4 mV steps over +-60 mV, then again in 1 mV steps through the last coarse step, and offset_mv is the first input that sets Q minus 100 mV. Each ramp starts with two strobes well below it, because the first decision after the operating point is not reliable. The bench then strobes 10 mV below, above and below the trip point and prints the slower of the two decisions as tdecide_ns. Its mismatch samples carry the locked offset row, which the thresholds bench, without mismatch, cannot replace.

| Figure | tt | ss_cold |
|---|---|---|
| offset_mv, sigma of 30 samples (limit 15) | 11.4 | |
| offset_mv, mean and range of 30 samples | -7.3, -32 to 17 | |
| tdecide_ns, slowest of 30 samples | 0.77 | |
| offset_mv without mismatch | | -10 |
| tdecide_ns without mismatch (limit 2) | | 1.00 |

The sample run is `signoff sim signoff/pipe8.toml comparator --corner tt --samples 30`, and the ss_cold column comes from `--corner ss_cold --samples 0`.
