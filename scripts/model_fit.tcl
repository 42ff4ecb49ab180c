# Fit, agreement and code-density measures of the model bench

namespace eval model {
    variable vref 0.4
    variable lsb 3.125e-3
    variable pi [expr {acos(-1.0)}]
    # levels of the 42-level staircase that the fit uses, evenly spread over it
    variable staircase 42
    variable fit_levels {0 5 10 15 20 26 31 36 41}
    # levels 42 to 44: 0 after +FS, -FS, 0 after -FS
    variable after_high 42
    variable after_low 44
}

# Table with a header line of names and rows of numbers, as a list of dicts. Lines starting
# with # and blank lines are skipped. Every name in "required" must be a column.
proc model::read_table {path required} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names {}
    set rows {}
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
            foreach name $required {
                if {$name ni $names} {
                    error "model: $path has no column $name"
                }
            }
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "model: $path line $number has [llength $words] fields, not [llength $names]"
        }
        set row {}
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "model: $path line $number gives $name as $word, not a number"
            }
            dict set row $name [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "model: $path holds no rows"
    }
    return $rows
}

# Figures printed as "name = number" in a simulator log. Every name in "required" must be found,
# and the last value printed under a name counts.
proc model::read_figures {path required} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name [expr {double($value)}]
            }
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "model: $path gives no $name"
        }
    }
    return $figures
}

