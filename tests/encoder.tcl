# Ideal pipe8 decisions for test records, timed as the converter gives them

namespace eval encoder {}

# Raw decisions of one input, x = Vin / Vref in -1 to 1
proc encoder::decisions {x} {
    set residue $x
    set bits {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        set high [expr {$residue > 0.25 ? 1 : 0}]
        set low [expr {$residue > -0.25 ? 1 : 0}]
        lappend bits $high $low
        set residue [expr {2.0 * $residue - ($high + $low - 1)}]
    }
    lappend bits [expr {$residue > 0.5 ? 1 : 0}] [expr {$residue > 0.0 ? 1 : 0}] [expr {$residue > -0.5 ? 1 : 0}]
    return $bits
}

# Table text: stage k's bits change 0.5 ns after their strobe at (k - 1) half periods
# after the sample, the flash's at six half periods, and hold until the next strobe.
# Inputs before the first sample come from "inputs" too, taken cyclically.
proc encoder::table {inputs first period step vdd {names {}}} {
    if {$names eq {}} {
        set names {S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L S6H S6L F2 F1 F0}
    }
    set count [llength $inputs]
    set delays {0 0 1 1 2 2 3 3 4 4 5 5 6 6 6}
    set lines [list "time [join $names { }]"]
    set end [expr {$first + ($count + 4) * $period}]
    for {set time [expr {$first - 4 * $period}]} {$time <= $end} {set time [expr {$time + $step}]} {
        set row [list [format %.6e $time]]
        for {set column 0} {$column < 15} {incr column} {
            set strobe_delay [expr {[lindex $delays $column] * $period / 2.0 + 0.5e-9}]
            set sample [expr {int(floor(($time - $first - $strobe_delay) / $period))}]
            set x [lindex $inputs [expr {$sample % $count}]]
            set bit [lindex [decisions $x] $column]
            lappend row [expr {$bit ? $vdd : 0.0}]
        }
        lappend lines [join $row { }]
    }
    return [join $lines \n]
}

# Ideal 8-bit code of an input
proc encoder::code {x} {
    return [expr {max(0, min(255, int(floor(128.0 * ($x + 1.0)))))}]
}
