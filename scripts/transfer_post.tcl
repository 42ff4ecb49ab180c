# Steps left by the digital correction at each stage threshold of the transfer bench

namespace eval transfer {
    variable columns {input residue_a residue_b ah al bh bl}
    variable vref 0.4
    variable lsb 3.125e-3
    # levels fitted on each side of a threshold
    variable reach 3
}

# Rows of the transfer file as dicts, sorted by input. Lines starting with # are comments,
# and the first other line names the columns.
proc transfer::read_levels {path} {
    variable columns
    if {![file readable $path]} {
        error "transfer: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names {}
    set levels {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$names eq {}} {
            set names $words
            foreach name $columns {
                if {$name ni $names} {
                    error "transfer: $path has no column $name"
                }
            }
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "transfer: $path line $number has [llength $words] fields, not [llength $names]"
        }
        set level {}
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "transfer: $path line $number gives $name as $word, not a number"
            }
            dict set level $name $word
        }
        foreach name {ah al bh bl} {
            if {[dict get $level $name] != 0 && [dict get $level $name] != 1} {
                error "transfer: $path line $number gives $name as [dict get $level $name], not 0 or 1"
            }
        }
        dict set level a [expr {int([dict get $level ah] + [dict get $level al])}]
        dict set level b [expr {int([dict get $level bh] + [dict get $level bl])}]
        lappend levels $level
    }
    if {[llength $levels] == 0} {
        error "transfer: $path holds no levels"
    }
    return [lsort -command transfer::by_input $levels]
}

proc transfer::by_input {first second} {
    return [expr {[dict get $first input] < [dict get $second input] ? -1 :
        [dict get $first input] > [dict get $second input] ? 1 : 0}]
}

# Lines of one common slope through groups of {x y} points: the slope and each group's
# intercept. A group of one point takes its intercept from the others' slope.
proc transfer::common_line {groups} {
    set covariance 0.0
    set variance 0.0
    set means {}
    foreach points $groups {
        set count [llength $points]
        set xsum 0.0
        set ysum 0.0
        foreach point $points {
            lassign $point x y
            set xsum [expr {$xsum + $x}]
            set ysum [expr {$ysum + $y}]
        }
        set xmean [expr {$xsum / $count}]
        set ymean [expr {$ysum / $count}]
        foreach point $points {
            lassign $point x y
            set covariance [expr {$covariance + ($x - $xmean) * ($y - $ymean)}]
            set variance [expr {$variance + ($x - $xmean) ** 2}]
        }
        lappend means $xmean $ymean
    }
    if {$variance <= 0.0} {
        error "transfer: too few distinct levels for a slope"
    }
    set slope [expr {$covariance / $variance}]
    set intercepts [lmap {xmean ymean} $means {expr {$ymean - $slope * $xmean}}]
    return [list $slope $intercepts]
}

# Thresholds of one stage, where its decision changes between neighbouring levels while
# the earlier stage's decision ("key") does not. We fit up to "reach" levels on each side
# with lines of one slope against the stage input, so their offset is the DAC step r at any
# input. The step left in the corrected transfer, referred to the converter input, is
# (change x Vref - r) / divisor.
proc transfer::thresholds {levels decision key xname yname divisor} {
    variable vref
    variable lsb
    variable reach
    set found {}
    set count [llength $levels]
    for {set index 0} {$index < $count - 1} {incr index} {
        set below [lindex $levels $index]
        set above [lindex $levels $index+1]
        set change [expr {[dict get $above $decision] - [dict get $below $decision]}]
        if {$change == 0} {
            continue
        }
        if {$key ne "" && [dict get $above $key] != [dict get $below $key]} {
            continue
        }
        set sides {}
        foreach start [list $index [expr {$index + 1}]] direction {-1 1} {
            set side [lindex $levels $start]
            set points {}
            for {set other $start} {$other >= 0 && $other < $count && [llength $points] < $reach} \
                    {incr other $direction} {
                set level [lindex $levels $other]
                if {[dict get $level $decision] != [dict get $side $decision]} {
                    break
                }
                if {$key ne "" && [dict get $level $key] != [dict get $side $key]} {
                    break
                }
                lappend points [list [dict get $level $xname] [dict get $level $yname]]
            }
            lappend sides $points
        }
        if {[llength [join $sides]] < 3} {
            error "transfer: too few levels around the threshold near [dict get $below input] V"
        }
        lassign [common_line $sides] slope intercepts
        set step [expr {[lindex $intercepts 0] - [lindex $intercepts 1]}]
        set input [expr {([dict get $below input] + [dict get $above input]) / 2.0}]
        set kept [expr {($change * $vref - $step) / $divisor / $lsb}]
        lappend found [dict create input $input step $step slope $slope kept_lsb $kept]
    }
    return $found
}

# Gain of a stage: one slope through every level, one intercept for each decision
proc transfer::gain {levels decision xname yname} {
    set groups {}
    foreach level $levels {
        dict lappend groups [dict get $level $decision] [list [dict get $level $xname] [dict get $level $yname]]
    }
    return [lindex [common_line [dict values $groups]] 0]
}

# Stage a decides on the converter input, stage b on stage a's residue
proc transfer::analyse {levels} {
    set stage_a [thresholds $levels a "" input residue_a 2.0]
    set stage_b [thresholds $levels b a residue_a residue_b 4.0]
    if {[llength $stage_a] != 2 || [llength $stage_b] != 6} {
        error "transfer: [llength $stage_a] stage-a and [llength $stage_b] stage-b thresholds, not 2 and 6"
    }
    set result [dict create thresholds_a $stage_a thresholds_b $stage_b \
        gain_a [gain $levels a input residue_a] gain_b [gain $levels b residue_a residue_b]]
    foreach stage {a b} {
        set worst 0.0
        foreach threshold [dict get $result thresholds_$stage] {
            if {abs([dict get $threshold kept_lsb]) > abs($worst)} {
                set worst [dict get $threshold kept_lsb]
            }
        }
        dict set result step_${stage}_lsb $worst
    }
    dict set result step_lsb [expr {max(abs([dict get $result step_a_lsb]), abs([dict get $result step_b_lsb]))}]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set result [transfer::analyse [transfer::read_levels [file join $folder transfer.txt]]]
    foreach stage {a b} {
        foreach threshold [dict get $result thresholds_$stage] {
            puts [format "stage %s threshold near %+.4f V: DAC step %.5f V, kept step %+.3f LSB" \
                $stage [dict get $threshold input] [dict get $threshold step] [dict get $threshold kept_lsb]]
        }
    }
    puts [format "step_lsb = %.4f" [dict get $result step_lsb]]
    puts [format "step_a_lsb = %.4f" [dict get $result step_a_lsb]]
    puts [format "step_b_lsb = %.4f" [dict get $result step_b_lsb]]
    puts [format "gain_a = %.5f" [dict get $result gain_a]]
    puts [format "gain_b = %.5f" [dict get $result gain_b]]
}
