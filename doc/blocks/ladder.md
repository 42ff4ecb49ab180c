# ladder

`ladder` divides VREFP (0.8 V) to VREFN (0.4 V) with a string of eight rppd resistors of 5 kOhm and decouples each of its seven taps to VSS with 1 pF of cap_cmim. Tap Tk sits at VREFN + k x 50 mV. The string draws 10 uA from the references.

| Port | Direction | Function |
|---|---|---|
| VREFP, VREFN | inout | reference inputs, 0.8 and 0.4 V |
| VSS | supply | tap capacitors and the resistor body |
| T1 to T7 | output | 0.45 to 0.75 V in 50 mV steps |

The stage comparators use T3 and T5 (+-100 mV), the flash uses T2, T4 and T6 (0 and +-200 mV). T1 and T7 have no planned user.

## Sizing

The rppd value in the kit is R = 70 Ohm um / W + 260 Ohm x L / (W + 0.006 um), and its mismatch model draws the sheet resistance (1.5 %), width and length (0.01 um each) of every resistor. At W = 1 um a scratch Monte Carlo gave 0.41 % sigma a segment. We use W = 2 um, which halves that to about 0.19 %, and L = 38.4 um for 5.0 kOhm. A tap then moves by sigma = 50 mV x 0.19 % x sqrt(k (8 - k) / 8), at most 0.13 mV at T4, far below the comparator offset. Process corners move every segment together, so the taps hold their ratio and only the current changes, by about +-10 %.

Each tap capacitor is a single 25.8 um square cap_cmim, 1.0 pF at 1.5 fF/um2.

| Device | Type | Size | Role |
|---|---|---|---|
| R1 to R8 | rppd | W 2 um, L 38.4 um | string segments, 5 kOhm |
| C1 to C7 | cap_cmim | 25.8 x 25.8 um | tap decoupling, 1 pF |

## Kickback and recovery

At each strobe the reference branches of the comparators draw charge from the taps, about 20 fC per comparator pin. T3 and T5 each carry six comparators of one clock phase, so they dip together by about 100 mV and recover through the string. The dip is almost entirely common mode, because every stage comparator pair loads T3 and T5 alike. These kick figures were measured with the earlier comparator, whose reference branches were two stacked six-finger devices; the present one has a single 2.5/0.4 device per pin, and the ladder bench has not been run again with it. The thresholds bench measures the taps' effect in the stage pair with the present comparator.

A tap does not recover with the 9.4 kOhm x 1 pF = 10 ns of its own Thevenin source. The neighbouring taps are capacitors too, so the string behaves as an RC line whose slowest mode has tau = R C / (4 sin^2(pi / 16)) = 33 ns, and the comparator gates add to that. What the comparators see is the difference T5 - T3, which recovers faster, and after half a period it is within a fraction of a millivolt.

## Results

All figures come from the schematic with the ladder testbench, `signoff sim signoff/pipe8.toml ladder --corner tt,ss_cold,ff_hot`. The bench feeds VREFP and VREFN through bond wires with 20 pF of on-chip decoupling and hangs on the taps the converter's fifteen comparators: six stage comparators strobed on P1B together with the three flash comparators, and six on P2B, with CK edges 1 ns apart as from `clkgen`. It first strobes the P1B group once, then runs both groups at 10 MHz and reads the taps 0.2 ns before each strobe.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ladder_ua, string current | 10.01 | 9.19 | 10.97 |
| tap_error_mv, largest static tap error | 0.08 | 0.02 | 0.17 |
| kick_mv, dip of T3 or T5 at one strobe | 107 | 82 | 136 |
| recover_ns, until T5 - T3 is back within 0.5 mV | 36 | 42 | 32 |
| tap_tau_ns, common-mode recovery | 42 | 49 | 36 |
| threshold_error_mv, T5 - T3 - 100 mV before a strobe | -0.07 | 0.11 | -0.05 |
| tap_cm_mv, (T3 + T5)/2 - 0.6 V before a strobe | 5.6 | 4.3 | 6.7 |

The 10 ns recovery of the plan is not reached. The stage threshold is nevertheless within 0.11 mV of 100 mV at every strobe, because the dip is common mode and has half a period to decay. The common-mode residue of about 5 mV shifts the comparator thresholds by a few millivolts through their gain ratio. A faster string needs smaller segments, for example 1.2 kOhm at 42 uA for tau near 10 ns. Larger tap capacitors reduce the dip but slow the recovery in proportion.
