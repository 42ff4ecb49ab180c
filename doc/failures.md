# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic.

## comparator

**Late trip on a ramp.** A NAND SR latch sat directly on the StrongARM outputs OA and OB, and the gate load it showed depended on the state it held. The comparator favoured its last decision and tripped about 30 mV late on a slow ramp. Fix: identical inverters on OA and OB drive a NOR latch, so both outputs see the same load at every strobe.

**Threshold moved across corners.** A reference pair with twice the channel length of the signal pair scaled the threshold by a gm ratio that moved from 69 to 98 mV over the corners. Fix: each reference branch is built from the signal pair's own 2.5/0.4 finger, two in series with three fingers each. Without mismatch the trip point is 96 to 99 mV at every corner.

**Offset over target.** With 0.6 um2 input devices the offset sigma was 12.7 mV in a scratch run, against a 10 mV target. Fix: 1 um2 signal devices and six-finger reference branches, about 7 mV.

**First decision unreliable.** The first decision after the operating point can be wrong even 4 mV from the trip point. The comparator bench strobes twice well below each ramp before it starts.

## ladder

**Tap recovery slower than planned.** The plan took each tap as 9.4 kOhm into 1 pF and expected 10 ns. The neighbouring taps are capacitors too, so the string behaves as an RC line whose slowest time constant is near 33 ns, and the taps recover in 32 to 49 ns. The threshold T5 - T3 is still within 0.11 mV of 100 mV at every strobe, so this is left as it is. Reaching 10 ns would need 1.2 kOhm segments and about 42 uA.

## converter top

**Transient stopped on a clock edge.** The first whole-converter runs stopped with "timestep too small" at a bond-wire node, once with trtol = 50 during the supply ramp. With trtol = 20 the run goes on. We also added 20 pF of cap_cmim across VDDA and 40 pF across VDDD, because the clock drivers draw about 1 pC from VDDD at each edge and the bond wire alone let the supply bounce by 0.2 V.

**Run time.** With reltol = 1e-4 the whole converter took about 6 minutes for its first 200 ns, so a 64-point record would take hours. The transient benches of the stage pair and the converter run with reltol = 1e-3 and trtol = 20, which is about five times faster.
