# pipe8

pipe8 is an 8-bit, 10 MS/s pipelined ADC for the housekeeping channels of a microcontroller, built on IHP SG13G2 with sg13_lv devices only. A bootstrapped sampler drives six 1.5-bit flip-over MDAC stages and a 2-bit flash. Stages 1 and 2, 3 and 4, 5 and 6 share one dual-input telescopic OTA: each stage has its own input pair and NMOS cascodes, so each side is reset every cycle and no residue charge carries from one stage into the other. The supply is 1.14 to 1.26 V, the temperature range -40 to 105 C, and the differential full scale 0.8 Vpp (1 LSB = 3.125 mV). Clock and references come from the bench.

```
            P1 sample            P2 sample          P1 sample          P2 ...
VINP/N --[boot]--> stage 1 ==OTA A/B== stage 2 --> stage 3 ==OTA== stage 4 --> stage 5 ==OTA== stage 6 --> flash2
                     |                   |            |               |           |              |          |
                   2 comp              2 comp       2 comp          2 comp      2 comp         2 comp     3 comp
                     +---------+---------+------------+---------------+-----------+--------------+----------+
                               15 raw decisions --> alignment and correction --> D[7:0]
 CLK --> clkgen --> P1 P1E P2 P2E      bias --> tails, cascodes, VCMI, VOCM      ladder --> comparator thresholds
```


The datasheet for an integrator is [doc/datasheet.md](doc/datasheet.md). Design notes are in `doc/design.md`, each block's notes in `doc/blocks/`, the real-number model in `doc/model.md`, the correction logic in `doc/logic.md`, the design review in `doc/design_review.rst` and every design failure with its fix in `doc/failures.md`.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 21de9c7 (8 cores, empty HOME), which ran `signoff run signoff/pipe8.toml` and `signoff run signoff/stage_pair.toml` at the five locked corners, and is called the CI record in the documents. The View column says where each figure comes from: the schematic netlists, the drawn stage pair's extraction, or the real-number model fitted to the schematic at the same corner. Noise figures are estimates from .noise, because ngspice transient is noiseless. That run ended SIGNOFF PASS for both configurations (the lock check was not applicable, because a clean clone has no shared lock folder beside it). The later commits change only documents, plots, the pending list and time-outs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | View | State |
|---|---|---|---|---|---|---|---|---|---|
| conversion_tt, conversion: SNDR of the whole converter | at least 46 dB | 48.93 | 48.82 | 50.44 | 48.41 | 49.38 | conv | schematic, codes through the correction RTL | met on the schematic, fails with the drawn pair |
| power | at most 1.2 mW | 0.407 | | | | | conv | schematic | met |
| memory_effect (converter configuration) | at most 0.1 LSB | 0.0125 | 0.0030 | 0.0069 | 0.0230 | 0.0227 | memory | schematic | met |
| memory_effect (stage-pair configuration) | at most 0.1 LSB | 0.0082 | 0.0589 | 0.0087 | 0.0092 | 0.0071 | memory | extracted pair, four pairs | met |
| ota_gain_a, ota_gain_b | at least 56 dB | 63.2, 63.2 | 63.7, 63.7 | 60.5, 60.4 | 64.3, 64.2 | 61.4, 61.4 | ota | schematic | met |
| ota_pm_a, ota_pm_b | at least 60 deg | 87.1, 87.4 | 92.7, 93.1 | 88.2, 88.6 | 86.4, 86.7 | 83.7, 84.0 | ota | schematic | met |
| cmfb_pm | at least 60 deg | 100.2 | 99.8 | 100.8 | 100.0 | 102.3 | ota | schematic | met |
| ota_operating_point (project row) | at most 5 mV | 2.1 | 2.4 | 3.2 | 2.3 | 3.1 | ota | schematic | met |
| settling (converter configuration) | at most 0.25 LSB | 0.0014 | 0.0015 | 0.0026 | 0.0007 | 0.0043 | settle | schematic | met |
| settling (stage-pair configuration) | at most 0.25 LSB | 0.0082 | 0.0203 | 0.0357 | 0.0028 | 0.0061 | settle | extracted pair | met |
| sampler_thd | at most -60 dBc | -95.8 | -92.8 | -96.5 | -99.3 | -110.9 | sampler | schematic | met |
| comparator_offset, sigma of 30 samples | at most 15 mV | 11.4 | | | | | comparator | schematic | met |
| stage_thresholds (project row) | at most 30 mV | 15.2 | 15.0 | 15.0 | 15.2 | 15.3 | model (its thresholds run) | schematic | met |
| flash_thresholds (project row) | at most 20 mV | 6.6 | 15.6 | 9.3 | 17.5 | 10.7 | model (its thresholds run) | schematic | met |
| noise, noise_margin (project row, at most 360 uV) | at most 400 uV | 253.6 | 232.4 | 292.8 | 219.3 | 289.0 | noise | schematic with the extraction's summing-node and output wiring | met |
| startup, startup_slow_ramp | at most 5 us | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | startup | schematic | met |
| transfer_step, 10 mismatch samples (project row) | at most 0.25 LSB | 0.049 to 0.221 | | | | | transfer | schematic | met |
| sndr | at least 46 dB (stretch 48) | 48.60 | 48.51 | 48.31 | 48.50 | 48.27 | model | model | met on the schematic, fails with the drawn pair |
| sfdr | at least 54 dB | 67.60 | 67.20 | 64.44 | 66.37 | 66.62 | model | model | met on the schematic, fails with the drawn pair |
| model_agreement | at most 0.5 LSB | 0.0062 | 0.0090 | 0.0215 | 0.0114 | 0.0148 | model | model against schematic | met |
| dnl_stretch | at most 0.5 LSB (stretch) | 0.105 | 0.175 | 0.161 | 0.175 | 0.195 | model | model | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | logic | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | | | flow | stock OpenROAD flow | met |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | setup 44.28 slow, 44.42 fast; hold 0.87 slow, 0.07 fast (ns) | | | | | flow | routed netlist with parasitics | met |

