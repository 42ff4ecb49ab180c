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

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), from one run of `.ci/run` on a clean clone of commit b8196ff, which ran `signoff run signoff/pipe8.toml` at the five locked corners and ended SIGNOFF OPEN. Later commits changed only documents, the pending list, time-outs and a line of `.ci/run` that prints the pending list. The noise figure is an estimate from .noise, since ngspice transient is noiseless. The model, the correction logic and the layout are later parts, and their rows stand on the pending list.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | State |
|---|---|---|---|---|---|---|---|---|
| conversion_tt, conversion: SNDR of the whole converter | at least 46 dB | 48.9 | 48.8 | 50.4 | 48.5 | 49.4 | conv | met |
| SFDR of the whole converter (printed, the row is the model's) | | 55.4 | 57.4 | 56.1 | 55.2 | 57.5 | conv | |
| power | at most 1.2 mW | 0.407 | | | | | conv | met |
| memory_effect | at most 0.1 LSB | 0.0126 | 0.0038 | 0.0071 | 0.0230 | 0.0225 | memory | met |
| ota_gain_a, ota_gain_b | at least 56 dB | 63.2, 63.2 | 63.7, 63.7 | 60.4, 60.4 | 64.3, 64.3 | 61.4, 61.4 | ota | met |
| ota_pm_a, ota_pm_b | at least 60 deg | 87.1, 87.4 | 92.7, 93.1 | 88.2, 88.6 | 86.4, 86.6 | 83.7, 84.0 | ota | met |
| cmfb_pm | at least 60 deg | 100.2 | 99.8 | 100.8 | 100.0 | 102.3 | ota | met |
| ota_operating_point (project row) | at most 5 mV | 1.8 | 2.7 | 3.0 | 2.1 | 3.0 | ota | met |
| settling | at most 0.25 LSB | 0.0014 | 0.0016 | 0.0026 | 0.0007 | 0.0044 | settle | met |
| sampler_thd | at most -60 dBc | -96.2 | -92.3 | -96.3 | -101.8 | -108.9 | sampler | met |
| comparator_offset, sigma of 30 samples | at most 15 mV | 11.4 | | | | | comparator | met |
| stage_thresholds (project row) | at most 30 mV | 15.2 | 15.0 | 15.0 | 15.2 | 15.3 | thresholds | met |
| flash_thresholds (project row) | at most 20 mV | 7.4 | 21.0 | 12.2 | 16.1 | 10.5 | thresholds | open |
| noise, input-referred (estimate), and noise_margin (project row, at most 360 uV) | at most 400 uV | 254 | 234 | 294 | 219 | 289 | noise | met |
| startup, startup_slow_ramp | at most 5 us | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | startup | met |
| transfer_step, 10 mismatch samples (project row) | at most 0.25 LSB | 0.453 worst, 0.063 to 0.246 in eight samples | | | | | transfer | open |

Stage thresholds are found by bisection to within 15 mV, and the bench counts the far end of each bracket, so stage_thresholds reads 15 mV wherever the thresholds sit within a bracket of +-100 mV. The planted circuit fault (mdac units at a quarter of their area) was caught by the noise row in the same run.

The whole-converter record has 64 points, 31 cycles, -1 dBFS at 4.84 MHz. The crossed corners (slow devices at high supply, fast devices at low supply, and each with the other kind of passives) were run outside CI, and `doc/crossed_corners.md` gives their figures.

![Stage-pair outputs](doc/conv_handover.png)

The plot shows the differential output of each stage pair in the conv bench at tt (schematic, the same CI run, 0.9 to 1.3 us), with each pair handing over between its two stages at every phase. `make plots` draws it with gnuplot from the `handover.txt` that each conv run writes.

### CPU time

Each bench runs one ngspice thread a corner. The minutes below come from the same CI run, and each bench's time-out in `signoff/pipe8.toml` is at least 2.5 times its longest run.

| Bench | Runs | Minutes a run | Time-out |
|---|---|---|---|
| conv | 5 corners | 40.9 to 43.6 | 110 |
| transfer | 10 samples at tt | 10.3 to 11.6 | 30 |
| sampler | 5 corners | 6.2 to 7.2 | 18 |
| memory | 5 corners | 5.1 to 7.0 | 18 |
| thresholds | 5 corners | 4.7 to 5.1 | 13 |
| ota | 5 corners | 3.5 to 4.7 | 12 |
| settle | 5 corners | 3.3 to 3.7 | 10 |
| comparator | 30 samples at tt | 1.0 to 1.3 | 4 |
| noise | 5 corners, and 5 for the planted fault | 0.1 to 0.2 | 3 |
| startup | 5 corners | 0.1 | 2 |

The minutes are those between the start and the end of each run's log, with every core busy, and for its first 20 minutes with up to four more simulations on the machine, so they are close to and no lower than the CPU time. The whole `.ci/run` took 66 minutes on 8 cores and 453 CPU minutes, against the 35 minutes and 250 core-minutes planned. The conv bench sets both: it takes about 40 minutes a corner with 1424 transistors at 18 ms a solver iteration, and the failure log has the three attempts to cut it. On a machine with two cores the run would not fit in CI's 120 minutes.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem and signoff):

| Command | What it does |
|---|---|
| `make conv` | builds the netlists and runs the whole converter at the typical corner, printing sndr_db and power_mw |
| `make test` | runs the tests of the measurement scripts, ending in `N passed, N failed` |

`make netlists` builds the leaf netlists from the xschem schematics and `make signoff` runs every check as CI does. Design checks that hold no locked row run outside CI from `checks/`: `make switch-sweep` runs the switch on-resistance and gate-stress check at ss_cold, ff_cold and ff_hot, `signoff sim checks/design.toml ladder` the ladder's tap recovery, and `make crossed` each block's shortest bench at the crossed corners. `.ci/run` installs what it needs and runs the netlists, the tests and `signoff run signoff/pipe8.toml`. `make layout` draws the stage pair with Magic into `build/layout`, `make layout-png` renders `doc/stage_pair_layout.png` from it, and `signoff run signoff/stage_pair.toml` checks the drawn pair alone (DRC, LVS and the settling row on its extraction).

The project needs the `signoff` command, the sign-off tool installed on these machines. It judges every bench against the locked limits at five corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws the stage pair |
| `spice/` | hand-written SPICE above the leaf cells: stage_pair, flash2, pipe8_analog |
| `benches/` | ngspice decks, one for each bench, and `supplies.inc`, the bench supply network that every deck includes |
| `checks/` | configurations for design checks outside CI: the crossed corners and the switch and ladder checks |
| `scripts/` | Tcl measurement code: code reconstruction, coherent spectra and the stage-pair transfer fit; the stage pair's LVS netlist writer and layout picture |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, block notes, the design review, the crossed corners and the failure log |
