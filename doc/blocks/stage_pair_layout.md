# Stage pair layout

The stage pair is drawn by one Magic script, `layout/stage_pair.tcl`, which `make layout` runs in batch mode. It writes `build/layout/stage_pair.mag` with its subcells and `build/layout/stage_pair.gds`. Every transistor comes from the kit's Magic generator (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), every capacitor from `sg13g2::cap_cmim`, and the DAC gating from the kit's `sg13g2_nand2_1` and `sg13g2_nor2_1` layouts. The OTA with its CMFB is drawn by the procedure `ota_cmfb` in `layout/ota_cmfb.tcl`, which the script sources when the file is there; otherwise it leaves an empty region of the OTA's size.

![Drawn stage pair](../stage_pair_layout.png)

## Floorplan

Signal flows from left to right through five regions. The positive half lies above the horizontal axis and the negative half below it.

| Region | Contents |
|---|---|
| input | DAC gating row at the top, the input bootstraps (INP above, INN below) and stage a's comparators (AH above, AL below) |
| stage a array | `mdac`, its array axis on the pair's axis |
| OTA and CMFB | `ota_cmfb`, centred on the axis |
| stage b array | `mdac` again |
| output | the output bootstraps (OUTP above, OUTN below) and stage b's comparators (BH above, BL below) |

Above all blocks runs a channel of horizontal Metal4 tracks with the signal track next to the blocks, then VDD, the eight phase lines, the gating and comparator outputs, the positive bottom plates and summing node. Below them a second channel carries the negative signal track, VSS, the bias lines, the references, VCMI, VOCM, the thresholds and the negative nodes. VDD, VSS, the phases and every bias, reference and threshold line run from edge to edge, so the next pair continues them at the same height. INP and OUTP share one track height and INN and OUTN another, with INP and INN ending on the left edge and OUTP and OUTN on the right edge, so three pairs abut. Each block pin fans out on Metal4 to a Metal3 vertical of its own in a band beside the block, and the vertical reaches its channel track through Via3. A net that needs a track in both channels (P1 and P2, which the OTA takes at its bottom edge) is joined by a vertical at the left edge. There is one ground, VSS.

Inside each block the same scheme is used on a small scale. The devices sit in a row with their gate contacts on top, gate nets run on Metal4 tracks above the row and drain, source and bulk nets on tracks below it, and every diffusion strip and gate reaches its track on its own Metal3 vertical. Each PMOS gets an n-tap in an NWell joined to its own, and substrate taps sit between groups of NMOS.

## Matching

The comparator's four input devices are each split into two halves of 1.25 um and placed ABCDDCBA between two dummies. The latch NMOS and PMOS pairs are split the same way, ABBA between dummies. The comparator sits inside its own substrate ring. Dummies have gate, drain and source on VSS (NMOS) or VDD (PMOS), so LVS drops them.

The MDAC array has 16 units of 50 fF (5.75 um square) on an 8.6 um pitch inside one ring of 20 dummy units. The positive half takes the upper two rows and the negative half the lower two, each common-centroid within its own rows:

| Row | Units (F = Cf, A = Cs half A, B = Cs half B) |
|---|---|
| 1 (SUMP) | F A B F |
| 2 (SUMP) | F B A F |
| 3 (SUMN) | F B A F |
| 4 (SUMN) | F A B F |

The summing nodes are the top plates. Each half's top plates are strapped by one TopMetal1 plate over its own eight units only, so no summing strap crosses a unit of the other polarity, and the two straps are 3.25 um apart. Each summing node drops to Metal4 through TopVia1 between the four centre units of its half. The bottom plates leave on Metal4 lines in the gaps between columns, upwards for the positive half and downwards for the negative one, and no clock or bit line crosses the array. The dummy ring's plates are tied together and to VSS.

## Results

