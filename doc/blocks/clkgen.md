# clkgen

`clkgen` turns the bench clock into the two non-overlapping phases of the converter, each with an early copy and the complements of both. P1 is high while CLK is high and P2 while CLK is low. The early phases P1E and P2E fall about 0.5 ns ahead of P1 and P2 and rise together with them. The logic uses kit standard cells, and each of the eight outputs has its own transistor line driver.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | VDDD and VSSD in the converter |
| CLK | input | 10 MHz bench clock |
| P1, P1B | output | CLK-high phase and complement |
| P1E, P1EB | output | early copy of P1 and complement |
| P2, P2B | output | CLK-low phase and complement |
| P2E, P2EB | output | early copy of P2 and complement |

## Operation

CLK is buffered into CLKB and CLKD. Phase 1 starts from a NOR of CLKB and P2, so A1 can only rise once P2 has fallen at the output. The same holds for phase 2 with CLKD and P1. Feeding back the loaded output lines rather than internal nodes guarantees the non-overlap where the switches see it, whatever the line load.

A1 goes through a delay of about 0.5 ns (dlygate4sd3 then dlygate4sd1) to give A1D. The early phase comes from NAND(A1, A1D), so it falls as soon as A1 falls and rises only when A1D rises. The main phase comes from NAND(VDD, A1D), the same gate with A1D on the same input, so the rising edges of P1 and P1E match (P1E follows by 7 ps at tt). The falling edge of P1 follows P1E by the delay.

For example, when CLK falls, P1E falls about 0.4 ns later (tt) and the stage-1 summing nodes are released. P1 falls 0.5 ns after that, opening the bottom plates. P2 and P2E rise about 0.9 ns after P1 has fallen, which is the delay plus the NOR, NAND and driver stages.

Each NAND output drives two chains. The true output has three inverting stages (inv_2, inv_8, driver) and the complement two (inv_4, driver). The shorter chain works at higher fan-out, so the two outputs cross close together (P1B rises 24 ps ahead of the P1 fall at tt).

## Sizing

The phase lines carry about 14 bootstrap clock inputs, the comparator clocks, the DAC gating, the OTA enables and the CMFB switches, plus wiring across the converter. We budgeted 1 to 2 pF per line and edges under 0.3 ns. Switching 1.5 pF by 0.9 V in 0.3 ns takes about 4.5 mA. At ss_cold the NMOS gives about 0.2 mA per um with its gate at VDD, so the driver NMOS is 24 um (12 fingers) and the PMOS 48 um for equal edges. The inv_8 before it sees a fan-out of about 5.

The generator itself takes about 29 uW at tt. The lines add C x VDD^2 x f each, 14.4 uW per pF at 1.2 V and 10 MHz. With 1 pF on each of the eight lines that is 115 uW, so the line load and not the generator decides the clock power.

## Results

All figures come from the schematic, in the sampler testbench. There the lines carry 1 pF each and the stage-1 bootstraps and `mdac`, and CLK arrives through 50 Ohm with 100 ps edges. The timing is taken at the CLK falling edge of the first kept sample.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sample_delay_ns (CLK falling to P1E falling) | 0.38 | 0.50 | 0.52 | 0.29 | 0.30 |
| early_ns (P1E falling to P1 falling) | 0.54 | 0.66 | 0.76 | 0.39 | 0.48 |
| nonoverlap_ns (P1 falling to P2 rising) | 0.91 | 1.15 | 1.27 | 0.67 | 0.77 |
| p1_fall_ns (10 to 90 %) | 0.16 | 0.20 | 0.22 | 0.12 | 0.14 |
| p1_rise_ns (10 to 90 %) | 0.19 | 0.23 | 0.25 | 0.14 | 0.15 |
| clock_power_uw (with 8 pF of line load) | 144 | 129 | 129 | 160 | 164 |

## Integration notes

The drivers pull about 10 mA peaks from VDDD at every edge. In a testbench without on-chip decoupling, VDDD and VSSD bounced by 0.3 V peak to peak through their bond wires at tt. The testbenches here carry 50 pF on each supply with a 5 Ohm damping resistor, and the converter top needs comparable decoupling.

The non-overlap is shortest at ff_cold (0.67 ns) and the early lead there is 0.39 ns.
