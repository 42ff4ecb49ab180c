# comparator

`comparator` is a StrongARM latch with two NMOS input pairs on one regenerative core, followed by inverters and a NOR SR latch. One pair takes INP and INN, the other takes REFP and REFN with the opposite sign, so the core compares INP - INN against REFP - REFN. The latch resets while CK is low and decides on the rising edge. Q goes high when (INP - INN) > (REFP - REFN), and the SR latch holds Q and QB through the following reset, so a decision is valid from about 1.2 ns after CK rises until the next rising edge.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | no static current |
| INP, INN | input | signal, common mode 0.6 to 0.63 V, up to +-0.4 V differential |
| REFP, REFN | input | ladder taps, 0.55/0.65 V, 0.5/0.7 V or both 0.6 V |
| CK | input | resets while low, decides on the rising edge |
| Q, QB | output | decision and its complement, held until the next rising edge, about 20 fF each |

## Operation

While CK is low, M9 to M12 precharge OA, OB, X and Y to VDD and the tail M15 is off. When CK rises, the tail pulls TAIL down and the four input branches discharge X and Y. X carries INP (M1) and REFN (M3, M4), Y carries INN (M2) and REFP (M13, M14). Once X or Y has fallen by about one threshold, the latch NMOS M5 and M6 conduct, OA and OB start to fall, and the cross-coupled pair M5 to M8 regenerates. The side whose input wins goes low, so OA falls when INP - INN exceeds REFP - REFN.

OA and OB drive two identical inverters (M16 to M19). Their outputs SET and RST are low during reset and one of them rises after a decision. The NOR latch (M20 to M27) sets Q from SET and clears it from RST, and holds it while both are low.

The inverters are there on purpose. In a first version a NAND latch hung directly on OA and OB, and the gate capacitance it showed depended on the state it held. That made the comparator favour its last decision, and a slow ramp tripped 30 mV later than a constant input. With the inverters, both outputs see the same load at every strobe.

## Input pair

At a 0.6 V common mode and ss_cold, VDD is 1.14 V and the threshold voltages are about 0.1 V higher than typical. With TAIL pulled low, an NMOS input has its full 0.6 V of gate drive. A 2.5/0.4 NMOS at ss_cold reaches 100 nA at 0.34 V and carries about 50 uA at 0.6 V, so it still has about 0.26 V of drive. A PMOS of the same size needs 0.43 V for 100 nA, and as an input it would see VDD - 0.6 V = 0.54 V minus the tail drop, only about 0.1 V more. The inputs are therefore NMOS. The lowest input level, 0.4 V on one side at stage 1 full scale, is far from any threshold and decides quickly because the other side is at 0.8 V.

## Sizing

The offset is dominated by threshold mismatch in the input branches. The kit gives sigma(Vth) = 3.9 mV um / sqrt(WL) for sg13_lv_nmos. With four input devices of 0.6 um2, as first planned, the two pairs alone give sqrt(4) x 5.0 = 10 mV, and the latch adds more (12.7 mV was measured in a scratch run). We use 1 um2 devices for the signal pair (W/L = 2.5/0.4), which gives sqrt(2) x 3.9 = 5.5 mV, and make the reference branches larger.

The reference branches cannot simply use longer devices. A reference pair with twice the length of the signal pair scaled the threshold by a gm ratio that moved from 69 to 98 mV across corners. Each reference branch is therefore built from the same 2.5/0.4 finger as the signal pair: two devices in series, each with three fingers. The series stack is weaker than one finger because the upper device has body effect, and three fingers bring it back to about the gm of the signal device. In scratch runs without mismatch the trip point was 96 to 99 mV at all five corners. The six fingers per branch bring its share of the offset down to sqrt(2) x 3.9 / sqrt(6) = 2.3 mV.

The latch devices are 2/0.4 (0.8 um2) for both NMOS and PMOS. Their offset is divided by the gain of the integration phase, about gm/Id x Vth = 3, and adds about 3.5 mV. The tail is a narrow 1/0.13 device. It limits the current so TAIL stays a little above VSS and the input devices run at a higher gm/Id, which raises that gain. Together these give about 7 mV of offset sigma against the design target of 10 mV.

