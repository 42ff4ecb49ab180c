# pipe8 datasheet

pipe8 is an 8-bit, 10 MS/s pipelined ADC for the housekeeping channels of a microcontroller, on IHP SG13G2 with sg13_lv devices only. A bootstrapped sampler feeds six 1.5-bit flip-over MDAC stages and a 2-bit flash. Neighbouring stages share one dual-input telescopic OTA with its own input pair and NMOS cascodes per stage, so each side is reset every cycle and no residue charge carries from one stage into the next. The 15 raw decisions are aligned and corrected by synthesised logic into D[7:0]. Clock, references and input common mode come from the system.

The IP is two views: `pipe8_analog` (hand-written SPICE over xschem leaf cells, with the stage pair drawn in Magic) and `pipe8_logic` (SystemVerilog, through the kit's stock OpenROAD flow).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.14 to 1.26 V |
| VDDD, VSSD | supply | clock generator and logic supply, same level as VDDA |
| VINP, VINN | in | differential input, +-0.4 V around VCM (0.8 Vpp) |
| VREFP, VREFN | in | references, 0.8 V and 0.4 V, each decoupled on chip with about 20 pF |
| VCM | in | input common mode, 0.6 V |
| CLK | in | sampling clock, 10 MHz, 50 % duty cycle; the input is sampled on its falling edge |
| RST_N | in | asynchronous reset, active low; hold it low for at least two rising CLK edges |
| D[7:0] | out | output code, offset binary (0 at -full scale, 255 at +full scale), changes after rising CLK |
| DVALID | out | high while D carries valid codes |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Sample rate | | 10 | 10 | MS/s |
| VREFP - VREFN | | 0.4 | | V |
| Input full scale | | 0.8 | | Vpp differential |
| Source impedance of each input | | 25 | | Ohm |
| CLK edges | | 0.1 | | ns |

The corners of the sign-off are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 105 C), ff_cold (1.26 V, -40 C) and ff_hot (1.26 V, 105 C), with worst-case passives at ss and best-case at ff.

## Timing

| Item | Value |
|---|---|
| Sampling instant | CLK falling edge (the early phase P1E falls about 0.5 ns after it) |
| Latency | a sample taken at CLK falling edge t0 appears on D at the rising edge t0 + 450 ns, 4.5 periods |
| D change | after rising CLK; read it on the following falling edge |
| Reset | D and DVALID go low at once when RST_N falls |
| Warm-up count | DVALID rises on the 35th rising CLK edge after RST_N rises (3.4 us at 10 MHz) |

Release RST_N once the supplies and CLK are stable. The analog needs about 1.5 us from a valid supply and clock before its residues are right, and the count covers that with margin at every corner (see "Alignment and correction logic", section Timing).

## Performance

