# cmfb

`cmfb` is the switched-capacitor common-mode feedback of the shared OTA. Two 30 fF sense capacitors are hard-wired from OUTP and OUTN to VCTRL, the gate of the OTA's PMOS loads. Two refresh sets of 30 fF per side alternate every phase: set X is charged to VOCM - VBP in CK1 and sits across (output, VCTRL) in CK2, set Y does the opposite. The outputs therefore see the same load, about 60 fF per side, in both phases. In steady state a refresh set moves no charge, which happens when

    Vcm(out) - VOCM = VCTRL - VBP

so with VBP equal to the load-gate voltage that carries half a tail current, the outputs sit at VOCM.

In the stage pair the cell runs on the early phases (CK1 = P1E, CK2 = P2E). The balance above holds for the voltages at the instant the refresh switches open, and the early edge is where the outputs get kicked (see Refresh timing below).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| OUTP, OUTN | in | OTA outputs |
| VCTRL | out | PMOS load gate; no DC path |
| VOCM | in | output common-mode reference, about 0.63 V |
| VBP | in | load-gate replica from `bias` |
| CK1, CK1B, CK2, CK2B | in | P1E, P2E and complements in the stage pair; the cell uses only CK1B and CK2B |

## Switches and boosters

VOCM, VBP and the outputs all sit at mid-rail, where a transmission gate at 1.14 V does not conduct. Every refresh switch is therefore a small NMOS (0.3/0.13 um) whose gate is lifted about VDD above its node. Two boosters make these gates, one referenced to VOCM for the output-side switches and one referenced to VBP for the control-side switches. VCTRL never supplies gate charge: it has no DC path, and charge taken from it each phase would move the output common mode.

Each booster is a cross-coupled pair. A 150 fF capacitor (10 um square) per phase has its bottom plate driven from 0 to VDD by an inverter, and its top plate T rests at the reference while the other phase is active, restored by an NMOS whose gate is the other top plate. The first cells had 38 fF, which the schematic lifts by about 0.85 VDD but which in the drawn cell shares its charge with about 30 fF of wiring on T and the gate line and lifted T by only 0.55 V (failure log, "Boost capacitors of 150 fF"). In its phase T rises to about the reference plus 0.9 VDD and is passed to the switch gates by a PMOS, with a PMOS cascode (gate at the reference) on the gate side. Outside its phase the gate line is pulled to VSS through an NMOS cascoded by a VDD-gated device. With these cascodes the largest gate-to-terminal voltage is that of an output-side switch at the low end of the swing, about 1.4 V at 1.26 V supply by hand calculation (VOCM + 0.95 VDD - 0.43 V); it was not checked in simulation.

Only the charge of the switch gates leaves the references, about 10 fC per phase and booster. For three stage pairs this is about 0.6 uA from each of VOCM and VBP, which the bias cell's buffer and replica absorb with a shift of 2 to 3 mV.

The refresh switches are narrow so that the channel charge left on the refresh capacitors is small. At tt this charge still moves the output common mode by a few millivolts, in the opposite direction to the early-edge kick described below.

## Refresh timing

The early edge is the sampling instant of the stage that samples the outputs, and the comparators on the outputs strobe on it. On that edge the output common mode drops by about 13 mV (end of P2) and 24 mV (end of P1) within 0.4 ns, mostly from the comparators' kickback. While the refresh set is still connected, it takes this kick as part of (Vcm - VCTRL), because VCTRL follows the outputs through the sense capacitors by only about a third.

On the main phases the refresh switches opened about 0.6 ns after the early edge, with most of the kick already in. In steady state the loop then balanced the kicked values, and the settled output common mode sat 8 to 15 mV above VOCM at tt. On the early phases the switch gates fall within about 0.1 ns of the early edge, before most of the kick has arrived. A change to the comparators, or any other load that kicks the outputs on the early edge, shifts the output common mode in the same way, so the `ota` bench must be run again after it.

## Loop

The sense and refresh capacitors divide the output common mode onto VCTRL against about 200 fF of load gates, and the loads' transconductance of 1.1 mS into about 1.7 pF of common-mode load sets the crossover near 23 MHz. The poles at the PMOS cascode sources lie above 500 MHz, so the margin is close to 100 deg.

## Results

Figures from the schematic, bench `ota`, signoff sim at each corner. cm_pm_deg is the lower of the two phases. cm_a_mv and cm_b_mv are the clocked stage pair's output common mode minus VOCM over the last 5 ns of P2 and of P1, averaged over three periods from 1 us.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| cm_pm_deg | 100.2 | 99.7 | 100.7 | 100.0 | 102.3 | at least 60 |
| cm_ugf_mhz | 26.5 | 29.7 | 24.1 | 29.0 | 25.3 | |
| cm_a_mv | -2.4 | 4.8 | 8.1 | -7.5 | -5.0 | |
| cm_b_mv | 5.2 | 1.0 | 8.8 | 5.5 | 13.8 | |
| op_error_mv | 1.9 | 2.7 | 3.0 | 2.1 | 3.0 | at most 5 |

With the refresh on the main phases the same bench gave op_error_mv of 8.8, 7.3, 10.3, 11.7 and 14.9 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot), with the output common mode 6 to 32 mV above VOCM. Three earlier trials at tt did not find the cause: 60 fF refresh capacitors cut the offset by only 30 %, halving the width of all sixteen refresh switches left it unchanged, and halving only the four on VCTRL raised it by 40 %. The switches' own channel charge therefore pulls the other way and is not the cause. A scratch copy of the bench, with the output common mode and VCTRL saved every 0.25 ns around the phase ends, showed (Vcm - VCTRL) about 4.6 mV (P2) and 12 mV (P1) above (VOCM - VBP) just before the early edge, and about 9 and 16 mV lower by the time the refresh gates had fallen. With the five comparators on the outputs held in reset (scratch copy only), the early edge lifted the outputs by about 6 mV instead, and the settled common mode came to -3.5 mV (P2) and 3.1 mV (P1) on the main phases, so the comparators' kickback is most of the kick. The output bootstraps, the first suspect, were not the cause: their turn-on kick at the start of P2 has settled by the end of the phase, and they open on the main edge, after the refresh.

## Notes

- Each period removes about 70 % of a common-mode error, so after a large upset the output common mode settles to 1 mV in about 0.5 us.
- In the .ac model of the `ota` bench each refresh branch is the conductance f Cr acting on the output common mode. Its differential part is left out on purpose: during a phase the refresh set is a plain capacitor, and the differential charge it moves is a step at the phase start, not a load on the settling stage.