The reset switches are 0.5/0.13, enough to precharge in well under the 50 ns reset. The inverters are 1/0.13 PMOS over 0.5/0.13 NMOS, and the NOR latch uses 1/0.13 series PMOS and 0.5/0.13 NMOS to drive 20 fF.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1, M2 | NMOS | 2.5/0.4 | signal pair |
| M3, M4, M13, M14 | NMOS | 7.5/0.4, 3 fingers | reference branches, two in series per side |
| M15 | NMOS | 1/0.13 | tail switch |
| M5, M6 | NMOS | 2/0.4 | latch |
| M7, M8 | PMOS | 2/0.4 | latch |
| M9 to M12 | PMOS | 0.5/0.13 | reset of OA, OB, X, Y |
| M16 to M19 | PMOS, NMOS | 1/0.13, 0.5/0.13 | output inverters |
| M20 to M27 | PMOS, NMOS | 1/0.13, 0.5/0.13 | NOR SR latch |

## Loads

Each signal input presents about 3.8 fF while the comparator is in reset and 11 to 13 fF after a decision, when X and Y sit at VSS and the input devices are in triode (scratch .ac at tt). An OTA output drives stage b's two comparators and the next pair's two stage-a comparators, which are always in opposite states, so it sees about 32 fF in either phase. CK drives the tail and the four reset gates, 4.5 fF. Each REFP or REFN pin carries a reference branch of six fingers, and at the strobe it draws about 20 fC from its tap.

## Results

All figures come from the schematic with the comparator testbench. The bench drives the comparator as the stage high comparator: REFP and REFN are 0.65 and 0.55 V through bond wires, with the ladder's 1 pF on each, the inputs sit at a 0.63 V common mode behind 25 Ohm, and CK comes from 50 Ohm with 100 ps edges at 50 MHz. The input ramps across the threshold in 4 mV steps over +-60 mV, then again in 1 mV steps through the last coarse step, and offset_mv is the first input that sets Q minus 100 mV. Each ramp starts with two strobes well below it, because the first decision after the operating point is not reliable. The bench then strobes 10 mV below, above and below the trip point and prints the slower of the two decisions as tdecide_ns.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, sigma of 30 samples (limit 15) | 7.10 | 6.96 | 7.27 |
| offset_mv, mean of 30 samples | -8.3 | -11.1 | -9.2 |
| offset_mv, range of 30 samples | -20 to 8 | -21 to 4 | -22 to 8 |
| tdecide_ns, slowest of 30 samples | 0.88 | 1.21 | 0.77 |
| offset_mv without mismatch, 0.63 V common mode | -7 | -10 | -8 |
| offset_mv without mismatch, 0.6 V common mode | 17 | 20 | 11 |

The sample runs are `signoff sim signoff/pipe8.toml comparator --corner tt` and `--corner ss_cold,ff_hot`, and the last two rows come from `--samples 0 --at vcm=0.6,0.63`.

The samples spread over 25 to 30 mV at each corner, so the mismatch models act. The mean offset is a systematic error of the gain ratio between the two pairs. It depends on the input common mode, because the signal pair's gm rises with it while the reference pair stays at 0.6 V.

Stage 1 sees the bench's 0.6 V, where the threshold is 11 to 20 mV high, and the later stages and the flash see VOCM, where it is 7 to 10 mV low. In the converter, T3 and T5 also carry the other comparators of the same phase, whose kickback lowers the reference common mode during the decision. A scratch run with nine comparators on the ladder moved the threshold by a further -19 mV, almost independently of what the other comparators decided. Together with four sigma of mismatch this stays well inside the 100 mV of redundancy.

The flash thresholds of +-200 mV come out compressed, at about +-173 mV in a scratch run at tt, because the reference branches are less linear than the signal pair over +-100 mV per side. Referred to the converter input that is 0.14 LSB.
