# pipe8 design notes

pipe8 converts with a bootstrapped sampler, six 1.5-bit flip-over MDAC stages and a 2-bit flash. Stages 1 and 2, 3 and 4, 5 and 6 share one dual-input telescopic OTA, so the converter is three copies of one cell, `stage_pair`, followed by `flash2`. Every stage resolves a decision from two comparators, the flash adds three, and these 15 raw decisions are added into the 8-bit code.

## Levels

| Quantity | Value | Note |
|---|---|---|
| VDD | 1.2 V (1.14 to 1.26 V) | VDDA and VDDD at the same level |
| VCM | 0.6 V from the bench | input and DAC common mode |
| VREFP, VREFN | 0.8 V and 0.4 V from the bench | Vref = 0.4 V |
| Full scale | +-0.4 V differential | 1 LSB = 3.125 mV |
| VOCM | about 0.63 V, from `bias` | OTA output common mode |
| VCMI | about 0.55 to 0.85 V, from `bias` | OTA input common mode, summing-node reset level |
| Stage thresholds | +-100 mV differential | ladder taps T3 and T5 |
| Flash thresholds | 0 and +-200 mV | taps T4, T2 and T6 |

The ladder divides VREFP to VREFN in eight 50 mV steps, so tap Tk sits at VREFN + k x 50 mV (T1 = 0.45 V to T7 = 0.75 V).

## Clocking

CLK comes from the bench at 10 MHz. P1 is the CLK-high phase and P2 the CLK-low phase. `clkgen` makes them non-overlapping by about 1 ns, and each has an early copy (P1E, P2E) that falls about 0.5 ns ahead of it. Every phase also comes as its complement (P1B, P1EB, P2B, P2EB).

| Edge | Event |
|---|---|
| CLK rising | P2E falls, then P2, then P1 and P1E rise |
| CLK falling | P1E falls, then P1, then P2 and P2E rise |
| P1E falling | stage 1, 3, 5 and the flash dummy take their sample (summing-node reset opens first), their comparators strobe (CK is P1EB), and the CMFB's P1 refresh set opens |
| P1 falling | the bottom plates of stages 1, 3, 5 let go of their inputs |
| P2E falling | stage 2, 4, 6 take their sample, their comparators strobe (CK is P2EB), and the CMFB's P2 refresh set opens |
| P2 falling | the output switches open, and stage a's loop opens |

The comparators strobe on the early edge, not on the main one. At P2 falling the output switches open and the OTA loop opens with them, so a comparator strobed there decides while its input is moving (see the failure log).

Stage a of a pair (1, 3, 5) samples in P1 and amplifies in P2. Stage b (2, 4, 6) samples stage a's residue in P2 and amplifies in P1. The flash samples stage 6's residue in P1.

### Raw decision timing

A comparator's SR latch holds its decision from about 2 ns after its strobe (the early phase's falling edge, about 0.5 ns after the CLK edge) until the next strobe, one period later. We capture each bit half a period after its strobe, in the middle of that window, so no capture edge sits near a bit that is changing. Take the input sample taken at the CLK falling edge t0.

| Bits | Strobe | Capture | Capture edge |
|---|---|---|---|
| S1H S1L | t0 | t0 + 50 ns | CLK rising |
| S2H S2L | t0 + 50 ns | t0 + 100 ns | CLK falling |
| S3H S3L | t0 + 100 ns | t0 + 150 ns | CLK rising |
| S4H S4L | t0 + 150 ns | t0 + 200 ns | CLK falling |
| S5H S5L | t0 + 200 ns | t0 + 250 ns | CLK rising |
| S6H S6L | t0 + 250 ns | t0 + 300 ns | CLK falling |
| F2 F1 F0 | t0 + 300 ns | t0 + 350 ns | CLK rising |

The last bits of a sample are captured 3.5 periods after it was taken. The correction logic must follow this table: it captures the stage 2, 4 and 6 bits on falling CLK, and the others on rising CLK.

### Code

With Dk = SkH + SkL (0, 1 or 2) and F = F2 + F1 + F0, the output code is

    code = D1*64 + D2*32 + D3*16 + D4*8 + D5*4 + D6*2 + F

which lies in 0 to 255 for every combination of decisions, so no clamp is needed. A stage with Dk = 2 subtracts Vref from its residue, Dk = 0 adds it.

## Sign conventions

Every differential port pair follows OUTP - OUTN = +A (INP - INN). For `ota_dual` this means that the NMOS input INAP drives OUTN. A stage's positive summing node (the top plates of the capacitors that sampled the positive input) therefore connects to the OTA's negative input.

A comparator's Q is high when (INP - INN) > (REFP - REFN).

## Cells and ports

| Cell | Ports | Notes |
|---|---|---|
| boot_switch | VDD VSS IN OUT0 OUT1 OUT2 CK CKB | one bootstrap, three NMOS switches from IN. OUT0 and OUT1 serve the two 100 fF Cs halves, OUT2 the 200 fF Cf. On while CK is high |
| ota_dual | VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VCTRL | pair A active while ENA is high, pair B while ENB is high |
| cmfb | VDD VSS OUTP OUTN VCTRL VOCM VBP CK1 CK1B CK2 CK2B | switched-capacitor CMFB onto the shared PMOS loads |
| mdac | VDD VSS SUMP SUMN BAP BBP BFP BAN BBN BFN VREFP VREFN VCMI RST RSTB UAPB DAP UBPB DBP UANB DAN UBNB DBN | capacitors of one stage, summing-node reset, DAC switches |
| comparator | VDD VSS INP INN REFP REFN CK Q QB | resets while CK is low, decides on CK rising |
| clkgen | VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB | |
| bias | VDD VSS VBN VBNC VBPC VBP VCMI VOCM | |
| ladder | VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 | |
| stage_pair | see `spice/stage_pair.spice` | hand-written SPICE |
| flash2 | see `spice/flash2.spice` | hand-written SPICE |
| pipe8_analog | see `spice/pipe8_analog.spice` | hand-written SPICE |

In `mdac`, BAP, BBP and BFP are the bottom plates of the positive side's Cs half A, Cs half B and Cf (BAN, BBN, BFN on the negative side). The DAC switch gates are UxxB (PMOS to VREFP, on when low) and Dxx (NMOS to VREFN, on when high), for half A or B of the positive (P) or negative (N) side.

The architecture fixed two ports of `boot_switch`, but a stage needs three switched plates on one source node in one phase (two Cs halves and Cf, or on the output node Cf of stage a and both Cs halves of stage b). So the cell has three outputs, OUT0 to OUT2, sized for their loads.