The figures below come from the extracted layout of the final scripts, the OTA and CMFB drawn by `ota_cmfb` with its compacted boosters and 150 fF boost capacitors (see "ota_cmfb layout"), in the CI record: one run of `.ci/run` on a clean clone of commit 21de9c7, whose `signoff run signoff/stage_pair.toml` ended SIGNOFF PASS. The benches simulate the extraction with each transistor's fingers merged back into one device (`make extracted`, `scripts/merge_fingers.tcl`), which gives the schematic's 368 transistors instead of 632.

| Check | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| DRC, kit KLayout deck | 0 errors | | | | | 0 |
| LVS against `build/netlist/stage_pair.spice` | match | | | | | match |
| pex, the merged extraction against the schematic | pass | | | | | |
| Area (um2) | 176,494 | | | | | |
| Settling, extracted (LSB) | 0.0082 | 0.0203 | 0.0357 | 0.0028 | 0.0061 | at most 0.25 |
| Memory effect, four extracted pairs with their flashes (LSB) | 0.0082 | 0.0589 | 0.0087 | 0.0092 | 0.0071 | at most 0.1 |

The settle bench on the schematic of the same pair, in the converter's configuration of the same run, gives 0.0007 to 0.0043 LSB, and the memory bench 0.0030 to 0.0230 LSB (README). The extraction's memory figure at ss_cold, 0.059 LSB against 0.0030 on the schematic, is the largest difference between the two views; it was not investigated further.

Each subcell was also checked alone (DRC and LVS against its own subcircuit) before the next one was drawn: boot_switch (1261 um2), comparator (3174 um2), mdac (4815 um2) and the gating row (1385 um2) all gave 0 DRC errors and an LVS match. A single 5.75 um cap_cmim unit was checked the same way before the arrays were built.

The LVS schematic is written by `make netlists` (`scripts/pair_netlist.tcl`): the hand-written top with the xschem netlists of its children inlined, leaving out the estimated wire loads (cparasitic), because the extraction replaces them. The settle and memory benches of this configuration are the converter's own decks; signoff drops their schematic stage_pair and supplies the extraction. The memory row (four drawn pairs and their flashes on one ladder) carries the converter's limit of 0.1 LSB. The planted layout fault `comparator_precharge_node` (a comparator's precharge device drawn on the wrong node) must fail LVS.

Extracted wiring capacitance on the critical nodes (sum of every capacitor on the net, from `make extracted`):

| Net | fF | Note |
|---|---|---|
| ASUMP, ASUMN | 53, 55 | schematic estimate 10 fF, 14 fF of it to VCMI beside the reset switches |
| BSUMP, BSUMN | 52, 53 | |
| ASUMP to ASUMN | 2.2 | |
| BSUMP to BSUMN | 2.7 | |
| OUTP, OUTN | 212, 229 | the converter's schematic benches keep their 50 fF estimate |
| OUTP to OUTN | 9.9 | |
| CMFB boost nodes TO1, TO2, TC1, TC2 | 13.5 to 15.3 | 150 fF boost capacitors |
| CMFB switch gates GO1, GC1, GC2 | 14 to 15 | |
| VCTRL | 63 | |

The noise bench reads the summing-node, cross and output wiring from this extraction: 253.6 uV at tt against 254.0 uV with the schematic's estimates.

## Common mode

With 37.5 fF boost capacitors the extracted CMFB did not hold the output common mode: 243 to 284 mV above VOCM at tt and 415 to 434 mV at ss_hot, where settling missed (2.05 LSB), because each boost capacitor shared its charge with about 30 fF of extracted wiring on its top plate and switch-gate line, so the refresh switches barely turned on. The failure log holds the four steps, the last being boost capacitors of 150 fF in the schematic and the cell. With them scratch runs of the settle bench on the extraction read the output common mode 50 to 65 mV above VOCM at the end of P2 and -22 to +7 mV at the end of P1, against 3 mV on the schematic; the P2 offset is not explained yet.

The converter's configuration still simulates the pair's schematic, because every converter bench runs 1.3 to 1.5 times longer on the extraction. With the drawn pairs the converter fails its SNDR and SFDR rows (datasheet, Performance). Both stand on the pending list.
