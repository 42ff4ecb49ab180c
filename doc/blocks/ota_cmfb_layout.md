# ota_cmfb layout

`ota_cmfb` is the drawn dual-input OTA of the stage pair together with its switched-capacitor CMFB. It equals the subcircuit below, so the cell replaces `xota` and `xcmfb` of the stage pair once the top places it.

    .subckt ota_cmfb VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VOCM VBP CK1 CK1B CK2 CK2B
    xota VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VCTRL ota_dual
    xcmfb VDD VSS OUTP OUTN VCTRL VOCM VBP CK1 CK1B CK2 CK2B cmfb
    .ends

The cell is drawn by the Tcl procedure `ota_cmfb` in `layout/ota_cmfb.tcl`, sourced into Magic with the kit's rc file. Transistors and MIM capacitors come from the kit's Magic generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`, `sg13g2::cap_cmim`). Every device of both schematics is drawn at its schematic size. Copies made with m in the schematic (M17, M22, M37 and M42 with m = 4, M71 with m = 2) are drawn as one device with as many fingers, which the match takes as equal. The two 180 um rppd resistors are drawn as twelve straight 15 um segments in series, each from the kit's KLayout rppd PCell, because Magic's own rppd generator writes no EXTBlock layer and the match then finds no resistor. The procedure runs `klayout -b` for this and reads the segment with `gds readonly true`, so KLayout must be on the path wherever the procedure runs, and the segment's GDS file must stay in the folder given as the procedure's argument until the top's GDS is written.

The procedure is called once per Magic session, as `ota_cmfb FOLDER`. It leaves `ota_cmfb` as the edit cell, restores Magic's units and GDS read mode, and returns a dictionary from each port name to its label position and layer.

`make ota-layout` draws the cell alone into `build/layout/` (`ota_cmfb.mag`, `ota_cmfb.gds`, the port positions in `ota_cmfb.ports`) and writes the subcircuit above, with the two schematic netlists, to `build/scratch/ota_cmfb.spice` for the match. It takes about 15 s.

## Floorplan

Devices sit in rows, each row followed by a routing channel. The rows are centred on one vertical axis, and each row is mirrored about it: devices of the positive half (XAP, GAP, YP, OUTP) are placed left of the axis and their negative twins right of it. The CMFB rows are the exception, described below. Rows from the bottom up:

| Row | Contents |
|---|---|
| 1 | R1 and R2 (twelve 15 um rppd segments each) at the ends, booster hold capacitors C1 to C4 between them |
| 2 | enable logic (M57 to M70) and the booster bias branch (M72, M73) |
| 3 | tails M9, M15 and enable switches M10, M16 |
| 4 | input pair B, M13 and M14 |
| 5 | input pair A, M7 and M8 |
| 6 | NMOS cascodes M11, M12 at the centre and M5, M6 further out, the NMOS part of each booster beside its cascode |
| 7 | PMOS parts of the four boosters above their NMOS parts, VBT diode M71 at the centre, the per-side references and enable switches (M27, M28, M47, M48) at the ends |
| 8 | PMOS loads M1, M2 and cascodes M3, M4 at the centre, the CMFB clock inverters beside them, the four booster capacitors (10 um square) at the ends |
| 9 | the two CMFB boosters, the VOCM-referred one on the left and the VBP-referred one on the right, with empty space between them |
| 10 | CMFB refresh switches, output side (gates GO1, GO2) on the left and control side (GC1, GC2) on the right, the refresh and sense capacitors between them |

The axis between rows 4 and 5 divides the two input pairs: pair A lies above it and pair B below it, with the same finger order, so the pairs are symmetric about it in x. Row 5 is a copy of row 4 shifted up, not a mirror image in y.

In the script the CMFB's devices carry a C in front of their schematic names (CM21 is M21 of cmfb, CC7 is C7). Each booster sits directly below the eight switches it drives and above its two capacitors, with its phase-1 devices on the side of the switches on GO1 (GC1) and its phase-2 devices on the side of those on GO2 (GC2). For the VOCM-referred booster the order is CM29 CM27 CM25 CM23 CM21 CM22 CM24 CM26 CM28 CM30, and the VBP-referred one is its mirror image. Row 9 is narrower than row 10, so a number in the floorplan (34.8 um) leaves empty space between the two boosters and keeps each of them over its own switches.

The positive half of the OTA lies left of the vertical axis, not above a horizontal one. The stack of tails, pairs, NMOS cascodes, PMOS cascodes and loads already runs from the bottom up, so the two halves are split left and right.

## Wiring

Each transistor is wired the same way. Its drain and source strips run down on Metal2 to two Metal3 bars below it, its gates are joined on Metal1 above it and lifted to a Metal2 strap 0.45 um higher, and its body tap (ptap for NMOS, ntap in the device's own N-well for PMOS) runs under it. From the tap, the gate strap, the source bar and the drain bar, one Metal4 line each rises into the channel above the row, in that order from left to right so that the drain line is never next to the gate line, and ends on its net's Metal5 track there. Nets share a track where their spans do not overlap. Nets that reach more than one channel are joined by Metal4 spines. A net with a port on the top or bottom edge has its spine left of the rows. Every other spine runs among the devices, from the net's lowest channel to its highest, at the free position nearest the middle of the net's own lines (for the second of two twin nets, nearest the mirror image of the first one's spine if that lies among its own lines), keeping 0.6 um from every Metal4 line of the rows it crosses and from other spines. VDD and VSS have 1.2 um spines, the other wires are 0.3 um on a 0.6 um pitch. MIM capacitors leave on TopMetal1 to the left (top plate) and on Metal5 to the right (bottom plate), and the resistor segments leave at both ends through a via stack.

The boosted nodes of the CMFB (TO1, TO2, TC1, TC2, QO1, QO2, QC1, QC2, GO1, GO2, GC1, GC2) are wired with more care, because every femtofarad on them is taken from the boost (150 fF boost capacitors, 38 fF in the first cells). In each channel they take the lowest tracks, so their Metal4 lines are short, and every track of theirs has a free track above it, which keeps them apart from each other and from the long supply and clock tracks. The spine of a boosted node is laid over one of its own Metal4 lines where one is free (the one that lengthens its tracks least), so it adds almost no wire of its own. The booster cascode nodes (MO1, MO2, MC1, MC2) share the low tracks, which saves a track in row 9. In the top channel VCTRL gets a track of its own with a free track on either side, because there it runs from the sense capacitors along the control-side switches.

The generator's gate contact lies 0.16 um from the drain and source Metal1 of fingers narrower than 0.45 um, so on those (all 0.3 um CMFB switches) the gate is extended on poly and contacted 0.55 um above the diffusion by the script.

## Matching

| Group | Arrangement |
|---|---|
| Input pair A | M7 and M8 each split into two 8 um halves (two fingers each), placed A B B A, one 4 um dummy at each end with every terminal on VSS |
| Input pair B | the same with M13 and M14, directly below pair A |
| Cascodes and boosters | booster A-P, M5, booster B-P, M11 left of the axis and their mirror images (M12, booster B-N, M6, booster A-N) right of it |
| Loads and cascodes | M1 M3 left and M4 M2 right of the axis |
| CMFB | each booster drawn as two mirrored phase halves, the refresh switches grouped by gate line with P and N side next to each other (CM1 on TXP beside CM5 on TXN), because every gate line reaches both sides |

Within every channel the tracks of INAP and INAN, INBP and INBN, and OUTP and OUTN take opposite ends of the channel, positive on top, with a free track between each of them and the other nets (two for the inputs). No input couples more than 1.9 fF to another signal net (INAP to the tail node CSA). The two tracks of a pair are drawn with the same span.

## Ports

Ports are labels on metal in the top cell. Positions are the label centres in um from the cell's lower left corner. The stage pair reads these positions, so the script holds the outline at 146.2 by 157.8 um even where the rows would fit in less. At present the rows leave 0.3 um of that height unused, so one more track in rows 8 to 10 would move the top ports.

| Port | Edge | Layer | x | y |
|---|---|---|---|---|
| INAP | left | Metal5 | 0.15 | 74.99 |
| INAN | left | Metal5 | 0.15 | 69.59 |
| INBP | right | Metal5 | 146.04 | 60.62 |
| INBN | right | Metal5 | 146.04 | 55.22 |
| OUTP | right | Metal5 | 146.04 | 90.96 |
| OUTN | right | Metal5 | 146.04 | 84.96 |
| VDD | top | Metal4 (1.2 um) | 3.15 | 157.37 |
| CK2B | top | Metal4 | 7.95 | 157.37 |
| CK2 | top | Metal4 | 8.55 | 157.37 |
| CK1B | top | Metal4 | 9.15 | 157.37 |
| CK1 | top | Metal4 | 9.75 | 157.37 |
| VSS | bottom | Metal4 (1.2 um) | 0.75 | 0.15 |
| VOCM | bottom | Metal4 | 1.95 | 0.15 |
| VBPC | bottom | Metal4 | 4.35 | 0.15 |
| VBP | bottom | Metal4 | 4.95 | 0.15 |
| VBNC | bottom | Metal4 | 5.55 | 0.15 |
| VBN | bottom | Metal4 | 6.15 | 0.15 |
| ENB | bottom | Metal4 | 6.75 | 0.15 |
| ENA | bottom | Metal4 | 7.35 | 0.15 |

CK1 and CK2 connect to no device in the cmfb schematic, so their labels sit on short Metal4 stubs of their own. The left-edge and right-edge ports are Metal5 track ends, and the top and bottom ports are Metal4 spine ends, 0.3 um wide unless noted. `make ota-layout` rewrites `build/layout/ota_cmfb.ports` whenever the floorplan changes.

## Checks

The checks were run from a scratch configuration of kind analog (`build/scratch/ota_cmfb.toml`, not committed) that lists cell `ota_cmfb` with layout `build/layout/{cell}.gds` and schematic `build/scratch/{cell}.spice`, and includes a scratch limits file with the five corners of the stage pair's limits.

| Check | Result | Run |
|---|---|---|
| drc | no violation in the kit's KLayout deck | `signoff run build/scratch/ota_cmfb.toml --only drc,lvs,pex --out build/signoff/ota_cmfb_final` |
| lvs | 129 devices and 19 ports match | the same run |
| pex | 2023 fF of wiring capacitance in all, capacitance only | the same run |
| area | 23,072 um2 | the same run |

Wiring capacitance of the signal nets, summed from the extracted netlist written by `signoff extract build/scratch/ota_cmfb.toml ota_cmfb` (extracted layout, wiring only, device junctions not included):

| Net | fF | Coupling to its twin, fF |
|---|---|---|
| OUTP, OUTN | 72.2, 69.3 | 1.8 |
| INAP, INAN | 10.3, 9.2 | 0.12 |
| INBP, INBN | 9.2, 7.4 | 0.63 |
| XAP, XAN | 44.3, 36.3 | |
| XBP, XBN | 49.5, 36.8 | |
| GAP, GAN | 41.8, 39.3 | |
| GBP, GBN | 40.7, 37.5 | |
| YP, YN | 46.3, 48.2 | |
| VCTRL | 63.0 | |

The table below gives the boosted nodes of the CMFB, summed the same way, before and after the boosters were regrouped beside their switches. The earlier figures come from the layout as it was before (booster devices spread over the whole width of rows 8 to 10), drawn and extracted with the same two commands.

| Net | Before, fF | After, fF |
|---|---|---|
| TO1, TO2 | 70.9, 82.1 | 13.6, 12.2 |
| TC1, TC2 | 69.3, 65.0 | 13.8, 12.4 |
| QO1, QO2 | 11.9, 10.9 | 5.5, 5.0 |
| QC1, QC2 | 11.2, 9.2 | 4.5, 5.7 |
| GO1, GO2 | 53.5, 50.8 | 13.8, 15.2 |
| GC1, GC2 | 46.5, 43.0 | 13.9, 14.9 |
| MO1, MO2 | 8.6, 6.6 | 4.4, 4.9 |
| MC1, MC2 | 9.3, 9.8 | 4.9, 4.3 |
| VCTRL | 75.8 | 63.0 |
| OUTP, OUTN | 78.3, 75.7 | 72.2, 69.3 |

We aimed at no more than 15 fF on the top plates and their PMOS nodes (TO, TC, QO, QC) and 25 fF on a gate line, which reaches four switch gates. Counting wiring only, 14 fF against 38 fF of boost capacitor keeps about 73 % of the bottom-plate swing on the top plate, where 70 fF kept about 35 %. With these figures the 38 fF capacitors still lifted the top plates by only 0.55 V in the extracted pair, and the capacitors went to 150 fF (failure log, "Boost capacitors of 150 fF"), which keeps over 80 % of the lift.

The input nets are the summing nodes of the stage arrays, so the 7 to 10 fF each adds to the capacitance at the summing nodes that the noise estimate assumes. The settling and noise rows have not been run on this extraction yet.

## Open points

- The cell is still routing-bound: four Metal4 lines per device and a channel above every row set most of its 146 by 158 um.
- Pair B is a shifted copy of pair A rather than its mirror image in y.
- Most of what is left on OUTP and OUTN lies in the OTA's rows (their drain lines beside YP, YN and the cascode nodes). In row 10 their tracks run from the centre out to the output-side switches. Moving those switches next to the capacitors was tried and needed one track more than the height allows.
- The cascode nodes differ by up to 13 fF between the two sides (XBP and XBN), because each device's lines all lie on its right, so the rows are not exact mirror images.
