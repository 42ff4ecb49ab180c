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

RESULTS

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
