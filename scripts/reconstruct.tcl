# Output codes from the 15 raw decisions, aligned by latency

namespace eval reconstruct {
    # Capture instant of each stage's bits, in half periods after the sampling CLK falling edge
    variable stages {
        {1 S1H S1L} {2 S2H S2L} {3 S3H S3L} {4 S4H S4L} {5 S5H S5L} {6 S6H S6L}
    }
    variable flash {F2 F1 F0}
    variable flash_half_periods 7
}

# Table with a header line of names (the first is time) and rows of numbers
proc reconstruct::read_table {path} {
    if {![file readable $path]} {
        error "reconstruct: no file $path"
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
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$names eq {}} {
            set names [lmap word $words {string toupper [regsub {^v\((.*)\)$} $word {\1}]}]
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "reconstruct: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "reconstruct: $path line $number has a field that is not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "reconstruct: $path holds no rows"
    }
    return [dict create names $names rows $rows]
}

# Row nearest to a time, which must lie within the tolerance
proc reconstruct::row_at {table time tolerance} {
    set rows [dict get $table rows]
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set best $low
    if {abs([lindex $rows $high 0] - $time) < abs([lindex $rows $low 0] - $time)} {
        set best $high
    }
    if {abs([lindex $rows $best 0] - $time) > $tolerance} {
        error "reconstruct: no row within $tolerance s of $time s"
    }
    return [lindex $rows $best]
}

proc reconstruct::bit {table row name threshold} {
    set column [lsearch -exact [dict get $table names] $name]
    if {$column < 1} {
        error "reconstruct: the table has no column $name"
    }
    return [expr {[lindex $row $column] > $threshold ? 1 : 0}]
}

# Codes of "count" samples, the first taken at the CLK falling edge "first"
proc reconstruct::codes {table first count period threshold} {
    variable stages
    variable flash
    variable flash_half_periods
    set tolerance [expr {$period / 40.0}]
    set codes {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set start [expr {$first + $sample * $period}]
        set code 0
        foreach stage $stages {
            lassign $stage index high low
            set row [row_at $table [expr {$start + $index * $period / 2.0}] $tolerance]
            set decision [expr {[bit $table $row $high $threshold] + [bit $table $row $low $threshold]}]
            incr code [expr {$decision << (7 - $index)}]
        }
        set row [row_at $table [expr {$start + $flash_half_periods * $period / 2.0}] $tolerance]
        foreach name $flash {
            incr code [bit $table $row $name $threshold]
        }
        lappend codes $code
    }
    return $codes
}
