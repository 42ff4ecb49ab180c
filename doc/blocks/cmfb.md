# cmfb

`cmfb` is the switched-capacitor common-mode feedback of the shared OTA. Two 30 fF sense capacitors are hard-wired from OUTP and OUTN to VCTRL, the gate of the OTA's PMOS loads. Two refresh sets of 30 fF per side alternate every phase: set X is charged to VOCM - VBP in CK1 and sits across (output, VCTRL) in CK2, set Y does the opposite. The outputs therefore see the same load, about 60 fF per side, in both phases. In steady state a refresh set moves no charge, which happens when

    Vcm(out) - VOCM = VCTRL - VBP

so with VBP equal to the load-gate voltage that carries half a tail current, the outputs sit at VOCM.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| OUTP, OUTN | in | OTA outputs |
| VCTRL | out | PMOS load gate; no DC path |
| VOCM | in | output common-mode reference, about 0.63 V |
| VBP | in | load-gate replica from `bias` |
| CK1, CK1B, CK2, CK2B | in | P1, P2 and complements; the cell uses only CK1B and CK2B |

## Switches and boosters

VOCM, VBP and the outputs all sit at mid-rail, where a transmission gate at 1.14 V does not conduct. Every refresh switch is therefore a small NMOS (0.3/0.13 um) whose gate is lifted about VDD above its node. Two boosters make these gates, one referenced to VOCM for the output-side switches and one referenced to VBP for the control-side switches. VCTRL never supplies gate charge: it has no DC path, and charge taken from it each phase would move the output common mode.

Each booster is a cross-coupled pair. A 38 fF capacitor per phase has its bottom plate driven from 0 to VDD by an inverter, and its top plate T rests at the reference while the other phase is active, restored by an NMOS whose gate is the other top plate. In its phase T rises to about the reference plus 0.85 VDD and is passed to the switch gates by a PMOS, with a PMOS cascode (gate at the reference) on the gate side. Outside its phase the gate line is pulled to VSS through an NMOS cascoded by a VDD-gated device. With these cascodes the largest gate-to-terminal voltage is that of an output-side switch at the low end of the swing, about 1.3 V at 1.26 V supply by hand calculation (VOCM + 0.85 VDD - 0.43 V); it was not checked in simulation.

Only the charge of the switch gates leaves the references, about 10 fC per phase and booster. For three stage pairs this is about 0.6 uA from each of VOCM and VBP, which the bias cell's buffer and replica absorb with a shift of 2 to 3 mV.

The refresh switches are narrow so that the channel charge left on the refresh capacitors is small. In the clocked bench the output common mode and VCTRL differ from the balance above by less than 0.2 mV from this charge.

## Loop

The sense and refresh capacitors divide the output common mode onto VCTRL against about 200 fF of load gates, and the loads' transconductance of 1.1 mS into about 1.7 pF of common-mode load sets the crossover near 23 MHz. The poles at the PMOS cascode sources lie above 500 MHz, so the margin is close to 100 deg.

## Results

Figures from the schematic, bench `ota`, signoff sim at each corner. cm_pm_deg is the lower of the two phases, read from the run log because the failed operating-point check voids it. cm_a_mv and cm_b_mv are the clocked stage pair's output common mode minus VOCM over the last 5 ns of P2 and of P1, averaged over three periods from 1 us.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| cm_pm_deg | 100.2 | 99.7 | 100.7 | 100.0 | 102.3 | at least 60 |
| cm_ugf_mhz | 26.5 | 29.7 | 24.1 | 29.0 | 25.3 | |
| cm_a_mv | 7.6 | 9.8 | 15.0 | 5.6 | 10.4 | |
| cm_b_mv | 16.6 | 7.0 | 17.7 | 20.0 | 32.1 | |
| op_error_mv | 8.8 | 7.3 | 10.3 | 11.7 | 14.9 | at most 5 |

The operating-point check fails at every corner. VCTRL agrees with the held copy within 4 mV at every corner, but the real stage pair keeps its output common mode 6 to 32 mV above VOCM, while the held copy, whose refresh branches obey Vcm - VOCM = VCTRL - VBP exactly, sits within 1 to 6 mV of it. With the ideal switches of the former testbench the clocked common mode was -1.5 and 4.7 mV at tt. At the end of each phase the refresh set leaves with (Vcm - VCTRL) about 6 mV (P2) and 13 mV (P1) above (VOCM - VBP) at tt, so about 0.2 to 0.4 fC per side per phase reaches the VCTRL node from somewhere other than the refresh charge. A scratch run with 60 fF refresh capacitors cut the offset by only a third (10.2 mV average against 12.3 mV at tt), so it does not scale with Cr as the refresh switches' own channel charge would. Halving the width of all sixteen refresh switches left it unchanged (7.4 and 16.3 mV at tt), and halving only the four on VCTRL raised it (12.2 and 22.4 mV), so the switches' channel charge partly offsets the effect rather than causing it. The output bootstraps, which draw their gate charge from OUTP and OUTN at the start of P2 and pull the common mode down by about 40 mV, are the next suspect. This is open.

## Notes

- Each period removes about 70 % of a common-mode error, so after a large upset the output common mode settles to 1 mV in about 0.5 us.
- In the .ac model of the `ota` bench each refresh branch is the conductance f Cr acting on the output common mode. Its differential part is left out on purpose: during a phase the refresh set is a plain capacitor, and the differential charge it moves is a step at the phase start, not a load on the settling stage.
