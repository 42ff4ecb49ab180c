# ota_dual

`ota_dual` is the amplifier that a stage pair shares. It is a fully differential telescopic OTA with two NMOS input pairs: pair A serves stage a while ENA (P2) is high, pair B serves stage b while ENB (P1) is high. The PMOS loads (gate VCTRL, from the CMFB) and the PMOS cascodes (gate VBPC) are shared. Each input pair has its own tail, its own NMOS cascodes and its own pair of gain boosters. While a pair is idle its tail switch is open and its cascode gates sit at VSS, so the idle pair, whose gates rest at VCMI during its stage's reset, is cut off from the outputs.

The NMOS cascodes are gain-boosted because this kit's NMOS devices have an intrinsic gain of only 15 to 25 at the drain voltages the stack allows. A plain telescopic stage reaches about 42 dB here, against the 56 dB the stage needs.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INAP, INAN | in | pair A; INAP drives OUTN, so OUTP - OUTN = A (INAP - INAN) |
| INBP, INBN | in | pair B, same polarity |
| OUTP, OUTN | out | shared outputs, common mode about VOCM |
| ENA, ENB | in | full-swing enables (P2, P1); complements are made inside |
| VBN | in | tail gate, from the bias cell's 5 um reference finger |
| VBNC | in | cascode gate for the booster bias mirror |
| VBPC | in | PMOS cascode gate |
| VCTRL | in | PMOS load gate, driven by `cmfb` |

## Operation

In its active phase a pair works as an ordinary telescopic stage. Each input drain X is held at a reference REF by a booster that drives the cascode gate G. The booster is a 5-transistor PMOS-input amplifier (3.2 uA per side) with X on the input that drives the output and REF on the mirror side. REF is made from the tail node: a 1.9 uA copy of the bias current through 93 kOhm of rppd, about 0.17 V, which is five thermal voltages with some margin, so the input devices stay saturated from -40 C to 105 C. The boosters of the idle pair are switched off at their supply.

The enables switch three things per pair:

- The tail switch. Tail A is on whenever ENB is low, which includes both gaps between the phases; tail B is on only while ENB is high. The total tail current therefore never stops, and the output common mode does not jump by the 40 mV that a 1 ns gap with the loads still on would cause.
- The cascode gates of the idle pair are pulled to VSS by the other pair's enable.
- In the gap (NOV, when both enables are low) each cascode gate receives the charge of a 40 fF capacitor that was held at VDD while its pair was idle. This lands the gate of the incoming pair at about 0.63 V, close to its booster level, before its enable rises, so the booster only trims the last tens of millivolts. The charge comes from VDD, not from a bias line: three OTAs would otherwise pull about 5 uA from VBNC on average.

## Sizing

At 29 uA per input device the L = 0.13 um inputs work at gm/Id of 20 (weak inversion), so gm is 0.58 mS at tt and 0.53 mS at ss_hot. With a load of about 0.85 pF per side this gives an open-loop unity gain near 100 MHz at tt and above 80 MHz at ss_hot, and a loop crossover near 48 MHz on the stage-pair load. Minimum length also keeps the input capacitance at about 5 fF and lifts VCMI to 0.58 V at tt.

The gain follows from the small-signal values of the tt operating point:

    R_NMOS = (1 + A_boost) (gm/gds)_cascode / gds_input = 21 x 16 / 68 uS = 5.0 MOhm
    R_PMOS = (gm/gds)_cascode / gds_load = 73 / 17 uS = 4.2 MOhm
    A = gm_input (R_NMOS || R_PMOS) = 0.58 mS x 2.3 MOhm = 1320, or 62 dB

Without the boosters R_NMOS is 0.24 MOhm and the gain 42 dB. The booster gain A_boost is about 20 at tt and falls to 15 at ss_hot, where the input device's Vsd leaves less room.

The boosters also set much of the OTA's noise, because their inputs sit on X, where a booster's input noise moves the input device's drain. Their input devices are 2.4/1.2 um at 3.2 uA per side. The area keeps their flicker noise small (at 0.3/0.3 um it was the largest single contribution to the converter's noise), and W/L = 2 keeps a Vsg that lifts the booster's tail node high enough for the input device to stay saturated against the cascode gate it drives. A first trial with 4/1 um inputs lowered the Vsg and cost about 5 dB of gain at ff_hot. The mirrors are 1/4 um, so their gm stays low against the input devices'. Their 4 um length keeps the gain as well. The booster inputs add about 22 fF to X. From gm and the cascode gate capacitance, the booster's unity-gain frequency rose from about 100 MHz to about 180 MHz with the doubled current.

