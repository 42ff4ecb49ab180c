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

    # the model's raw decisions of a near-Nyquist sine at -1 dBFS, with its typical parameters
    set model [file join $folder model.vvp]
    exec iverilog -g2012 -o $model [file join $root model pipe8_model.sv]
    set decisions [file join $folder model_decisions.txt]
    exec vvp -n $model +parameters=[file join $root benches logic_model_parameters.txt] \
        +codes=[file join $folder model_codes.txt] +samples=4096 +cycles=2011 +amplitude=0.3565 \
        +decisions=$decisions
    set output [simulate $folder model_decisions [list $design [file join $root benches logic_tb.sv]] \
        [list +vectors=$decisions]]
    set sine [figures $output {checked failures}]

    set output [simulate $folder reset [list $design [file join $root benches logic_reset_tb.sv]] {}]
    set reset [figures $output {checks reset_unknowns}]

    puts "checked = [expr {[dict get $codes checked] + [dict get $sine checked]}]"
    puts "model_checked = [dict get $sine checked]"
    puts "failures = [expr {[dict get $codes failures] + [dict get $sine failures]}]"
    puts "reset_checks = [dict get $reset checks]"
    puts "reset_unknowns = [dict get $reset reset_unknowns]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
    logic::main $root $folder
}
