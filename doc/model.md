# Real-number model

`model/pipe8_model.sv` is a SystemVerilog model of the whole converter in real numbers. It follows the signal as the transistors do: the sampler, six 1.5-bit stages, the 2-bit flash and the digital correction. Each stage pair of the model uses the parameters fitted to one transistor-level stage pair at the corner being judged. That pair is the schematic pair, not the drawn one, so the model's SNDR, SFDR and DNL stand for the converter with schematic stage pairs at that corner, from a 4096-point record that the transistor-level converter could not afford. The model bench `model` in `signoff/pipe8.toml` runs the transistor simulations, the fit and the model at one corner (`make model` runs it at tt).

## Equations

All voltages are differential. The sampler turns the input x into

    vs = s1 x + s3 x^3 + n0

and each stage k (1 to 6) computes its residue from its input vin as

    vout = g (vin - vos) - d r + m vprev + n

with d = H + L - 1, where the high comparator gives H = 1 when vin > th and the low comparator gives L = 1 when vin > tl. Stages 1, 3 and 5 use the stage-a parameters, stages 2, 4 and 6 the stage-b ones, because the three pairs are one drawn cell. vprev is the residue of the pair's stage b one sample earlier. For stage a it is what the shared OTA output held in the phase before it started amplifying. For stage b the phase before held stage a's residue, which is its own input and so already part of g, and the term that remains is its own previous residue, carried by the idle side's cascode nodes.

The flash compares stage 6's residue with its three thresholds tf2, tf1 and tf0 and gives F, the number of thresholds exceeded. The correction forms

    code = 64 D1 + 32 D2 + 16 D3 + 8 D4 + 4 D5 + 2 D6 + F

with Dk = Hk + Lk, as in the design notes (section "Code"). A test checks that the model with ideal parameters gives the same code as the conv bench's reconstruction for every input.

The noise terms are Gaussian, from the seeded `$random` stream (seed 1). n0 has the sampling noise of the noise bench (sampling_uv). Stage 1 adds the amplification noise (amplification_uv) times its gain of 2, and every later stage adds both, sqrt(sampling_uv^2 + amplification_uv^2), times 2. Referred to the input this is the noise bench's input_uv.

## Parameters

| Parameter | Model name | Fitted from |
|---|---|---|
| g, r, vos of stage a | gain_a, dac_step_a, offset_a | least squares over 9 of the 42 staircase levels, regressors x, 1 and -d with the decisions the transistors took |
| g, r, vos of stage b | gain_b, dac_step_b, offset_b | the same, with stage a's transistor residue as the input |
| m of stage a and b | memory_a, memory_b | the two levels at 0 V after +FS and after -FS |
| th, tl of stage a and b | threshold_ah, threshold_al, threshold_bh, threshold_bl | the thresholds bench's deck, midpoint of each bracket |
| tf2, tf1, tf0 | threshold_f2, threshold_f1, threshold_f0 | the same deck, flash comparators on the pair's output |
| s1, s3 | sampler_gain, sampler_cubic | 16 held samples of a -1 dBFS sine at 4.375 MHz |
| noise | sampling_noise, amplification_noise | the noise bench's deck |

The fit levels are 0, 5, 10, 15, 20, 26, 31, 36 and 41 of the staircase, which covers all three decisions of both stages. Before the fit the memory term m vprev is taken off each residue, and m is then found again from the full-scale pairs with the new gain. The fit repeats until m changes by less than 1e-14 (four passes at tt).

At a held level the previous residue is itself a function of the input, so memory looks like gain there. That is why m comes from the full-scale pairs. After the staircase's last level (+FS) the input goes to 0, -FS and 0, as in the memory bench. Between the two 0 V levels the previous stage-b residue changes by about 0.8 V and nothing else changes, so

    m_a = delta residue_a / delta previous_b
    m_b = (delta residue_b - g_b delta residue_a) / delta previous_b

The stage gains come from held levels, so they include the sampler's gain at DC. The model applies s1 on top of that, measured at 4.375 MHz. At tt s1 reads 0.988, while the stage-a gain of 1.9969 is what the OTA's finite gain alone gives, so the staircase shows no such loss at DC. The 1.2 % is either the sampler's tracking at that frequency or a property of the held measure across Cf that the sampler bench uses. It changes the model's signal by 0.1 dB and does not move SNDR, SFDR or DNL.

## Model bench