Every figure comes from one CI run (`.ci/run` on a clean clone of commit 21de9c7), which ended SIGNOFF PASS for the converter and for the drawn stage pair. The View column names the netlist behind it: the schematic netlists of the blocks, the drawn stage pair's extraction, or the real-number model fitted at that corner to the schematic transistors. Noise figures are estimates from .noise, because the transient simulator is noiseless.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | View |
|---|---|---|---|---|---|---|---|
| SNDR, 64-point record, -1 dBFS at 4.84 MHz (dB) | at least 46 | 48.93 | 48.82 | 50.44 | 48.41 | 49.38 | schematic, whole converter, codes through the RTL |
| SNDR, 4096-point record near Nyquist (dB) | at least 46, stretch 48 | 48.60 | 48.51 | 48.31 | 48.50 | 48.27 | model |
| SFDR, same record (dB) | at least 54 | 67.60 | 67.20 | 64.44 | 66.37 | 66.62 | model |
| DNL, code density 0.5 dB over full scale (LSB) | stretch, at most 0.5 | 0.105 | 0.175 | 0.161 | 0.175 | 0.195 | model |
| INL, end point (LSB) | | 0.169 | 0.259 | 0.266 | 0.165 | 0.219 | model |
| Model against transistors on the stage-pair transfer (LSB) | at most 0.5 | 0.0062 | 0.0090 | 0.0215 | 0.0114 | 0.0148 | model and schematic |
| Input-referred noise (uV rms, estimate) | at most 400 | 253.6 | 232.4 | 292.8 | 219.3 | 289.0 | schematic with the extraction's wiring |
| Memory effect, full-scale step into the next residue (LSB) | at most 0.1 | 0.0125 | 0.0030 | 0.0069 | 0.0230 | 0.0227 | schematic |
| Memory effect, four drawn pairs (LSB) | at most 0.1 | 0.0082 | 0.0589 | 0.0087 | 0.0092 | 0.0071 | extracted pair |
| Residue settling in 45 ns (LSB) | at most 0.25 | 0.0014 | 0.0015 | 0.0026 | 0.0007 | 0.0043 | schematic |
| Residue settling in 45 ns (LSB) | at most 0.25 | 0.0082 | 0.0203 | 0.0357 | 0.0028 | 0.0061 | extracted pair |
| Capacitor step at the stage thresholds, 10 mismatch samples (LSB) | project limit 0.25 | 0.049 to 0.221 | | | | | schematic |
| OTA DC gain, pairs A and B (dB) | at least 56 | 63.2 | 63.7 | 60.4 | 64.2 | 61.4 | schematic |
| OTA phase margin, pairs A and B (deg) | at least 60 | 87.1 | 92.7 | 88.2 | 86.4 | 83.7 | schematic |
| CMFB phase margin (deg) | at least 60 | 100.2 | 99.8 | 100.8 | 100.0 | 102.3 | schematic |
| Sampler THD at 4.9 MHz, 128 points (dBc) | at most -60 | -95.8 | -92.8 | -96.5 | -99.3 | -110.9 | schematic |
| Comparator offset, sigma of 30 samples (mV) | at most 15 | 11.4 | | | | | schematic |
| Flash outer thresholds, distance from +-200 mV with the search bracket (mV) | project limit 20 | 6.6 | 15.6 | 9.3 | 17.5 | 10.7 | schematic |
| Bias start-up from a 1 us and a 10 ms supply ramp (us) | at most 5 | 0 | 0 | 0 | 0 | 0 | schematic |
| Power at 10 MS/s (mW) | at most 1.2 (at tt) | 0.407 | | | | | schematic stage pairs, conv bench (see Power) |

With the drawn stage pairs in place of their schematic, the converter fails the SNDR row (at least 46 dB) and the SFDR row (at least 54 dB) at every corner, because the drawn pair's two Cs halves differ. The SNDR, SFDR, DNL, INL and model-agreement figures above hold for the schematic pair only. The drawn pair's extraction is judged for settling and memory in its own configuration (see "Stage pair layout").

## Power

| Supply | Power at tt (mW) |
|---|---|
| VDDA: three OTAs with their CMFBs and bootstraps, bias, comparators | 0.359 |
| VDDD: clock generator and phase drivers | 0.042 |
| VREFP, VREFN, VCM: ladder and DAC charge | 0.006 |
| Total, conv bench, schematic stage pairs | 0.407 |
| Correction logic, from the flow's power report at its slow corner (default activity) | about 0.037 |

The supply figures are for the schematic stage pairs. The drawn pairs draw more, split about evenly between VDDA and VDDD, so VDDD grows most in proportion.

## Plots

Model spectrum, 4096 points near Nyquist at tt (`make model-plots`, model fitted to the schematic at tt):

![Model spectrum](model_spectrum.png)

DNL and INL from the model's code-density run at tt (`make model-plots`):

![Model DNL and INL](model_dnl.png)

Spectrum of the conv bench's 64-point record at tt, codes from the correction RTL (`make datasheet-plots`, schematic, the CI run above):

![Converter spectrum](conv_spectrum.png)

Loop gain of the OTA's pair A in the held phase with its real stage-pair load, tt (`make datasheet-plots`, schematic, the CI run above):

![OTA loop gain](ota_loop.png)

The drawn stage pair (`make layout-png`): input bootstraps and stage a's comparators, stage a's array, the dual OTA with its CMFB, stage b's array, the output bootstraps and stage b's comparators, from left to right.

![Drawn stage pair](stage_pair_layout.png)
