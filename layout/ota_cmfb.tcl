# Dual-input OTA and its switched-capacitor CMFB, drawn as one Magic cell

# Devices of ota_dual and cmfb: name, kind, total w, l, fingers, D G S B.
# Capacitors give their top and bottom plates, resistor segments their two
# ends. Input devices are split in halves for the common centroid, and copies
# with m > 1 in the schematic are drawn as fingers of one device.
proc ota_cmfb_devices {} {
    return {
        M1  p 64  0.3  16 YP    VCTRL VDD  VDD
        M2  p 64  0.3  16 YN    VCTRL VDD  VDD
        M3  p 64  0.3  8  OUTP  VBPC  YP   VDD
        M4  p 64  0.3  8  OUTN  VBPC  YN   VDD
        M5  n 20  0.3  4  OUTP  GAP   XAP  VSS
        M6  n 20  0.3  4  OUTN  GAN   XAN  VSS
        M7a n 8   0.13 2  XAP   INAN  CSA  VSS
        M7b n 8   0.13 2  XAP   INAN  CSA  VSS
        M8a n 8   0.13 2  XAN   INAP  CSA  VSS
        M8b n 8   0.13 2  XAN   INAP  CSA  VSS
        DA1 n 4   0.13 1  VSS   VSS   VSS  VSS
        DA2 n 4   0.13 1  VSS   VSS   VSS  VSS
        M9  n 95  0.5  19 CSA   VBN   SA   VSS
        M10 n 16  0.13 8  SA    ENBN  VSS  VSS
        M11 n 20  0.3  4  OUTP  GBP   XBP  VSS
        M12 n 20  0.3  4  OUTN  GBN   XBN  VSS
        M13a n 8  0.13 2  XBP   INBN  CSB  VSS
        M13b n 8  0.13 2  XBP   INBN  CSB  VSS
        M14a n 8  0.13 2  XBN   INBP  CSB  VSS
        M14b n 8  0.13 2  XBN   INBP  CSB  VSS
        DB1 n 4   0.13 1  VSS   VSS   VSS  VSS
        DB2 n 4   0.13 1  VSS   VSS   VSS  VSS
        M15 n 95  0.5  19 CSB   VBN   SB   VSS
        M16 n 16  0.13 8  SB    ENBD  VSS  VSS
        M17 p 8   0.5  4  TAP   VBT   VA   VDD
        M18 p 2.4 1.2  1  GAP   XAP   TAP  VDD
        M19 p 2.4 1.2  1  DAP   REFA  TAP  VDD
        M20 n 1   4    1  GAP   DAP   VSS  VSS
        M21 n 1   4    1  DAP   DAP   VSS  VSS
        M22 p 8   0.5  4  TAN   VBT   VA   VDD
        M23 p 2.4 1.2  1  GAN   XAN   TAN  VDD
        M24 p 2.4 1.2  1  DAN   REFA  TAN  VDD
        M25 n 1   4    1  GAN   DAN   VSS  VSS
        M26 n 1   4    1  DAN   DAN   VSS  VSS
        M27 p 2   0.5  1  REFA  VBT   VA   VDD
        M28 p 2   0.13 1  VA    ENAN  VDD  VDD
        M29 n 1   0.13 1  GAP   ENBD  VSS  VSS
        M30 n 1   0.13 1  GAN   ENBD  VSS  VSS
        M31 p 0.5 0.13 1  QAP   ENBN  VDD  VDD
        M32 p 1   0.13 1  GAP   NOVN  QAP  VDD
        M33 n 0.5 0.13 1  GAP   NOV   QAP  VSS
        M34 p 0.5 0.13 1  QAN   ENBN  VDD  VDD
        M35 p 1   0.13 1  GAN   NOVN  QAN  VDD
        M36 n 0.5 0.13 1  GAN   NOV   QAN  VSS
        M37 p 8   0.5  4  TBP   VBT   VB   VDD
        M38 p 2.4 1.2  1  GBP   XBP   TBP  VDD
        M39 p 2.4 1.2  1  DBP   REFB  TBP  VDD
        M40 n 1   4    1  GBP   DBP   VSS  VSS
        M41 n 1   4    1  DBP   DBP   VSS  VSS
        M42 p 8   0.5  4  TBN   VBT   VB   VDD
        M43 p 2.4 1.2  1  GBN   XBN   TBN  VDD
        M44 p 2.4 1.2  1  DBN   REFB  TBN  VDD
        M45 n 1   4    1  GBN   DBN   VSS  VSS
        M46 n 1   4    1  DBN   DBN   VSS  VSS
        M47 p 2   0.5  1  REFB  VBT   VB   VDD
        M48 p 2   0.13 1  VB    ENBN  VDD  VDD
        M49 n 1   0.13 1  GBP   ENAD  VSS  VSS
        M50 n 1   0.13 1  GBN   ENAD  VSS  VSS
        M51 p 0.5 0.13 1  QBP   ENAN  VDD  VDD
        M52 p 1   0.13 1  GBP   NOVN  QBP  VDD
        M53 n 0.5 0.13 1  GBP   NOV   QBP  VSS
        M54 p 0.5 0.13 1  QBN   ENAN  VDD  VDD
        M55 p 1   0.13 1  GBN   NOVN  QBN  VDD
        M56 n 0.5 0.13 1  GBN   NOV   QBN  VSS
        M57 p 2   0.13 1  ENAN  ENA   VDD  VDD
        M58 n 1   0.13 1  ENAN  ENA   VSS  VSS
        M59 p 4   0.13 1  ENAD  ENAN  VDD  VDD
        M60 n 2   0.13 1  ENAD  ENAN  VSS  VSS
        M61 p 2   0.13 1  ENBN  ENB   VDD  VDD
        M62 n 1   0.13 1  ENBN  ENB   VSS  VSS
        M63 p 4   0.13 1  ENBD  ENBN  VDD  VDD
        M64 n 2   0.13 1  ENBD  ENBN  VSS  VSS
        M65 p 2   0.13 1  NG    ENA   VDD  VDD
        M66 p 2   0.13 1  NOV   ENB   NG   VDD
        M67 n 0.5 0.13 1  NOV   ENA   VSS  VSS
        M68 n 0.5 0.13 1  NOV   ENB   VSS  VSS
        M69 p 1   0.13 1  NOVN  NOV   VDD  VDD
        M70 n 0.5 0.13 1  NOVN  NOV   VSS  VSS
        M71 p 4   0.5  2  VBT   VBT   VDD  VDD
        M72 n 5   0.5  1  VBT   VBNC  VBX  VSS
        M73 n 5   0.5  1  VBX   VBN   VSS  VSS
        C1  c 5.2 5.2 1  QAP   VSS   -     -
        C2  c 5.2 5.2 1  QAN   VSS   -     -
        C3  c 5.2 5.2 1  QBP   VSS   -     -
        C4  c 5.2 5.2 1  QBN   VSS   -     -
        R1a r 0.5 15  1  REFA  R1n1  -     -
        R1b r 0.5 15  1  R1n1  R1n2  -     -
        R1c r 0.5 15  1  R1n2  R1n3  -     -
        R1d r 0.5 15  1  R1n3  R1n4  -     -
        R1e r 0.5 15  1  R1n4  R1n5  -     -
        R1f r 0.5 15  1  R1n5  R1n6  -     -
        R1g r 0.5 15  1  R1n6  R1n7  -     -
        R1h r 0.5 15  1  R1n7  R1n8  -     -
        R1i r 0.5 15  1  R1n8  R1n9  -     -
        R1j r 0.5 15  1  R1n9  R1n10 -     -
        R1k r 0.5 15  1  R1n10 R1n11 -     -
        R1l r 0.5 15  1  R1n11 CSA   -     -
        R2a r 0.5 15  1  REFB  R2n1  -     -
        R2b r 0.5 15  1  R2n1  R2n2  -     -
        R2c r 0.5 15  1  R2n2  R2n3  -     -
        R2d r 0.5 15  1  R2n3  R2n4  -     -
        R2e r 0.5 15  1  R2n4  R2n5  -     -
        R2f r 0.5 15  1  R2n5  R2n6  -     -
        R2g r 0.5 15  1  R2n6  R2n7  -     -
        R2h r 0.5 15  1  R2n7  R2n8  -     -
        R2i r 0.5 15  1  R2n8  R2n9  -     -
        R2j r 0.5 15  1  R2n9  R2n10 -     -
        R2k r 0.5 15  1  R2n10 R2n11 -     -
        R2l r 0.5 15  1  R2n11 CSB   -     -
        CC1  c 4.5 4.5 1  OUTP  VCTRL -     -
        CC2  c 4.5 4.5 1  OUTN  VCTRL -     -
        CC3  c 4.5 4.5 1  TXP   BXP   -     -
        CC4  c 4.5 4.5 1  TXN   BXN   -     -
        CC5  c 4.5 4.5 1  TYP   BYP   -     -
        CC6  c 4.5 4.5 1  TYN   BYN   -     -
        CC7  c 10  10  1  TO1   BOT1  -     -
        CC8  c 10  10  1  TO2   BOT2  -     -
        CC9  c 10  10  1  TC1   BOT1  -     -
        CC10 c 10  10  1  TC2   BOT2  -     -
        CM1  n 0.3 0.13 1 TXP   GO1   VOCM  VSS
        CM2  n 0.3 0.13 1 TXP   GO2   OUTP  VSS
        CM3  n 0.3 0.13 1 BXP   GC1   VBP   VSS
        CM4  n 0.3 0.13 1 BXP   GC2   VCTRL VSS
        CM5  n 0.3 0.13 1 TXN   GO1   VOCM  VSS
        CM6  n 0.3 0.13 1 TXN   GO2   OUTN  VSS
        CM7  n 0.3 0.13 1 BXN   GC1   VBP   VSS
        CM8  n 0.3 0.13 1 BXN   GC2   VCTRL VSS
        CM9  n 0.3 0.13 1 TYP   GO2   VOCM  VSS
        CM10 n 0.3 0.13 1 TYP   GO1   OUTP  VSS
        CM11 n 0.3 0.13 1 BYP   GC2   VBP   VSS
        CM12 n 0.3 0.13 1 BYP   GC1   VCTRL VSS
        CM13 n 0.3 0.13 1 TYN   GO2   VOCM  VSS
        CM14 n 0.3 0.13 1 TYN   GO1   OUTN  VSS
        CM15 n 0.3 0.13 1 BYN   GC2   VBP   VSS
        CM16 n 0.3 0.13 1 BYN   GC1   VCTRL VSS
        CM17 p 2   0.13 1 BOT1  CK1B  VDD   VDD
        CM18 n 1   0.13 1 BOT1  CK1B  VSS   VSS
        CM19 p 2   0.13 1 BOT2  CK2B  VDD   VDD
        CM20 n 1   0.13 1 BOT2  CK2B  VSS   VSS
        CM21 n 0.3 0.13 1 TO1   TO2   VOCM  VSS
        CM22 n 0.3 0.13 1 TO2   TO1   VOCM  VSS
        CM23 p 0.5 0.13 1 QO1   TO2   TO1   TO1
        CM24 p 0.5 0.13 1 QO2   TO1   TO2   TO2
        CM25 p 0.5 0.13 1 GO1   VOCM  QO1   TO1
        CM26 p 0.5 0.13 1 GO2   VOCM  QO2   TO2
        CM27 n 0.3 0.13 1 GO1   VDD   MO1   VSS
        CM28 n 0.3 0.13 1 GO2   VDD   MO2   VSS
        CM29 n 0.3 0.13 1 MO1   CK1B  VSS   VSS
        CM30 n 0.3 0.13 1 MO2   CK2B  VSS   VSS
        CM31 n 0.3 0.13 1 TC1   TC2   VBP   VSS
        CM32 n 0.3 0.13 1 TC2   TC1   VBP   VSS
        CM33 p 0.5 0.13 1 QC1   TC2   TC1   TC1
        CM34 p 0.5 0.13 1 QC2   TC1   TC2   TC2
        CM35 p 0.5 0.13 1 GC1   VBP   QC1   TC1
        CM36 p 0.5 0.13 1 GC2   VBP   QC2   TC2
        CM37 n 0.3 0.13 1 GC1   VDD   MC1   VSS
        CM38 n 0.3 0.13 1 GC2   VDD   MC2   VSS
        CM39 n 0.3 0.13 1 MC1   CK1B  VSS   VSS
        CM40 n 0.3 0.13 1 MC2   CK2B  VSS   VSS
    }
}

