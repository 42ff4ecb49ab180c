# Logic bench: the self-checking testbench and the reset test in Icarus

namespace eval logic {}

# Figures of a testbench's output; every name asked for must appear exactly once
proc logic::figures {text names} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[lsearch -exact $names $name] < 0} {
                continue
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "logic: $name is given as $value"
            }
            if {[dict exists $result $name]} {
                error "logic: $name is given twice"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "logic: the testbench gives no $name"
        }
    }
    return $result
}

proc logic::simulate {folder name sources arguments} {
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -o $image {*}$sources
    return [exec vvp -n $image {*}$arguments]
}

proc logic::main {root folder} {
    file mkdir $folder
    set design [file join $root rtl pipe8_logic.sv]

    set output [simulate $folder exhaustive [list $design [file join $root benches logic_tb.sv]] {}]
    set codes [figures $output {checked failures}]

    set output [simulate $folder reset [list $design [file join $root benches logic_reset_tb.sv]] {}]
    set reset [figures $output {checks reset_unknowns}]

    puts "checked = [dict get $codes checked]"
    puts "failures = [dict get $codes failures]"
    puts "reset_checks = [dict get $reset checks]"
    puts "reset_unknowns = [dict get $reset reset_unknowns]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
    logic::main $root $folder
}
