# Dual-input OTA and its switched-capacitor CMFB, drawn as one Magic cell

# Devices of ota_dual and cmfb: name, kind, total w, l, fingers, D G S B
proc ota_cmfb_devices {} {
    return {
        M1  p 64  0.3  16 YP   VCTRL VDD  VDD
        M2  p 64  0.3  16 YN   VCTRL VDD  VDD
        M3  p 64  0.3  8  OUTP VBPC  YP   VDD
        M4  p 64  0.3  8  OUTN VBPC  YN   VDD
        M5  n 20  0.3  4  OUTP GAP   XAP  VSS
        M6  n 20  0.3  4  OUTN GAN   XAN  VSS
        M7a n 8   0.13 2  XAP  INAN  CSA  VSS
        M7b n 8   0.13 2  XAP  INAN  CSA  VSS
        M8a n 8   0.13 2  XAN  INAP  CSA  VSS
        M8b n 8   0.13 2  XAN  INAP  CSA  VSS
        DA1 n 4   0.13 1  VSS  VSS   VSS  VSS
        DA2 n 4   0.13 1  VSS  VSS   VSS  VSS
    }
}

# Rows from the bottom up, devices from left to right
proc ota_cmfb_floorplan {} {
    return {
        {DA1 M7a M8a M8b M7b DA2}
        {M5 M6}
    }
}