# Rows from the bottom up, devices from left to right. A number is empty
# space in um, which keeps each CMFB booster over the switches it drives.
proc ota_cmfb_floorplan {} {
    return {
        {R1a R1b R1c R1d R1e R1f R1g R1h R1i R1j R1k R1l C1 C2 C3 C4 R2a R2b R2c R2d R2e R2f R2g R2h R2i R2j R2k R2l}
        {M72 M73 M57 M58 M59 M60 M61 M62 M63 M64 M65 M66 M67 M68 M69 M70}
        {M10 M9 M15 M16}
        {DB1 M13a M14a M14b M13b DB2}
        {DA1 M7a M8a M8b M7b DA2}
        {M29 M33 M20 M21 M5 M49 M53 M40 M41 M11 M12 M46 M45 M56 M50 M6 M26 M25 M36 M30}
        {M28 M27 M17 M18 M19 M31 M32 M37 M38 M39 M51 M52 M71 M55 M54 M44 M43 M42 M35 M34 M24 M23 M22 M47 M48}
        {CC7 CC8 CM17 CM18 M1 M3 M4 M2 CM20 CM19 CC10 CC9}
        {CM29 CM27 CM25 CM23 CM21 CM22 CM24 CM26 CM28 CM30 34.8 CM40 CM38 CM36 CM34 CM32 CM31 CM33 CM35 CM37 CM39}
        {CM1 CM5 CM10 CM14 CM2 CM6 CM9 CM13 CC3 CC5 CC1 CC2 CC6 CC4 CM4 CM8 CM11 CM15 CM12 CM16 CM3 CM7}
    }
}

