# Crossed corners

The five locked corners pair slow devices with slow passives and low supply, and fast devices with fast passives and high supply. A block can also meet the crossings that the specification's ranges allow, so each block's shortest bench was run once at four more corners, outside CI. `make crossed` runs them from `checks/crossed.toml`, which holds the corners and the benches and judges nothing.

| Corner | Devices | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_high | ss | 1.26 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 105 C | bcs |
| ss_passives_fast | ss | 1.14 V | -40 C | bcs |
| ff_passives_slow | ff | 1.26 V | 105 C | wcs |

## Results

All figures come from the schematic, through `signoff sim checks/crossed.toml BENCH --corner ...`, with the circuits of commit b8196ff. The sampler ran on f2fa187, and its cells (boot_switch, mdac, clkgen) have not changed since. The limits are those of the locked rows and the project's own rows. The comparator bench reads an offset without mismatch too (-10 mV at ss_cold among the locked corners), which the 30-sample row includes in its mean and not in its sigma.

| Bench (blocks) | Figure | ss_cold_high | ff_hot_low | ss_passives_fast | ff_passives_slow | Limit |
|---|---|---|---|---|---|---|
| sampler (boot_switch, mdac, clkgen) | thd_dbc | -94.5 | -98.6 | -100.9 | -112.7 | at most -60 |
| settle (stage pair) | error_lsb | 0.0016 | 0.0049 | stopped | 0.0060 | at most 0.25 |
| ota (ota_dual, cmfb) | gain_a_db, gain_b_db | 65.2, 65.2 | 59.9, 59.8 | 62.3, 62.3 | 62.4, 62.4 | at least 56 |
| | pm_a_deg, pm_b_deg | 92.4, 92.8 | 84.0, 84.3 | 90.4, 90.9 | 85.6, 85.9 | at least 60 |
| | cm_pm_deg | 99.7 | 102.8 | 100.6 | 100.6 | at least 60 |
| | op_error_mv | 2.9 | 2.0 | 2.7 | 2.8 | at most 5 |
| | gain_a_swing_db (design print) | 63.8 | 54.4 | 60.2 | 60.2 | |
| noise (stage pair, bias) | input_uv | 227 | 296 | 256 | 259 | at most 360 |
| startup (bias) | time_us, slow_us | 0, 0 | 0, 0 | 0, 0 | 0, 0 | at most 5 |
| thresholds (comparators in the pair) | stage_error_mv | 15.2 | 15.0 | 15.0 | 15.2 | at most 30 |
| | flash_error_mv | 30.6 | 12.2 | 21.0 | 11.7 | at most 20 |
| comparator | offset_mv without mismatch | -10 | -3 | -10 | -4 | |
| | tdecide_ns | 0.78 | 0.78 | 1.00 | 0.68 | under 2 |

## What failed

Three cases missed, and each stands on the pending list.

- The flash's outer thresholds are the same fault that the locked corners show at ff_cold: F2 and F0 read +176 and -175 mV at ss_cold_high, and F2 lies beyond the bench's input range of 215 mV at ss_passives_fast. They move outward from fast to slow devices, as at the locked corners.
- The settle bench stopped with "timestep too small" at the VDDA bond wire 128.6 ns into the supply ramp at ss_passives_fast, before the clock starts. The same deck passed in scratch runs with the rppd of the on-chip decoupling replaced by a plain resistor, with no damping resistor, with an rsil damping resistor, and with a 50 ns ramp, so the stop depends on the path that the solver takes through the ramp rather than on one element.
- The OTA's gain at +-0.2 V per side, a design print and not a row, is 54.4 dB at ff_hot_low, against 55.2 dB at ss_hot among the locked corners. The conversion rows cover its effect.

## After the changes of commit c5aa5d3

The CMFB boost capacitors, the mdac's unit instances, VOCM at 0.529 VDD and the thresholds bench's fourth search level came after the table above. A first run of the thresholds bench at ss_cold_high after them stopped with "timestep too small" 119.5 ns into the supply ramp. With the step guard of the bench supply network (failure log, bench supply ramp), the settle and thresholds benches were run again at the four crossings (scratch runs on the circuits of commit 69b8f48 plus the guard, `signoff sim checks/crossed.toml BENCH --corner ...`, schematic). The other benches of the table were not run again.

| Bench | Figure | ss_cold_high | ff_hot_low | ss_passives_fast | ff_passives_slow | Limit |
|---|---|---|---|---|---|---|
| settle | error_lsb | 0.0016 | 0.0049 | 0.0010 | 0.0060 | at most 0.25 |
| thresholds | stage_error_mv | 19.0 (see below) | 15.0 | 15.0 | 15.2 | at most 30 |
| | flash_error_mv | 33.7 | 9.2 | 14.8 | 12.5 | at most 20 |

The settle bench now runs through the ramp at ss_passives_fast. At ss_cold_high the flash still misses (pending list), and stage b's thresholds needed a longer search:

- The flash's outer thresholds read +170.0 and -168.1 mV, 30 and 32 mV inside +-200 mV. Before VOCM went to 0.529 VDD they read +176 and -175 mV here, so that change, which the locked corners needed, moved them about 6 mV further in at this crossing.
- Stage b's two comparators decided alike at every level of the bench's run: high at +84.8 mV and above, low at -84.8 mV and below. The bench's fixed search plan gives each stage-b comparator two levels, and here both fell outside the thresholds, so it reported the midpoint (0 mV) with a 170 mV bracket, a stage_error_mv of 184.8 that bounds nothing useful. The same deck with two more stage-b levels (count 20, scratch run of the run folder's deck) found +82.9 and -82.9 mV within 3.9 mV brackets, a stage_error_mv of 19.0 against 30, which the table gives. Stage b's inputs sit at VOCM, which follows the supply (0.667 V here), while the ladder taps on the reference pair do not, so its thresholds shrink at high supply: a scratch run of one comparator alone at this corner, with ideal references of 0.65 and 0.55 V, inputs at a common mode of 0.667 V and one strobe, switched between 80 and 81 mV, and at or above 100 mV at a common mode of 0.6 V. Stage a's comparators, at a 0.6 V common mode, read +-92.5 mV. The bench keeps its 16 levels, because four more would add about a CPU minute to every corner of the model bench in CI.