proc ota_cmfb {} {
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

    # placement, row by row
    set pitch 0.6
    set gap 1.0
    set rowBase 0.0
    set xStart 0.0
    set verticals {}
    set channels {}
    set rowIndex 0
    foreach row [ota_cmfb_floorplan] {
        set x $xStart
        set sBar [expr {$rowBase + 0.35}]
        set dBar [expr {$rowBase + 0.95}]
        set tapY [expr {$rowBase + 1.55}]
        set diffBottom [expr {$rowBase + 2.6}]
        set rowTop $diffBottom
        set pieces {}
        foreach name $row {
            lassign $device($name) kind w l nf drain gate source body
            set finger [expr {double($w) / $nf}]
            set cellType [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            box 0 0 0 0
            magic::gencell sg13g2::$cellType $name w $finger l $l nf $nf \
                guard 0 topc 1 botc 0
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
            if {$nf == 1} {
                set gateY [expr {[lindex [apply $where $name/G] 1]}]
            } else {
                set gateY [expr {[lindex [apply $where $name/G0] 1]}]
            }
            set gateX0 [expr {$x0 + $fingerPitch / 2.0}]
            set gateXn [expr {$xn - $fingerPitch / 2.0}]

            set xB [expr {$x0 - 0.6}]
            set xG [expr {$xn + 0.6}]
            set xD [expr {$xn + 1.2}]
            set xS [expr {$xn + 1.8}]
            set left [expr {$xB - 0.45}]
            set right [expr {$xS + 0.45}]

            # gate strap, out to its via stack on the right
            if {$nf > 1} {
                apply $rect $um metal1 [expr {$gateX0 - 0.215}] [expr {$gateY - 0.105}] \
                    [expr {$gateXn + 0.215}] [expr {$gateY + 0.105}]
            }
            apply $rect $um metal2 [expr {$gateX0 - 0.25}] [expr {$gateY - 0.145}] \
                [expr {$xG + 0.15}] [expr {$gateY + 0.145}]
            apply $via $um $rect via2 $xG $gateY
            apply $rect $um metal3 [expr {$xG - 0.2}] [expr {$gateY - 0.2}] \
                [expr {$xG + 0.2}] [expr {$gateY + 0.2}]
            apply $via $um $rect via3 $xG $gateY
            lappend pieces [list $gate $xG $gateY]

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
                apply $rect $um nwell $left [expr {$tapY - 0.5}] $right \
                    [expr {$yc + $finger / 2.0 + 0.4}]
            }

            if {$gateY + 0.5 > $rowTop} {set rowTop [expr {$gateY + 0.5}]}
            set x [expr {$right + $gap}]
        }

        # one channel of Metal5 tracks above the row, one track a net
        set nets {}
        foreach piece $pieces {
            set net [lindex $piece 0]
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        set trackY {}
        set k 0
        foreach net $nets {
            dict set trackY $net [expr {$rowTop + 0.35 + $k * $pitch}]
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
        set rowBase [expr {$rowTop + 0.35 + [llength $nets] * $pitch + 0.3}]
        incr rowIndex
    }

    # spines on Metal4 left of the rows, one per net met in several channels
    set spineX [expr {$xStart - 0.8}]
    set spineOf {}
    set netChannels {}
    foreach channel $channels {
        lassign $channel index trackY
        foreach net [dict keys $trackY] {dict lappend netChannels $net $index}
    }
    set ports {VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VOCM VBP CK1 CK1B CK2 CK2B}
    foreach net [lsort [dict keys $netChannels]] {
        if {[llength [dict get $netChannels $net]] > 1 || [lsearch -exact $ports $net] >= 0} {
            dict set spineOf $net $spineX
            set spineX [expr {$spineX - $pitch}]
        }
    }
    foreach channel $channels {
        lassign $channel index trackY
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
            apply $rect $um metal5 $x0 [expr {$yTrack - 0.15}] $x1 [expr {$yTrack + 0.15}]
            if {[dict exists $spineOf $net]} {
                dict lappend spineYs $net $yTrack
            }
        }
    }
    dict for {net xSpine} $spineOf {
        set ys [lsort -real [dict get $spineYs $net]]
        set y0 [expr {[lindex $ys 0] - 0.15}]
        set y1 [expr {max([lindex $ys end] + 0.15, $y0 + 0.6)}]
        apply $rect $um metal4 [expr {$xSpine - 0.15}] $y0 [expr {$xSpine + 0.15}] $y1
        if {[lsearch -exact $ports $net] >= 0} {
            box [apply $um [expr {$xSpine - 0.15}]] [apply $um [expr {[lindex $ys 0] - 0.15}]] \
                [apply $um [expr {$xSpine + 0.15}]] [apply $um [expr {[lindex $ys 0] + 0.15}]]
            label $net c metal4
        }
    }
    select top cell
}

# batch check, run by make ota-layout
if {[info exists ::env(OTA_CMFB_OUT)]} {
    set out $::env(OTA_CMFB_OUT)
    file mkdir $out
    ota_cmfb
    load ota_cmfb
    cd $out
    writeall force
    gds write ota_cmfb.gds

    # devices drawn so far, as a netlist for a partial match
    if {[info exists ::env(OTA_CMFB_PART)]} {
        set drawn [concat {*}[ota_cmfb_floorplan]]
        array set total {}
        set order {}
        set nets {}
        foreach {name kind w l nf drain gate source body} [ota_cmfb_devices] {
            if {[lsearch -exact $drawn $name] < 0 || $drain eq $gate} continue
            regsub {[a-z]$} $name {} base
            if {![info exists total($base)]} {
                lappend order $base
                set total($base) [list $kind 0 $l 0 $drain $gate $source $body]
            }
            lassign $total($base) k wSum l nfSum d g s b
            set total($base) [list $k [expr {$wSum + $w}] $l [expr {$nfSum + $nf}] $d $g $s $b]
        }
        set ports {VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VOCM VBP CK1 CK1B CK2 CK2B}
        set used {}
        set lines {}
        foreach base $order {
            lassign $total($base) k w l nf d g s b
            set model [expr {$k eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            lappend lines "X$base $d $g $s $b $model w=${w}u l=${l}u ng=$nf m=1"
            foreach net [list $d $g $s $b] {
                if {[lsearch -exact $ports $net] >= 0 && [lsearch -exact $used $net] < 0} {lappend used $net}
            }
        }
        set file [open $::env(OTA_CMFB_PART) w]
        puts $file "* devices of ota_cmfb drawn so far, written by layout/ota_cmfb.tcl"
        puts $file ".subckt ota_cmfb [lsort $used]"
        puts $file [join $lines \n]
        puts $file ".ends"
        close $file
    }
    quit -noprompt
}