# Least squares by the normal equations, solved by Gauss-Jordan with partial pivoting.
# Each row of "regressors" pairs with one target.
proc model::least_squares {regressors targets} {
    set size [llength [lindex $regressors 0]]
    if {[llength $regressors] < $size} {
        error "model: [llength $regressors] points for $size unknowns"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            set sum 0.0
            foreach point $regressors target $targets {
                set right [expr {$column == $size ? $target : [lindex $point $column]}]
                set sum [expr {$sum + [lindex $point $row] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set scale [expr {abs([lindex $matrix $pivot $pivot])}]
        foreach line $matrix {
            set scale [expr {max($scale, abs([lindex $line $pivot]))}]
        }
        if {abs([lindex $matrix $best $pivot]) <= 1e-12 * max($scale, 1e-300)} {
            error "model: the fit is singular, the points do not separate its unknowns"
        }
        set swap [lindex $matrix $best]
        lset matrix $best [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set divisor [lindex $matrix $pivot $pivot]
        lset matrix $pivot [lmap value [lindex $matrix $pivot] {expr {$value / $divisor}}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [lindex $matrix $row $pivot]
            lset matrix $row [lmap value [lindex $matrix $row] top [lindex $matrix $pivot] {
                expr {$value - $factor * $top}}]
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# Sampler: held samples of a sine of known amplitude and frequency. The phase comes from the
# fundamental, then held = s0 + s1 u + s3 u^3 with u the input at the sampling instant.
proc model::fit_sampler {rows amplitude frequency} {
    variable pi
    if {[llength $rows] < 8} {
        error "model: [llength $rows] sampler samples, fewer than 8"
    }
    set regressors {}
    set targets {}
    foreach row $rows {
        set angle [expr {2.0 * $pi * $frequency * [dict get $row time]}]
        lappend regressors [list 1.0 [expr {sin($angle)}] [expr {cos($angle)}]]
        lappend targets [dict get $row held]
    }
    lassign [least_squares $regressors $targets] level in_phase quadrature
    set phase [expr {atan2($quadrature, $in_phase)}]
    set regressors {}
    foreach row $rows {
        set input [expr {$amplitude * sin(2.0 * $pi * $frequency * [dict get $row time] + $phase)}]
        lappend regressors [list 1.0 $input [expr {$input ** 3}]]
    }
    lassign [least_squares $regressors $targets] level linear cubic
    return [dict create sampler_gain $linear sampler_cubic $cubic phase $phase level $level]
}

# Stage decisions of a level: d = high + low - 1
proc model::decision {row high low} {
    return [expr {int(round([dict get $row $high] + [dict get $row $low])) - 1}]
}

# One stage, vout = g (vin - vos) - d r + m vprev, fitted on the given levels with m known:
# the regressors are vin, 1 and -d, so vos = -c / g.
proc model::fit_stage {rows input output high low memory} {
    set regressors {}
    set targets {}
    set decisions {}
    foreach row $rows {
        set d [decision $row $high $low]
        lappend decisions $d
        lappend regressors [list [dict get $row $input] 1.0 [expr {-$d}]]
        lappend targets [expr {[dict get $row $output] - $memory * [dict get $row previous_b]}]
    }
    if {[llength [lsort -unique $decisions]] < 2} {
        error "model: the fit levels hold one decision ($decisions) of the stage with output $output"
    }
    lassign [least_squares $regressors $targets] gain constant step
    return [dict create gain $gain offset [expr {-$constant / $gain}] dac_step $step]
}

# Memory coefficients from the two levels at 0 V after +FS and after -FS. Stage a's shift is
# m_a times the change of the previous stage-b residue; stage b's is its gain times stage a's
# shift plus m_b times the same change.
proc model::fit_memory {high low gain_b} {
    foreach name {ah al bh bl} {
        if {[dict get $high $name] != [dict get $low $name]} {
            error "model: the levels after +FS and -FS took different decisions ($name)"
        }
    }
    set change [expr {[dict get $high previous_b] - [dict get $low previous_b]}]
    if {abs($change) < 0.2} {
        error "model: the previous stage-b residue moved by only $change V between the full-scale pairs"
    }
    set shift_a [expr {[dict get $high residue_a] - [dict get $low residue_a]}]
    set shift_b [expr {[dict get $high residue_b] - [dict get $low residue_b]}]
    return [dict create memory_a [expr {$shift_a / $change}] \
        memory_b [expr {($shift_b - $gain_b * $shift_a) / $change}]]
}

# The pair's parameters from the staircase and the full-scale pairs. Memory and the static
# parameters depend on each other a little, so the fit repeats until they settle.
proc model::fit_pair {levels} {
    variable staircase
    variable fit_levels
    variable after_high
    variable after_low
    if {[llength $levels] != $staircase + 3} {
        error "model: [llength $levels] levels, not [expr {$staircase + 3}]"
    }
    set chosen [lmap index $fit_levels {lindex $levels $index}]
    set memory [dict create memory_a 0.0 memory_b 0.0]
    for {set pass 0} {$pass < 20} {incr pass} {
        set stage_a [fit_stage $chosen input residue_a ah al [dict get $memory memory_a]]
        set stage_b [fit_stage $chosen residue_a residue_b bh bl [dict get $memory memory_b]]
        set last $memory
        set memory [fit_memory [lindex $levels $after_high] [lindex $levels $after_low] [dict get $stage_b gain]]
        if {abs([dict get $memory memory_b] - [dict get $last memory_b]) < 1e-14
                && abs([dict get $memory memory_a] - [dict get $last memory_a]) < 1e-14} {
            break
        }
    }
    set result $memory
    foreach {side stage} [list a $stage_a b $stage_b] {
        dict for {name value} $stage {
            dict set result ${name}_$side $value
        }
    }
    return $result
}

# Levels of the staircase that the fit did not use
proc model::check_levels {levels} {
    variable staircase
    variable fit_levels
    set checked {}
    for {set index 0} {$index < $staircase} {incr index} {
        if {$index ni $fit_levels} {
            lappend checked [lindex $levels $index]
        }
    }
    return $checked
}

# Agreement: residues of the model's pair, driven with the transistors' decisions, against the
# transistors' own. Stage a's difference is halved and stage b's quartered to refer it to the
# converter input. Returns the largest in LSB and the level where it lies.
proc model::agreement {levels residues} {
    variable lsb
    if {[llength $levels] != [llength $residues]} {
        error "model: [llength $residues] model residues for [llength $levels] levels"
    }
    set worst 0.0
    set where ""
    foreach level $levels residue $residues {
        if {[llength $residue] != 2 || ![string is double -strict [lindex $residue 0]]
                || ![string is double -strict [lindex $residue 1]]} {
            error "model: garbled model residues \"$residue\""
        }
        lassign $residue model_a model_b
        set error_a [expr {abs($model_a - [dict get $level residue_a]) / 2.0 / $lsb}]
        set error_b [expr {abs($model_b - [dict get $level residue_b]) / 4.0 / $lsb}]
        foreach value [list $error_a $error_b] {
            if {$value > $worst} {
                set worst $value
                set where [dict get $level input]
            }
        }
    }
    return [list $worst $where]
}

# Model thresholds against the transistors' decisions in the staircase: the largest distance by
# which a level lies on the wrong side of the model's threshold, 0 when every decision agrees.
# Stage a decides on the input, stage b on residue_a and the flash on residue_b.
proc model::threshold_error {levels thresholds} {
    set inputs {ah input al input bh residue_a bl residue_a f2 residue_b f1 residue_b f0 residue_b}
    set worst 0.0
    set where ""
    foreach level $levels {
        dict for {name input} $inputs {
            set value [dict get $level $input]
            set threshold [dict get $thresholds $name]
            set expected [expr {$value > $threshold ? 1 : 0}]
            if {$expected != [dict get $level $name]} {
                set distance [expr {abs($value - $threshold)}]
                if {$distance > $worst} {
                    set worst $distance
                    set where $name
                }
            }
        }
    }
    return [list $worst $where]
}

# Codes, one integer a line
proc model::read_codes {path} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is integer -strict $line] || $line < 0 || $line > 255} {
            error "model: $path line $number is not a code from 0 to 255: $line"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "model: $path holds no codes"
    }
    return $codes
}

# Code density of a sine that overdrives both ends. Transition k lies at -A cos(pi C / N),
# with C the hits of codes below k, so the width of code k in units of A needs neither the
# amplitude nor the offset. DNL is each inner code's width over their mean, less 1, and INL
# is the distance of each transition from the line through the first and last. A converter
# that never reaches an end code under the overdrive has missing codes there, which read
# -1, and the first reached code takes the rest of the sine's range.
proc model::code_density {codes} {
    variable pi
    set total [llength $codes]
    if {$total < 1024} {
        error "model: $total codes are too few for a code-density test"
    }
    set hits [lrepeat 256 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set transitions {}
    set below 0
    for {set code 1} {$code <= 255} {incr code} {
        incr below [lindex $hits [expr {$code - 1}]]
        lappend transitions [expr {-cos($pi * $below / double($total))}]
    }
    set widths {}
    for {set index 0} {$index < 254} {incr index} {
        lappend widths [expr {[lindex $transitions $index+1] - [lindex $transitions $index]}]
    }
    set mean [expr {([lindex $transitions end] - [lindex $transitions 0]) / 254.0}]
    set dnl [lmap width $widths {expr {$width / $mean - 1.0}}]
    set inl {}
    set first [lindex $transitions 0]
    for {set index 0} {$index < 255} {incr index} {
        lappend inl [expr {([lindex $transitions $index] - $first) / $mean - $index}]
    }
    set worst 0.0
    set worst_code 0
    set code 1
    foreach value $dnl {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worst_code $code
        }
        incr code
    }
    set worst_inl 0.0
    foreach value $inl {
        set worst_inl [expr {max($worst_inl, abs($value))}]
    }
    return [dict create dnl $dnl inl $inl hits $hits dnl_lsb $worst dnl_code $worst_code inl_lsb $worst_inl]
}
