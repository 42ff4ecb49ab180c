# pipe8 stage pair, drawn from the kit's device generators and standard cells.
# Run by "make layout" in Magic's batch mode; writes build/layout.

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
foreach old [glob -nocomplain $out/*.mag] {
    file delete $old
}
cd $out
snap internal
set fingers [dict create]

# Geometry helpers


proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc open_cell {cell} {
    global editcell
    load $cell
    set editcell $cell
}

proc cellbox {cell} {
    global editcell
    set edit $editcell
    load $cell
    select top cell
    set values [box values]
    load $edit
    return $values
}

# Every port label of a cell, as name x y relative to its origin.
proc cell_ports {cell} {
    global editcell
    set edit $editcell
    load $cell
    select top cell
    set result [dict create]
    set seen {}
    for {set index 1} {$index <= [port last]} {incr index} {
        if {[catch {port $index name} name] || $name eq "" || $name in $seen} continue
        lappend seen $name
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set result $name [list $x1 $y1]
    }
    load $edit
    return $result
}

# Net tracks. Every net runs on horizontal Metal4 tracks, and each terminal
# reaches its track on a Metal3 vertical. A row has gate tracks on one side
# and diffusion tracks on the other. The tracks of one net are joined by
# Metal3 verticals left of everything else in the cell.

proc track_reset {} {
    global track span rowtag
    set track [dict create]
    set span [dict create]
    set rowtag ""
}

proc track_set {side net y} {
    global track rowtag
    dict set track $rowtag$side,$net $y
}

proc track_has {side net} {
    global track rowtag
    return [dict exists $track $rowtag$side,$net]
}

proc track_y {side net} {
    global track rowtag
    return [dict get $track $rowtag$side,$net]
}

proc span_add {key x} {
    global span
    if {![dict exists $span $key]} {
        dict set span $key [list $x $x]
    } else {
        lassign [dict get $span $key] low high
        dict set span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

proc via_at {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 at (x, y) to the net's track on that side
proc drop {side net x y} {
    global rowtag
    set ytrack [track_y $side $net]
    set dir [expr {$ytrack < $y ? -1 : 1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $dir * 0.15}] [expr {$x + 0.1}] [expr {$y + $dir * 0.6}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - $dir * 0.15}] [expr {$x + 0.1}] [expr {$ytrack + $dir * 0.15}]
    via_at via2 $x $y
    via_at via3 $x $ytrack
    span_add $rowtag$side,$net $x
}

# Metal1 at (x, y): via1 first, then as drop
proc drop1 {side net x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_at via1 $x $y
    drop $side $net $x $y
}

# Metal4 at (x, y): a Metal3 jog to the track
proc drop4 {side net x y} {
    global rowtag
    set ytrack [track_y $side $net]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.1}] [expr {min($y, $ytrack) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ytrack) + 0.15}]
    via_at via3 $x $y
    via_at via3 $x $ytrack
    span_add $rowtag$side,$net $x
}

proc track_nets {} {
    global span
    set nets {}
    dict for {key ends} $span {
        set net [lindex [split $key ,] end]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

proc draw_tracks {xjoin} {
    global track span
    foreach net [track_nets] {
        set keys [dict keys $span *,$net]
        if {[llength $keys] > 1} {
            set ys {}
            foreach key $keys {
                lappend ys [dict get $track $key]
                span_add $key $xjoin
            }
            set ys [lsort -real $ys]
            rect metal3 [expr {$xjoin - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$xjoin + 0.1}] [expr {[lindex $ys end] + 0.15}]
            foreach y $ys {
                via_at via3 $xjoin $y
            }
            set xjoin [expr {$xjoin - 0.6}]
        }
    }
    dict for {key ends} $span {
        lassign $ends low high
        set y [dict get $track $key]
        rect metal4 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
    }
}

proc pin {net x y layer} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

proc track_pin {net} {
    global track span
    set keys [lsort [dict keys $span *,$net]]
    if {$keys eq ""} {
        error "no track for $net"
    }
    set key [lindex $keys 0]
    pin $net [expr {[lindex [dict get $span $key] 0] - 0.2}] [dict get $track $key] metal4
}

# Places a cell with its origin at (x, y) and returns its ports in place.
# getcell puts a generated cell's bounding box at the box corner, but the
# corner of a library cell's fixed bounding box, which for the kit's standard
# cells is their origin.
proc place {cell name x y {fixed 0}} {
    lassign [cellbox $cell] x1 y1 x2 y2
    set ports [cell_ports $cell]
    if {$fixed} {
        set x1 0
        set y1 0
    }
    box [um [expr {$x + $x1}]] [um [expr {$y + $y1}]] [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    getcell $cell
    identify $name
    set result [dict create]
    dict for {port at} $ports {
        lassign $at px py
        dict set result $port [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    return $result
}

# Narrow devices get their poly contact further out, because the generator
# puts it within Metal1 spacing of the diffusion contacts.
proc mos {type w l nf {flip 0}} {
    global fingers
    set extra [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
    if {$w / $nf < 0.6} {
        lappend extra gate_to_polycont 0.4
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w [expr {$w / $nf}] l $l nf $nf \
        conn_gates 1 guard 0 {*}$extra]
    dict set fingers $cell $nf
    return $cell
}

# Places a transistor at (x, y) and drops each terminal to its net. The
# generator labels only some diffusion strips, so the strips are counted from
# the first drain (even strips are drains, odd ones sources). A PMOS gets an
# ntap on its left, in an NWell joined to the device's.
proc device {cell name x y d g s {b ""}} {
    global fingers
    set nf [dict get $fingers $cell]
    set at [place $cell $name $x $y]
    if {$nf == 1} {
        set first [dict get $at D]
        set second [dict get $at S]
    } else {
        set first [dict get $at D0]
        set second [dict get $at S1]
    }
    lassign $first x0 y0
    set pitch [expr {[lindex $second 0] - $x0}]
    lassign [dict get $at G] xg yg
    set away [expr {$yg > $y0 ? -1 : 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $s : $d}]
        set xs [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$xs - 0.1}] [expr {$y0 - $away * 0.1}] [expr {$xs + 0.1}] [expr {$y0 + $away * 0.4}]
        drop diff $net $xs $y0
    }
    drop gate $g $xg $yg
    if {$b ne ""} {
        lassign [cellbox $cell] x1 y1 x2 y2
        set xtap [expr {$x + $x1 - 0.5}]
        rect nwell [expr {$xtap - 0.6}] [expr {$y + min($y1, -0.6)}] [expr {$x + $x1 + 0.1}] [expr {$y + max($y2, 0.6)}]
        ntap $xtap $y
        drop1 diff $b $xtap $y
    }
}

proc ptap {x y} {
    rect psubdiff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect nsubdiffcont [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Devices in a row at height y, left to right from x. Each entry is
# {name type w l nf drain gate source ?bulk?}, or {tap} for a substrate tie.
# Gate tracks lie above the row (below it when flipped), diffusion tracks on
# the other side, in order of first use. Returns the x after the last device.
proc row {tag entries x y {flip 0} {first {VSS VDD}}} {
    global rowtag
    set rowtag $tag
    set sign [expr {$flip ? -1 : 1}]
    set cells {}
    set half 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "tap"} {
            lappend cells {}
            continue
        }
        lassign $entry name type w l nf d g s b
        set cell [mos $type $w $l $nf $flip]
        lappend cells $cell
        lassign [cellbox $cell] x1 y1 x2 y2
        set half [expr {max($half, $y2, -$y1)}]
    }
    set gate_nets {}
    set diff_nets {}
    foreach net $first {
        if {![track_has diff $net]} {
            lappend diff_nets $net
        }
    }
    foreach entry $entries {
        if {[lindex $entry 0] eq "tap"} continue
        lassign $entry name type w l nf d g s b
        if {![track_has gate $g] && $g ni $gate_nets} {
            lappend gate_nets $g
        }
        foreach net [list $d $s $b] {
            if {$net ne "" && ![track_has diff $net] && $net ni $diff_nets} {
                lappend diff_nets $net
            }
        }
    }
    set k 0
    foreach net $gate_nets {
        track_set gate $net [expr {$y + $sign * ($half + 1.2 + 0.8 * $k)}]
        incr k
    }
    set k 0
    foreach net $diff_nets {
        track_set diff $net [expr {$y - $sign * ($half + 1.2 + 0.8 * $k)}]
        incr k
    }
    foreach entry $entries cell $cells {
        if {[lindex $entry 0] eq "tap"} {
            set x [expr {$x + 0.8}]
            ptap $x $y
            drop1 diff VSS $x $y
            set x [expr {$x + 1.4}]
            continue
        }
        lassign $entry name type w l nf d g s b
        lassign [cellbox $cell] x1 y1 x2 y2
        if {$type eq "p"} {
            set x [expr {$x + 1.2}]
        }
        set x0 [expr {$x - $x1}]
        device $cell $name $x0 $y $d $g $s $b
        set x [expr {$x0 + $x2 + 1.0}]
    }
    return $x
}

# A single cap_cmim at (x, y) with both plates dropped to diffusion tracks
# below it. Via4 and TopVia1 keep their distances from the MIM, so the cap
# must sit at least 2 um above the tracks.
proc cap {name w x y top bottom} {
    global rowtag
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    place $cell $name $x $y
    set plate [expr {$w / 2.0 + 0.6}]
    set contact [expr {$w / 2.0 - 0.2}]
    set xb [expr {$x - $w / 4.0}]
    set xt [expr {$x + $w / 4.0}]
    set yb [track_y diff $bottom]
    set yt [track_y diff $top]
    rect metal5 [expr {$xb - 0.3}] [expr {$yb - 0.35}] [expr {$xb + 0.3}] [expr {$y - $plate + 0.1}]
    via_at via4 $xb $yb
    span_add ${rowtag}diff,$bottom $xb
    rect metal6 [expr {$xt - 0.85}] [expr {$yt - 1.0}] [expr {$xt + 0.85}] [expr {$y - $contact + 0.1}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via_at via4 $xt $yt
    span_add ${rowtag}diff,$top $xt
}

# Metal1 to Metal4 at one spot
proc stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_at via1 $x $y
    via_at via2 $x $y
    via_at via3 $x $y
}

proc cell_extent {} {
    select top cell
    return [box values]
}

# A substrate ring around the whole cell, tied to the VSS track at its
# left side.
proc ptap_ring {margin yvss} {
    lassign [cell_extent] x1 y1 x2 y2
    set x1 [expr {$x1 - $margin}]
    set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]
    set y2 [expr {$y2 + $margin}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubdiffcont [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
    set xv [expr {$x1 + 0.3}]
    stack $xv $yvss
    rect metal4 $xv [expr {$yvss - 0.15}] [expr {$x1 + $margin + 0.5}] [expr {$yvss + 0.15}]
}

proc pins {nets} {
    foreach net $nets {
        track_pin $net
    }
}

# Bootstrapped switch: three NMOS switches from one source node
proc boot_switch {} {
    open_cell boot_switch
    track_reset
    set devices {
        {tap}
        {msw0 n 4 0.13 2 IN G OUT0}
        {msw1 n 4 0.13 2 IN G OUT1}
        {msw2 n 8 0.13 4 IN G OUT2}
        {mbin n 2 0.13 1 IN G B}
        {tap}
        {mxon n 1 0.13 1 X CK B}
        {mxkeep n 0.5 0.13 1 X G B}
        {mboff n 2 0.13 1 B CKB VSS}
        {mbhold n 2 0.13 1 B CKD VSS}
        {mgcas n 2 0.13 1 G VDD Y}
        {mgoff n 2 0.13 1 Y CKB VSS}
        {mdlyn n 0.15 1.2 1 CKD CK VSS}
        {tap}
        {mchg p 1 0.13 1 T G VDD T}
        {mpass p 1.5 0.13 1 G X T T}
        {mxup p 0.3 0.13 1 X G T T}
        {tap}
        {mdlyp p 0.5 0.13 1 CKD CK VDD VDD}
    }
    set x [row "" $devices 0 0]
    set high [expr {max([track_y diff T], [track_y diff B])}]
    cap cboot 11.5 [expr {$x + 7.0}] [expr {$high + 2.2 + 6.35}] T B
    draw_tracks -1.0
    pins {VDD VSS IN OUT0 OUT1 OUT2 CK CKB}
    save boot_switch
}

# Dual-pair StrongARM comparator with SR latch, in its own substrate ring.
# Each matched device is split in two halves placed ABBA between dummies.
proc comparator {} {
    open_cell comparator
    track_reset
    set nmos {
        {tap}
        {dn1 n 1.25 0.4 1 VSS VSS VSS}
        {m1a n 1.25 0.4 1 X INP TAIL}
        {m2a n 1.25 0.4 1 Y INN TAIL}
        {m3a n 1.25 0.4 1 X REFN TAILR}
        {m13a n 1.25 0.4 1 Y REFP TAILR}
        {m13b n 1.25 0.4 1 Y REFP TAILR}
        {m3b n 1.25 0.4 1 X REFN TAILR}
        {m2b n 1.25 0.4 1 Y INN TAIL}
        {m1b n 1.25 0.4 1 X INP TAIL}
        {dn2 n 1.25 0.4 1 VSS VSS VSS}
        {tap}
        {m15 n 1 0.13 1 TAIL CK VSS}
        {m4 n 1 0.13 1 TAILR CK VSS}
        {tap}
        {dn3 n 1 0.4 1 VSS VSS VSS}
        {m5a n 1 0.4 1 OA OB X}
        {m6a n 1 0.4 1 OB OA Y}
        {m6b n 1 0.4 1 OB OA Y}
        {m5b n 1 0.4 1 OA OB X}
        {dn4 n 1 0.4 1 VSS VSS VSS}
        {tap}
        {m17 n 0.5 0.13 1 SET OA VSS}
        {m19 n 0.5 0.13 1 RST OB VSS}
        {m22 n 0.5 0.13 1 Q RST VSS}
        {m23 n 0.5 0.13 1 Q QB VSS}
        {m26 n 0.5 0.13 1 QB SET VSS}
        {m27 n 0.5 0.13 1 QB Q VSS}
        {tap}
    }
    set pmos {
        {dp1 p 1 0.4 1 VDD VDD VDD VDD}
        {m7a p 1 0.4 1 OA OB VDD VDD}
        {m8a p 1 0.4 1 OB OA VDD VDD}
        {m8b p 1 0.4 1 OB OA VDD VDD}
        {m7b p 1 0.4 1 OA OB VDD VDD}
        {dp2 p 1 0.4 1 VDD VDD VDD VDD}
        {m9 p 0.5 0.13 1 OA CK VDD VDD}
        {m10 p 0.5 0.13 1 OB CK VDD VDD}
        {m11 p 0.5 0.13 1 X CK VDD VDD}
        {m12 p 0.5 0.13 1 Y CK VDD VDD}
        {m16 p 1 0.13 1 SET OA VDD VDD}
        {m18 p 1 0.13 1 RST OB VDD VDD}
        {m20 p 1 0.13 1 PQ RST VDD VDD}
        {m21 p 1 0.13 1 Q QB PQ VDD}
        {m24 p 1 0.13 1 PQB SET VDD VDD}
        {m25 p 1 0.13 1 QB Q PQB VDD}
    }
    row n $nmos 0 0
    row p $pmos 0 24
    global rowtag
    set rowtag n
    set yvss [track_y diff VSS]
    draw_tracks -1.0
    pins {VDD VSS INP INN REFP REFN CK Q QB}
    ptap_ring 1.5 $yvss
    save comparator
}

# One stage's switches and capacitor array. The 4 x 4 units of 50 fF are
# common-centroid within each half, positive half (SUMP) above the axis,
# inside one ring of dummy units tied to VSS. The summing nodes are the top
# plates, strapped on TopMetal1 over their own half only. Bottom plates leave
# on Metal4 in the gaps between columns, upwards for the positive half and
# downwards for the negative one.
proc mdac {} {
    global rowtag
    open_cell mdac
    track_reset
    set pitch 8.6
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 5.75 l 5.75]
    set plan {
        {D D D D D D}
        {D F A B F D}
        {D F B A F D}
        {D F B A F D}
        {D F A B F D}
        {D D D D D D}
    }
    set plate 3.475
    set contact 2.675
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            place $unit c${r}_$c [expr {$c * $pitch}] [expr {-$r * $pitch}]
        }
    }
    set left [expr {-$contact}]
    set right [expr {5 * $pitch + $contact}]
    set top [expr {$contact}]
    set bottom [expr {-5 * $pitch - $contact}]

    # summing straps, one half each
    rect metal6 [expr {$pitch - $contact}] [expr {-2 * $pitch - $contact}] [expr {4 * $pitch + $contact}] [expr {-$pitch + $contact}]
    rect metal6 [expr {$pitch - $contact}] [expr {-4 * $pitch - $contact}] [expr {4 * $pitch + $contact}] [expr {-3 * $pitch + $contact}]

    # dummy ring, both plates
    foreach {layer edge} [list metal6 $contact metal5 $plate] {
        set x1 [expr {-$edge}]
        set x2 [expr {5 * $pitch + $edge}]
        set y1 [expr {-5 * $pitch - $edge}]
        set y2 [expr {$edge}]
        rect $layer $x1 [expr {-$edge}] $x2 $y2
        rect $layer $x1 $y1 $x2 [expr {-5 * $pitch + $edge}]
        rect $layer $x1 $y1 $edge $y2
        rect $layer [expr {5 * $pitch - $edge}] $y1 $x2 $y2
    }

    # switch rows
    set ytop [expr {$plate + 1.0}]
    set ybottom [expr {-5 * $pitch - $plate - 1.0}]
    set pside {
        {tap}
        {m1 n 8 0.13 4 SUMP RST VCMI}
        {tap}
        {m5 n 4 0.13 2 BAP DAP VREFN}
        {m6 n 4 0.13 2 BBP DBP VREFN}
        {tap}
        {m2 p 16 0.13 8 SUMP RSTB VCMI VDD}
        {m3 p 4 0.13 2 BAP UAPB VREFP VDD}
        {m4 p 4 0.13 2 BBP UBPB VREFP VDD}
    }
    set nside {
        {tap}
        {m7 n 8 0.13 4 SUMN RST VCMI}
        {tap}
        {m11 n 4 0.13 2 BAN DAN VREFN}
        {m12 n 4 0.13 2 BBN DBN VREFN}
        {tap}
        {m8 p 16 0.13 8 SUMN RSTB VCMI VDD}
        {m9 p 4 0.13 2 BAN UANB VREFP VDD}
        {m10 p 4 0.13 2 BBN UBNB VREFP VDD}
    }
    set first {VSS VDD VCMI VREFP VREFN SUMP BAP BBP BFP}
    row p $pside 0 [expr {$ytop + 11.0}] 0 $first
    set first {VSS VDD VCMI VREFP VREFN SUMN BAN BBN BFN}
    row n $nside 0 [expr {$ybottom - 11.0}] 1 $first

    # bottom plates: column gap, offset within the gap, row
    set gaps {
        {0 0.3 1} {0 0.3 2} {1 -0.3 1} {1 0.3 2} {3 -0.3 1} {3 0.3 2} {4 -0.3 1} {4 -0.3 2}
        {0 0.3 3} {0 0.3 4} {1 -0.3 4} {1 0.3 3} {3 -0.3 4} {3 0.3 3} {4 -0.3 3} {4 -0.3 4}
    }
    foreach entry $gaps {
        lassign $entry gap offset r
        set c [expr {$gap < 2 ? $gap + 1 : $gap}]
        set kind [lindex [lindex $plan $r] $c]
        set positive [expr {$r <= 2}]
        set net B$kind[expr {$positive ? "P" : "N"}]
        set xg [expr {($gap + 0.5) * $pitch + $offset}]
        set yu [expr {-$r * $pitch}]
        set xc [expr {$c * $pitch}]
        rect metal5 [expr {min($xg - 0.3, $xc)}] [expr {$yu - 0.3}] [expr {max($xg + 0.3, $xc)}] [expr {$yu + 0.3}]
        via_at via4 $xg $yu
        if {$positive} {
            rect metal4 [expr {$xg - 0.1}] [expr {$yu - 0.15}] [expr {$xg + 0.1}] $ytop
            set rowtag p
            drop4 diff $net $xg $ytop
        } else {
            rect metal4 [expr {$xg - 0.1}] $ybottom [expr {$xg + 0.1}] [expr {$yu + 0.15}]
            set rowtag n
            drop4 diff $net $xg $ybottom
        }
    }

    # summing nodes down to Metal4 between the four centre units of each half
    set xs [expr {2.5 * $pitch}]
    foreach {net yv yend tag} [list SUMP [expr {-1.5 * $pitch}] $ytop p SUMN [expr {-3.5 * $pitch}] $ybottom n] {
        rect via5 [expr {$xs - 0.31}] [expr {$yv - 0.31}] [expr {$xs + 0.31}] [expr {$yv + 0.31}]
        via_at via4 $xs $yv
        rect metal4 [expr {$xs - 0.1}] [expr {min($yv, $yend) - 0.15}] [expr {$xs + 0.1}] [expr {max($yv, $yend) + 0.15}]
        set rowtag $tag
        drop4 diff $net $xs $yend
    }

    # dummies to VSS from the left column, between the top two rows
    set yv [expr {-0.5 * $pitch}]
    rect via5 -0.31 [expr {$yv - 0.31}] 0.31 [expr {$yv + 0.31}]
    via_at via4 0 $yv
    rect metal4 -0.1 [expr {$yv - 0.15}] 0.1 $ytop
    set rowtag p
    drop4 diff VSS 0 $ytop

    draw_tracks [expr {$left - 2.0}]
    pins {VDD VSS SUMP SUMN BAP BBP BFP BAN BBN BFN VREFP VREFN VCMI RST RSTB UAPB DAP UBPB DBP UANB DAN UBNB DBN}
    save mdac
}

proc label_at {cell name} {
    global editcell
    set edit $editcell
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $edit
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# DAC gating: the kit's NAND2 and NOR2 cells abutted in one row, each
# entry {gate output A B}. A NOR2's B pin lies under its output, so its B
# leaves downwards and its output upwards.
proc gating {} {
    global rowtag
    open_cell gating
    track_reset
    set cells {
        {nand2 AUAPB P2 AL} {nor2 ADAP P2B AL} {nand2 AUANB P2 ALB} {nor2 ADAN P2B ALB}
        {nand2 AUBPB P2 AH} {nor2 ADBP P2B AH} {nand2 AUBNB P2 AHB} {nor2 ADBN P2B AHB}
        {nand2 BUAPB P1 BL} {nor2 BDAP P1B BL} {nand2 BUANB P1 BLB} {nor2 BDAN P1B BLB}
        {nand2 BUBPB P1 BH} {nor2 BDBP P1B BH} {nand2 BUBNB P1 BHB} {nor2 BDBN P1B BHB}
    }
    set pitch 1.92
    set up {VDD P2 P2B P1 P1B AL ALB AH AHB BL BLB BH BHB ADAP ADAN ADBP ADBN BDAP BDAN BDBP BDBN}
    set down {VSS AUAPB AUANB AUBPB AUBNB BUAPB BUANB BUBPB BUBNB AL ALB AH AHB BL BLB BH BHB}
    set k 0
    foreach net $up {
        track_set gate $net [expr {5.4 + 0.8 * $k}]
        incr k
    }
    set k 0
    foreach net $down {
        track_set diff $net [expr {-1.5 - 0.8 * $k}]
        incr k
    }
    set x 0
    set k 0
    foreach entry $cells {
        lassign $entry gate y a b
        set cell sg13g2_${gate}_1
        place $cell g$k $x 0 1
        foreach {pin net} [list A $a B $b Y $y] {
            lassign [label_at $cell $pin] px py
            set px [expr {round(($x + $px) * 100) / 100.0}]
            set py [expr {round($py * 100) / 100.0}]
            set upwards [expr {$pin eq "A" || ($gate eq "nand2" && $pin eq "B") || ($gate eq "nor2" && $pin eq "Y")}]
            via_at via1 $px $py
            drop [expr {$upwards ? "gate" : "diff"}] $net $px $py
        }
        set x [expr {$x + $pitch}]
        incr k
    }

    # rails out to the left
    rect metal1 -2.0 -0.22 0 0.22
    rect metal1 -2.0 3.56 0 4.0
    drop1 diff VSS -1.5 0
    drop1 gate VDD -1.5 3.78
    draw_tracks -3.0
    pins {VDD VSS P1 P1B P2 P2B AL ALB AH AHB BL BLB BH BHB
        AUAPB ADAP AUANB ADAN AUBPB ADBP AUBNB ADBN BUAPB BDAP BUANB BDAN BUBPB BDBP BUBNB BDBN}
    save gating
}

# Top-level wiring. Every net of the pair has a Metal4 track in the channel
# above the blocks or below them (or both, joined at the left edge). A block
# pin fans out on Metal4 to a Metal3 vertical of its own in the band beside
# its block, and the vertical climbs or drops to the net's channel track.

proc channel_track {side net} {
    global rowtag channel_next channel_base
    set rowtag ""
    if {![track_has $side $net]} {
        set k [dict get $channel_next $side]
        dict set channel_next $side [expr {$k + 1}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        track_set $side $net [expr {[dict get $channel_base $side] + $sign * 0.8 * $k}]
    }
    return [track_y $side $net]
}

# Next vertical in a fan-out band, stepping away from its block
proc band_next {band} {
    global bands
    lassign [dict get $bands $band] x step
    dict set bands $band [list [expr {$x + $step}] $step]
    return $x
}

proc hookup {net px py layer band side} {
    set yc [channel_track $side $net]
    if {$band eq ""} {
        # A pin on a block's top or bottom edge continues on Metal4 out of the
        # block first, so that no via lands on the block's own Metal3.
        set ye [expr {$py + ($yc > $py ? 1.2 : -1.2)}]
        rect metal4 [expr {$px - 0.15}] [expr {min($py, $ye) - 0.15}] [expr {$px + 0.15}] [expr {max($py, $ye) + 0.15}]
        set py $ye
    }
    set xv [expr {$band eq "" ? $px : [band_next $band]}]
    if {$layer eq "metal5"} {
        # Metal5 side pins continue outwards before the via, to keep the
        # Metal4 stub off the block's own Metal4.
        set out [expr {$xv > $px ? 1 : -1}]
        set xo [expr {$px + $out * 1.0}]
        rect metal5 [expr {min($px, $xo) - 0.15}] [expr {$py - 0.15}] [expr {max($px, $xo) + 0.15}] [expr {$py + 0.15}]
        via_at via4 $xo $py
        set px $xo
    }
    rect metal4 [expr {min($px, $xv) - 0.15}] [expr {$py - 0.15}] [expr {max($px, $xv) + 0.15}] [expr {$py + 0.15}]
    rect metal3 [expr {$xv - 0.1}] [expr {min($py, $yc) - 0.15}] [expr {$xv + 0.1}] [expr {max($py, $yc) + 0.15}]
    via_at via3 $xv $py
    via_at via3 $xv $yc
    span_add $side,$net $xv
}

proc home {net} {
    set bottom {VSS VBN VBNC VBPC VBP VOCM VCMI VREFP VREFN VTHP VTHN INN OUTN
        ABAN ABBN ABFN BBAN BBBN ASUMN BSUMN}
    return [expr {$net in $bottom ? "bottom" : "top"}]
}

# Places a block with its bounding box at (left, bottom), mirrored left to
# right if asked, joins each pin to the net given in the map (cell port to
# pair net), and returns the box. The pins in place are kept in pins_of.
proc block {cell name left bottom band map {mirror 0}} {
    global pins_of
    lassign [cellbox $cell] x1 y1 x2 y2
    set ports [place $cell $name [expr {$left - $x1}] [expr {$bottom - $y1}]]
    set right [expr {$left + $x2 - $x1}]
    if {$mirror} {
        select cell $name
        sideways
        set flipped [dict create]
        dict for {port at} $ports {
            lassign $at px py
            dict set flipped $port [list [expr {$left + $right - $px}] $py]
        }
        set ports $flipped
    }
    dict set pins_of $name $ports
    dict for {port net} $map {
        lassign [dict get $ports $port] px py
        hookup $net $px $py metal4 $band [home $net]
    }
    return [list $left $bottom $right [expr {$bottom + $y2 - $y1}]]
}

# A direct Metal4, Metal3, Metal4 path between two Metal4 points, with its
# vertical at xv
proc link {x1 y1 x2 y2 xv} {
    rect metal4 [expr {min($x1, $xv) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x1, $xv) + 0.15}] [expr {$y1 + 0.15}]
    rect metal3 [expr {$xv - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$xv + 0.1}] [expr {max($y1, $y2) + 0.15}]
    rect metal4 [expr {min($x2, $xv) - 0.15}] [expr {$y2 - 0.15}] [expr {max($x2, $xv) + 0.15}] [expr {$y2 + 0.15}]
    via_at via3 $xv $y1
    via_at via3 $xv $y2
}

# A Metal5 side pin of the OTA, continued outwards and dropped to Metal4
proc side_pin {px py out} {
    set xo [expr {$px + $out * 1.0}]
    rect metal5 [expr {min($px, $xo) - 0.15}] [expr {$py - 0.15}] [expr {max($px, $xo) + 0.15}] [expr {$py + 0.15}]
    via_at via4 $xo $py
    return $xo
}

proc label_layer {cell name} {
    global editcell
    set edit $editcell
    load $cell
    select top cell
    findlabel $name
    select area label
    set layer ""
    foreach item [lindex [what -list] 1] {
        if {[lindex $item 0] eq $name} {
            set layer [lindex $item 1]
        }
    }
    load $edit
    return $layer
}

proc stage_pair {} {
    global rowtag channel_next channel_base bands root pins_of
    open_cell stage_pair
    set pins_of [dict create]
    track_reset
    set bands [dict create]
    set gap 3.0

    # input column: gating, input bootstraps and stage a's comparators
    set x1 70.0
    dict set bands in [list [expr {$x1 - 1.0}] -0.6]
    set channel_base [dict create top 140.0 bottom -140.0]
    set channel_next [dict create top 0 bottom 0]
    # The signal tracks come first, next to the blocks, with a supply track
    # between them and the phase lines: beside P2EB the output picked up
    # 24 fF from the comparator clock.
    channel_track top INP
    track_set top OUTP [track_y top INP]
    foreach net {VDD P1 P1B P1E P1EB P2 P2B P2E P2EB} {
        channel_track top $net
    }
    channel_track bottom INN
    track_set bottom OUTN [track_y bottom INN]
    foreach net {VSS VBN VBNC VBPC VBP VOCM VCMI VREFP VREFN VTHP VTHN} {
        channel_track bottom $net
    }
    set rowtag ""

    set boot {VDD VDD VSS VSS CK CK CKB CKB}
    set comparator {VDD VDD VSS VSS}
    set box [block comparator xcompah $x1 1.5 in [dict merge $comparator \
        {INP INP INN INN REFP VTHP REFN VTHN CK P1EB Q AH QB AHB}]]
    set box [block boot_switch xbootainp $x1 [expr {[lindex $box 3] + $gap}] in [dict merge $boot \
        {IN INP OUT0 ABAP OUT1 ABBP OUT2 ABFP CK P1 CKB P1B}]]
    set box [block gating xgating $x1 [expr {[lindex $box 3] + $gap}] in {
        VDD VDD VSS VSS P1 P1 P1B P1B P2 P2 P2B P2B AL AL ALB ALB AH AH AHB AHB
        BL BL BLB BLB BH BH BHB BHB AUAPB AUAPB ADAP ADAP AUANB AUANB ADAN ADAN
        AUBPB AUBPB ADBP ADBP AUBNB AUBNB ADBN ADBN BUAPB BUAPB BDAP BDAP BUANB BUANB
        BDAN BDAN BUBPB BUBPB BDBP BDBP BUBNB BUBNB BDBN BDBN}]
    lassign [cellbox comparator] cx1 cy1 cx2 cy2
    set box [block comparator xcompal $x1 [expr {-1.5 - ($cy2 - $cy1)}] in [dict merge $comparator \
        {INP INP INN INN REFP VTHN REFN VTHP CK P1EB Q AL QB ALB}]]
    lassign [cellbox boot_switch] bx1 by1 bx2 by2
    set box [block boot_switch xbootainn $x1 [expr {[lindex $box 1] - $gap - ($by2 - $by1)}] in [dict merge $boot \
        {IN INN OUT0 ABAN OUT1 ABBN OUT2 ABFN CK P1 CKB P1B}]]
    set right [expr {$x1 + max($bx2 - $bx1, $cx2 - $cx1, [lindex [cellbox gating] 2] - [lindex [cellbox gating] 0])}]

    # stage a's array, mirrored so that its pins face the OTA, its axis on
    # the pair's
    set mdac {VDD VDD VSS VSS VREFP VREFP VREFN VREFN VCMI VCMI}
    lassign [cellbox mdac] mx1 my1 mx2 my2
    set x2 [expr {$right + 6.0}]
    set mwidth [expr {$mx2 - $mx1}]
    dict set bands a [list [expr {$x2 + $mwidth + 1.0}] 0.6]
    set box [block mdac xmdaca $x2 [expr {$my1 + 21.5}] a [dict merge $mdac {
        BAP ABAP BBP ABBP BFP ABFP BAN ABAN BBN ABBN BFN ABFN
        RST P1E RSTB P1EB UAPB AUAPB DAP ADAP UBPB AUBPB DBP ADBP
        UANB AUANB DAN ADAN UBNB AUBNB DBN ADBN}] 1]
    set right [lindex $box 2]

    # OTA and CMFB, or an empty region of its size while it is drawn apart.
    # The summing nodes go straight across the gaps to the OTA's inputs.
    set x3 [expr {$right + 18.0}]
    set width 180.0
    if {[info commands ota_cmfb] ne ""} {
        set rowtag ""
        ota_cmfb $root/build/layout
        open_cell stage_pair
        lassign [cellbox ota_cmfb] ox1 oy1 ox2 oy2
        set width [expr {$ox2 - $ox1}]
        set ports [dict create]
        foreach port {VDD VSS INAP INAN INBP INBN OUTP OUTN ENA ENB VBN VBNC VBPC VOCM VBP CK1 CK1B CK2 CK2B} {
            dict set ports $port [concat [label_at ota_cmfb $port] [label_layer ota_cmfb $port]]
        }
        set ox [expr {$x3 - $ox1}]
        set oy [expr {-($oy1 + $oy2) / 2.0}]
        box [um [expr {$ox + $ox1}]] [um [expr {$oy + $oy1}]] [um [expr {$ox + $ox1}]] [um [expr {$oy + $oy1}]]
        getcell ota_cmfb
        identify xota_cmfb
        dict set bands otaright [list [expr {$x3 + $width + 2.0}] 0.6]
        set map {VDD VDD VSS VSS OUTP OUTP OUTN OUTN
            ENA P2 ENB P1 VBN VBN VBNC VBNC VBPC VBPC VOCM VOCM VBP VBP CK1 P1E CK1B P1EB CK2 P2E CK2B P2EB}
        set middle [expr {$ox + ($ox1 + $ox2) / 2.0}]
        dict for {port net} $map {
            lassign [dict get $ports $port] px py layer
            set px [expr {$ox + $px}]
            set py [expr {$oy + $py}]
            if {$layer eq "metal5"} {
                hookup $net $px $py metal5 otaright [home $net]
            } else {
                set side [expr {$py > $oy + ($oy1 + $oy2) / 2.0 ? "top" : "bottom"}]
                hookup $net $px $py metal4 "" $side
            }
        }
        set k 0
        foreach {port sum} {INAN SUMP INAP SUMN} {
            lassign [dict get $ports $port] px py
            set xo [side_pin [expr {$ox + $px}] [expr {$oy + $py}] -1]
            lassign [dict get $pins_of xmdaca $sum] mx my
            link $mx $my $xo [expr {$oy + $py}] [expr {$x3 - 3.0 - 0.6 * $k}]
            incr k
        }
        set ota_sums [dict create]
        foreach {port sum} {INBN SUMP INBP SUMN} {
            lassign [dict get $ports $port] px py
            dict set ota_sums $sum [list [side_pin [expr {$ox + $px}] [expr {$oy + $py}] 1] [expr {$oy + $py}]]
        }
    }
    set right [expr {$x3 + $width}]

    # stage b's array
    set x4 [expr {$right + 24.0}]
    dict set bands b [list [expr {$x4 - 1.0}] -0.6]
    set box [block mdac xmdacb $x4 [expr {$my1 + 21.5}] b [dict merge $mdac {
        BAP BBAP BBP BBBP BFP OUTP BAN BBAN BBN BBBN BFN OUTN
        RST P2E RSTB P2EB UAPB BUAPB DAP BDAP UBPB BUBPB DBP BDBP
        UANB BUANB DAN BDAN UBNB BUBNB DBN BDBN}]]
    if {[info exists ota_sums]} {
        set k 0
        foreach sum {SUMP SUMN} {
            lassign [dict get $ota_sums $sum] xo yo
            lassign [dict get $pins_of xmdacb $sum] mx my
            link $xo $yo $mx $my [expr {$right + 5.0 + 0.6 * $k}]
            incr k
        }
    }
    set right [lindex $box 2]

    # output column: output bootstraps and stage b's comparators
    set x5 [expr {$right + 30.0}]
    dict set bands out [list [expr {$x5 - 1.0}] -0.6]
    set box [block comparator xcompbh $x5 1.5 out [dict merge $comparator \
        {INP OUTP INN OUTN REFP VTHP REFN VTHN CK P2EB Q BH QB BHB}]]
    set box [block boot_switch xbootoutp $x5 [expr {[lindex $box 3] + $gap}] out [dict merge $boot \
        {IN OUTP OUT0 BBAP OUT1 BBBP OUT2 ABFP CK P2 CKB P2B}]]
    set box [block comparator xcompbl $x5 [expr {-1.5 - ($cy2 - $cy1)}] out [dict merge $comparator \
        {INP OUTP INN OUTN REFP VTHN REFN VTHP CK P2EB Q BL QB BLB}]]
    set box [block boot_switch xbootoutn $x5 [expr {[lindex $box 1] - $gap - ($by2 - $by1)}] out [dict merge $boot \
        {IN OUTN OUT0 BBAN OUT1 BBBN OUT2 ABFN CK P2 CKB P2B}]]
    set right [expr {$x5 + max($bx2 - $bx1, $cx2 - $cx1) + 2.0}]

    # shared rails and lines run edge to edge, and the pair's inputs and
    # outputs end on its edges at the same heights
    set left 2.0
    foreach side {top bottom} {
        foreach net [dict keys [dict filter $::track key $side,*]] {
            set net [lindex [split $net ,] 1]
            if {$net in {INP INN}} {
                span_add $side,$net $left
            } elseif {$net in {OUTP OUTN}} {
                span_add $side,$net $right
            } elseif {$net in {VDD VSS VBN VBNC VBPC VBP VOCM VCMI VREFP VREFN VTHP VTHN P1 P1B P1E P1EB P2 P2B P2E P2EB}} {
                span_add $side,$net $left
                span_add $side,$net $right
            }
        }
    }
    draw_tracks [expr {$left + 14.0}]
    foreach net {VDD VSS INP INN VREFP VREFN VCMI VOCM VTHP VTHN VBN VBNC VBPC VBP
            P1 P1B P1E P1EB P2 P2B P2E P2EB AH AL BH BL} {
        track_pin $net
    }
    lassign [dict get $::span top,OUTP] low high
    pin OUTP [expr {$high + 0.1}] [track_y top OUTP] metal4
    lassign [dict get $::span bottom,OUTN] low high
    pin OUTN [expr {$high + 0.1}] [track_y bottom OUTN] metal4
    save stage_pair
}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

boot_switch
comparator
mdac
gating
if {[file exists $root/layout/ota_cmfb.tcl]} {
    source $root/layout/ota_cmfb.tcl
}
stage_pair

writeall force
gds write stage_pair.gds
quit -noprompt