The command `tclsh scripts/model.tcl` runs at the corner it is given. It writes five decks into the run folder, each with the corner's header and the configuration's netlist in place of its own cells, and runs them as separate ngspice processes of one thread each, four side by side (MODEL_JOBS=N in the environment sets how many). The pair deck runs as two halves, levels 0 to 21 and levels 22 to 44, each after its own warm-up, so that a corner takes about as long as the longest half instead of the whole staircase; the bench joins their tables in level order. The second warm-up costs about 2 CPU minutes a corner, and a planted fault that reruns the bench at five corners, two at a time, finishes in about half the time.

| Run | Deck | What it gives |
|---|---|---|
| pair_low, pair_high | benches/model_pair.sp | one stage pair with flash2 as its load, as in the transfer bench: warm-up to 1 us, then of 42 levels from -FS to +FS one period each, followed by 0, -FS and 0, levels 0 to 21 in pair_low and 22 to 44 in pair_high. Per level the input, both residues, the previous stage-b residue and all seven decisions |
| thresholds | benches/thresholds.sp | every comparator's threshold in its own pair |
| sampler | benches/model_sampler.sp | one input bootstrap and stage-1 array of the sampler bench, 16 held samples |
| noise | benches/noise.sp | input_uv, sampling_uv, amplification_uv |

An included file is copied into the deck unless the netlist defines every subcircuit in it. So when the drawn stage pair becomes a listed cell, its extraction replaces `spice/stage_pair.spice` in the pair and thresholds runs without a change to the bench. Standard cells that only the hand-written levels place (the DAC gating NAND gates) come from the kit's netlist.

After the fit the bench compiles the model with Icarus and runs it three times:

1. a coherent record of 4096 samples with 2011 cycles at -1 dBFS (4.91 MHz), which gives sndr_db and sfdr_db from the project's FFT script,
2. 65536 samples with 31991 cycles, 0.5 dB over full scale, for the code-density test, which gives dnl_lsb (largest over codes 1 to 254) and inl_lsb (end-point),
3. the stage pair alone and noiseless, driven with the input and decisions of each of the 33 levels that the fit did not use.

The third run gives transfer_error_lsb, the largest difference between the model's residues and the transistors', with stage a's divided by 2 and stage b's by 4 to refer it to the input. The model uses the transistors' decisions because a comparator that decides a few mV apart from the model flips a decision and moves a residue by Vref, although the code stays right. The thresholds are compared apart. threshold_error_mv is the largest distance by which a staircase level lies on the other side of the model's threshold from the decision the transistors took, and 0 when every decision agrees.

| Figure | Meaning |
|---|---|
| sndr_db, sfdr_db | rows sndr, sndr_stretch and sfdr |
| transfer_error_lsb | row model_agreement |
| dnl_lsb | stretch row dnl_stretch |
| inl_lsb | end-point INL of the code-density run, printed |
| threshold_error_mv | thresholds against the decisions in the staircase, printed |
| memory_coefficient | the larger of m_a and m_b in magnitude, printed beside the memory row |
| memory_shift_lsb | the residue shift that the fitted m gives for the memory bench's full-scale pair, referred to the input |
| gain_a ... sampler_cubic, noise_uv | fitted parameters, printed |
| transistor_cpu_minutes, wall_minutes | CPU of the four ngspice runs, and the bench's wall time |

![Model spectrum](model_spectrum.png)

![Model DNL and INL](model_dnl.png)

The plots come from the model bench at tt on the schematic netlists in the CI record (`make model-plots MODEL_RUN=...`, which reads a run folder of the model bench, by default `build/signoff/model/spec/model/tt`). The INL steps by about 0.12 LSB at codes 99 and 157, where stage 1's decision changes. There the stage's gain of 1.9969 and DAC step of 0.3993 V leave the step that the transfer bench also reports (step_a_lsb 0.116 in a run of the transfer bench at tt without mismatch).

## Results

