# bias

`bias` makes every bias voltage of the three stage pairs. Its core is a constant-gm beta multiplier (K = 8, 72 kOhm of rppd, 1.3 uA at tt) with a start-up device. A second branch turns the Vgs of a core-biased NMOS into a current through 154 kOhm (1.9 uA). The two currents are summed into the tail reference, so the OTA tails keep at least 50 uA at ss_cold: the constant-gm current alone falls to 65 % of its tt value there, the Vgs/R current rises. Replicas then derive VCMI, VBNC, VBPC and VBP from that reference current, and a buffered divider gives VOCM.

## Ports

| Port | Value at tt | Load | Made by |
|---|---|---|---|
| VBN | 0.28 V | six OTA tails and the booster bias mirrors | 5 um reference finger, drain held at the tails' drain level |
| VBNC | 0.60 V | cascodes of the mirrors here and in the OTAs | cascode replica over 93 kOhm |
| VBPC | 0.60 V | PMOS cascodes | cascode replica 41 kOhm below VDD |
| VBP | 0.80 V | CMFB references and VBP boosters | load replica at the load's current density, 1 pF |
| VCMI | 0.58 V | summing-node resets, 6 pF at the top level | input replica over 23 kOhm, twice the unit current |
| VOCM | 0.635 V | CMFB references and VOCM boosters | 0.529 VDD, buffered, 2 pF |

## Tail reference

The reference device M15 is one 5 um finger of the OTA tail with a replica of the tail switch below it. Its drain is held by M14, whose gate is VCMI, at the level the tails see (VCMI minus an input-device Vgs, about 0.12 V). Without this the reference would sit at its own Vgs, 0.28 to 0.37 V, and the poor output resistance of this kit's NMOS devices would cost the tails 15 to 30 % of their current. With it, 19 fingers give 58 uA at tt.

| Corner | Tail current (uA) |
|---|---|
| tt | 58 |
| ss_cold | 53 |
| ss_hot | 58 |
| ff_cold | 59 |
| ff_hot | 70 |

## Replicas

VCMI is the input device's replica (4 um at L = 0.13 um, at the OTA's current density) over a resistor that drops the tails' drain voltage, 0.14 V at tt and 0.16 V at 105 C, which tracks the weak-inversion saturation voltage. It runs at twice the unit current (6.5 uA) so that it recovers the summing-node reset charge of three stages within a phase; the top level holds it with 6 pF. VCMI spans 0.49 to 0.67 V over the corners, so a reset switch to it must conduct down to about 0.5 V at ff_hot.

VBPC places the PMOS loads' drains 0.15 V below VDD. VBP is a diode at the load's current density and finger width, so VCTRL equals VBP when the output common mode equals VOCM.

VOCM is 0.529 VDD from a 476 kOhm rppd divider (436 and 490 um of rppd), buffered by a unity-gain follower (NMOS pair, 3.2 uA tail) with 2 pF at its output. The CMFB boosters draw about 0.6 uA from it, which the follower sources.

Mirror sinks for the PMOS replicas and the VOCM buffer are cascoded with VBNC so that their drains match the reference. All mirrors use the same finger width as the device they copy.

## Start-up

A 0.15/20 um PMOS pulls the gate of M5 high while the core is off; M5 then pulls the PMOS mirror gate down and the core starts. Once the core conducts, M7 holds the start-up node low. The bench `startup` ramps the supplies of `benches/supplies.inc` from 0 V in 1 us, then reads the deck again with the ramp set to 10 ms. The cell is loaded by six tails, the 6 pF on VCMI, the gate loads of the other outputs and the converter's on-chip decoupling. The tail current passes half its typical value (29 uA) during the ramp at every corner, at 0.4 to 0.8 us into the fast ramp and at 3.2 to 5.7 ms into the slow one, so the time from valid supply is 0 us. A corner takes about 5 s of CPU.

| Corner | time_us | fast_us | slow_us |
|---|---|---|---|
| tt | 0 | 0 | 0 |
| ss_cold | 0 | 0 | 0 |
| ss_hot | 0 | 0 | 0 |
| ff_cold | 0 | 0 | 0 |
| ff_hot | 0 | 0 | 0 |

Figures from the schematic, bench `startup` (signoff sim), limit 5 us.

## Power

The cell draws 33.7 uA at tt (40 uW), 29.6 uA at ss_cold and 40.8 uA at ff_hot.

VOCM was 0.525 VDD until the flash's outer thresholds were centred over the corners: 5 mV more common mode on the OTA outputs moves them inward by 6 to 7 mV at ss_cold and by a few mV at the other corners (failure log, "Flash outer thresholds centred by VOCM").