# Straight rppd segment from the kit's KLayout PCell, read into Magic as it is.
# Magic's own rppd generator leaves EXTBlock out of the GDS, and the match then
# finds no resistor there.
proc ota_cmfb_resistor {length folder} {
    set cellName ota_cmfb_rppd_[string map {. p} $length]
    if {[lsearch -exact [cellname list allcells] $cellName] >= 0} {return $cellName}
    set pcells $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python
    # Magic copies the segment from this GDS whenever it writes GDS, so it stays
    set gds [file normalize [file join $folder $cellName.gds]]
    set channel [file tempfile script /tmp/ota_cmfb_rppd.py]
    puts $channel [string map [list @PCELLS@ $pcells @CELL@ $cellName @LENGTH@ $length @GDS@ $gds] {
import sys
import pya
sys.path.append('@PCELLS@')
sys.path.append('@PCELLS@/pycell4klayout-api/source/python/')
import sg13g2_pycell_lib
layout = pya.Layout()
top = layout.create_cell('@CELL@')
segment = layout.create_cell('rppd', 'SG13_dev', {'w': '0.5u', 'l': '@LENGTH@u', 'b': 0})
top.insert(pya.CellInstArray(segment.cell_index(), pya.Trans()))
top.flatten(True)
layout.write('@GDS@')
}]
    close $channel
    exec klayout -b -r $script
    set readonly [gds readonly]
    gds readonly true
    gds read $gds
    gds readonly $readonly
    file delete $script
    return $cellName
}