The drawn stage pair has zero DRC errors in the kit's deck and matches LVS (176,494 um2), and its merged extraction passes the pex check. The planted faults are rerun by the faults check of each configuration, and all four were caught in that run: the layout fault (a comparator's precharge device on the wrong node) failed LVS, the mdac units at a quarter of their area lifted the noise estimate above its row, the even stages captured on rising CLK failed the logic bench, and the VOCM divider's upper resistor at a quarter of its length gave sndr_db 32.6 (tt), 34.4 (ss_cold), 31.2 (ss_hot), 33.5 (ff_cold) and 34.6 (ff_hot) against 46.

Stage thresholds are found by bisection to within 15 mV, and the bench counts the far end of each bracket, so stage_thresholds reads 15 mV wherever the thresholds sit within a bracket of +-100 mV. The whole-converter record has 64 points, 31 cycles, -1 dBFS at 4.84 MHz, and its codes come from the timed raw decisions replayed through `rtl/pipe8_logic.sv`. The crossed corners (slow devices at high supply, fast devices at low supply, and each with the other kind of passives) were run outside CI, and `doc/crossed_corners.md` gives their figures.

Built from drawn stage pairs instead of schematic ones, the converter misses the SNDR row (at least 46 dB) and the SFDR row (at least 54 dB) at every corner, because the two Cs halves of the drawn pair differ. No signoff item sees this. The converter's benches and the model's pair runs simulate the pair's schematic, to stay inside CI's time, so the SNDR and SFDR figures above are the schematic pair's. What is not met, and why, stands in `signoff/pending`, which CI prints. Every signoff item passes, and the rows there are the project's own. Besides the drawn pair in the converter, the flash's outer thresholds miss their 20 mV at the crossed corner ss_cold_high (slow devices, cold, high supply, outside CI), and the conv and model benches exceed their CPU plan. The bench supply network sets a breakpoint every 0.5 ns through the supply ramp, because without it runs stopped there now and then (failure log, bench supply ramp).

![Stage-pair outputs](doc/conv_handover.png)

The plot shows the differential output of each stage pair in the conv bench at tt (schematic, 0.9 to 1.3 us), with each pair handing over between its two stages at every phase. `make plots` draws it from the `handover.txt` that each conv run writes.

### CPU time