Every figure below comes from the model bench on the schematic netlists in the CI record (`.ci/run` on a clean clone of commit 21de9c7), four ngspice runs side by side at each corner while the rest of the sign-off shared the machine. The memory bench column is the converter configuration's memory row of the same run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sndr_db | at least 46 (stretch 48) | 48.60 | 48.51 | 48.31 | 48.50 | 48.27 |
| sfdr_db | at least 54 | 67.60 | 67.20 | 64.44 | 66.37 | 66.62 |
| transfer_error_lsb | at most 0.5 | 0.0062 | 0.0090 | 0.0215 | 0.0114 | 0.0148 |
| dnl_lsb | stretch, at most 0.5 | 0.105 | 0.175 | 0.161 | 0.175 | 0.195 |
| inl_lsb | | 0.169 | 0.259 | 0.266 | 0.165 | 0.219 |
| threshold_error_mv | | 0.07 | 0.19 | 0.22 | 0.00 | 0.16 |
| gain_a, gain_b | | 1.9968, 1.9967 | 1.9969, 1.9968 | 1.9954, 1.9950 | 1.9975, 1.9974 | 1.9957, 1.9957 |
| dac_step_a, dac_step_b (V) | | 0.39926, 0.39931 | 0.39936, 0.39934 | 0.39902, 0.39899 | 0.39930, 0.39941 | 0.39895, 0.39909 |
| memory_coefficient | | 6.9e-5 | 3.7e-6 | 3.1e-5 | 1.5e-4 | 1.6e-4 |
| memory_shift_lsb | | 0.0097 | 0.0005 | 0.0044 | 0.0219 | 0.0225 |
| memory bench shift_lsb | at most 0.1 | 0.0125 | 0.0030 | 0.0069 | 0.0230 | 0.0227 |
| sampler_gain, sampler_cubic (1/V^2) | | 0.9883, -1.1e-4 | 0.9882, -1.8e-4 | 0.9897, -4.0e-4 | 0.9864, 1.8e-4 | 0.9863, 1.2e-4 |
| noise_uv (estimate) | | 254 | 234 | 294 | 220 | 289 |
| transistor CPU minutes | 8 planned | 24.1 | 24.9 | 23.4 | 24.8 | 24.2 |
| wall minutes | | 18.5 | 18.8 | 18.6 | 18.6 | 18.3 |

The CPU is that of the ngspice runs, measured by `/usr/bin/time` inside the bench: the two pair halves take 7.4 to 8.4 minutes each, the thresholds run 5.9 to 6.3, the sampler run 1.8 to 2.0 and the noise run about 0.2. Icarus and the Tcl fit add about 0.2 minutes. This is three times the 8 minutes planned, and the failure log has the reasons. Against the CI record of c5aa5d3 (19.4 to 20.6 CPU minutes, 13.2 to 13.9 of wall time) each pair half takes 1.2 to 1.6 minutes more and the thresholds run about 1.1 more. The bench supply network's step guard accounts for about 0.55 of that a run (scratch runs of the settle and pair decks to 260 ns, 55 against 22 CPU seconds; failure log, bench supply ramp); the rest was not traced.

The memory coefficient follows the memory bench closely. memory_shift_lsb is the shift that the fitted m predicts for the memory bench's full-scale pair, and it lies within 0.003 LSB of that bench's figure at every corner (ff_cold 0.0219 against 0.0230).

The planted fault `vocm_divider_resistor` (tests/faults) draws the upper resistor of the bias block's VOCM divider at a quarter of its length, so the divider gives 0.98 V instead of 0.635 V. In the CI record the faults check's reruns of the model bench gave sndr_db 32.6 (tt), 34.4 (ss_cold), 31.2 (ss_hot), 33.5 (ff_cold) and 34.6 (ff_hot) against 46, and signoff counted the catch. Scratch runs of the same fault on the divider before VOCM moved to 0.529 VDD (110 of 440 um) gave sfdr_db 36.9 to 40.8 and transfer_error_lsb 1.12 to 1.46, with stage-a gains of 1.915 to 1.973: the outputs swing into the top of their range and the transfer compresses. The first model fault, the bias core resistor at a quarter of its length (sixteen times the core current), gave 23.7 to 30.2 dB at tt and ss_cold, but its ff_cold and ss_hot runs stopped with "timestep too small" in the bench supply network, and signoff counts a run that gives no value as no catch (CI record of the previous session), so it was replaced.

## Not modelled

The model has no settling dynamics beyond what the fitted gain and memory hold, no clock jitter, no reference ripple from the previous phase, and no kickback. Every pair uses pair 1's fit, so the flash's dummy load and the different input of pairs 2 and 3 are taken as equal. The stage thresholds come from a bisection with 15 mV brackets and the model uses their midpoints. The sampler has only a gain and a cubic term, measured at one frequency and amplitude. The noise is the .noise estimate, white and independent from sample to sample, and the OTA's flicker noise enters only as part of that total. Mismatch is not included. The fit uses the nominal transistors of the corner, and the transfer bench covers capacitor mismatch.