proc ota_cmfb {{resistorFolder .}} {
    # label positions are read back in microns
    set savedUnits [lindex [units] 0]
    units microns
    load ota_cmfb
    set grid 0.005
    set um {{value} {format %.3fum [expr {round($value / 0.005) * 0.005}]}}
    set rect {{um layer x0 y0 x1 y1} {
        box [apply $um $x0] [apply $um $y0] [apply $um $x1] [apply $um $y1]
        paint $layer
    }}
    # cut squares are 0.2 um as Magic counts them, wires 0.3 um wide
    set via {{um rect layer x y} {
        apply $rect $um $layer [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }}
    set where {{label} {
        goto $label
        set box [box values]
        return [list [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] \
                    [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]]
    }}

    array set device {}
    foreach {name kind w l nf drain gate source body} [ota_cmfb_devices] {
        set device($name) [list $kind $w $l $nf $drain $gate $source $body]
    }

    # Rows are drawn twice: once in a scratch cell to learn their widths, then
    # centred on one vertical axis in ota_cmfb.
    set pitch 0.6
    set gap 1.0
    set cellWidth 146.19
    set cellHeight 157.52
    set xStart 0.0
    set leftPorts {INAP INAN}
    set rightPorts {INBP INBN OUTP OUTN}
    set topPorts {VDD CK1 CK1B CK2 CK2B}
    set bottomPorts {VSS VBN VBNC VBPC VBP VOCM ENA ENB}
    set boosted {TO1 TO2 TC1 TC2 QO1 QO2 QC1 QC2 GO1 GO2 GC1 GC2}
    set cmfbFirstRow 7
    set shifts {}
    set spineOf {}
    foreach cell {ota_cmfb_measure ota_cmfb} {
        load $cell
        set rowBase 0.6
        set channels {}
        set spans {}
        set bands {}
        set rowIndex 0
        set rowsRight 0.0
        foreach row [ota_cmfb_floorplan] {
            set x [expr {$xStart + ([dict exists $shifts $rowIndex] ? [dict get $shifts $rowIndex] : 0.0)}]
            set sBar [expr {$rowBase + 0.35}]
            set dBar [expr {$rowBase + 0.95}]
            set tapY [expr {$rowBase + 1.55}]
            set diffBottom [expr {$rowBase + 2.6}]
            set rowTop $diffBottom
            set pieces {}
            set lastKind ""
            foreach name $row {
                if {[string is double -strict $name]} {
                    set x [expr {$x + $name}]
                    continue
                }
                lassign $device($name) kind w l nf drain gate source body
                # wider gaps where the device kind or the N-well's body changes
                if {$lastKind ne "" && $lastKind ne $kind} {set x [expr {$x + 1.0}]}
                if {$lastKind eq "p" && $kind eq "p" && $lastBody ne $body} {
                    set x [expr {$x + 2.2}]
                }
                set lastKind $kind
                set lastBody $body

                # MIM capacitor: top plate out on TopMetal1 to the left, bottom
                # plate out on Metal5 to the right, both down to Metal4
                if {$kind eq "c"} {
                    set half [expr {$w / 2.0}]
                    set plate [expr {$half + 0.6}]
                    set xTop [expr {$x + 1.0}]
                    set xc [expr {$xTop + 1.6 + $half}]
                    set yc [expr {$rowBase + 0.8 + $plate}]
                    box 0 0 0 0
                    magic::gencell sg13g2::cap_cmim $name w $w l $l
                    set center [apply $where $name/C1]
                    select cell $name
                    move [apply $um [expr {$xc - [lindex $center 0]}]] \
                        [apply $um [expr {$yc - [lindex $center 1]}]]
                    set xTab [expr {$xc + $half + 1.3}]
                    apply $rect $um metal5 [expr {$xc + $plate - 0.1}] [expr {$yc - 0.3}] \
                        [expr {$xTab + 0.3}] [expr {$yc + 0.3}]
                    apply $via $um $rect via4 $xTab $yc
                    lappend pieces [list $gate $xTab $yc]
                    # TopVia1 keeps 1.17 um from the capacitor contact
                    apply $rect $um metal6 [expr {$xTop - 0.9}] [expr {$yc - 0.9}] \
                        [expr {$xc - $half + 0.2}] [expr {$yc + 0.9}]
                    apply $rect $um metal5 [expr {$xTop - 0.45}] [expr {$yc - 0.45}] \
                        [expr {$xTop + 0.45}] [expr {$yc + 0.45}]
                    apply $rect $um via5 [expr {$xTop - 0.31}] [expr {$yc - 0.31}] \
                        [expr {$xTop + 0.31}] [expr {$yc + 0.31}]
                    apply $via $um $rect via4 $xTop $yc
                    lappend pieces [list $drain $xTop $yc]
                    if {$yc + $plate + 0.5 > $rowTop} {set rowTop [expr {$yc + $plate + 0.5}]}
                    set x [expr {$xTab + 0.4 + $gap}]
                    continue
                }

                # poly resistor segment, upright, ends wired in series by tracks
                if {$kind eq "r"} {
                    set xc [expr {$x + 0.5}]
                    # contacts 0.28 um beyond each end of the body
                    set segment [ota_cmfb_resistor $l $resistorFolder]
                    load $cell
                    set x0 [expr {$xc - 0.25}]
                    set y0 [expr {$rowBase + 0.8 + 0.28}]
                    box [apply $um $x0] [apply $um $y0] [apply $um $x0] [apply $um $y0]
                    getcell $segment child 0 0
                    identify $name
                    set yBottom [expr {$y0 - 0.28}]
                    set yTop [expr {$y0 + $l + 0.28}]
                    foreach yEnd [list $yTop $yBottom] {
                        apply $via $um $rect via1 $xc $yEnd
                        apply $rect $um metal2 [expr {$xc - 0.2}] [expr {$yEnd - 0.25}] \
                            [expr {$xc + 0.2}] [expr {$yEnd + 0.25}]
                        apply $via $um $rect via2 $xc $yEnd
                    }
                    apply $rect $um metal3 [expr {$xc - 0.2}] [expr {$yTop - 0.2}] \
                        [expr {$xc + 0.2}] [expr {$yTop + 0.2}]
                    apply $via $um $rect via3 $xc $yTop
                    lappend pieces [list $drain $xc $yTop]
                    apply $rect $um metal3 [expr {$xc - 0.2}] [expr {$yBottom - 0.2}] \
                        [expr {$xc + 0.8}] [expr {$yBottom + 0.2}]
                    apply $via $um $rect via3 [expr {$xc + 0.6}] $yBottom
                    lappend pieces [list $gate [expr {$xc + 0.6}] $yBottom]
                    if {$yTop + 0.6 > $rowTop} {set rowTop [expr {$yTop + 0.6}]}
                    set x [expr {$xc + 0.95 + $gap}]
                    continue
                }

                set finger [expr {double($w) / $nf}]
                set cellType [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                # Fingers under 0.45 um get their gate contact drawn here, away
                # from the diffusion, since the generator's contact sits 0.16 um
                # from the drain and source Metal1.
                set narrow [expr {$finger < 0.45}]
                box 0 0 0 0
                magic::gencell sg13g2::$cellType $name w $finger l $l nf $nf \
                    guard 0 topc [expr {!$narrow}] botc 0 viagate 0
                # the instance lands with its corner at the origin
                if {$nf == 1} {
                    set first [apply $where $name/D]
                    set second [apply $where $name/S]
                } else {
                    set first [apply $where $name/D0]
                    set second [apply $where $name/S1]
                }
                set fingerPitch [expr {[lindex $second 0] - [lindex $first 0]}]
                set dx [expr {$x + 0.75 - [lindex $first 0]}]
                set dy [expr {$diffBottom + $finger / 2.0 - [lindex $first 1]}]
                set dx [expr {round($dx / $grid) * $grid}]
                set dy [expr {round($dy / $grid) * $grid}]
                select cell $name
                move [apply $um $dx] [apply $um $dy]
                set x0 [expr {[lindex $first 0] + $dx}]
                set yc [expr {[lindex $first 1] + $dy}]
                set xn [expr {$x0 + $nf * $fingerPitch}]
                set gateX0 [expr {$x0 + $fingerPitch / 2.0}]
                set gateXn [expr {$xn - $fingerPitch / 2.0}]
                if {$narrow} {
                    set diffTop [expr {$yc + $finger / 2.0}]
                    set gateY [expr {$diffTop + 0.55}]
                    for {set k 0} {$k < $nf} {incr k} {
                        set xk [expr {$gateX0 + $k * $fingerPitch}]
                        apply $rect $um poly [expr {$xk - $l / 2.0}] $diffTop \
                            [expr {$xk + $l / 2.0}] $gateY
                        apply $rect $um poly [expr {$xk - 0.15}] [expr {$gateY - 0.15}] \
                            [expr {$xk + 0.15}] [expr {$gateY + 0.15}]
                        apply $rect $um polycont [expr {$xk - 0.08}] [expr {$gateY - 0.08}] \
                            [expr {$xk + 0.08}] [expr {$gateY + 0.08}]
                    }
                    # drain and source pads too small for the Metal1 area rule
                    for {set k 0} {$k <= $nf} {incr k} {
                        set xk [expr {$x0 + $k * $fingerPitch}]
                        apply $rect $um metal1 [expr {$xk - 0.1}] [expr {$yc - 0.45}] \
                            [expr {$xk + 0.1}] $yc
                    }
                } elseif {$nf == 1} {
                    set gateY [expr {[lindex [apply $where $name/G] 1]}]
                } else {
                    set gateY [expr {[lindex [apply $where $name/G0] 1]}]
                }

                set xB [expr {$x0 - 0.6}]
                set xG [expr {$xn + 0.6}]
                set xD [expr {$xn + 1.8}]
                set xS [expr {$xn + 1.2}]
                set left [expr {$xB - 0.45}]
                set right [expr {$xD + 0.45}]

                # Gate strap, out to its via stack on the right. It sits 0.45 um
                # above the gate contacts because the generator's gate vias come
                # too close to the drain and source vias of narrow fingers.
                set strapY [expr {$gateY + 0.45}]
                apply $rect $um metal1 [expr {$gateX0 - 0.215}] [expr {$gateY - 0.105}] \
                    [expr {$gateXn + 0.215}] [expr {$strapY + 0.15}]
                apply $via $um $rect via1 $gateXn $strapY
                apply $rect $um metal2 [expr {$gateXn - 0.15}] [expr {$strapY - 0.15}] \
                    [expr {$xG + 0.15}] [expr {$strapY + 0.15}]
                apply $via $um $rect via2 $xG $strapY
                apply $rect $um metal3 [expr {$xG - 0.2}] [expr {$strapY - 0.2}] \
                    [expr {$xG + 0.2}] [expr {$strapY + 0.2}]
                apply $via $um $rect via3 $xG $strapY
                lappend pieces [list $gate $xG $strapY]

                # drain and source strips down to their bars
                for {set k 0} {$k <= $nf} {incr k} {
                    set xk [expr {$x0 + $k * $fingerPitch}]
                    set isDrain [expr {$k % 2 == 0}]
                    set bar [expr {$isDrain ? $dBar : $sBar}]
                    apply $rect $um metal2 [expr {$xk - 0.1}] [expr {$bar - 0.15}] \
                        [expr {$xk + 0.1}] $yc
                    apply $via $um $rect via2 $xk $bar
                }
                foreach {bar terminal xT} [list $dBar $drain $xD $sBar $source $xS] {
                    apply $rect $um metal3 [expr {$x0 - 0.15}] [expr {$bar - 0.15}] \
                        [expr {$xT + 0.15}] [expr {$bar + 0.15}]
                    apply $via $um $rect via3 $xT $bar
                    lappend pieces [list $terminal $xT $bar]
                }

                # body tap under the device
                set tapDiff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
                set tapCont [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
                apply $rect $um $tapDiff [expr {$left + 0.1}] [expr {$tapY - 0.22}] \
                    [expr {$right - 0.1}] [expr {$tapY + 0.22}]
                apply $rect $um metal1 [expr {$left + 0.1}] [expr {$tapY - 0.15}] \
                    [expr {$right - 0.1}] [expr {$tapY + 0.15}]
                apply $rect $um $tapCont [expr {$left + 0.22}] [expr {$tapY - 0.08}] \
                    [expr {$right - 0.22}] [expr {$tapY + 0.08}]
                apply $via $um $rect via1 $xB $tapY
                apply $rect $um metal2 [expr {$xB - 0.2}] [expr {$tapY - 0.2}] \
                    [expr {$xB + 0.2}] [expr {$tapY + 0.2}]
                apply $via $um $rect via2 $xB $tapY
                apply $rect $um metal3 [expr {$xB - 0.2}] [expr {$tapY - 0.2}] \
                    [expr {$xB + 0.2}] [expr {$tapY + 0.2}]
                apply $via $um $rect via3 $xB $tapY
                lappend pieces [list $body $xB $tapY]
                if {$kind eq "p"} {
                    apply $rect $um nwell [expr {$left - 0.35}] [expr {$tapY - 0.5}] \
                        [expr {$right + 0.35}] \
                        [expr {$yc + $finger / 2.0 + 0.4}]
                }

                if {$gateY + 0.9 > $rowTop} {set rowTop [expr {$gateY + 0.9}]}
                set x [expr {$right + $gap}]
            }

            if {$x > $rowsRight} {set rowsRight $x}

            # one channel of Metal5 tracks above the row
            set nets {}
            foreach piece $pieces {
                set net [lindex $piece 0]
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
            # the two sides of a signal take the outer tracks, positive on top
            set first {}
            set last {}
            set middle {}
            foreach net $nets {
                if {$net in {INAP INBP OUTP}} {
                    lappend first $net
                } elseif {$net in {INAN INBN OUTN}} {
                    lappend last $net
                } else {
                    lappend middle $net
                }
            }
            # and a free track apart from the rest, against coupling to long neighbours
            # (two for the inputs, which are the summing nodes)
            if {[llength $last] > 0} {lappend last {}}
            if {[llength $first] > 0} {set first [linsert $first 0 {}]}
            if {[lsearch -regexp $nets {^IN}] >= 0} {
                lappend last {}
                set first [linsert $first 0 {}]
            }
            # The other nets share tracks where their spans, spines included,
            # leave room.
            set spanOf {}
            foreach piece $pieces {
                lassign $piece net xT
                if {$net ni $middle} continue
                if {[dict exists $spanOf $net]} {
                    lassign [dict get $spanOf $net] x0 x1
                    dict set spanOf $net [list [expr {min($x0, $xT)}] [expr {max($x1, $xT)}]]
                } else {
                    dict set spanOf $net [list $xT $xT]
                }
            }
            dict for {net span} $spanOf {
                if {[dict exists $spineOf $net]} {
                    set xSpine [dict get $spineOf $net]
                    lassign $span x0 x1
                    dict set spanOf $net [list [expr {min($x0, $xSpine)}] [expr {max($x1, $xSpine)}]]
                }
            }
            set shared {}
            set ends {}
            set order {}
            # VCTRL runs the length of the control-side switches in the top
            # channel, so there it gets a track to itself between free ones.
            set isolated [expr {$rowIndex == [llength [ota_cmfb_floorplan]] - 1 && [dict exists $spanOf VCTRL]}]

            # Boosted nodes of the CMFB take the lowest tracks, next to their
            # devices, since every femtofarad on them costs boost. The booster
            # cascode nodes come along, which saves a track above the boosters.
            dict for {net span} $spanOf {
                if {$isolated && $net eq "VCTRL"} continue
                lappend order [list [expr {$net in $boosted || $net in {MO1 MO2 MC1 MC2} ? 0 : 1}] [lindex $span 0] $net]
            }
            foreach entry [lsort -integer -index 0 [lsort -real -index 1 $order]] {
                set net [lindex $entry 2]
                lassign [dict get $spanOf $net] x0 x1
                set x0 [expr {$x0 - 0.15}]
                set x1 [expr {max($x1 + 0.15, $x0 + 0.6)}]
                set slot -1
                for {set i 0} {$i < [llength $ends]} {incr i} {
                    if {[lindex $ends $i] + 0.3 <= $x0} {set slot $i; break}
                }
                if {$slot < 0} {
                    set slot [llength $ends]
                    lappend ends $x1
                    lappend shared {}
                } else {
                    lset ends $slot $x1
                }
                lset shared $slot [concat [lindex $shared $slot] [list $net]]
            }
            # a free track above every track of a boosted node
            set lastBoosted -1
            for {set i 0} {$i < [llength $shared]} {incr i} {
                foreach member [lindex $shared $i] {
                    if {$member in $boosted} {set lastBoosted $i}
                }
            }
            if {$lastBoosted >= 0 && $lastBoosted < [llength $shared] - 1} {
                set shared [linsert $shared [expr {$lastBoosted + 1}] {}]
            }
            for {set i $lastBoosted} {$i > 0} {incr i -1} {
                set shared [linsert $shared $i {}]
            }
            if {$isolated} {lappend shared {} VCTRL}
            set nets [concat $last $shared $first]
            set trackY {}
            set k 0
            foreach net $nets {
                foreach member $net {
                    dict set trackY $member [expr {$rowTop + 0.35 + $k * $pitch}]
                }
                incr k
            }
            foreach piece $pieces {
                lassign $piece net xT yT
                set yTrack [dict get $trackY $net]
                apply $rect $um metal4 [expr {$xT - 0.15}] [expr {$yT - 0.15}] \
                    [expr {$xT + 0.15}] [expr {$yTrack + 0.15}]
                apply $via $um $rect via4 $xT $yTrack
                dict lappend spans $rowIndex,$net $xT
            }
            lappend channels [list $rowIndex $trackY]
            set rowEnd [expr {$rowTop + 0.35 + [llength $nets] * $pitch + 0.3}]
            lappend bands [list $rowIndex $rowBase $rowEnd [expr {$x - $gap}]]
            set rowBase $rowEnd
            incr rowIndex
        }
        if {$cell eq "ota_cmfb_measure"} {
            # left spines counted so that the cell starts at the origin
            set leftCount 0
            foreach net [concat $topPorts $bottomPorts] {
                incr leftCount [expr {$net in {VDD VSS} ? 3 : 1}]
            }
            set xStart [expr {0.95 + ($leftCount - 1) * $pitch}]
            # The stage pair reads the port labels at fixed offsets, so the
            # outline never shrinks below the size they were taken from.
            set rowsRight [expr {max($rowsRight, $cellWidth - $xStart - 0.3)}]
            foreach band $bands {
                lassign $band index yLow yHigh xEnd
                dict set shifts $index [expr {round(($rowsRight - $gap - $xEnd) / 2.0 / 0.01) * 0.01}]
            }

            # spines are placed now, so that the tracks can be packed
            set axis [expr {$xStart + ($rowsRight - $gap) / 2.0}]
            set spansMoved {}
            dict for {key places} $spans {
                set index [lindex [split $key ,] 0]
                set moved {}
                foreach xT $places {
                    lappend moved [expr {$xT + [dict get $shifts $index] + $xStart}]
                }
                dict set spansMoved $key $moved
            }
            # Metal4 spines: nets with a port on the top or bottom edge get theirs
            # left of the rows, the other nets that meet several channels get one
            # among the devices
            set netChannels {}
            foreach channel $channels {
                lassign $channel index trackY
                foreach net [dict keys $trackY] {dict lappend netChannels $net $index}
            }
            set leftX [expr {$xStart - 0.8}]
            set spineOf {}
            foreach net [lsort [concat $topPorts $bottomPorts]] {
                if {$net in {VDD VSS}} {
                    # supplies get 1.2 um spines, three slots wide
                    dict set spineOf $net [expr {$leftX - $pitch}]
                    set leftX [expr {$leftX - 3 * $pitch}]
                } else {
                    dict set spineOf $net $leftX
                    set leftX [expr {$leftX - $pitch}]
                }
            }

            # An inner spine runs from the net's lowest channel to its highest, as
            # near the middle of its own lines as keeps it 0.6 um from every Metal4
            # line of the rows it passes and from the spines already placed there.
            set taken {}
            foreach net [lsort [dict keys $netChannels]] {
                set indices [lsort -integer [dict get $netChannels $net]]
                if {[llength $indices] < 2 || [dict exists $spineOf $net]} continue
                set low [lindex $indices 0]
                set high [lindex $indices end]
                set own {}
                set ownLines {}
                set blocked {}
                dict for {key places} $spansMoved {
                    lassign [split $key ,] index other
                    if {$other eq $net} {set own [concat $own $places]}
                    if {$index < $low || $index > $high} continue
                    if {$other eq $net} {
                        set ownLines [concat $ownLines $places]
                    } else {
                        set blocked [concat $blocked $places]
                    }
                }
                foreach spine $taken {
                    lassign $spine xOther lowOther highOther
                    if {$lowOther <= $high && $highOther >= $low} {lappend blocked $xOther}
                }
                set own [lsort -real $own]
                set middle [lindex $own [expr {[llength $own] / 2}]]
                # For nets of the CMFB rows the middle moves into the range that
                # all their tracks already cover. The OTA's nets keep the plain
                # rule, since their spines set the track count below the side ports.
                set coveredLow -1e9
                set coveredHigh 1e9
                foreach index $indices {
                    set places [lsort -real [dict get $spansMoved $index,$net]]
                    set coveredLow [expr {max($coveredLow, [lindex $places 0])}]
                    set coveredHigh [expr {min($coveredHigh, [lindex $places end])}]
                }
                if {$coveredLow > $coveredHigh} {
                    lassign [list $coveredHigh $coveredLow] coveredLow coveredHigh
                }
                if {$low >= $cmfbFirstRow} {
                    set middle [expr {min(max($middle, $coveredLow), $coveredHigh)}]
                }
                # a twin's spine is tried first at the mirror image of the other
                # one, if that lies among its own lines
                set twin [string range $net 0 end-1][string map {P N N P} [string index $net end]]
                if {$twin ne $net && [dict exists $spineOf $twin]} {
                    set mirror [expr {2 * $axis - [dict get $spineOf $twin]}]
                    if {$mirror >= [lindex $own 0] && $mirror <= [lindex $own end]} {
                        set middle $mirror
                    }
                }
                # A boosted node's spine is laid over one of its own lines where
                # it can, so that it adds no parallel wire of its own.
                set found 0
                if {$net in $boosted} {
                    # the candidate that stretches the net's tracks least
                    set candidates {}
                    foreach xOwn $ownLines {
                        set stretch 0.0
                        foreach index $indices {
                            set places [lsort -real [dict get $spansMoved $index,$net]]
                            set stretch [expr {$stretch + max(0.0, [lindex $places 0] - $xOwn, $xOwn - [lindex $places end])}]
                        }
                        lappend candidates [list $stretch [expr {abs($xOwn - $middle)}] $xOwn]
                    }
                    foreach candidate [lsort -real -index 0 [lsort -real -index 1 $candidates]] {
                        set xTry [lindex $candidate 2]
                        set free 1
                        foreach xOther $blocked {
                            if {abs($xTry - $xOther) < 0.6} {set free 0; break}
                        }
                        foreach xOwn $ownLines {
                            if {abs($xTry - $xOwn) > 0.001 && abs($xTry - $xOwn) < 0.6} {set free 0; break}
                        }
                        if {$free} {set found 1; break}
                    }
                }
                set blocked [concat $blocked $ownLines]
                for {set step 0} {!$found && $step < 4000} {incr step} {
                    set xTry [expr {$middle + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.05}]
                    set xTry [expr {round($xTry / 0.05) * 0.05}]
                    if {$xTry < $xStart} continue
                    set free 1
                    foreach xOther $blocked {
                        if {abs($xTry - $xOther) < 0.6} {set free 0; break}
                    }
                    if {$free} break
                }
                dict set spineOf $net $xTry
                lappend taken [list $xTry $low $high]
            }
            set leftEdge [expr {$leftX + $pitch - 0.15}]
            set rightEdge [expr {$rowsRight + $xStart + 0.3}]

            load ota_cmfb
            cellname delete ota_cmfb_measure
        }
    }

    set bottomEdge 0.0
    set topEdge [expr {max($rowBase, $cellHeight)}]
    set portAt {}
    set spineYs {}

    foreach channel $channels {
        lassign $channel index trackY
        set extent {}
        dict for {net yTrack} $trackY {
            set xs [dict get $spans $index,$net]
            if {[dict exists $spineOf $net]} {
                lappend xs [dict get $spineOf $net]
                apply $via $um $rect via4 [dict get $spineOf $net] $yTrack
            }
            set xs [lsort -real $xs]
            # short tracks are stretched to the minimum Metal5 area
            set x0 [expr {[lindex $xs 0] - 0.15}]
            set x1 [expr {max([lindex $xs end] + 0.15, $x0 + 0.6)}]
            # a side port leaves from the lowest channel its net meets
            set lowest [lindex [lsort -integer [dict get $netChannels $net]] 0]
            if {$net in $leftPorts && $index == $lowest} {set x0 $leftEdge}
            if {$net in $rightPorts && $index == $lowest} {set x1 $rightEdge}
            dict set extent $net [list $x0 $x1]
        }
        # both sides of a signal get tracks of the same span
        foreach {positive negative} {INAP INAN INBP INBN OUTP OUTN} {
            if {[dict exists $extent $positive] && [dict exists $extent $negative]} {
                lassign [dict get $extent $positive] p0 p1
                lassign [dict get $extent $negative] n0 n1
                set both [list [expr {min($p0, $n0)}] [expr {max($p1, $n1)}]]
                dict set extent $positive $both
                dict set extent $negative $both
            }
        }
        dict for {net yTrack} $trackY {
            lassign [dict get $extent $net] x0 x1
            apply $rect $um metal5 $x0 [expr {$yTrack - 0.15}] $x1 [expr {$yTrack + 0.15}]
            if {[dict exists $spineOf $net]} {
                dict lappend spineYs $net $yTrack
            }
            if {($net in $leftPorts || $net in $rightPorts) && ![dict exists $portAt $net]} {
                set xLabel [expr {$net in $leftPorts ? $x0 + 0.15 : $x1 - 0.15}]
                box [apply $um [expr {$xLabel - 0.15}]] [apply $um [expr {$yTrack - 0.15}]] \
                    [apply $um [expr {$xLabel + 0.15}]] [apply $um [expr {$yTrack + 0.15}]]
                label $net c metal5
                dict set portAt $net [list $xLabel $yTrack metal5]
            }
        }
    }
    dict for {net xSpine} $spineOf {
        set ys [expr {[dict exists $spineYs $net] ? [lsort -real [dict get $spineYs $net]] : {}}]
        if {$net in $bottomPorts} {lappend ys [expr {$bottomEdge + 0.15}]}
        if {$net in $topPorts} {lappend ys [expr {$topEdge - 0.15}]}
        set ys [lsort -real $ys]
        set y0 [expr {[lindex $ys 0] - 0.15}]
        set y1 [expr {max([lindex $ys end] + 0.15, $y0 + 0.6)}]
        set half [expr {$net in {VDD VSS} ? 0.6 : 0.15}]
        apply $rect $um metal4 [expr {$xSpine - $half}] $y0 [expr {$xSpine + $half}] $y1
        if {$net in $bottomPorts || $net in $topPorts} {
            set yLabel [expr {$net in $bottomPorts ? $bottomEdge + 0.15 : $topEdge - 0.15}]
            box [apply $um [expr {$xSpine - 0.15}]] [apply $um [expr {$yLabel - 0.15}]] \
                [apply $um [expr {$xSpine + 0.15}]] [apply $um [expr {$yLabel + 0.15}]]
            label $net c metal4
            dict set portAt $net [list $xSpine $yLabel metal4]
        }
    }
    select top cell
    units $savedUnits
    return $portAt
}

# batch check, run by make ota-layout
if {[info exists ::env(OTA_CMFB_OUT)]} {
    set out $::env(OTA_CMFB_OUT)
    file mkdir $out
    set ports [ota_cmfb $out]
    set file [open [file join $out ota_cmfb.ports] w]
    dict for {net place} $ports {
        lassign $place x y layer
        puts $file [format "%-5s %8.2f %8.2f %s" $net $x $y $layer]
    }
    close $file
    load ota_cmfb
    cd $out
    writeall force
    gds write ota_cmfb.gds
    quit -noprompt
}