Each ngspice run uses one thread. The minutes below come from the same CI run, between the first and last file of each run's folder, with every core busy, so they are close to and no lower than the CPU time; the model bench prints its own ngspice CPU. Each bench's time-out is at least 2.5 times its longest run.

| Bench | Runs | Minutes a run | Time-out |
|---|---|---|---|
| conv | 5 corners | 46.1 to 49.4 | 124 |
| transfer | 10 samples at tt | 11.5 to 21.3 | 54 |
| model | 5 corners, and 5 for the planted model fault | 18.3 to 18.8 (23.4 to 24.9 CPU minutes in four ngspice runs side by side) | 60 |
| settle of the drawn pair (stage-pair configuration) | 5 corners | 10.5 to 11.5 | 30 |
| memory of the drawn pair (stage-pair configuration) | 5 corners | 7.5 to 13.0 | 33 |
| memory | 5 corners | 6.7 to 8.3 | 22 |
| sampler | 5 corners | 6.3 to 7.1 | 19 |
| flow | once | 6.2 | 16 |
| ota | 5 corners | 4.5 to 6.6 | 17 |
| settle | 5 corners | 4.1 to 4.4 | 15 |
| comparator | 30 samples at tt | 1.0 to 2.8 | 7 |
| noise | 5 corners, and 5 for the planted circuit fault | 0.2 to 0.5 | 3 |
| startup | 5 corners | 0.4 to 0.5 | 3 |
| logic | once | 0.3 | 2 |

The whole run took 109 minutes on 8 cores, close to CI's 120: the converter's spec check 85 minutes, its planted faults 23 minutes after it, and the stage pair's configuration (19 minutes) alongside. Against the CI run of 73d583d, which had no supply-ramp step guard and took 84 minutes (its model bench at ff_cold stopped early), most runs took 1 to 2.5 minutes longer and each conv run 4 to 6. The conv bench (46 to 49 minutes a corner against the 12 planned) and the model bench (about 24 CPU minutes a corner against 8) miss their plan, and both stand on the pending list.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout, Icarus, the OpenROAD flow and signoff):

| Command | What it does |
|---|---|
| `make conv` | builds the netlists and runs the whole converter at the typical corner, printing sndr_db and power_mw |
| `make test` | runs the tests of the measurement and flow scripts, ending in `N passed, N failed` |

| Target | What it does |
|---|---|
| `make netlists` | leaf netlists from the xschem schematics, and the stage pair's LVS netlist |
| `make layout` | draws the stage pair with Magic into `build/layout` |
| `make extracted` | the pair's extraction from signoff, with each transistor's fingers merged back into one device, for the benches |
| `make layout-png` | renders `doc/stage_pair_layout.png` |
| `make model`, `make model-plots` | the model bench at tt, and its spectrum and DNL plots |
| `make plots`, `make datasheet-plots` | the hand-over plot, the conv spectrum and the OTA loop gain from a sign-off run |
| `make signoff` | `signoff run signoff/pipe8.toml`, as CI runs it |
| `make switch-sweep`, `make crossed` | design checks outside CI: switch on-resistance and gate stress, and each block's shortest bench at the crossed corners |

The project needs the `signoff` command, the sign-off tool installed on these machines. It judges every bench against the locked limits at five corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it needs, builds the netlists, the layout and its extraction, runs `make test`, and then runs `signoff run` on both configurations in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | hand-written SPICE above the leaf cells: stage_pair, flash2, pipe8_analog |
| `layout/` | the Magic script that draws the stage pair and its OTA, and the configuration that extracts it |
| `rtl/` | the alignment and correction logic in SystemVerilog |
| `model/` | the real-number SystemVerilog model |
| `flow/` | the stock OpenROAD flow's configuration, constraints and the script that runs it and reads its slack |
| `benches/` | ngspice decks, the logic testbenches, and `supplies.inc`, the bench supply network that every deck includes |
| `checks/` | configurations for design checks outside CI: the crossed corners, the switch, ladder and threshold checks |
| `scripts/` | Tcl measurement code (code reconstruction and RTL replay, coherent spectra, the transfer fit, the model's fit, noise wiring, finger merge), the LVS netlist writer and the layout picture |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | both sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, block notes, model and logic notes, the design review, the crossed corners and the failure log |
