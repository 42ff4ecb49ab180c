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

Every figure below comes from the schematic netlists (no layout is drawn yet), through `signoff sim signoff/pipe8.toml BENCH`, and names its bench. The noise figure is an estimate from .noise, since ngspice transient is noiseless. The model, the correction logic and the layout are later parts, and their rows stand on the pending list.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| conversion_tt, SNDR of the whole converter | at least 46 dB | 47.3 dB (SFDR 53.9 dB) | conv, tt | met |
| conversion, every corner | at least 46 dB | 45.3 dB ff_cold, 48.3 ss_cold, 49.5 ss_hot, 47.1 ff_hot | conv | open |
| power | at most 1.2 mW | 0.394 mW | conv, tt | met |
| memory_effect | at most 0.1 LSB | 0.009 tt, 0.005 ss_hot, 0.020 ff_cold, 0.023 ff_hot; ss_cold run stops on the supply ramp | memory | open |
| ota_gain_a, ota_gain_b | at least 56 dB | 61.4 dB tt, 62.7 dB ff_cold | ota | open at ss corners |
| ota_pm_a, ota_pm_b | at least 60 deg | 94.7 and 95.0 deg tt, 87.3 and 87.5 deg ff_cold | ota | open at ss corners |
| cmfb_pm | at least 60 deg | 100.5 deg tt, 98.0 deg ff_cold | ota | open at ss corners |
| settling | at most 0.25 LSB | 0.0015 LSB tt, 0.0006 ss_cold, 0.0021 ss_hot, 0.0028 ff_hot; ff_cold run stops on the supply ramp | settle | open |
| sampler_thd | at most -60 dBc | -95.1 dBc (worst, ss_cold) | sampler, all five corners | met |
| comparator_offset, sigma of 30 samples | at most 15 mV | 7.10 mV tt (6.96 ss_cold, 7.27 ff_hot) | comparator | met |
| noise, input-referred (estimate) | at most 400 uV | 396 uV ff_hot (worst), 286 uV tt, 350 uV ss_hot | noise | met |
| startup, and startup_slow_ramp (10 ms ramp) | at most 5 us | 0 us from valid supply at every corner | startup | met |

The whole-converter record (64 points, 31 cycles, -1 dBFS, 4.84 MHz) took 28 minutes of CPU on one thread at tt (29 minutes of wall time on a shared machine). ![Stage-pair outputs](doc/conv_handover.png)

The plot shows the differential output of each stage pair in the conv bench at tt (schematic, the first 1.3 us of a run with the outputs saved), with each pair handing over between its two stages at every phase. `make plots` draws it with gnuplot from the `handover.txt` that each conv run writes.

`signoff run` repeats every row at the five corners of the locked limits; the pending list says which are still open and why.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem and signoff):

| Command | What it does |
|---|---|
| `make conv` | builds the netlists and runs the whole converter at the typical corner, printing sndr_db and power_mw |
| `make test` | runs the tests of the measurement scripts, ending in `N passed, N failed` |

`make netlists` builds the leaf netlists from the xschem schematics, `make signoff` runs every check as CI does, and `make switch-sweep` runs the switch on-resistance and gate-stress check at ss_cold, ff_cold and ff_hot. `.ci/run` installs what it needs and runs the netlists, the tests and `signoff run signoff/pipe8.toml`.

The project needs the `signoff` command, the sign-off tool installed on these machines. It judges every bench against the locked limits at five corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | hand-written SPICE above the leaf cells: stage_pair, flash2, pipe8_analog |
| `benches/` | ngspice decks, one for each bench of `signoff/pipe8.toml` |
| `scripts/` | Tcl measurement code: code reconstruction and coherent spectra |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, block notes, the design review and the failure log |