The stack is budgeted at ss_hot (1.14 V, 105 C), where every device needs about 0.13 V. The tail gets 0.13 V from the VCMI replica, the inputs 0.17 V from REF, and the PMOS loads 0.19 V from the VBPC replica; what remains goes to the cascodes. With VOCM at 0.60 V (0.525 VDD) and the outputs at +-0.2 V the cascodes are left 0.11 V (NMOS) and 0.14 V (PMOS), so the gain at full swing drops by a few dB there but stays above 53 dB.

The tail is 19 fingers of the 5 um VBN reference finger (60 uA at tt), and the tail switch drops about 5 mV; the reference in the bias cell carries a replica of that switch. Matched mirrors use identical finger widths throughout: in this kit a 2.5 um finger carries 40 % less than half of a 5 um finger at the same gate voltage.

| Device | W/L (um) | Fingers | Role |
|---|---|---|---|
| M1, M2 | 64/0.3 | 16 | PMOS loads |
| M3, M4 | 64/0.3 | 8 | PMOS cascodes |
| M7, M8, M13, M14 | 16/0.13 | 4 | input pairs |
| M5, M6, M11, M12 | 20/0.3 | 4 | NMOS cascodes |
| M9, M15 | 95/0.5 | 19 | tails |
| M10, M16 | 16/0.13 | 8 | tail switches |
| M17, M22, M37, M42 | 2/0.5 | 1, m = 4 | booster tails, 6.3 uA |
| M18, M19, ... | 2.4/1.2 | 1 | booster inputs |
| M20, M21, ... | 1/4 | 1 | booster mirrors |
| C1 to C4 | 5.2 x 5.2 MIM | | gate precharge, about 40 fF |

Supply current is about 75 uA per OTA at tt (90 uW), including the boosters and their bias. The boosters take 6 uA of it more than before their resize. The main pair, tails, loads and cascodes are unchanged, so gm, tail current and output load are as before.

## Results

Figures from the schematic, bench `ota`, signoff sim at each corner. The bench holds the switches in each phase, breaks the loop at the inputs of the active pair with a voltage and a current probe, and reads the loop gain from both. Its operating point agrees with the clocked stage pair within 1.9 to 3.0 mV at every corner since the CMFB refreshes on the early phases (see `cmfb`).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| gain_a_db | 63.2 | 63.7 | 60.4 | 64.3 | 61.4 | at least 56 |
| gain_b_db | 63.2 | 63.7 | 60.4 | 64.3 | 61.4 | at least 56 |
| pm_a_deg | 87.1 | 92.7 | 88.2 | 86.4 | 83.7 | at least 60 |
| pm_b_deg | 87.4 | 93.1 | 88.6 | 86.7 | 84.0 | at least 60 |
| gain_a_swing_db, gain_b_swing_db | 61.4 | 61.8 | 55.2 | 62.9 | 58.8 | design check, outputs at +-0.2 V |
| ugf_a_mhz | 53.1 | 56.0 | 44.9 | 63.6 | 56.7 | loop crossover |

Before the booster resize the same testbench gave 61.3 dB at tt and, computed from the operating point, 58.4 dB at ss_hot and 58.8 dB at ff_hot. The testbench used to hold the floating summing nodes with 1 GOhm resistors, and at 105 C the reset devices' leakage lifted the inputs by 0.2 V through them, which gave 52 to 54 dB at the hot corners. They are now held by inductors.

At full swing the gain at ss_hot is 55.2 dB, against 53.9 dB from the sizing bench. Its effect on linearity is covered by the conv and sfdr rows.

The loop phase margin is above 90 deg because the crossover lies well below the poles at the cascode nodes, and the feedforward through the input devices' overlap capacitance adds a zero above the crossover.

## Integration notes

- VCTRL carries about 200 fF of load gates; `cmfb` is sized for it.
- ENA and ENB must be full-swing and non-overlapping. The gate precharge happens in the gap, so a gap shorter than about 0.3 ns leaves the incoming cascode gate low and the booster then needs about 1 ns more.
- The output common mode differs by about 6 mV between the two phases, because stage a's summing node moves up by beta (VOCM - VCM) when it flips and stage b's moves down when it leaves the output. The tail current follows the input common mode, and the CMFB answers with a slightly different VCTRL in each phase.
- The cascode gate of the active pair settles to its booster level within about 20 ns of the phase start, together with the output common mode. Its effect on the residue belongs to the settle and memory benches.
