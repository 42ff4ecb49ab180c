# Codes of a decision record, passed through the correction logic in Icarus

namespace eval replay {
    variable order {S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L S6H S6L F2 F1 F0}
}

# One line per change of any decision: time in ns, then the 15 bits
proc replay::events {table threshold} {
    variable order
    set names [dict get $table names]
    set columns {}
    foreach name $order {
        set column [lsearch -exact $names $name]
        if {$column < 1} {
            error "replay: the table has no column $name"
        }
        lappend columns $column
    }
    set lines {}
    set last ""
    foreach row [dict get $table rows] {
        set bits [join [lmap column $columns {expr {[lindex $row $column] > $threshold ? 1 : 0}}] ""]
        if {$bits ne $last} {
            lappend lines [format "%.4f %s" [expr {[lindex $row 0] * 1e9}] $bits]
            set last $bits
        }
    }
    return [join $lines \n]
}

proc replay::codes {root folder table first count period threshold} {
    set rows [dict get $table rows]
    set needed [expr {$first + ($count + 3.5) * $period}]
    if {[lindex $rows end 0] < $needed || [lindex $rows 0 0] > $first - 3 * $period} {
        error "replay: the record runs from [lindex $rows 0 0] s to [lindex $rows end 0] s,\
            not over the [expr {$count + 8}] periods around its samples"
    }
    set events [file join $folder events.txt]
    set handle [open $events w]
    puts $handle [events $table $threshold]
    close $handle

    set image [file join $folder replay.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl pipe8_logic.sv] [file join $root benches conv_replay_tb.sv]
    set output [exec vvp -n $image +events=$events +first=[expr {$first * 1e9}] \
        +period=[expr {$period * 1e9}] +count=$count]

    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^code (\d+)$} $line -> code]} {
            lappend codes $code
        } elseif {[regexp {^replay:} $line]} {
            error $line
        }
    }
    if {[llength $codes] != $count} {
        error "replay: the logic gave [llength $codes] codes, not $count"
    }
    return $codes
}
