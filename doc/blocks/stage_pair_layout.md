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

The figures below come from the extracted layout, with the OTA and CMFB drawn by `ota_cmfb` as committed on its own branch (commit "OTA layout: CMFB switches and sense capacitors mirrored about the vertical axis, outputs at the centre"), sourced by this script.

| Check | Result | Run |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | `signoff run signoff/stage_pair.toml --only drc,lvs` |
| LVS against `build/netlist/stage_pair.spice` | match | same run |
| Area | 186,260 um2 | same run |
| Settling, extracted, tt | 0.130 LSB (limit 0.25) | `signoff sim signoff/stage_pair.toml settle --corner tt`, 7.8 minutes |
| Settling, extracted, ss_cold | 0.515 LSB, missed | same at ss_cold, 8.5 minutes |
| Settling, extracted, ss_hot | 0.513 LSB, missed | same at ss_hot, 6.8 minutes |
| Settling, extracted, ff_cold | 0.093 LSB | same at ff_cold, 6.9 minutes |
| Settling, extracted, ff_hot | 2.86 LSB, missed | same at ff_hot, 6.5 minutes |
| Settling, schematic through the same deck, tt | 0.0014 LSB | same, with `--schematic`, 3.1 minutes |

Each subcell was also checked alone (DRC and LVS against its own subcircuit) before the next one was drawn: boot_switch (1261 um2), comparator (3174 um2), mdac (4815 um2) and the gating row (1385 um2) all gave 0 DRC errors and an LVS match. A single 5.75 um cap_cmim unit was checked the same way before the arrays were built.

The LVS schematic is written by `make netlists` (`scripts/pair_netlist.tcl`): the hand-written top with the xschem netlists of its children inlined, leaving out the estimated wire loads (cparasitic), because the extraction replaces them. The settle bench of this configuration is `benches/settle_pair.sp`, the converter's settle deck without the schematic of the pair, so that signoff supplies the extraction. The planted layout fault `comparator_precharge_node` (a comparator's precharge device drawn on the wrong node) fails LVS, as checked on a patched copy.

Extracted wiring capacitance on the critical nodes (sum of all coupling capacitors of the net, from `signoff extract signoff/stage_pair.toml stage_pair`):

| Net | fF | Note |
|---|---|---|
| ASUMP, ASUMN | 69, 69 | schematic estimate 10 fF |
| BSUMP, BSUMN | 55, 52 | |
| ASUMP to ASUMN | 2.0 | |
| BSUMP to BSUMN | 3.1 | |
| OUTP, OUTN | 247, 246 | budget 150 fF for wiring and drains |
| OUTP to OUTN | 12.3 | |

## Not met

The settling row holds at tt and ff_cold only, and the extracted pair is not right at any corner. Its output common mode sits 156 mV (P2) and 214 mV (P1) above VOCM at tt at the end of each phase, and 120 to 560 mV off at the other corners, against 3 mV on the schematic, and the residues differ from the schematic's by up to 13 % (stage b's residue of the first sample, 0.221 V against 0.196 V). The CMFB's boost and sense nodes inside the OTA cell carry 42 to 129 fF of wiring against their 30 to 37 fF capacitors (tc1 126 fF, to1 113 fF, gc2 82 fF), and VCTRL 138 fF, and the cross-coupled pumps that boost the refresh switches never start. A scratch probe at tt read the CMFB's switch gates GO1 and GC1 at 33 mV and 91 mV at most, against 1.65 V and 1.79 V on the schematic, so the refresh switches never close and nothing holds the output common mode. The settle bench compares each residue with its own final value, so it does not see this error.

The summing nodes carry 52 to 69 fF, five to seven times the schematic's estimate. About 14 fF of each is the reset switches' interleaved fingers beside VCMI, and the rest is the summing track in the array's switch row and the path to the OTA. The noise bench reads these from the extraction once the pair is a listed leaf of the converter, so the noise row must be checked again.

The pair is about 690 um by 275 um, far larger than it needs to be. The blocks are wired through two channels with one track per net, so the outputs run a long way on Metal3 and Metal4. A tighter floorplan, with the comparators and bootstraps beside the arrays and shorter output paths, is the next step.
