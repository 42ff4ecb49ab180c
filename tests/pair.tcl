# Stage-pair levels of a known pair, in the format of the model bench's pair run

namespace eval pair {
    variable nominal {
        gain_a 2.0 dac_step_a 0.4 offset_a 0.0 memory_a 0.0
        gain_b 2.0 dac_step_b 0.4 offset_b 0.0 memory_b 0.0
        ah 0.1 al -0.1 bh 0.1 bl -0.1 f2 0.2 f1 0.0 f0 -0.2
    }
}

# Inputs of the 42-level staircase and the three full-scale pair levels
proc pair::inputs {} {
    set inputs {}
    for {set index 0} {$index < 42} {incr index} {
        lappend inputs [expr {-0.4 + 0.8 * $index / 41.0}]
    }
    return [concat $inputs {0.0 -0.4 0.0}]
}

# One level through the pair: decisions from the comparators unless "forced" gives them
proc pair::level {setting input previous {forced {}}} {
    dict with setting {}
    set row [dict create input $input previous_b $previous]
    set decisions [dict create ah [expr {$input > $ah}] al [expr {$input > $al}]]
    set decisions [dict merge $decisions [dict filter $forced key a?]]
    set d_a [expr {[dict get $decisions ah] + [dict get $decisions al] - 1}]
    set residue_a [expr {$gain_a * ($input - $offset_a) - $d_a * $dac_step_a + $memory_a * $previous}]
    dict set decisions bh [expr {$residue_a > $bh}]
    dict set decisions bl [expr {$residue_a > $bl}]
    set decisions [dict merge $decisions [dict filter $forced key b?]]
    set d_b [expr {[dict get $decisions bh] + [dict get $decisions bl] - 1}]
    set residue_b [expr {$gain_b * ($residue_a - $offset_b) - $d_b * $dac_step_b + $memory_b * $previous}]
    foreach name {f2 f1 f0} {
        dict set decisions $name [expr {$residue_b > [set $name]}]
    }
    return [dict merge $row [dict create residue_a $residue_a residue_b $residue_b] $decisions]
}

# Rows of a whole run. "forced" maps a level index to decisions that the transistors took
# against their thresholds, as a comparator a few mV apart from the model's would.
proc pair::levels {args} {
    variable nominal
    set setting [dict merge $nominal [dict remove $args forced]]
    set forced [expr {[dict exists $args forced] ? [dict get $args forced] : {}}]
    set previous 0.0
    for {set warm 0} {$warm < 4} {incr warm} {
        set previous [dict get [level $setting 0.0 $previous] residue_b]
    }
    set rows {}
    set index 0
    foreach input [inputs] {
        set force [expr {[dict exists $forced $index] ? [dict get $forced $index] : {}}]
        set row [level $setting $input $previous $force]
        lappend rows $row
        set previous [dict get $row residue_b]
        incr index
    }
    return $rows
}

# The rows as the pair run writes them
proc pair::text {rows} {
    set columns {input residue_a residue_b previous_b ah al bh bl f2 f1 f0}
    set lines [list "# stage-pair levels" "level [join $columns { }]"]
    set index 0
    foreach row $rows {
        set line [list $index]
        foreach name $columns {
            set value [dict get $row $name]
            lappend line [expr {$name in {ah al bh bl f2 f1 f0} ? $value : [format %.12e $value]}]
        }
        lappend lines [join $line { }]
        incr index
    }
    return [join $lines \n]\n
}
